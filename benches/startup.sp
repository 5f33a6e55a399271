startup: output common mode through a conversion after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    whole macro from a cold supply ramp
* ----------------------------------------------------------------------------

* Every node starts at 0 V, and the supply, references, bias and input ramp
* up together in 1 us. The FSM is in reset through the ramp and two periods
* more and then converts vin = +0.3 V. The figure is the largest output
* common-mode error at the end of every period of that conversion that ends
* 10 us or more after the ramp, and the largest over all of its periods is
* printed beside it. A code more than 2 LSB from the ideal one means that
* the differential loop latched, and counts as a failure.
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
save v(xadc.oap) v(xadc.oan) v(vcm) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
let tstop = tstart + 49*tclk
tran 5n $&tstop 0 20n uic
let cm = (v(xadc.oap) + v(xadc.oan))/2 - v(vcm)

* common mode at the end of every period of the conversion
let worst = 0
let worst_all = 0
let k = 0
while k < 49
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
* code of the conversion
let half = vddv/2
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let tread = tstart + 48.5*tclk
let code_read = -9999
let done_read = -1
meas tran code_read find codev at=$&tread
meas tran done_read find v(done) at=$&tread
let code_read = floor(code_read + 0.5)
let ideal = floor(1024*vinv/(2*vrefv) + 512.25)
echo "code $&code_read ideal $&ideal"
let cm_error_mv = 1000*worst
if abs(code_read - ideal) > 2
  echo "the conversion after start-up gave $&code_read against an ideal $&ideal"
  let cm_error_mv = 1000
end
if done_read < half
  echo "the conversion after start-up gave no done pulse"
  let cm_error_mv = 1000
end
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
