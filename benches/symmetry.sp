stscl_buf complementary pins: input capacitance of A against A_N, and delay of Y against Y_N at fanout one

* The method is that of isotail char: a probe edge at 100 ns and 2 fF gives the output transition, which
* becomes the input slew, the input capacitance is charge over swing at that slew and 2 fF, and the delays
* are taken with both outputs loaded by the larger input capacitance (fanout one).
.param lead=72n stop=40u
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=6.67e-13

* replica bias on a supply of its own, as in the sign-off fixture
VDDB vddb 0 {vdd}
VR vddb vref {vsw}
II iref 0 {iss}
xbias IREF VREF VBN VBP vddb VSS stscl_rbias
Vgnd VSS 0 0

* cell under test; the input sources are reshaped by the control block
VDD vdd 0 {vdd}
VA a 0 pwl(0 {vdd - vsw} 1 {vdd - vsw})
VAN an 0 pwl(0 {vdd} 1 {vdd})
xdut a an y yn VBN VBP vdd VSS stscl_buf
CY y 0 2f
CYN yn 0 2f

.control
set num_threads=1
let vddv = @vdd[dc]
let vswv = @vr[dc]
let low = vddv - vswv
let high = vddv
set low = "$&low"
set high = "$&high"

* ---------- probe: 100 ns from 20 to 80 %, 2 fF, A rising then falling
let slew = 100n
let ramp = slew/0.6
set ramp = "$&ramp"
let t1 = 72n + ramp
set t1 = "$&t1"
alter @va[pwl] = [ 0 $low 72n $low $t1 $high 1 $high ]
alter @van[pwl] = [ 0 $high 72n $high $t1 $low 1 $low ]
tran 10n 40u 0 50n
let y0 = v(y)[0]
let y1 = v(y)[length(v(y))-1]
let yl = y0 + 0.2*(y1 - y0)
let yh = y0 + 0.8*(y1 - y0)
let n0 = v(yn)[0]
let n1 = v(yn)[length(v(yn))-1]
let nl = n0 + 0.2*(n1 - n0)
let nh = n0 + 0.8*(n1 - n0)
meas tran ta when v(y)=yl rise=1
meas tran tb when v(y)=yh rise=1
meas tran tc when v(yn)=nl fall=1
meas tran td when v(yn)=nh fall=1
let tsum = (tb - ta) + (td - tc)
set tsum1 = "$&tsum"
destroy all
alter @va[pwl] = [ 0 $high 72n $high $t1 $low 1 $low ]
alter @van[pwl] = [ 0 $low 72n $low $t1 $high 1 $high ]
tran 10n 40u 0 50n
let y0 = v(y)[0]
let y1 = v(y)[length(v(y))-1]
let yl = y0 + 0.2*(y1 - y0)
let yh = y0 + 0.8*(y1 - y0)
let n0 = v(yn)[0]
let n1 = v(yn)[length(v(yn))-1]
let nl = n0 + 0.2*(n1 - n0)
let nh = n0 + 0.8*(n1 - n0)
meas tran ta when v(y)=yl fall=1
meas tran tb when v(y)=yh fall=1
meas tran tc when v(yn)=nl rise=1
meas tran td when v(yn)=nh rise=1
let tsum = $tsum1 + (tb - ta) + (td - tc)
let slew = tsum/4
set slew = "$&slew"
destroy all
let slew = $slew
let ramp = slew/0.6
set ramp = "$&ramp"
let t1 = 72n + ramp
set t1 = "$&t1"
let tmid = 72n + ramp/2
let slew_ns = 1e9*slew
set slewf = "$&slew_ns"

