startup: output common mode up to the first two decisions after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    whole macro from a cold supply ramp
* ----------------------------------------------------------------------------

* Every node starts at 0 V, and the supply, references, bias and input ramp
* up together in 1 us. The FSM is in reset through the ramp and two periods
* more and then converts vin = +0.3 V. The run ends once that conversion has
* taken its first two decisions. The figure is the largest output
* common-mode error at the end of every period that ends 10 us or more after
* the ramp, and the largest over all of its periods is printed beside it.
* D1 and D2 must equal the ideal +1 and 0 of this input, which a latched
* (+1, +1 or -1, -1) or dead (0, 0) differential loop never gives, and a
* mismatch counts as a failure.
.param tramp = 1u
.param vin   = 0.3
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/comb_ramp_1us.inc
.include $ROOT/build/comb_edge.inc
.csparam tramp = {tramp}
.csparam vinv  = {vin}
.model fsmcosim d_cosim simulation="$ROOT/build/fsm_top" delay=0.3n

* Reset released a quarter period before the rising edge that starts the
* conversion
.param tstart = {3.5*tclk}
.csparam tstart = {tstart}
Vrst   rst_s    0 pwl(0 0 {tstart - 0.25*tclk} 0 {tstart - 0.25*tclk + 1n} {vdd})
Rrst   rst_s    rst_n 100
Ven    en       0 {vdd}
Vinp   vinp_s   0 pwl(0 0 {tramp} {vcm + vin/2})
Vinn   vinn_s   0 pwl(0 0 {tramp} {vcm - vin/2})
Rinp   vinp_s   vinp 1k
Rinn   vinn_s   vinn 1k

xadc vdd vss ibias vinp vinn vrefp vrefn vcm clk rst_n en done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 adc

.control
set num_threads=1
save v(xadc.oap) v(xadc.oan) v(vcm) v(xadc.hi) v(xadc.lo)
let tstop = tstart + 15*tclk
tran 5n $&tstop 0 20n uic
let cm = (v(xadc.oap) + v(xadc.oan))/2 - v(vcm)

* common mode at the end of every period up to D2
let worst = 0
let worst_all = 0
let k = 0
while k < 16
  let tend = tstart + k*tclk - 5n
  let cm_at = 1
  meas tran cm_at find cm at=$&tend
  if abs(cm_at) > worst_all
    let worst_all = abs(cm_at)
  end
  if tend > tramp + 10u
    if abs(cm_at) > worst
      let worst = abs(cm_at)
    end
  end
  let k = k + 1
end
let cm_error_all_mv = 1000*worst_all
echo "cm_error_all_mv = $&cm_error_all_mv"

* D1 and D2 as the FSM samples them, at the end of periods 11 and 15
let half = vddv/2
let x = vinv
let j = 0
let mismatch = 0
while j < 2
  let ideal_d = (x gt vrefv/4) - (x lt -vrefv/4)
  let tdecide = tstart + (11 + 4*j)*tclk - 20n
  let hi_at = -1
  let lo_at = -1
  meas tran hi_at find v(xadc.hi) at=$&tdecide
  meas tran lo_at find v(xadc.lo) at=$&tdecide
  let d = (hi_at gt half) + (lo_at gt half) - 1
  echo "decision $&j $&d ideal $&ideal_d"
  if d ne ideal_d
    let mismatch = 1
  end
  let x = 2*x - ideal_d*vrefv
  let j = j + 1
end
let cm_error_mv = 1000*worst
if mismatch > 0
  echo "the conversion after start-up took decisions other than the ideal ones"
  let cm_error_mv = 1000
end
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
