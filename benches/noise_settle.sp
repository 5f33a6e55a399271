noise_settle: settled state of the four sampling configurations
* ----------------------------------------------------------------------------
* noise_settle.sp    transient state behind the .noise decks
* ----------------------------------------------------------------------------

* One sample and one cycle at vin = 0, D = 0 (seq_noise.inc). In the last
* period of the sample, store, transfer and restore steps, 5 ns before the
* clock falls, the run writes one line per quantity to noise_state.txt. The
* .noise decks hold the clock high, so they are compared with this clock
* phase and not with the end of the period. tools/noise.py sets the .noise decks' DC paths from these
* levels and compares their operating points with them.
.param tramp = 0.2u
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_noise.inc

Vinp vinp_s 0 {vcm}
Vinn vinn_s 0 {vcm}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.control
set num_threads=1
save v(yp) v(yn) v(xdut.xcore.cmc) v(xdut.xcore.xota.xa) v(xdut.xcore.xota.xb)
+ v(xdut.xcore.xnet.xp) v(xdut.xcore.xnet.xn)
+ v(xdut.xcore.xnet.cdtp) v(xdut.xcore.xnet.cdtn) v(xdut.xcore.xnet.cdbp) v(xdut.xcore.xnet.cdbn)
+ v(xdut.xcore.xnet.c2ap) v(xdut.xcore.xnet.c2an) v(xdut.xcore.xnet.c2bp) v(xdut.xcore.xnet.c2bn)
+ @n.xdut.xcore.xota.xmt.nsg13_lv_nmos[ids] @n.xdut.xcore.xota.xmb.nsg13_lv_nmos[ids]
let tstop = plan_periods*tclk
tran 1n $&tstop 0 20n uic

* quantities, in the order of tools/noise.py
let q_yp   = v(yp)
let q_yn   = v(yn)
let q_xp   = v(xdut.xcore.xnet.xp)
let q_xn   = v(xdut.xcore.xnet.xn)
let q_cmc  = v(xdut.xcore.cmc)
let q_xa   = v(xdut.xcore.xota.xa)
let q_xb   = v(xdut.xcore.xota.xb)
let q_cdtp = v(xdut.xcore.xnet.cdtp)
let q_cdtn = v(xdut.xcore.xnet.cdtn)
let q_cdbp = v(xdut.xcore.xnet.cdbp)
let q_cdbn = v(xdut.xcore.xnet.cdbn)
let q_c2ap = v(xdut.xcore.xnet.c2ap)
let q_c2an = v(xdut.xcore.xnet.c2an)
let q_c2bp = v(xdut.xcore.xnet.c2bp)
let q_c2bn = v(xdut.xcore.xnet.c2bn)
let q_itail = @n.xdut.xcore.xota.xmt.nsg13_lv_nmos[ids] + @n.xdut.xcore.xota.xmb.nsg13_lv_nmos[ids]

* read points, from seq_noise.inc
let t_sample   = (first_sample_1 + 6)*tclk - 5n
let t_store    = (first_store_1 + 1)*tclk - 5n
let t_transfer = (first_transfer_1 + 1)*tclk - 5n
let t_restore  = (first_restore_1 + 1)*tclk - 5n

echo "" > noise_state.txt
foreach step sample store transfer restore
  let t = t_$step
  foreach name yp yn xp xn cmc xa xb cdtp cdtn cdbp cdbn c2ap c2an c2bp c2bn itail
    let value = 99
    meas tran value find q_$name at=$&t
    echo "$step $name $&value" >> noise_state.txt
  end
end
.endc
.end
