power_analog: macro power at 25 kS/s with the FSM co-simulated
* ----------------------------------------------------------------------------
* power_analog.sp    analog part of the power bench
* ----------------------------------------------------------------------------

* tools/power.py runs this deck with the corner's header and netlist. The
* power is what every source of the bench delivers, averaged over the first
* conversion after a nine-period reset, at vin = +0.3 V. The comparator
* outputs that the FSM samples and the FSM's enables are written for the
* logic run and its checks.
*
* tools/power.py places the 0 V sources Vsense_NAME in series with the
* supply pins of the blocks and with the bias input in its copy of the
* netlist, so the vectors of this deck's pin figures exist only there.
* Sparse in place of the check's KLU: side by side at tt on commit c4dc860
* the power bench took 1,044 CPU s with Sparse and 1,983 s with KLU, and
* printed the same figures.
.option sparse
.param tramp = 0.2u
.param nconv = 1
.param vin0  = 0.3
.param vin1  = 0.3
.param vin2  = 0.3
.param vin3  = 0.3
.model fsmcosim d_cosim simulation="$ROOT/build/fsm_top" delay=0.3n
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/benches/conv_bench.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) i(vdd) v(vcm_s) i(vcm) v(vrefp_s) i(vrefp) v(vrefn_s) i(vrefn) v(clk_s) i(vclk)
+ v(vinp_s) i(vinp) v(vinn_s) i(vinn) v(rst_s) i(vrst) v(xadc.hi) v(xadc.lo) v(done)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ i(vsense_bias) i(v.xadc.xanalog.vsense_hi) i(v.xadc.xanalog.vsense_lo)
+ i(v.xadc.xanalog.vsense_phasegen) i(v.xadc.xanalog.vsense_buffers)
+ i(v.xadc.xanalog.xcore.vsense_ota) i(v.xadc.xanalog.xcore.vsense_cmfb)
+ i(v.xadc.xanalog.xcore.vsense_scnet) i(v.xadc.xanalog.xcore.xota.vsense_cmpbias1)
+ i(v.xadc.xanalog.xcore.xota.vsense_cmpbias2) i(v.xadc.xanalog.xcore.xota.vsense_cmref)
+ v(xadc.f_a) v(xadc.f_b) v(xadc.f_rp) v(xadc.f_rn) v(xadc.f_rz) v(xadc.f_x) v(xadc.f_c1cm)
+ v(xadc.f_u) v(xadc.f_c2cm) v(xadc.f_c2y) v(xadc.f_cdy) v(xadc.f_cdcm) v(xadc.f_cdx)
+ v(xadc.f_nrm) v(xadc.f_crs) v(xadc.f_cx) v(xadc.f_phr) v(xadc.f_phc) v(xadc.f_cmp)
let tstop = tstart + tconv
tran 5n $&tstop 0 20n uic

* Power that each source delivers, en is a source with no load
let from = tstart - tclk
let to = tstart + tconv - tclk
let p_vdd   = -v(vdd)*i(vdd)
let p_vcm   = -v(vcm_s)*i(vcm)
let p_vrefp = -v(vrefp_s)*i(vrefp)
let p_vrefn = -v(vrefn_s)*i(vrefn)
let p_clk   = -v(clk_s)*i(vclk)
let p_vinp  = -v(vinp_s)*i(vinp)
let p_vinn  = -v(vinn_s)*i(vinn)
let p_rst   = -v(rst_s)*i(vrst)
let delivered = p_vdd + p_vcm + p_vrefp + p_vrefn + p_clk + p_vinp + p_vinn + p_rst
meas tran analog_w avg delivered from=$&from to=$&to
meas tran vdd_w   avg p_vdd   from=$&from to=$&to
meas tran vcm_w   avg p_vcm   from=$&from to=$&to
meas tran vrefp_w avg p_vrefp from=$&from to=$&to
meas tran vrefn_w avg p_vrefn from=$&from to=$&to
meas tran clk_w   avg p_clk   from=$&from to=$&to
meas tran vinp_w  avg p_vinp  from=$&from to=$&to
meas tran vinn_w  avg p_vinn  from=$&from to=$&to
meas tran rst_w   avg p_rst   from=$&from to=$&to

