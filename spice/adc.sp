* ----------------------------------------------------------------------------
* adc.sp    cricyc top level with the co-simulated FSM
* ----------------------------------------------------------------------------

* Analog part of the macro -----------------------------------------------------

* f_* are the FSM's enables. Benches that hold a step drive them directly,
* and they keep the core's split (oap/onp, oan/onn) open for loop probes.
.subckt adc_analog vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan onp onn yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp

* Core
xcore vdd vss ibias vinp vinn vrefp vrefn vcm oap oan onp onn yp yn icmp1 icmp2
+ g_a gb_a g_b gb_b g_rp gb_rp g_rn gb_rn g_rz gb_rz g_x gb_x g_c1cm gb_c1cm g_u gb_u
+ g_c2cm gb_c2cm g_c2y gb_c2y g_cdy gb_cdy g_cdcm gb_cdcm g_cdx gb_cdx g_nrm gb_nrm g_crs gb_crs
+ g_cx gb_cx ph1 ph1b ph2 ph2b
+ core

* Comparators at +Vref/4 and -Vref/4
xhi vdd vss icmp1 yp yn vrefp vrefn vcm g_phr gb_phr g_phc gb_phc strobe hi comparator
xlo vdd vss icmp2 yp yn vrefn vrefp vcm g_phr gb_phr g_phc gb_phc strobe lo comparator

* Phase driver
xphase vdd vss clk
+ e_a e_b e_rp e_rn e_rz e_x e_c1cm e_u e_c2cm e_c2y e_cdy e_cdcm e_cdx e_nrm e_crs e_cx e_phr e_phc e_cmp
+ g_a gb_a g_b gb_b g_rp gb_rp g_rn gb_rn g_rz gb_rz g_x gb_x g_c1cm gb_c1cm g_u gb_u
+ g_c2cm gb_c2cm g_c2y gb_c2y g_cdy gb_cdy g_cdcm gb_cdcm g_cdx gb_cdx g_nrm gb_nrm g_crs gb_crs
+ g_cx gb_cx g_phr gb_phr g_phc gb_phc strobe ph1 ph1b ph2 ph2b
+ phasegen

* Enable buffers, as the FSM's own output cells would drive them
xbuf_a    e_a    f_a    vdd vss sg13g2_buf_1
xbuf_b    e_b    f_b    vdd vss sg13g2_buf_1
xbuf_rp   e_rp   f_rp   vdd vss sg13g2_buf_1
xbuf_rn   e_rn   f_rn   vdd vss sg13g2_buf_1
xbuf_rz   e_rz   f_rz   vdd vss sg13g2_buf_1
xbuf_x    e_x    f_x    vdd vss sg13g2_buf_1
xbuf_c1cm e_c1cm f_c1cm vdd vss sg13g2_buf_1
xbuf_u    e_u    f_u    vdd vss sg13g2_buf_1
xbuf_c2cm e_c2cm f_c2cm vdd vss sg13g2_buf_1
xbuf_c2y  e_c2y  f_c2y  vdd vss sg13g2_buf_1
xbuf_cdy  e_cdy  f_cdy  vdd vss sg13g2_buf_1
xbuf_cdcm e_cdcm f_cdcm vdd vss sg13g2_buf_1
xbuf_cdx  e_cdx  f_cdx  vdd vss sg13g2_buf_1
xbuf_nrm  e_nrm  f_nrm  vdd vss sg13g2_buf_1
xbuf_crs  e_crs  f_crs  vdd vss sg13g2_buf_1
xbuf_cx   e_cx   f_cx   vdd vss sg13g2_buf_1
xbuf_phr  e_phr  f_phr  vdd vss sg13g2_buf_1
xbuf_phc  e_phc  f_phc  vdd vss sg13g2_buf_1
xbuf_cmp  e_cmp  f_cmp  vdd vss sg13g2_buf_1

.ends adc_analog

* Macro with the co-simulated FSM ----------------------------------------------

* The deck defines the FSM model, because its path holds the run's root:
*   .model fsmcosim d_cosim simulation="$ROOT/build/fsm_top" delay=0.3n
.subckt adc vdd vss ibias vinp vinn vrefp vrefn vcm clk rst_n en done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9

xanalog vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

* FSM
* d_cosim takes each vector most significant bit first: in = {lo, hi, en,
* rst_n, clk} and out = {done, code[9:0], sw[18:0]}.
abits [lo hi en rst_n clk] [d_lo d_hi d_en d_rst_n d_clk] tobits
afsm [d_lo d_hi d_en d_rst_n d_clk]
+ [d_done d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_cmp d_phc d_phr d_cx d_crs d_nrm d_cdx d_cdcm d_cdy d_c2y d_c2cm d_u d_c1cm d_x d_rz d_rn d_rp d_b d_a]
+ fsmcosim
aenables [d_a d_b d_rp d_rn d_rz d_x d_c1cm d_u d_c2cm d_c2y d_cdy d_cdcm d_cdx d_nrm d_crs d_cx d_phr d_phc d_cmp]
+ [f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp]
+ tovolts
aoutputs [d_done d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_c7 d_c8 d_c9]
+ [done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9]
+ tovolts
.model tobits  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model tovolts dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=0.2n t_fall=0.2n

.ends adc
