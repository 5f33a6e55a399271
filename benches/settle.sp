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
.csparam vinv = {vin}
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_settle.inc

* Input, +vin for copies 0 and 1 and -vin from the sampling step of copy 2
* (period 34 of PLAN_settle)
.param tswap = {34.5*tclk}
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

* The last read falls on the closing clock edge of the plan, so the run
* goes 5 ns past it.
let tstop = (plan_periods + 0.5)*tclk + 5n
tran 1n $&tstop 0 5n uic

* gate lines of the phase driver, timed by tools/gatetime.py against the
* timing that the held-step benches take
set wr_singlescale
wrdata gates.txt v(clk) v(xdut.g_a) v(xdut.gb_a) v(xdut.g_b) v(xdut.gb_b) v(xdut.g_rp) v(xdut.gb_rp) v(xdut.g_rn) v(xdut.gb_rn) v(xdut.g_rz) v(xdut.gb_rz) v(xdut.g_x) v(xdut.gb_x) v(xdut.g_c1cm) v(xdut.gb_c1cm) v(xdut.g_u) v(xdut.gb_u) v(xdut.g_c2cm) v(xdut.gb_c2cm) v(xdut.g_c2y) v(xdut.gb_c2y) v(xdut.g_cdy) v(xdut.gb_cdy) v(xdut.g_cdcm) v(xdut.gb_cdcm) v(xdut.g_cdx) v(xdut.gb_cdx) v(xdut.g_nrm) v(xdut.gb_nrm) v(xdut.g_crs) v(xdut.gb_crs) v(xdut.g_cx) v(xdut.gb_cx) v(xdut.g_phr) v(xdut.gb_phr) v(xdut.g_phc) v(xdut.gb_phc) v(xdut.strobe) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph2) v(xdut.ph2b)
let y = v(yp) - v(yn)
let vref_now = v(vrefp) - v(vrefn)
let vin_diff = v(vinp) - v(vinn)

* ----------------------------------------------------------------------------
* Step 7 of copies 0 and 2
* ----------------------------------------------------------------------------

let residue = vector(2)
let residue[0] = first_residue_1
let residue[1] = first_residue_3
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

* ----------------------------------------------------------------------------
* Steps 5, 6 and 8 against held copies
* ----------------------------------------------------------------------------

* Copies 1 and 3 repeat copies 0 and 2 with the same input and decision and
* hold steps 5, 6 and 8 four periods longer each. Each step is read at the
* clock edge that ends it, where the next step's switches sample it, in the
* short copy and in the held one.
let hold = vector(4)
let hold[0] = first_hold_1
let hold[1] = first_hold_2
let hold[2] = first_hold_3
let hold[3] = first_hold_4
let transfer = vector(4)
let transfer[0] = first_transfer_1
let transfer[1] = first_transfer_2
let transfer[2] = first_transfer_3
let transfer[3] = first_transfer_4
let restore = vector(4)
let restore[0] = first_restore_1
let restore[1] = first_restore_2
let restore[2] = first_restore_3
let restore[3] = first_restore_4
let step7 = vector(4)
let step7[0] = first_residue_1
let step7[1] = first_residue_2
let step7[2] = first_residue_3
let step7[3] = first_residue_4
let store = vector(4)
let store[0] = first_store_2
let store[1] = first_store_4
let store[2] = first_store_6
let store[3] = first_store_8
let next = vector(4)
let next[0] = first_sample_2
let next[1] = first_sample_3
let next[2] = first_sample_4
let next[3] = plan_periods

