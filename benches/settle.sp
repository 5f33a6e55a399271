settle: hold-phase settling of a full-scale residue step
* ----------------------------------------------------------------------------
* settle.sp    residue step settling to 0.25 mV
* ----------------------------------------------------------------------------

* Two held cycles take x = +20 mV with D = +1 and x = -20 mV with D = -1, so
* step 7 moves y by about 0.48 V from the value that step 6 restores, the
* largest residue step that the redundancy allows. The time counts from the
* rising clock edge of step 7 to the last exit from the 0.25 mV band before
* the falling edge, around the value at the end of the step. A final value
* more than 1 mV from 2x - D Vref, or a step that never leaves a 10 mV band
* around its start, counts as a failure.
.param tramp = 0.2u
.param vin   = 0.02
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_settle.inc

* Input, +vin for the first sample and -vin from the second
.param tswap = {12.5*tclk}
Vinp vinp_s 0 pwl(0 {vcm + vin/2} {tswap} {vcm + vin/2} {tswap + 1n} {vcm - vin/2})
Vinn vinn_s 0 pwl(0 {vcm - vin/2} {tswap} {vcm - vin/2} {tswap + 1n} {vcm + vin/2})
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.control
set num_threads=1
save v(yp) v(yn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm) v(ibias) v(clk)
save v(xdut.g_a) v(xdut.gb_a) v(xdut.g_b) v(xdut.gb_b) v(xdut.g_rp) v(xdut.gb_rp) v(xdut.g_rn)
save v(xdut.gb_rn) v(xdut.g_rz) v(xdut.gb_rz) v(xdut.g_x) v(xdut.gb_x) v(xdut.g_c1cm) v(xdut.gb_c1cm)
save v(xdut.g_u) v(xdut.gb_u) v(xdut.g_c2cm) v(xdut.gb_c2cm) v(xdut.g_c2y) v(xdut.gb_c2y) v(xdut.g_cdy)
save v(xdut.gb_cdy) v(xdut.g_cdcm) v(xdut.gb_cdcm) v(xdut.g_cdx) v(xdut.gb_cdx) v(xdut.g_nrm) v(xdut.gb_nrm)
save v(xdut.g_crs) v(xdut.gb_crs) v(xdut.g_cx) v(xdut.gb_cx) v(xdut.g_phr) v(xdut.gb_phr) v(xdut.g_phc)
save v(xdut.gb_phc) v(xdut.strobe) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph2) v(xdut.ph2b)
let tstop = (plan_periods + 0.5)*tclk
tran 1n $&tstop 0 5n uic

* gate lines of the phase driver, timed by tools/gatetime.py against the
* timing that the held-step benches take
set wr_singlescale
wrdata gates.txt v(clk) v(xdut.g_a) v(xdut.gb_a) v(xdut.g_b) v(xdut.gb_b) v(xdut.g_rp) v(xdut.gb_rp) v(xdut.g_rn) v(xdut.gb_rn) v(xdut.g_rz) v(xdut.gb_rz) v(xdut.g_x) v(xdut.gb_x) v(xdut.g_c1cm) v(xdut.gb_c1cm) v(xdut.g_u) v(xdut.gb_u) v(xdut.g_c2cm) v(xdut.gb_c2cm) v(xdut.g_c2y) v(xdut.gb_c2y) v(xdut.g_cdy) v(xdut.gb_cdy) v(xdut.g_cdcm) v(xdut.gb_cdcm) v(xdut.g_cdx) v(xdut.gb_cdx) v(xdut.g_nrm) v(xdut.gb_nrm) v(xdut.g_crs) v(xdut.gb_crs) v(xdut.g_cx) v(xdut.gb_cx) v(xdut.g_phr) v(xdut.gb_phr) v(xdut.g_phc) v(xdut.gb_phc) v(xdut.strobe) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph2) v(xdut.ph2b)
let y = v(yp) - v(yn)
let vref_now = v(vrefp) - v(vrefn)
let vin_diff = v(vinp) - v(vinn)

* residue periods and decisions of the two cycles, from seq_settle.inc
let residue = vector(2)
let residue[0] = 11
let residue[1] = 19
let decision = vector(2)
let decision[0] = 1
let decision[1] = -1
let worst = 0
let k = 0
while k < 2
  let tedge = (residue[k] + 0.5)*tclk
  let tfinal = tedge + tclk - 5n
  let tmiddle = tedge + 0.5*tclk
  let tsample = tedge - 6*tclk
  let ttransfer = tedge - tclk - 5n
  let ystart = -9
  let yfinal = 9
  let x = 9
  let vref_t = 0
  let tlast = 1
  let error_middle = 1
  meas tran ystart find y at=$&tedge
  meas tran yfinal find y at=$&tfinal
  meas tran x find vin_diff at=$&tsample
  meas tran vref_t find vref_now at=$&ttransfer
  let error = abs(y - yfinal)
  meas tran tlast when error=0.25m cross=last from=$&tedge to=$&tmiddle
  meas tran error_middle find error at=$&tmiddle
  let t_ns = (tlast - tedge)*1e9
  let dk = decision[k]
  let ideal = 2*x - dk*vref_t
  let miss_mv = 1000*(yfinal - ideal)
  let step_mv = 1000*(yfinal - ystart)
  if error_middle > 0.25m
    echo "cycle $&k still $&error_middle V from its final value at the falling clock edge"
    let t_ns = 1e4
  end
  if abs(miss_mv) > 1
    echo "cycle $&k ends $&miss_mv mV from 2x - D Vref"
    let t_ns = 1e4
  end
  if abs(step_mv) < 10
    echo "cycle $&k moved y by $&step_mv mV only"
    let t_ns = 1e4
  end
  echo "cycle $&k decision $&dk x $&x y_start $&ystart y_final $&yfinal miss_mv $&miss_mv t_ns $&t_ns"
  if t_ns > worst
    let worst = t_ns
  end
  let k = k + 1
end

* Reference droop in the transfer step of the first cycle (D = +1)
let tt0 = (9 + 0.5)*tclk
let tt1 = tt0 + tclk - 5n
meas tran vref_min min vref_now from=$&tt0 to=$&tt1
meas tran vref_end find vref_now at=$&tt1
meas tran vcm_min min v(vcm) from=$&tt0 to=$&tt1
meas tran vcm_max max v(vcm) from=$&tt0 to=$&tt1
let ref_droop_mv = 1000*(vrefv - vref_min)
let ref_end_error_mv = 1000*(vrefv - vref_end)
echo "ref_droop_mv = $&ref_droop_mv"
echo "ref_end_error_mv = $&ref_end_error_mv"
meas tran ibias_v find v(ibias) at=$&tt0
echo "t_settle_ns = $&worst"
.endc
.end
