startup: output common mode after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp    whole macro from a cold supply ramp
* ----------------------------------------------------------------------------

* Every node starts at 0 V, and the supply, references and bias ramp up
* together in 1 us (sources.inc). The FSM is in reset through the ramp and
* two periods more, and then converts.
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.csparam tramp = {tramp}
.model fsmcosim d_cosim simulation="$ROOT/build/fsm_top" delay=0.3n

Vrst   rst_s    0 pwl(0 0 {tramp + 2*tclk} 0 {tramp + 2*tclk + 1n} {vdd})
Rrst   rst_s    rst_n 100
Ven    en       0 {vdd}
Vinp   vinp_s   0 pwl(0 0 {tramp} {vcm})
Vinn   vinn_s   0 pwl(0 0 {tramp} {vcm})
Rinp   vinp_s   vinp 1k
Rinn   vinn_s   vinn 1k

xadc vdd vss ibias vinp vinn vrefp vrefn vcm clk rst_n en done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 adc

.control
set num_threads=1
save v(xadc.oap) v(xadc.oan) v(vcm)
let tcheck = tramp + 10u
let tstop = tcheck + 0.1u
tran 5n $&tstop 0 10n uic
let cm = (v(xadc.oap) + v(xadc.oan))/2 - v(vcm)
meas tran cm_at find cm at=$&tcheck
let cm_error_mv = abs(cm_at)*1000
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