* Power into each sensed pin from vdd
let q_bias     = v(vdd)*i(vsense_bias)
let q_hi       = v(vdd)*i(v.xadc.xanalog.vsense_hi)
let q_lo       = v(vdd)*i(v.xadc.xanalog.vsense_lo)
let q_phasegen = v(vdd)*i(v.xadc.xanalog.vsense_phasegen)
let q_buffers  = v(vdd)*i(v.xadc.xanalog.vsense_buffers)
let q_ota      = v(vdd)*i(v.xadc.xanalog.xcore.vsense_ota)
let q_cmfb     = v(vdd)*i(v.xadc.xanalog.xcore.vsense_cmfb)
let q_scnet    = v(vdd)*i(v.xadc.xanalog.xcore.vsense_scnet)
let q_cmpbias1 = v(vdd)*i(v.xadc.xanalog.xcore.xota.vsense_cmpbias1)
let q_cmpbias2 = v(vdd)*i(v.xadc.xanalog.xcore.xota.vsense_cmpbias2)
let q_cmref    = v(vdd)*i(v.xadc.xanalog.xcore.xota.vsense_cmref)
meas tran bias_w     avg q_bias     from=$&from to=$&to
meas tran hi_w       avg q_hi       from=$&from to=$&to
meas tran lo_w       avg q_lo       from=$&from to=$&to
meas tran phasegen_w avg q_phasegen from=$&from to=$&to
meas tran buffers_w  avg q_buffers  from=$&from to=$&to
meas tran ota_w      avg q_ota      from=$&from to=$&to
meas tran cmfb_w     avg q_cmfb     from=$&from to=$&to
meas tran scnet_w    avg q_scnet    from=$&from to=$&to
meas tran cmpbias1_w avg q_cmpbias1 from=$&from to=$&to
meas tran cmpbias2_w avg q_cmpbias2 from=$&from to=$&to
meas tran cmref_w    avg q_cmref    from=$&from to=$&to

let analog_uw = analog_w*1e6
let source_vdd_uw   = vdd_w*1e6
let source_vcm_uw   = vcm_w*1e6
let source_vrefp_uw = vrefp_w*1e6
let source_vrefn_uw = vrefn_w*1e6
let source_clk_uw   = clk_w*1e6
let source_vinp_uw  = vinp_w*1e6
let source_vinn_uw  = vinn_w*1e6
let source_rst_uw   = rst_w*1e6
let pin_bias_uw     = bias_w*1e6
let pin_hi_uw       = hi_w*1e6
let pin_lo_uw       = lo_w*1e6
let pin_phasegen_uw = phasegen_w*1e6
let pin_buffers_uw  = buffers_w*1e6
let pin_ota_uw      = ota_w*1e6
let pin_cmfb_uw     = cmfb_w*1e6
let pin_scnet_uw    = scnet_w*1e6
let pin_cmpbias1_uw = cmpbias1_w*1e6
let pin_cmpbias2_uw = cmpbias2_w*1e6
let pin_cmref_uw    = cmref_w*1e6

let half = vddv/2
let codev = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let tread = tstart + 48.5*tclk
let code_read = -1
let done_read = -1
meas tran code_read find codev at=$&tread
meas tran done_read find v(done) at=$&tread
echo "code = $&code_read"
echo "done = $&done_read"
echo "window = $&from $&to"
echo "analog_uw = $&analog_uw"
echo "source_vdd_uw = $&source_vdd_uw"
echo "source_vcm_uw = $&source_vcm_uw"
echo "source_vrefp_uw = $&source_vrefp_uw"
echo "source_vrefn_uw = $&source_vrefn_uw"
echo "source_clk_uw = $&source_clk_uw"
echo "source_vinp_uw = $&source_vinp_uw"
echo "source_vinn_uw = $&source_vinn_uw"
echo "source_rst_uw = $&source_rst_uw"
echo "pin_bias_uw = $&pin_bias_uw"
echo "pin_hi_uw = $&pin_hi_uw"
echo "pin_lo_uw = $&pin_lo_uw"
echo "pin_phasegen_uw = $&pin_phasegen_uw"
echo "pin_buffers_uw = $&pin_buffers_uw"
echo "pin_ota_uw = $&pin_ota_uw"
echo "pin_cmfb_uw = $&pin_cmfb_uw"
echo "pin_scnet_uw = $&pin_scnet_uw"
echo "pin_cmpbias1_uw = $&pin_cmpbias1_uw"
echo "pin_cmpbias2_uw = $&pin_cmpbias2_uw"
echo "pin_cmref_uw = $&pin_cmref_uw"
rusage traniter tranpoints

* Comparator outputs and enables for the logic run and the checks
let hi = v(xadc.hi)
let lo = v(xadc.lo)
wrdata comparators.txt hi lo
let a    = v(xadc.f_a)
let b    = v(xadc.f_b)
let rp   = v(xadc.f_rp)
let rn   = v(xadc.f_rn)
let rz   = v(xadc.f_rz)
let x    = v(xadc.f_x)
let c1cm = v(xadc.f_c1cm)
let u    = v(xadc.f_u)
let c2cm = v(xadc.f_c2cm)
let c2y  = v(xadc.f_c2y)
let cdy  = v(xadc.f_cdy)
let cdcm = v(xadc.f_cdcm)
let cdx  = v(xadc.f_cdx)
let nrm  = v(xadc.f_nrm)
let crs  = v(xadc.f_crs)
let cx   = v(xadc.f_cx)
let phr  = v(xadc.f_phr)
let phc  = v(xadc.f_phc)
let cmp  = v(xadc.f_cmp)
wrdata analog_enables.txt a b rp rn rz x c1cm u c2cm c2y cdy cdcm cdx nrm crs cx phr phc cmp
.endc
.end
