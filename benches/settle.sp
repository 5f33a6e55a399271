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

* Input, +vin for copies 0 to 3 and -vin from the sampling step of copy 4
* (period 47 of PLAN_settle)
.param tswap = {47.5*tclk}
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

* The plan ends with a transfer at D = 0 and a restore, which no figure
* reads, so that gates.txt holds the closing and opening of the RZ lines
* for the timing table.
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
* Step 7 of copies 0 and 4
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

* Copy 0 and copy 4 are each followed by three copies with the same input
* and decision that hold step 5, 6 or 8 four periods longer and end there.
* One step is held in each, so the charge that C1 and C2 carry into step 8
* is that of the short copy. Each step is read at the clock edge that ends
* it, in the short copy and in its held copy.
let hold = vector(8)
let transfer = vector(8)
let next = vector(8)
let restore = vector(8)
let step7 = vector(8)
let store = vector(8)
let hold[0] = first_hold_1
let hold[1] = first_hold_2
let hold[2] = first_hold_3
let hold[3] = first_hold_4
let hold[4] = first_hold_5
let hold[5] = first_hold_6
let hold[6] = first_hold_7
let hold[7] = first_hold_8
let transfer[0] = first_transfer_1
let transfer[1] = first_transfer_2
let transfer[2] = first_transfer_3
let transfer[3] = first_transfer_4
let transfer[4] = first_transfer_5
let transfer[5] = first_transfer_6
let transfer[6] = first_transfer_7
let transfer[7] = first_transfer_8
let next[0] = first_sample_2
let next[1] = first_sample_3
let next[2] = first_sample_4
let next[3] = first_sample_5
let next[4] = first_sample_6
let next[5] = first_sample_7
let next[6] = first_sample_8
let next[7] = first_transfer_9

* copies without the step hold -1
let restore[0] = first_restore_1
let restore[1] = -1
let restore[2] = first_restore_2
let restore[3] = first_restore_3
let restore[4] = first_restore_4
let restore[5] = -1
let restore[6] = first_restore_5
let restore[7] = first_restore_6
let step7[0] = first_residue_1
let step7[1] = -1
let step7[2] = -1
let step7[3] = first_residue_2
let step7[4] = first_residue_3
let step7[5] = -1
let step7[6] = -1
let step7[7] = first_residue_4
let store[0] = first_store_2
let store[1] = -1
let store[2] = -1
let store[3] = first_store_6
let store[4] = first_store_8
let store[5] = -1
let store[6] = -1
let store[7] = first_store_12

let valid = 1
let half = vddv/2
let worst_step = vector(3)
let worst_step[0] = 0
let worst_step[1] = 0
let worst_step[2] = 0
let k = 0
while k < 2
  let base = 4*k
  let dk = decision[k]

  * input at the sampling edge and decision in the first and last transfer period
  let c = base
  while c < base + 4
    let tsample = (hold[c] + 0.5)*tclk
    let x = 9
    meas tran x find vin_diff at=$&tsample
    if abs(x - dk*vinv) > 10u
      echo "Error: copy $&c sampled $&x V, not $&dk times $&vinv V"
      let valid = 0
    end
    let transfer_end = restore[c]
    if transfer_end < 0
      let transfer_end = next[c]
    end
    let tread0 = (transfer[c] + 1)*tclk
    let tread1 = transfer_end*tclk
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
      if d <> dk
        echo "Error: copy $&c saw decision $&d at $tread s, not $&dk"
        let valid = 0
      end
    end
    let c = c + 1
  end

  * first and last period of the step in the short copy and in the held copy
  let j = 0
  while j < 3
    let held = base + 1 + j
    if j = 0
      let step = 5
      let short_start = transfer[base]
      let short_end = restore[base]
      let held_start = transfer[held]
    end
    if j = 1
      let step = 6
      let short_start = restore[base]
      let short_end = step7[base]
      let held_start = restore[held]
    end
    if j = 2
      let step = 8
      let short_start = store[base]
      let short_end = next[base]
      let held_start = store[held]
    end
    let held_end = next[held]
    let longer = (held_end - held_start) - (short_end - short_start)
    let lead_short = short_start - hold[base]
    let lead_held = held_start - hold[held]
    if held_start < 0 or longer <> 4 or lead_short <> lead_held
      echo "Error: copy $&held does not repeat copy $&base with step $&step held four periods longer"
      let valid = 0
    end

    * The error splits into the difference between the copies where the
    * short one ends and the held copy's own change after that.
    let ta = (short_end + 0.5)*tclk
    let tb = (held_end + 0.5)*tclk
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
    let error_mv = 1000*(ya - yb)
    let apart_mv = 1000*(ya - yd)
    let drift_mv = 1000*(yb - yc)
    echo "copy $&base against copy $&held, decision $&dk, step $&step: error_mv $&error_mv apart_mv $&apart_mv drift_mv $&drift_mv"
    if abs(error_mv) > worst_step[j]
      let worst_step[j] = abs(error_mv)
    end
    let j = j + 1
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
let worst5 = worst_step[0]
let worst6 = worst_step[1]
let worst8 = worst_step[2]
if valid = 1
  echo "step5_error_mv = $&worst5"
  echo "step6_error_mv = $&worst6"
  echo "step8_error_mv = $&worst8"
end
.endc
.end
