stscl_rbias driving one stscl_buf, on a bias supply of its own

* bench controls (changed with alterparam by the control block below)
*   ist: IREF before the step, as a fraction of iss (1 = no step)
*   pu:  1 = supplies ramp from 0 (power-up), 0 = supplies at vdd from t = 0
*   hold: 1 = VBP held (to 0 or to VDDB, by vbph) until the end of the ramp
*   mblk: buffer tails in the modelled block
.param ist=1 pu=0 hold=0 vbph=0 tramp=100u tst=20u trs=100n mblk=393
* the load on both bias nets where a row names none
.param cvbp=10f
.option gmin=1e-15 abstol=1e-15 reltol=1e-5 method=gear

* supplies: VDDB (replica, IREF, VREF), VDD (buffer), VDDK (modelled block)
VDDB vddb 0 PWL(0 {vdd*(1-pu)} {tramp} {vdd})
VDD  vdd  0 PWL(0 {vdd*(1-pu)} {tramp} {vdd})
VDDK vddk 0 PWL(0 {vdd*(1-pu)} {tramp} {vdd})
VR vddb vref {vsw}
* ideal current sink from IREF, stepped from ist*iss to iss at tst
II iref 0 PWL(0 {iss*ist} {tst} {iss*ist} {tst+trs} {iss})

xrb IREF VREF VBN VBP VDDB VSS stscl_rbias
Vgnd VSS 0 0
* probe that carries the value of iss (1 ohm)
Iprb 0 nprb {iss}
Rprb nprb 0 1
Cbp VBP 0 {cvbp}
Cbn VBN 0 {cvbp}

* one buffer, input fully switched: A at VDD, A_N at VDD - VSW; its own ground source for its current
VAN vdd an {vsw}
Xb vdd an y yn VBN VBP vdd vssb stscl_buf
Vssb vssb 0 0

* modelled block: one buffer-like tail with m = mblk on VBN (gate buffered by an ideal VCVS, so
* that only the bench capacitors load VBN), drain on its own supply VDDK
EK gk 0 VBN 0 1
XK vddk gk 0 0 sg13_hv_nmos w=300n l=1u ng=1 m={mblk}

* start-up hold of VBP during the ramp (switch open otherwise; roff = 1e20 ohm)
EH vbph 0 vddb 0 {vbph}
VH hctl 0 PWL(0 {hold} {tramp} {hold} {tramp*1.01} 0)
SH VBP vbph hctl 0 swh
.model swh sw vt=0.5 vh=0.1 ron=1e4 roff=1e20

.control
set num_threads=1
* ---------- settled point at IREF = ISS
op
let vsw_v = v(vddb) - v(vref)
let iss_v = v(nprb)
let swing = v(vdd) - v(yn)
let itail = i(vssb)
let swing_error_pct = 100*abs(swing - vsw_v)/vsw_v
let tail_error_pct = 100*abs(itail - iss_v)/iss_v
let margin_mv = 1000*v(vbn)
if (v(vdd) - v(vbp)) < v(vbn)
  let margin_mv = 1000*(v(vdd) - v(vbp))
end
let ik_warm = -i(vddk)
let cv = @cbp[capacitance]
* time scale: every window scales with 1 nA / iss (1 pF at 1 nA slews 1 V per ms)
let kk = 1e-9/iss_v
* step window from the load: 100 us plus 2 ms per pF on each bias net, at 1 nA
let twin = (100e-6 + 2e-3*cv/1e-12)*kk
let tstep_s = 20e-6*kk
let tpu_s = 12e-3*kk
let tpumax_s = 10e-6*kk
let tramp_s = 100e-6*kk
let trise_s = 100e-9*kk
let tstop = tstep_s + twin
let tmax = twin/4000
print swing itail v(vbn) v(vbp) ik_warm
set swe = "$&swing_error_pct"
set tle = "$&tail_error_pct"
set mgn = "$&margin_mv"
set vbnw = "$&v(vbn)"
set vbpw = "$&v(vbp)"
set ikw = "$&ik_warm"
set tstop = "$&tstop"
set tmax = "$&tmax"
set tst = "$&tstep_s"
set tpu = "$&tpu_s"
set tpum = "$&tpumax_s"
set trmp = "$&tramp_s"
set trse = "$&trise_s"
* ---------- step of IREF from 0.9 ISS to ISS at tst (20 us at 1 nA), rise 100 ns at 1 nA
alterparam ist=0.9
alterparam tst=$tst
alterparam trs=$trse
alterparam tramp=$trmp
reset
tran $tmax $tstop 0 $tmax
let n = length(time) - 1
let vbp0 = v(vbp)[0]
let vbn0 = v(vbn)[0]
let vbpf = v(vbp)[n]
let vbnf = v(vbn)[n]
let dbp = vbpf - vbp0
let dbn = vbnf - vbn0
* overshoot beyond the final value, in the direction of the step, in % of the step
if dbp > 0
  meas tran pkbp max v(vbp) from=$tst to=$tstop
  let osbp = 100*(pkbp - vbpf)/abs(dbp)
