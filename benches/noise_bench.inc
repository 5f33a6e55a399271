* ----------------------------------------------------------------------------
* noise_bench.inc    static bench and .noise run of one held step
* ----------------------------------------------------------------------------

* Every source is DC, and tools/noise.py adds the enable sources of the step
* and the lvl_* levels of the settled transient (noise_settle.sp). Each deck
* defines its output q, the charge that the opening switch freezes, divided
* by its capacitor, and sets pin_x to 1 where it pins the summing nodes.
*
* The clock rests high, as at the edge that freezes the charge. With the
* clock low the phase driver's set/reset gates only hold their state, so
* the operating point could leave any switch open or closed.
.param vcm  = 0.6
.param rref = 500
.param rdc  = 1G
.param rx   = 100Meg

* Supplies, references, bias and clock
Vdd    vdd      0 {vdd}
Vss    vss      0 0
Vcm    vcm_s    0 {vcm}
Rcm    vcm_s    vcm {rref}
Vrefp  vrefp_s  0 {vcm + vref/2}
Rrefp  vrefp_s  vrefp {rref}
Vrefn  vrefn_s  0 {vcm - vref/2}
Rrefn  vrefn_s  vrefn {rref}
Ibias  vdd      ibias 1u
Rbias  vdd      ibias 100Meg
Vclk   clk_s    0 {vdd}
Rclk   clk_s    clk 100

* Input at vin = 0, the reference of the noise run
Vinp vinp_s 0 dc {vcm} ac 1
Vinn vinn_s 0 dc {vcm}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

* DC path of the common mode
* The CMFB reaches the outputs through capacitors only. Noiseless resistors
* from each output and from a source at 2 cmc - cm to cmc close its loop at
* DC with the same sign, and above 1 Hz they load nothing.
Rcmp  oap  xdut.xcore.cmc 2G noisy=0
Rcmn  oan  xdut.xcore.cmc 2G noisy=0
Rcms  cmpin xdut.xcore.cmc 1G noisy=0
Vcms  cmpin 0 {2*lvl_cmc - (lvl_yp + lvl_yn)/2}
.csparam cms_level = {2*lvl_cmc - (lvl_yp + lvl_yn)/2}

.control
set num_threads=1

* Leakage
* Gate and junction leakage into the DC paths moves the common mode and the
* summing nodes by several mV, more at ff_hot. Up to four corrections of
* the sources bring them within 0.2 mV of the transient's levels. The
* summing nodes follow half of each common-mode step, which their
* correction takes in advance. A let line reads < as a redirection, so the
* comparisons are spelled lt.
let pin_cms = cms_level
let pin_p = xpin_p
let pin_n = xpin_n
let round = 0
op
while round < 4
  let cm_error = (v(yp) + v(yn))/2 - (lvl_yp + lvl_yn)/2
  let xp_error = pin_x*(lvl_xp - v(xdut.xcore.xnet.xp))
  let xn_error = pin_x*(lvl_xn - v(xdut.xcore.xnet.xn))
  let within = (abs(cm_error) lt 2e-4)*(abs(xp_error) lt 2e-4)*(abs(xn_error) lt 2e-4)
  if within > 0
    break
  end
  let pin_cms = pin_cms + cm_error
  alter vcms dc = $&pin_cms
  if pin_x > 0
    let pin_p = pin_p + 2*xp_error + cm_error
    let pin_n = pin_n + 2*xn_error + cm_error
    alter vdc_xp dc = $&pin_p
    alter vdc_xn dc = $&pin_n
  end
  op
  let round = round + 1
end

* Operating point and switch gates
let q_yp    = v(yp)
let q_yn    = v(yn)
let q_xp    = v(xdut.xcore.xnet.xp)
let q_xn    = v(xdut.xcore.xnet.xn)
let q_cmc   = v(xdut.xcore.cmc)
let q_itail = @n.xdut.xcore.xota.xmt.nsg13_lv_nmos[ids] + @n.xdut.xcore.xota.xmb.nsg13_lv_nmos[ids]
echo "" > noise_op.txt
foreach name yp yn xp xn cmc itail
  let value = q_$name
  echo "op $name $&value" >> noise_op.txt
end
foreach group a b rp rn rz x c1cm u c2cm c2y cdy cdcm cdx nrm crs cx phr phc
  let on = v(xdut.g_$group)
  let off = v(xdut.gb_$group)
  echo "gate $group $&on $&off" >> noise_op.txt
end

noise v(q) vinp dec 10 1e4 1e11 1
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt all
.endc
