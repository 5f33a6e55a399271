noise_store: charge that CD keeps when CDCM opens after steps 4 and 8
* ----------------------------------------------------------------------------
* noise_store.sp    .noise of the store step, step 4 held
* ----------------------------------------------------------------------------

* CDCM opens first at the 4 to 5 and 8 to 5 edges, so CD.b keeps
* q = CD.b - CD.t, differential. Steps 4 and 8 close the same switches.
.include $ROOT/spice/adc.sp
.include $ROOT/benches/noise_bench.inc

* DC path of the differential loop
* C1 holds the loop in step 4. A noiseless resistor across it from y to X
* and one from X to a source at 2 X - y keep the OTA in feedback at DC with
* its output at the transient's level. They are 100 Mohm, lower than the
* other DC paths, because the OTA's gate leakage flows through them, and
* with the 2 pF on X their corner lies near 800 Hz, below the band.
Rfb_p  yp xdut.xcore.xnet.xp {rx} noisy=0
Rfb_n  yn xdut.xcore.xnet.xn {rx} noisy=0
Rdc_xp xdut.xcore.xnet.xp dc_xp {rx} noisy=0
Rdc_xn xdut.xcore.xnet.xn dc_xn {rx} noisy=0
Vdc_xp dc_xp 0 {2*lvl_xp - lvl_yp}
Vdc_xn dc_xn 0 {2*lvl_xn - lvl_yn}
.csparam pin_x  = 1
.csparam xpin_p = {2*lvl_xp - lvl_yp}
.csparam xpin_n = {2*lvl_xn - lvl_yn}

* DC paths of the extra Miller plates, open in step 4
Rdc_xa xdut.xcore.xota.xa dc_xa {rdc} noisy=0
Rdc_xb xdut.xcore.xota.xb dc_xb {rdc} noisy=0
Vdc_xa dc_xa 0 {lvl_xa}
Vdc_xb dc_xb 0 {lvl_xb}

* Frozen charge
Bq q 0 V = v(xdut.xcore.xnet.cdbp) - v(xdut.xcore.xnet.cdtp) - v(xdut.xcore.xnet.cdbn) + v(xdut.xcore.xnet.cdtn)
.end
