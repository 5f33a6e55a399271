power_analog: macro power at 25 kS/s with the FSM co-simulated
* ----------------------------------------------------------------------------
* power_analog.sp    analog part of the power bench
* ----------------------------------------------------------------------------

* tools/power.py runs this deck with the corner's header and netlist. The
* power is what every source of the bench delivers, averaged over the first
* conversion after a nine-period reset, at vin = +0.3 V. The comparator
* outputs that the FSM samples and the FSM's enables are written for the
* logic run and its checks.
.param tramp = 0.2u
.param nconv = 1
.param vin0  = 0.3
.param vin1  = 0.3
.param vin2  = 0.3
.param vin3  = 0.3
.model fsmcosim d_cosim simulation="$ROOT/build/fsm_top" delay=0.3n
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/benches/conv_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(vcm_s) i(vcm) v(vrefp_s) i(vrefp) v(vrefn_s) i(vrefn) v(clk_s) i(vclk)
+ v(vinp_s) i(vinp) v(vinn_s) i(vinn) v(rst_s) i(vrst) v(xadc.hi) v(xadc.lo) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(xadc.f_a) v(xadc.f_b) v(xadc.f_rp) v(xadc.f_rn) v(xadc.f_rz) v(xadc.f_x) v(xadc.f_c1cm)
+ v(xadc.f_u) v(xadc.f_c2cm) v(xadc.f_c2y) v(xadc.f_cdy) v(xadc.f_cdcm) v(xadc.f_cdx)
+ v(xadc.f_nrm) v(xadc.f_crs) v(xadc.f_cx) v(xadc.f_phr) v(xadc.f_phc) v(xadc.f_cmp)
let tstop = tstart + tconv
tran 5n $&tstop 0 20n uic

* power that each source delivers, en is a source with no load
let delivered = -(v(vdd)*i(vdd) + v(vcm_s)*i(vcm) + v(vrefp_s)*i(vrefp) + v(vrefn_s)*i(vrefn)
+ + v(clk_s)*i(vclk) + v(vinp_s)*i(vinp) + v(vinn_s)*i(vinn) + v(rst_s)*i(vrst))
let from = tstart - tclk
let to = tstart + tconv - tclk
meas tran analog_w avg delivered from=$&from to=$&to
let supply_p = -v(vdd)*i(vdd)
meas tran supply_w avg supply_p from=$&from to=$&to
let analog_uw = analog_w*1e6
let supply_uw = supply_w*1e6

let half = vddv/2
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let tread = tstart + 48.5*tclk
let code_read = -1
let done_read = -1
meas tran code_read find codev at=$&tread
meas tran done_read find v(done) at=$&tread
echo "code = $&code_read"
echo "done = $&done_read"
echo "window = $&from $&to"
echo "analog_supply_uw = $&supply_uw"
echo "analog_uw = $&analog_uw"
rusage traniter tranpoints

* Comparator outputs and enables for the logic run and the checks
let hi = v(xadc.hi)
let lo = v(xadc.lo)
wrdata comparators.txt hi lo
let a    = v(xadc.f_a)
let b    = v(xadc.f_b)
let rp   = v(xadc.f_rp)
let rn   = v(xadc.f_rn)
let rz   = v(xadc.f_rz)
let x    = v(xadc.f_x)
let c1cm = v(xadc.f_c1cm)
let u    = v(xadc.f_u)
let c2cm = v(xadc.f_c2cm)
let c2y  = v(xadc.f_c2y)
let cdy  = v(xadc.f_cdy)
let cdcm = v(xadc.f_cdcm)
let cdx  = v(xadc.f_cdx)
let nrm  = v(xadc.f_nrm)
let crs  = v(xadc.f_crs)
let cx   = v(xadc.f_cx)
let phr  = v(xadc.f_phr)
let phc  = v(xadc.f_phc)
let cmp  = v(xadc.f_cmp)
wrdata analog_enables.txt a b rp rn rz x c1cm u c2cm c2y cdy cdcm cdx nrm crs cx phr phc cmp
.endc
.end
