stscl_ring five-stage STSCL ring oscillator, schematic netlist, tt, 25 C

* models and cell
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../spice/stscl_buf.spice
.include ../spice/stscl_rbias.spice

* expected stage delay at 1 nA; the time steps and the stop time follow from it
.param tst=0.4u
.param tper={10*tst}
.temp 25

* supplies, and the bias from the replica with 1 nA of IREF and VREF 0.3 V below VDD
vdd vdd 0 1.2
vss vss 0 0
vref vdd vref 0.3
iref iref 0 1n
xub iref vref vbn vbp vdd vss stscl_rbias

* ring, u4 inverting by its swapped outputs
xu0 y y_n n1 n1_n vbn vbp vdd vss stscl_buf
xu1 n1 n1_n n2 n2_n vbn vbp vdd vss stscl_buf
xu2 n2 n2_n n3 n3_n vbn vbp vdd vss stscl_buf
xu3 n3 n3_n n4 n4_n vbn vbp vdd vss stscl_buf
xu4 n4 n4_n y_n y vbn vbp vdd vss stscl_buf

* start
.ic v(n1)=1.2 v(n1_n)=0.9

.tran {tst/100} {15*tper} 0 {tst/100}

* Measurements are made here rather than as .meas lines, because the .meas of ngspice 45 takes neither
* a differential v(a,b) nor deriv; the first four periods are skipped.
.control
set num_threads=1
run
let dy = v(y)-v(y_n)
let d1 = v(n1)-v(n1_n)
let d2 = v(n2)-v(n2_n)
let s2 = deriv(d2)
meas tran ty5 when dy=0 rise=5
meas tran ty6 when dy=0 rise=6
meas tran t1 when d1=0 rise=5
meas tran t2 when d2=0 rise=1 td=$&t1
meas tran ypp pp dy from=$&ty5
meas tran slp find s2 at=$&t2
let period_us = (ty6-ty5)*1e6
let stage_delay_us = (t2-t1)*1e6
let swing_v = ypp/2
let slope_v_per_us = slp*1e-6
echo "period_us = $&period_us"
echo "stage_delay_us = $&stage_delay_us"
echo "swing_v = $&swing_v"
echo "slope_v_per_us = $&slope_v_per_us"
.endc

.end