else
  meas tran pkbp min v(vbp) from=$tst to=$tstop
  let osbp = 100*(vbpf - pkbp)/abs(dbp)
end
if dbn > 0
  meas tran pkbn max v(vbn) from=$tst to=$tstop
  let osbn = 100*(pkbn - vbnf)/abs(dbn)
else
  meas tran pkbn min v(vbn) from=$tst to=$tstop
  let osbn = 100*(vbnf - pkbn)/abs(dbn)
end
let overshoot_pct = osbp
if osbn > osbp
  let overshoot_pct = osbn
end
if overshoot_pct < 0
  let overshoot_pct = 0
end
* settling: last time either node is more than 2 % of its step away from its final value
let ebp = abs(v(vbp) - vbpf) - 0.02*abs(dbp)
let ebn = abs(v(vbn) - vbnf) - 0.02*abs(dbn)
let tv = time
let klast = 0
let k = 0
while k <= n
  if ebp[k] > 0
    let klast = k
  end
  if ebn[k] > 0
    let klast = k
  end
  let k = k + 1
end
let settle_us = 1e6*(tv[klast] - $tst)
* end-of-window check: drift over the last 10 % of the window, in % of the step
let kq = floor(0.9*n)
let tail_drift_pct = 100*abs(v(vbn)[n] - v(vbn)[kq])/abs(dbn)
let dbp_mv = 1000*dbp
let dbn_mv = 1000*dbn
print dbp_mv dbn_mv osbp osbn tail_drift_pct
set osp = "$&overshoot_pct"
set stu = "$&settle_us"
* ---------- power-up: supplies ramp from 0 in tramp with IREF on, 1 pF on each bias net,
* VBP held at 0 V or at VDDB until the end of the ramp, modelled block on VBN
let pkr = 0
let same = 1
foreach vh 0 1
  alterparam ist=1
  alterparam pu=1
  alterparam hold=1
  alterparam vbph=$vh
  reset
  alter cbp 1e-12
  alter cbn 1e-12
  tran $tpum $tpu 0 $tpum
  let nn = length(time) - 1
  let ik = -i(vddk)
  meas tran ikpk max ik
  let ratio = ikpk/$ikw
  let dvbn_mv = 1000*abs(v(vbn)[nn] - $vbnw)
  let dvbp_mv = 1000*abs(v(vbp)[nn] - $vbpw)
  let ikend = ik[nn]
  echo powerup with VBP held at $vh x VDDB during the ramp
  print ikpk ikend ratio dvbn_mv dvbp_mv
  set r$vh = "$&ratio"
  set s$vh = 1
  if dvbn_mv > 1
    set s$vh = 0
  end
  if dvbp_mv > 1
    set s$vh = 0
  end
end
let powerup_peak_ratio = $r0
if $r1 > $r0
  let powerup_peak_ratio = $r1
end
let powerup_same = $s0 * $s1
set ppr = "$&powerup_peak_ratio"
set pps = "$&powerup_same"
echo RESULTS
echo swing_error_pct = $swe
echo tail_error_pct = $tle
echo overshoot_pct = $osp
echo margin_mv = $mgn
echo settle_us = $stu
echo powerup_peak_ratio = $ppr
echo powerup_same = $pps
.endc
.end
