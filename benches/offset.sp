offset: input-referred residue offset after polarity reversal
* ----------------------------------------------------------------------------
* offset.sp    residue offset at vin = 0, D = 0
* ----------------------------------------------------------------------------

* One sample and one cycle at vin = 0. The offset is y7 - y2, the sampling
* error plus one cycle's residue error, because every later cycle repeats
* the latter. The model's residue deck covers D = +1 and -1 away from x = 0.
*
* A broken loop also reads a small y7 - y2, because both outputs collapse
* to the same level. The run therefore fails unless the output common mode
* is within 50 mV of vcm at both read points and one more cycle at D = +1
* lands within 5 mV of 2 y7 - Vref, about 1% of its 0.5 V swing. Under
* mismatch the working circuit's common mode still reads up to 23 mV off at
* tt and 35 mV at ss_cold at these points, and a collapsed loop 600 mV.
.param tramp = 0.2u
.include $ROOT/benches/held.inc
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_offset.inc

Vinp vinp_s 0 {vcm}
Vinn vinn_s 0 {vcm}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_held

.control
set num_threads=1
save v(yp) v(yn) v(oap) v(oan) v(vcm) v(vrefp) v(vrefn)
let tstop = (plan_periods + 0.5)*tclk
tran 1n $&tstop 0 20n uic
let y = v(yp) - v(yn)
let cm = (v(oap) + v(oan))/2 - v(vcm)
let vref_now = v(vrefp) - v(vrefn)
let lsb = 2*vrefv/1024

* hold and residue periods, from seq_offset.inc
let t2 = (first_hold_1 + 1.5)*tclk - 5n
let t7 = (first_residue_1 + 1.5)*tclk - 5n
let tref = (first_transfer_2 + 1.5)*tclk - 5n
let tcheck = (first_residue_2 + 1.5)*tclk - 5n
meas tran y2 find y at=$&t2
meas tran y7 find y at=$&t7
let vos = (y7 - y2)/lsb
echo "y2_v = $&y2"

* state of the run
meas tran cm2 find cm at=$&t2
meas tran cm7 find cm at=$&t7
meas tran vr find vref_now at=$&tref
meas tran ycheck find y at=$&tcheck
let cm_mv = 1000*abs(cm2)
if abs(cm7) > abs(cm2)
  let cm_mv = 1000*abs(cm7)
end
let gain_error_mv = 1000*(ycheck - (2*y7 - vr))
echo "cm_error_mv = $&cm_mv"
echo "check_error_mv = $&gain_error_mv"
if cm_mv > 50
  echo "the output common mode is $&cm_mv mV from vcm at a read point"
  let vos = 1000
end
if abs(gain_error_mv) > 5
  echo "the D = +1 cycle ends $&gain_error_mv mV from 2 y7 - Vref"
  let vos = 1000
end
echo "vos_lsb = $&vos"
.endc
.end
