stscl_buf swing, fed by stscl_rbias, against 4 nn UT with nn fitted on its pair device

.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* supplies: VDDB (replica, IREF, VREF), VDD (buffer)
VDDB vddb 0 {vdd}
VDD  vdd  0 {vdd}
VR vddb vref {vsw}
II iref 0 {iss}
xrb IREF VREF VBN VBP VDDB VSS stscl_rbias
Vgnd VSS 0 0

* buffer, input fully switched: A at VDD, A_N at VDD - VSW (turned over by the control block)
VA  vdd a  0
VAN vdd an {vsw}
Xb a an y yn VBN VBP vdd VSS stscl_buf

* one pair device alone; its source and drain are set to those of the buffer's on-side device
VSF sf 0 0
VDF df sf 0
VGF gf sf 0
XF df gf sf 0 sg13_lv_nmos w=800n l=130n ng=2

* circuit temperature in C
Bt tc 0 V=temper

.control
set num_threads=1
* ---------- A high: Y_N low, XMA on
op
let ut = boltz*(v(tc) - kelvin)/echarge
let issv = @ii[dc]
let vswv = @vr[dc]
let sw1 = v(vdd) - v(yn)
let vds_on = v(yn) - v(xb.t)
let vsb_on = v(xb.t)
set ut = "$&ut"
set iss = "$&issv"
set vsw = "$&vswv"
set sw1 = "$&sw1"
set vds = "$&vds_on"
set vsb = "$&vsb_on"
* ---------- A_N high: Y low, XMB on
alter va dc = $vsw
alter van dc = 0
op
let sw2 = v(vdd) - v(y)
set sw2 = "$&sw2"
* ---------- weak-inversion sweep of the pair device at the on-side VDS and VSB
echo pair device swept at VDS $vds V and VSB $vsb V
alter vsf dc = $vsb
alter vdf dc = $vds
dc vgf 0 0.7 0.2m
let id = -i(vdf)
let lid = ln(id)
let vgs = v(gf) - v(sf)
* least-squares slope of ln(ID) over ISS/2 <= ID <= ISS
let w = (id ge $iss/2) * (id le $iss)
let np = length(w)
let s0 = np*mean(w)
let s1 = np*mean(w*vgs)
let s2 = np*mean(w*vgs*vgs)
let t0 = np*mean(w*lid)
let t1 = np*mean(w*vgs*lid)
let slope = (s0*t1 - s1*t0)/(s0*s2 - s1*s1)
let nn = 1/($ut*slope)
let gmid = deriv(lid)
meas dc gmid_iss find gmid when id=$iss
let nn_gm = 1/($ut*gmid_iss)
let nn_agreement_pct = 100*abs(nn_gm - nn)/nn
* the two values of nn must agree within this, or the bench gives no margin
let nn_limit_pct = 5
* ---------- figures
let vsw_mv = 1000*$sw1
if $sw2 < $sw1
  let vsw_mv = 1000*$sw2
end
let bound_mv = 4000*nn*$ut
let margin_mv = vsw_mv - bound_mv
set nnf = "$&nn"
set nngf = "$&nn_gm"
set agr = "$&nn_agreement_pct"
set vswf = "$&vsw_mv"
set bnd = "$&bound_mv"
set mgn = "$&margin_mv"
echo RESULTS
echo nn = $nnf
echo nn_gm = $nngf
echo nn_agreement_pct = $agr
echo vsw_mv = $vswf
echo bound_mv = $bnd
if nn_agreement_pct > nn_limit_pct
  echo nn check failed: the slope fit and gm/ID at ISS differ by $agr %, more than 5 %, so no margin is given
else
  echo margin_mv = $mgn
end
.endc
.end
