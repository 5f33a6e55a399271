power_logic: FSM power on transistors
* ----------------------------------------------------------------------------
* power_logic.sp    logic part of the power bench
* ----------------------------------------------------------------------------

* tools/power.py runs this deck with the corner's header after the analog
* run. The FSM runs alone as kit cells, with the bench's clock, reset and
* enable and with the comparator outputs that the analog run recorded
* (comparators.inc), and each enable drives the sg13g2_buf_1 input that it
* drives in the macro. The window holds the same 50 periods as the analog
* run's, from one period before the end of reset, but the run starts from
* an operating point in reset and resets for only 2.5 periods. The replayed
* comparator edges and the comb over them (Vcomb_replay) are placed from
* tfrom. The enables are written for the checks of tools/power.py.
* Sparse in place of the check's KLU: side by side at tt on commit c4dc860
* the power bench took 1,044 CPU s with Sparse and 1,983 s with KLU, and
* printed the same figures.
.option sparse
.param tclk   = 800n
.param tstart = {2.5*tclk}
.param tconv  = {50*tclk}
.param tfrom  = {tstart - tclk}
.csparam tclk   = {tclk}
.csparam vddv   = {vdd}
.csparam tstart = {tstart}
.csparam tconv  = {tconv}
.include $ROOT/build/fsm_cells.sp
.include comparators.inc

* Logic power only, so a looser reltol serves. Newton gets 40 iterations a
* time point before the step is cut, because a cut step restarts from the
* failed iterate.
.option reltol=1e-3 itl4=40

* Breakpoint comb, a bench element on no node of the FSM
* The 44 flops switch together as the clock crosses mid-rail, and a long
* step into that crossing ends in a Newton failure that ngspice never
* recovers from. Corners 0.25 ns before, at and 0.25 ns after the middle of
* every clock edge keep the steps there short. comparators.inc holds the
* same three corners around the middle of every replayed comparator edge,
* because a long step there once left a flop of the sum in the wrong state
* with no stop.
Vcomb_logic comb_logic 0 pwl(0 0 0.25n 1m 399.75n 0 400n 1m 400.25n 0 799.75n 1m 800n 0) r=0
Rcomb_logic comb_logic 0 1G

* Supplies, clock as in sources.inc
* The enable loads have their own supply, because their switching belongs
* to the analog run.
Vdd  vdd   0 {vdd}
Vddb vddb  0 {vdd}
Vss  vss   0 0
Vclk clk_s 0 pulse(0 {vdd} {0.5*tclk - 0.5n} 1n 1n {0.5*tclk - 1n} {tclk})
Rclk clk_s clk 100

Vrst rst_s 0 pwl(0 0 {tstart - 0.5*tclk} 0 {tstart - 0.5*tclk + 1n} {vdd})
Rrst rst_s rst_n 100
Ven  en 0 {vdd}

xfsm clk rst_n en hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done vdd vss
+ cyclic_fsm

* Enable loads, the buffers of adc_analog
xbuf_a    l_a    f_a    vddb vss sg13g2_buf_1
xbuf_b    l_b    f_b    vddb vss sg13g2_buf_1
xbuf_rp   l_rp   f_rp   vddb vss sg13g2_buf_1
xbuf_rn   l_rn   f_rn   vddb vss sg13g2_buf_1
xbuf_rz   l_rz   f_rz   vddb vss sg13g2_buf_1
xbuf_x    l_x    f_x    vddb vss sg13g2_buf_1
xbuf_c1cm l_c1cm f_c1cm vddb vss sg13g2_buf_1
xbuf_u    l_u    f_u    vddb vss sg13g2_buf_1
xbuf_c2cm l_c2cm f_c2cm vddb vss sg13g2_buf_1
xbuf_c2y  l_c2y  f_c2y  vddb vss sg13g2_buf_1
xbuf_cdy  l_cdy  f_cdy  vddb vss sg13g2_buf_1
xbuf_cdcm l_cdcm f_cdcm vddb vss sg13g2_buf_1
xbuf_cdx  l_cdx  f_cdx  vddb vss sg13g2_buf_1
xbuf_nrm  l_nrm  f_nrm  vddb vss sg13g2_buf_1
xbuf_crs  l_crs  f_crs  vddb vss sg13g2_buf_1
xbuf_cx   l_cx   f_cx   vddb vss sg13g2_buf_1
xbuf_phr  l_phr  f_phr  vddb vss sg13g2_buf_1
xbuf_phc  l_phc  f_phc  vddb vss sg13g2_buf_1
xbuf_cmp  l_cmp  f_cmp  vddb vss sg13g2_buf_1

* Output loads, wire only
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f
Ccode6 code6 0 5f
Ccode7 code7 0 5f
Ccode8 code8 0 5f
Ccode9 code9 0 5f
Cdone  done  0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(clk_s) i(vclk) v(rst_s) i(vrst) v(hi_s) i(vhi) v(lo_s) i(vlo) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(f_a) v(f_b) v(f_rp) v(f_rn) v(f_rz) v(f_x) v(f_c1cm) v(f_u) v(f_c2cm) v(f_c2y)
+ v(f_cdy) v(f_cdcm) v(f_cdx) v(f_nrm) v(f_crs) v(f_cx) v(f_phr) v(f_phc) v(f_cmp)
let tstop = tstart + tconv - tclk
tran 5n $&tstop 0 200n

let from = tstart - tclk
let to = tstart + tconv - tclk
let delivered = -(v(vdd)*i(vdd) + v(clk_s)*i(vclk) + v(rst_s)*i(vrst) + v(hi_s)*i(vhi) + v(lo_s)*i(vlo))
meas tran logic_w avg delivered from=$&from to=$&to
let logic_uw = logic_w*1e6
let half = vddv/2
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let tread = tstart + 48.5*tclk
let code_read = -1
let done_read = -1
meas tran code_read find codev at=$&tread
meas tran done_read find v(done) at=$&tread
echo "logic_code = $&code_read"
echo "logic_done = $&done_read"
echo "window = $&from $&to"
echo "logic_uw = $&logic_uw"
rusage traniter tranpoints

let a    = v(f_a)
let b    = v(f_b)
let rp   = v(f_rp)
let rn   = v(f_rn)
let rz   = v(f_rz)
let x    = v(f_x)
let c1cm = v(f_c1cm)
let u    = v(f_u)
let c2cm = v(f_c2cm)
let c2y  = v(f_c2y)
let cdy  = v(f_cdy)
let cdcm = v(f_cdcm)
let cdx  = v(f_cdx)
let nrm  = v(f_nrm)
let crs  = v(f_crs)
let cx   = v(f_cx)
let phr  = v(f_phr)
let phc  = v(f_phc)
let cmp  = v(f_cmp)
wrdata logic_enables.txt a b rp rn rz x c1cm u c2cm c2y cdy cdcm cdx nrm crs cx phr phc cmp
.endc
.end
