power: total power at 25 kS/s with the FSM as kit cells
* ----------------------------------------------------------------------------
* power.sp    whole macro on transistors, FSM from the Yosys netlist
* ----------------------------------------------------------------------------

* The power is what every source of the bench delivers, averaged over the
* first conversion after a nine-period reset, at vin = +0.3 V.
.param nconv = 1
.param vin0  = 0.3
.param vin1  = 0.3
.param vin2  = 0.3
.param vin3  = 0.3
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/fsm_cells.sp

.param tstart = {9.5*tclk}
.param tconv  = {50*tclk}
.csparam tstart = {tstart}
.csparam tconv  = {tconv}

Vinp vinp_s 0 {vcm + vin0/2}
Vinn vinn_s 0 {vcm - vin0/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k
Vrst rst_s 0 pwl(0 0 {tstart - 0.5*tclk} 0 {tstart - 0.5*tclk + 1n} {vdd})
Rrst rst_s rst_n 100
Ven  en_s 0 {vdd}
Ren  en_s en 100

xanalog vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog
xfsm clk rst_n en hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done vdd vss
+ cyclic_fsm

.control
set num_threads=1
save v(vdd) i(vdd) v(vcm_s) i(vcm) v(vrefp_s) i(vrefp) v(vrefn_s) i(vrefn) v(clk_s) i(vclk)
+ v(vinp_s) i(vinp) v(vinn_s) i(vinn) v(rst_s) i(vrst) v(en_s) i(ven) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
let tstop = tstart + tconv
tran 5n $&tstop 0 10n uic

* power that each source delivers
let delivered = -(v(vdd)*i(vdd) + v(vcm_s)*i(vcm) + v(vrefp_s)*i(vrefp) + v(vrefn_s)*i(vrefn)
+ + v(clk_s)*i(vclk) + v(vinp_s)*i(vinp) + v(vinn_s)*i(vinn) + v(rst_s)*i(vrst) + v(en_s)*i(ven))
let from = tstart - tclk
let to = tstart + tconv - tclk
meas tran total_w avg delivered from=$&from to=$&to
meas tran supply_w avg -v(vdd)*i(vdd) from=$&from to=$&to
let total_uw = total_w*1e6
let supply_uw = supply_w*1e6

let half = vddv/2
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let tread = tstart + 48.5*tclk
meas tran code_read find codev at=$&tread
echo "code = $&code_read"
echo "supply_uw = $&supply_uw"
echo "total_uw = $&total_uw"
.endc
.end
