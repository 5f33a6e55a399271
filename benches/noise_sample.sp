noise_sample: charge that C1 and C2 keep when U opens after step 1
* ----------------------------------------------------------------------------
* noise_sample.sp    .noise of the input sampling, step 1 held
* ----------------------------------------------------------------------------

* U opens first at the 1 to 2 edge, so the summing node X, with C1.r and
* C2.a on it, keeps its charge. Referred to the hold step's output this is
* q = (C1.r - C1.l) + (C1/C2 = 1) (C2.a - C2.b), differential.
.include $ROOT/spice/adc.sp
.include $ROOT/benches/noise_bench.inc

.csparam pin_x  = 0
.csparam xpin_p = 0
.csparam xpin_n = 0

* DC paths of the floating CD
Rdc_cdtp xdut.xcore.xnet.cdtp dc_cdtp {rdc} noisy=0
Rdc_cdtn xdut.xcore.xnet.cdtn dc_cdtn {rdc} noisy=0
Rdc_cdbp xdut.xcore.xnet.cdbp dc_cdbp {rdc} noisy=0
Rdc_cdbn xdut.xcore.xnet.cdbn dc_cdbn {rdc} noisy=0
Vdc_cdtp dc_cdtp 0 {lvl_cdtp}
Vdc_cdtn dc_cdtn 0 {lvl_cdtn}
Vdc_cdbp dc_cdbp 0 {lvl_cdbp}
Vdc_cdbn dc_cdbn 0 {lvl_cdbn}

* Frozen charge
Bq q 0 V = v(xdut.xcore.xnet.c1rp) - v(xdut.xcore.xnet.c1lp) + v(xdut.xcore.xnet.c2ap) - v(xdut.xcore.xnet.c2bp)
+ - v(xdut.xcore.xnet.c1rn) + v(xdut.xcore.xnet.c1ln) - v(xdut.xcore.xnet.c2an) + v(xdut.xcore.xnet.c2bn)
.end
