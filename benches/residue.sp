residue: residue gain error and offsets at D = -1, 0 and +1
* ----------------------------------------------------------------------------
* residue.sp    held cycles for the residue fit
* ----------------------------------------------------------------------------

* One sample of x = 0.2 V is followed by seven cycles with forced decisions
* 0, +1, +1, +1, -1, 0, -1, which walk the residue through 0.4, 0.3, 0.1,
* -0.3, -0.1, -0.2 and 0.1 V, so every decision is seen at two or more
* inputs. Each cycle writes the value that CD stored, the residue at the end
* of step 7 and the reference that C1 took, and tools/residue.py fits
* y = (1 + g)(2x - D Vref) + o_D.
.param tramp = 0.2u
.param vin   = 0.2
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_residue.inc

Vinp vinp_s 0 {vcm + vin/2}
Vinn vinn_s 0 {vcm - vin/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.control
set num_threads=1
save v(yp) v(yn) v(vrefp) v(vrefn) v(oap) v(oan)
let tstop = (plan_periods + 0.5)*tclk
tran 1n $&tstop 0 20n uic
let y = v(yp) - v(yn)
let vref_now = v(vrefp) - v(vrefn)
let cm = (v(oap) + v(oan))/2

* decisions of the cycles, from seq_residue.inc; cycle j starts at period 9 + 4j
let decision = vector(7)
let decision[0] = 0
let decision[1] = 1
let decision[2] = 1
let decision[3] = 1
let decision[4] = -1
let decision[5] = 0
let decision[6] = -1
echo "" > residue.txt
let j = 0
while j < 7
  let first = 9 + 4*j
  let tstore = (first - 1 + 1.5)*tclk - 5n
  let ttransfer = (first + 1.5)*tclk - 5n
  let tresidue = (first + 2 + 1.5)*tclk - 5n
  let x = 9
  let yr = 9
  let vr = 0
  meas tran x find y at=$&tstore
  meas tran yr find y at=$&tresidue
  meas tran vr find vref_now at=$&ttransfer
  let d = decision[j]
  echo "cycle $&j $&d $&x $&yr $&vr" >> residue.txt
  let j = j + 1
end
let tcm = (plan_periods - 0.5)*tclk
meas tran out_cm_v find cm at=$&tcm
.endc
.end