let valid = 1
let half = vddv/2
let worst5 = 0
let worst6 = 0
let worst8 = 0
let k = 0
while k < 2
  let short = 2*k
  let h = short + 1

  * plan of the held copy
  let longer5 = (restore[h] - transfer[h]) - (restore[short] - transfer[short])
  let longer6 = (step7[h] - restore[h]) - (step7[short] - restore[short])
  let longer8 = (next[h] - store[h]) - (next[short] - store[short])
  let before = (transfer[h] - hold[h]) - (transfer[short] - hold[short])
  let between = (store[h] - step7[h]) - (store[short] - step7[short])
  if longer5 <> 4 or longer6 <> 4 or longer8 <> 4 or before <> 0 or between <> 0
    echo "Error: copy $&h does not hold steps 5, 6 and 8 of copy $&short four periods longer"
    let valid = 0
  end

  * input at the sampling edge and decision in the first and last transfer period
  let copy = vector(2)
  let copy[0] = short
  let copy[1] = h
  let seen_x = vector(2)
  let seen_d = vector(2)
  let j = 0
  while j < 2
    let c = copy[j]
    let tsample = (hold[c] + 0.5)*tclk
    let x = 9
    meas tran x find vin_diff at=$&tsample
    let seen_x[j] = x
    let tread0 = (transfer[c] + 1)*tclk
    let tread1 = restore[c]*tclk
    let found = 0
    foreach tread $&tread0 $&tread1
      let rp = 0
      let rn = 0
      let rz = 0
      meas tran rp find v(xdut.g_rp) at=$tread
      meas tran rn find v(xdut.g_rn) at=$tread
      meas tran rz find v(xdut.g_rz) at=$tread
      let d = 9
      if rp > half and rn < half and rz < half
        let d = 1
      end
      if rn > half and rp < half and rz < half
        let d = -1
      end
      if rz > half and rp < half and rn < half
        let d = 0
      end
      if found = 1 and d <> seen_d[j]
        let d = 9
      end
      let seen_d[j] = d
      let found = 1
    end
    let j = j + 1
  end
  let dk = decision[k]
  let d_short = seen_d[0]
  let d_held = seen_d[1]
  if d_short <> dk or d_held <> dk
    echo "Error: copies $&short and $&h saw decisions $&d_short and $&d_held, not $&dk"
    let valid = 0
  end
  let x_ideal = dk*vinv
  let x_short = seen_x[0]
  let x_held = seen_x[1]
  if abs(x_short - x_ideal) > 10u or abs(x_held - x_ideal) > 10u
    echo "Error: copies $&short and $&h sampled $&x_short and $&x_held V, not $&x_ideal V"
    let valid = 0
  end

  * each step at its closing edge, short copy and held copy
  let tshort = vector(3)
  let tshort[0] = (restore[short] + 0.5)*tclk
  let tshort[1] = (step7[short] + 0.5)*tclk
  let tshort[2] = (next[short] + 0.5)*tclk
  let theld = vector(3)
  let theld[0] = (restore[h] + 0.5)*tclk
  let theld[1] = (step7[h] + 0.5)*tclk
  let theld[2] = (next[h] + 0.5)*tclk
  let error_mv = vector(3)
  let apart_mv = vector(3)
  let drift_mv = vector(3)
  let j = 0
  while j < 3
    let ta = tshort[j]
    let tb = theld[j]
    let tc = tb - 2*tclk
    let td = tb - 4*tclk
    let ya = -9
    let yb = 9
    let yc = 9
    let yd = 9
    meas tran ya find y at=$&ta
    meas tran yb find y at=$&tb
    meas tran yc find y at=$&tc
    meas tran yd find y at=$&td
    let error_mv[j] = 1000*(ya - yb)
    let apart_mv[j] = 1000*(ya - yd)
    let drift_mv[j] = 1000*(yb - yc)
    let j = j + 1
  end

  * The error splits into the two copies' difference one period into the
  * step and the held copy's own change over its four further periods.
  let e5 = error_mv[0]
  let e6 = error_mv[1]
  let e8 = error_mv[2]
  let a5 = apart_mv[0]
  let a6 = apart_mv[1]
  let a8 = apart_mv[2]
  let s5 = drift_mv[0]
  let s6 = drift_mv[1]
  let s8 = drift_mv[2]
  echo "copy $&short against copy $&h, decision $&dk, steps 5 6 8: error_mv $&e5 $&e6 $&e8"
  echo "copy $&short against copy $&h one period into the step: apart_mv $&a5 $&a6 $&a8"
  echo "copy $&h over its last two held periods: drift_mv $&s5 $&s6 $&s8"
  if abs(error_mv[0]) > worst5
    let worst5 = abs(error_mv[0])
  end
  if abs(error_mv[1]) > worst6
    let worst6 = abs(error_mv[1])
  end
  if abs(error_mv[2]) > worst8
    let worst8 = abs(error_mv[2])
  end
  let k = k + 1
end

* Reference droop in the transfer step of the first cycle (D = +1)
let tt0 = (first_transfer_1 + 0.5)*tclk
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
if valid = 1
  echo "step5_error_mv = $&worst5"
  echo "step6_error_mv = $&worst6"
  echo "step8_error_mv = $&worst8"
end
.endc
.end
