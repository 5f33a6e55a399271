noise_transfer: charge that C2 keeps when X opens after step 5
* ----------------------------------------------------------------------------
* noise_transfer.sp    .noise of the transfer step, step 5 held at D = 0
* ----------------------------------------------------------------------------

* X opens first at the 5 to 6 edge, so C2.a keeps q = C2.a - C2.b,
* differential, which C2 returns to C1 in step 7.
.include $ROOT/spice/adc.sp
.include $ROOT/benches/noise_bench.inc

* DC path of the differential loop
* C2 holds the loop in step 5, with a noiseless resistor across it as in
* noise_store.sp.
Rfb_p  yp xdut.xcore.xnet.xp {rx} noisy=0
Rfb_n  yn xdut.xcore.xnet.xn {rx} noisy=0
Rdc_xp xdut.xcore.xnet.xp dc_xp {rx} noisy=0
Rdc_xn xdut.xcore.xnet.xn dc_xn {rx} noisy=0
Vdc_xp dc_xp 0 {2*lvl_xp - lvl_yp}
Vdc_xn dc_xn 0 {2*lvl_xn - lvl_yn}
.csparam pin_x  = 1
.csparam xpin_p = {2*lvl_xp - lvl_yp}
.csparam xpin_n = {2*lvl_xn - lvl_yn}

* DC paths of the floating CD and the extra Miller plates
Rdc_cdtp xdut.xcore.xnet.cdtp dc_cdtp {rdc} noisy=0
Rdc_cdtn xdut.xcore.xnet.cdtn dc_cdtn {rdc} noisy=0
Rdc_cdbp xdut.xcore.xnet.cdbp dc_cdbp {rdc} noisy=0
Rdc_cdbn xdut.xcore.xnet.cdbn dc_cdbn {rdc} noisy=0
Vdc_cdtp dc_cdtp 0 {lvl_cdtp}
Vdc_cdtn dc_cdtn 0 {lvl_cdtn}
Vdc_cdbp dc_cdbp 0 {lvl_cdbp}
Vdc_cdbn dc_cdbn 0 {lvl_cdbn}
Rdc_xa xdut.xcore.xota.xa dc_xa {rdc} noisy=0
Rdc_xb xdut.xcore.xota.xb dc_xb {rdc} noisy=0
Vdc_xa dc_xa 0 {lvl_xa}
Vdc_xb dc_xb 0 {lvl_xb}

* Frozen charge
Bq q 0 V = v(xdut.xcore.xnet.c2ap) - v(xdut.xcore.xnet.c2bp) - v(xdut.xcore.xnet.c2an) + v(xdut.xcore.xnet.c2bn)
.end
