unity_loop: OTA loop phase margin in the unity-feedback steps
* ----------------------------------------------------------------------------
* unity_loop.sp    differential loop in steps 1 and 6
* ----------------------------------------------------------------------------

* Step 1 ties the OTA in unity feedback and step 6 holds CD in feedback,
* crossed, both with the extra Miller capacitance; the lower margin counts.
* Step 1 is read from 6.8 us, because its loop gain at the highest tones
* still turns by about 1.5 degrees every 0.4 us at 5 us after power-up and
* holds still from 7 us.
* Step 6 follows from 14.8 us and is held for six periods.
.param tramp     = 0.2u
.param nsign     = -1
.param first_on  = 6.8u
.param second_on = 14.8u
.param vin       = 0.1
.include $ROOT/benches/held.inc
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_unity_loop.inc
.include $ROOT/benches/loop_probe.inc

Vinp vinp_s 0 {vcm + vin/2}
Vinn vinn_s 0 {vcm - vin/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan onp onn yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_held

.include $ROOT/benches/loop_run.inc
.control
echo "window unity1 $&first_vstart $&first_ionv $&first_onv $&first_istart $&first_offv $&first_ionv" >> loop_setup.txt
echo "window unity6 $&second_vstart $&second_ionv $&second_onv $&second_istart $&tstopv $&second_ionv" >> loop_setup.txt
.endc
.end
