ota_ac: OTA DC gain from two settled closed-loop states
* ----------------------------------------------------------------------------
* ota_ac.sp    OTA differential gain in the hold configuration
* ----------------------------------------------------------------------------

* The switched-capacitor CMFB leaves no DC operating point, so the gain is
* the ratio of the output and input differences of two held states, +0.45 V
* and -0.45 V, with the CMFB running. Offsets and injection cancel.
.param tramp = 0.2u
.param vin = 0.45
.include $ROOT/benches/held.inc
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_ota_ac.inc

Vinp vinp_s 0 pwl(0 {vcm + vin/2} {8.5*tclk} {vcm + vin/2} {8.5*tclk + 1n} {vcm - vin/2})
Vinn vinn_s 0 pwl(0 {vcm - vin/2} {8.5*tclk} {vcm - vin/2} {8.5*tclk + 1n} {vcm + vin/2})
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_held

.control
set num_threads=1
save v(oap) v(oan) v(xdut.xcore.inp) v(xdut.xcore.inn)
let tstop = (plan_periods + 0.5)*tclk
tran 1n $&tstop 0 20n uic
let vout = v(oap) - v(oan)
let vdiff = v(xdut.xcore.inp) - v(xdut.xcore.inn)
let vcmout = (v(oap) + v(oan))/2
let ta = 8.5*tclk - 5n
let tb = 13.5*tclk - 5n
meas tran outa find vout at=$&ta
meas tran outb find vout at=$&tb
meas tran ina find vdiff at=$&ta
meas tran inb find vdiff at=$&tb
meas tran cma find vcmout at=$&ta
let gain = abs((outa - outb)/(ina - inb))
let gain_db = db(gain)
echo "out_a_v = $&outa"
echo "out_b_v = $&outb"
echo "out_cm_v = $&cma"
echo "gain_db = $&gain_db"
.endc
.end
