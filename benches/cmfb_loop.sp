cmfb_loop: common-mode loop phase margin
* ----------------------------------------------------------------------------
* cmfb_loop.sp    common-mode loop in steps 1, 6 and 7
* ----------------------------------------------------------------------------

* The probes inject in common mode at the split, which the CMFB senses on
* the network side. The output common mode couples back to the OTA input at
* about 1 in step 1, 0.6 in step 6 and 0.38 in step 7, so all three are
* probed and the lowest margin counts.
.param tramp = 0.2u
.param nsign = 1
.param ton   = 3.6u
.param tstop = 16.4u
.param vin   = 0.1
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/comb_ramp_200ns.inc
.include $ROOT/build/seq/seq_cmfb_loop.inc
.include $ROOT/benches/loop_probe.inc

Vinp vinp_s 0 {vcm + vin/2}
Vinn vinn_s 0 {vcm - vin/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan onp onn yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.include $ROOT/benches/loop_run.inc
.control
echo "window cmfb1 4.8e-6 6.4e-6" >> loop_setup.txt
echo "window cmfb6 11.2e-6 12.8e-6" >> loop_setup.txt
echo "window cmfb7 14.4e-6 16.0e-6" >> loop_setup.txt
.endc
.end
