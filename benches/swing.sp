stscl_buf and stscl_mux2 swing, fed by stscl_rbias, against 4 nn UT with nn fitted on the on-side pair device

.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* supplies: VDDB (replica, IREF, VREF), VDD (cells)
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

* multiplexer, every input a drop below VDD that the control block sets for each way
VS   vdd s   {vsw}
VSN  vdd sn  0
VA0  vdd a0  0
VA0N vdd a0n {vsw}
VA1  vdd a1  {vsw}
VA1N vdd a1n 0
Xm a0 a0n a1 a1n s sn ym ymn VBN VBP vdd VSS stscl_mux2

* one pair device alone for each way, its source and drain set to those of the way's on-side device; one sweep
* of VGS drives all five gates
VGS gs 0 0
VSF0 sf0 0 0
VDF0 df0 sf0 0
EGF0 gf0 sf0 gs 0 1
XF0 df0 gf0 sf0 0 sg13_lv_nmos w=800n l=130n ng=2
VSF1 sf1 0 0
VDF1 df1 sf1 0
EGF1 gf1 sf1 gs 0 1
XF1 df1 gf1 sf1 0 sg13_lv_nmos w=800n l=130n ng=2
VSF2 sf2 0 0
VDF2 df2 sf2 0
EGF2 gf2 sf2 gs 0 1
XF2 df2 gf2 sf2 0 sg13_lv_nmos w=800n l=130n ng=2
VSF3 sf3 0 0
VDF3 df3 sf3 0
EGF3 gf3 sf3 gs 0 1
XF3 df3 gf3 sf3 0 sg13_lv_nmos w=800n l=130n ng=2
VSF4 sf4 0 0
VDF4 df4 sf4 0
EGF4 gf4 sf4 gs 0 1
XF4 df4 gf4 sf4 0 sg13_lv_nmos w=800n l=130n ng=2

* circuit temperature in C
Bt tc 0 V=temper

.control
set num_threads=1
* the two values of nn must agree within this in every way, or the bench gives no margin at all
let nn_limit_pct = 5

* one entry per way: 0 is the buffer, 1 to 4 the multiplexer
let vds = vector(5)*0
let vsb = vector(5)*0
let swing = vector(5)*0
let nn = vector(5)*0
let nn_gm = vector(5)*0
let agreement = vector(5)*0

* ---------- buffer, A high: Y_N low, XMA on
op
let ut = boltz*(v(tc) - kelvin)/echarge
let issv = @ii[dc]
let vswv = @vr[dc]
set ut = "$&ut"
set iss = "$&issv"
set vsw = "$&vswv"
let vds[0] = v(yn) - v(xb.t)
let vsb[0] = v(xb.t)
let swing[0] = v(vdd) - v(yn)

* ---------- buffer, A_N high: Y low, XMB on
* The buffer keeps the fit at the first way's device and takes the smaller of its two swings.
alter va dc = $vsw
alter van dc = 0
op
let sw2 = v(vdd) - v(y)
if sw2 < swing[0]
  let swing[0] = sw2
end

* Each multiplexer way is fitted at its own on-side data-pair device, whose source is the drain of the on-side
* select device below it. A1 is held opposite to A0, so the off select device's leakage reaches the output that
* stays high and the low output carries ISS less that leakage, the smaller of the two swings.

* ---------- multiplexer, S low, A0 high: Y_N low, XMA0 on
op
let vds[1] = v(ymn) - v(xm.t0)
let vsb[1] = v(xm.t0)
let swing[1] = v(vdd) - v(ymn)

* ---------- multiplexer, S low, A0 low: Y low, XMA0N on
alter va0 dc = $vsw
alter va0n dc = 0
alter va1 dc = 0
alter va1n dc = $vsw
op
let vds[2] = v(ym) - v(xm.t0)
let vsb[2] = v(xm.t0)
let swing[2] = v(vdd) - v(ym)

* ---------- multiplexer, S high, A1 high: Y_N low, XMA1 on
alter vs dc = 0
alter vsn dc = $vsw
op
let vds[3] = v(ymn) - v(xm.t1)
let vsb[3] = v(xm.t1)
let swing[3] = v(vdd) - v(ymn)

* ---------- multiplexer, S high, A1 low: Y low, XMA1N on
alter va0 dc = 0
alter va0n dc = $vsw
alter va1 dc = $vsw
alter va1n dc = 0
op
let vds[4] = v(ym) - v(xm.t1)
let vsb[4] = v(xm.t1)
let swing[4] = v(vdd) - v(ym)

* ---------- weak-inversion sweep of the pair devices at each way's on-side VDS and VSB
foreach k 0 1 2 3 4
  let x = vsb[$k]
  set vsbk = "$&x"
  let x = vds[$k]
  set vdsk = "$&x"
  echo pair device of way $k swept at VDS $vdsk V and VSB $vsbk V
  alter vsf$k dc = $vsbk
  alter vdf$k dc = $vdsk
end
dc vgs 0 0.7 0.2m
let vgs = v(gs)
foreach k 0 1 2 3 4
  let id = -i(vdf$k)
  let lid = ln(id)

  * least-squares slope of ln(ID) over ISS/2 <= ID <= ISS
  let w = (id ge $iss/2) * (id le $iss)
  let np = length(w)
  let s0 = np*mean(w)
  let s1 = np*mean(w*vgs)
  let s2 = np*mean(w*vgs*vgs)
  let t0 = np*mean(w*lid)
  let t1 = np*mean(w*vgs*lid)
  let slope = (s0*t1 - s1*t0)/(s0*s2 - s1*s1)
  let nn[$k] = 1/($ut*slope)

  * gm/ID at ISS
  let gmid = deriv(lid)
  meas dc gmid_iss find gmid when id=$iss
  let nn_gm[$k] = 1/($ut*gmid_iss)
  let agreement[$k] = 100*abs(nn_gm[$k] - nn[$k])/nn[$k]
end
destroy all

* ---------- figures, one case per way
let worst = vecmax(agreement)
set limit = "$&nn_limit_pct"
echo RESULTS
foreach k 0 1 2 3 4
  if $k = 0
    echo case: stscl_buf Y_N low through A and Y low through A_N
  end
  if $k = 1
    echo case: stscl_mux2 Y_N low through A0 with S low
  end
  if $k = 2
    echo case: stscl_mux2 Y low through A0_N with S low
  end
  if $k = 3
    echo case: stscl_mux2 Y_N low through A1 with S high
  end
  if $k = 4
    echo case: stscl_mux2 Y low through A1_N with S high
  end
  let x = nn[$k]
  set f = "$&x"
  echo nn = $f
  let x = nn_gm[$k]
  set f = "$&x"
  echo nn_gm = $f
  let x = agreement[$k]
  set f = "$&x"
  echo nn_agreement_pct = $f
  let vsw_mv = 1000*swing[$k]
  set f = "$&vsw_mv"
  echo vsw_mv = $f
  let bound_mv = 4000*nn[$k]*$ut
  set f = "$&bound_mv"
  echo bound_mv = $f
  let margin_mv = vsw_mv - bound_mv
  if agreement[$k] > nn_limit_pct
    let x = agreement[$k]
    set f = "$&x"
    echo nn check failed: the slope fit and gm/ID at ISS differ by $f %, more than $limit %, so no margin is given
  else
    set f = "$&margin_mv"
    if worst > nn_limit_pct
      echo no margin: the nn check failed in another way
    else
      echo margin_mv = $f
    end
  end
end
.endc
.end
