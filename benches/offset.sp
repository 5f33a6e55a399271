offset: input-referred residue offset after polarity reversal
* ----------------------------------------------------------------------------
* offset.sp    residue offset at vin = 0, D = 0
* ----------------------------------------------------------------------------

* One sample and one cycle at vin = 0. The offset is y7 - y2, the sampling
* error plus one cycle's residue error, because every later cycle repeats
* the latter. The residue bench covers D = +1 and -1 away from x = 0.
.param tramp = 0.2u
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_offset.inc

Vinp vinp_s 0 {vcm}
Vinn vinn_s 0 {vcm}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.control
set num_threads=1
save v(yp) v(yn)
let tstop = (plan_periods + 0.5)*tclk
tran 1n $&tstop 0 20n uic
let y = v(yp) - v(yn)
let lsb = 2*vrefv/1024

* hold and residue periods, from seq_offset.inc
let t2 = (6 + 1.5)*tclk - 5n
let t7 = (11 + 1.5)*tclk - 5n
meas tran y2 find y at=$&t2
meas tran y7 find y at=$&t7
let vos = (y7 - y2)/lsb
echo "y2_v = $&y2"
echo "vos_lsb = $&vos"
.endc
.end
