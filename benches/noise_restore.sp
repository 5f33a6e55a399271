noise_restore: charge that C1 keeps when C1CM opens after step 6
* ----------------------------------------------------------------------------
* noise_restore.sp    .noise of the restore step, step 6 held
* ----------------------------------------------------------------------------

* C1CM opens first at the 6 to 7 edge, so C1.r keeps q = C1.r - C1.l,
* differential, and C1 carries it into the residue of step 7.
.include $ROOT/spice/adc.sp
.include $ROOT/benches/noise_bench.inc

* DC path of the differential loop
* CD holds the crossed loop in step 6, with a noiseless resistor across it
* from y to X as in noise_store.sp.
Rfb_p  yp xdut.xcore.xnet.xp {rx} noisy=0
Rfb_n  yn xdut.xcore.xnet.xn {rx} noisy=0
Rdc_xp xdut.xcore.xnet.xp dc_xp {rx} noisy=0
Rdc_xn xdut.xcore.xnet.xn dc_xn {rx} noisy=0
Vdc_xp dc_xp 0 {2*lvl_xp - lvl_yp}
Vdc_xn dc_xn 0 {2*lvl_xn - lvl_yn}
.csparam pin_x  = 1
.csparam xpin_p = {2*lvl_xp - lvl_yp}
.csparam xpin_n = {2*lvl_xn - lvl_yn}

* DC paths of the floating C2
Rdc_c2ap xdut.xcore.xnet.c2ap dc_c2ap {rdc} noisy=0
Rdc_c2an xdut.xcore.xnet.c2an dc_c2an {rdc} noisy=0
Rdc_c2bp xdut.xcore.xnet.c2bp dc_c2bp {rdc} noisy=0
Rdc_c2bn xdut.xcore.xnet.c2bn dc_c2bn {rdc} noisy=0
Vdc_c2ap dc_c2ap 0 {lvl_c2ap}
Vdc_c2an dc_c2an 0 {lvl_c2an}
Vdc_c2bp dc_c2bp 0 {lvl_c2bp}
Vdc_c2bn dc_c2bn 0 {lvl_c2bn}

* Frozen charge
Bq q 0 V = v(xdut.xcore.xnet.c1rp) - v(xdut.xcore.xnet.c1lp) - v(xdut.xcore.xnet.c1rn) + v(xdut.xcore.xnet.c1ln)
.end
