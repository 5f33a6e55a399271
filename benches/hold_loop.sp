hold_loop: OTA loop phase margin in the hold steps
* ----------------------------------------------------------------------------
* hold_loop.sp    differential loop in steps 7 and 8
* ----------------------------------------------------------------------------

* Step 7 holds C1 in feedback with C2 at the summing node. Step 8 adds CD
* as load, so both are probed and the lower margin is reported. Each is held
* for six periods, step 7 from 10.8 us and step 8 from 15.6 us.
.param tramp     = 0.2u
.param nsign     = -1
.param first_on  = 10.8u
.param second_on = 15.6u
.param vin       = 0.1
.include $ROOT/benches/held.inc
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_hold_loop.inc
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
echo "window hold7 $&first_vstart $&first_ionv $&first_onv $&first_istart $&first_offv $&first_ionv" >> loop_setup.txt
echo "window hold8 $&second_vstart $&second_ionv $&second_onv $&second_istart $&tstopv $&second_ionv" >> loop_setup.txt
.endc
.end
