model_residue: held cycles for the model's residue and settling parameters
* ----------------------------------------------------------------------------
* model_residue.sp    residue fit and hold-step settling, one run
* ----------------------------------------------------------------------------

* One sample of x = 0.1031 V is followed by nine cycles with forced
* decisions 0, 0, +1, +1, +1, 0, -1, -1, -1, which walk an ideal x through
* 0.206, 0.412, 0.325, 0.150, -0.201, -0.402, -0.303 and -0.106 V, so every
* decision is seen at three levels and the levels span +-0.41 V. Each cycle
* doubles the error of the level before it, so the extreme levels come
* early, and the late ones keep room to drift within their decision's range.
* The input is 0.1031 V and not 0.103 V, because at 0.103 V the ff_hot run
* stopped with "timestep too small" at 25.2 us. Each cycle writes
* residue.txt for the fits of tools/residue.py, and settle.txt with y at the
* rising edge of step 7, 100 and 200 ns after it, at the strobe and at the
* end of the step. The decision of a cycle is read from the reference
* enables of its transfer step, so the file follows the plan of the
* Makefile.
*
* The phase driver stays on transistors, because the residue errors follow
* the charge that the switches leave at their openings. The timed gate lines
* of benches/held.inc moved the error of a cycle by up to 0.11 mV
* (doc/design_notes.rst 5.18).
.param tramp = 0.2u
.param vin   = 0.1031
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_model_residue.inc

Vinp vinp_s 0 {vcm + vin/2}
Vinn vinn_s 0 {vcm - vin/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.control
set num_threads=1
save v(yp) v(yn) v(vrefp) v(vrefn) v(oap) v(oan) v(vcm) v(f_rp) v(f_rn)
let tstop = (plan_periods + 0.5)*tclk
tran 1n $&tstop 0 20n uic
let y = v(yp) - v(yn)
let vref_now = v(vrefp) - v(vrefn)
let cm = (v(oap) + v(oan))/2 - v(vcm)
let chosen = v(f_rp) - v(f_rn)

* cycle j starts at period 9 + 4j of seq_model_residue.inc
let cycles = (plan_periods - 8)/4
echo "" > residue.txt
echo "" > settle.txt
let cm_mv = 0
let j = 0
while j < cycles
  let first = 9 + 4*j
  let tstore = (first - 1 + 1.5)*tclk - 5n
  let ttransfer = (first + 1.5)*tclk - 5n
  let tedge = (first + 2 + 0.5)*tclk
  let t100 = tedge + 100n
  let t200 = tedge + 200n
  let tstrobe = (first + 3)*tclk
  let tresidue = (first + 2 + 1.5)*tclk - 5n
  let x = 9
  let yr = 9
  let vr = 0
  let ys = 9
  let y1 = 9
  let y2 = 9
  let yc = 9
  let dv = 0
  let cmr = 1
  meas tran x find y at=$&tstore
  meas tran yr find y at=$&tresidue
  meas tran vr find vref_now at=$&ttransfer
  meas tran dv find chosen at=$&ttransfer
  meas tran ys find y at=$&tedge
  meas tran y1 find y at=$&t100
  meas tran y2 find y at=$&t200
  meas tran yc find y at=$&tstrobe
  meas tran cmr find cm at=$&tresidue
  let d = 0
  if dv > 0.5*vddv
    let d = 1
  end
  if dv < -0.5*vddv
    let d = -1
  end
  if 1000*abs(cmr) > cm_mv
    let cm_mv = 1000*abs(cmr)
  end
  echo "cycle $&j $&d $&x $&yr $&vr" >> residue.txt
  echo "settle $&j $&ys $&y1 $&y2 $&yc $&yr" >> settle.txt
  let j = j + 1
end
echo "cm_error_mv = $&cm_mv"
.endc
.end