* ---------- input capacitance: charge over swing at that slew and 2 fF, mean of both edges
alter @va[pwl] = [ 0 $low 72n $low $t1 $high 1 $high ]
alter @van[pwl] = [ 0 $high 72n $high $t1 $low 1 $low ]
tran 10n 40u 0 50n
meas tran qa1 integ i(va) from=0 to=40u
set qa1 = "$&qa1"
meas tran qn1 integ i(van) from=0 to=40u
set qn1 = "$&qn1"
destroy all
alter @va[pwl] = [ 0 $high 72n $high $t1 $low 1 $low ]
alter @van[pwl] = [ 0 $low 72n $low $t1 $high 1 $high ]
tran 10n 40u 0 50n
meas tran qa2 integ i(va) from=0 to=40u
set qa2 = "$&qa2"
meas tran qn2 integ i(van) from=0 to=40u
set qn2 = "$&qn2"
destroy all
let ca = (abs($qa1) + abs($qa2))/2/vswv
let cn = (abs($qn1) + abs($qn2))/2/vswv
let cfo = ca
if cn > ca
  let cfo = cn
end
let cmin = ca
if cn < ca
  let cmin = cn
end
let pin_cap_mismatch_pct = 100*abs(ca - cn)/cmin
set cfo = "$&cfo"
let ca_ff = 1e15*ca
let cn_ff = 1e15*cn
set caf = "$&ca_ff"
set cnf = "$&cn_ff"

* ---------- delays at fanout one, both edges, from the input's 50 % point
alter cy = $cfo
alter cyn = $cfo
alter @va[pwl] = [ 0 $low 72n $low $t1 $high 1 $high ]
alter @van[pwl] = [ 0 $high 72n $high $t1 $low 1 $low ]
tran 10n 40u 0 50n
let y0 = v(y)[0]
let y1 = v(y)[length(v(y))-1]
let ym = (y0 + y1)/2
let n0 = v(yn)[0]
let n1 = v(yn)[length(v(yn))-1]
let nm = (n0 + n1)/2
meas tran tyr when v(y)=ym rise=1
meas tran tnf when v(yn)=nm fall=1
let dyr = tyr - tmid
let dnf = tnf - tmid
set dyr = "$&dyr"
set dnf = "$&dnf"
destroy all
alter @va[pwl] = [ 0 $high 72n $high $t1 $low 1 $low ]
alter @van[pwl] = [ 0 $low 72n $low $t1 $high 1 $high ]
tran 10n 40u 0 50n
let y0 = v(y)[0]
let y1 = v(y)[length(v(y))-1]
let ym = (y0 + y1)/2
let n0 = v(yn)[0]
let n1 = v(yn)[length(v(yn))-1]
let nm = (n0 + n1)/2
meas tran tyf when v(y)=ym fall=1
meas tran tnr when v(yn)=nm rise=1
let dyf = tyf - tmid
let dnr = tnr - tmid
set dyf = "$&dyf"
set dnr = "$&dnr"
destroy all
let dyr = $dyr
let dnf = $dnf
let dyf = $dyf
let dnr = $dnr

* worse edge, in % of the smaller delay of that edge
let rmin = dyr
if dnr < dyr
  let rmin = dnr
end
let fmin = dyf
if dnf < dyf
  let fmin = dnf
end
let rise_pct = 100*abs(dyr - dnr)/rmin
let fall_pct = 100*abs(dyf - dnf)/fmin
let delay_mismatch_pct = rise_pct
if fall_pct > rise_pct
  let delay_mismatch_pct = fall_pct
end
let dyr_us = 1e6*dyr
let dnr_us = 1e6*dnr
let dyf_us = 1e6*dyf
let dnf_us = 1e6*dnf
set dyrf = "$&dyr_us"
set dnrf = "$&dnr_us"
set dyff = "$&dyf_us"
set dnff = "$&dnf_us"
set rpf = "$&rise_pct"
set fpf = "$&fall_pct"
set pmf = "$&pin_cap_mismatch_pct"
set dmf = "$&delay_mismatch_pct"

echo RESULTS
echo input_slew_ns = $slewf
echo cap_a_ff = $caf
echo cap_a_n_ff = $cnf
echo delay_y_rise_us = $dyrf
echo delay_y_n_rise_us = $dnrf
echo delay_y_fall_us = $dyff
echo delay_y_n_fall_us = $dnff
echo rise_mismatch_pct = $rpf
echo fall_mismatch_pct = $fpf
echo pin_cap_mismatch_pct = $pmf
echo delay_mismatch_pct = $dmf
.endc
.end
