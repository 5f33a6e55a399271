cmfb_loop: common-mode loop phase margin
* ----------------------------------------------------------------------------
* cmfb_loop.sp    common-mode loop in steps 1, 6 and 7
* ----------------------------------------------------------------------------

* The probes inject in common mode at the split, which the CMFB senses on
* the network side. The output common mode couples back to the OTA input at
* about 1 in step 1, 0.6 in step 6 and 0.38 in step 7, so all three are
* probed and the lowest margin counts.
*
* A window of N clock periods resolves the grid fs/N, on which every clock
* image of a tone also falls. Tones on grid lines j and k stay clear of each
* other's images when neither j - k nor j + k is a multiple of N and no line
* is a multiple of N/2, so a window holds (N - 1)/2 tones. Step 1 crosses
* over near 1 MHz with a flat gain and a phase that turns quickly, so it
* gets three tones in 7 periods, and steps 6 and 7 get two in 5 periods.
*
* A change of step moves the output common mode by about 10 mV, and the
* refresh removes a third to a half of it each period, so every window
* starts three periods after its step and its tones. The loop still settles
* there, and step 1 reads differently at 17 and at 30 us after power-up, so
* each current window comes as soon after its voltage window as the plan
* allows. Step 1 is held on with the current tones, and steps 7 and 6 are
* held a second time, their windows again three periods after the change.
* Step 7 comes first because its crossover, near 3 MHz, is least disturbed
* by the OTA bias that is still settling after power-up.
.param tramp = 0.2u
.param vin   = 0.1
.param tstop = 43.6u

* Step 7, residue from 2.0 and 30.8 us, tones at 9 and 17 fs/5
.param step7_on    = 2.0u
.param step7_ion   = 30.8u
.param step7_tone1 = 2.25Meg
.param step7_tone2 = 4.25Meg

* Step 6, restore from 8.4 and 37.2 us, tones at 3 and 6 fs/5
.param step6_on    = 8.4u
.param step6_ion   = 37.2u
.param step6_tone1 = 0.75Meg
.param step6_tone2 = 1.5Meg

* Step 1, sample from 14.8 us, current tones from 22.8 us, tones at 3, 5 and 8 fs/7
.param step1_on    = 14.8u
.param step1_ion   = 22.8u
.param step1_tone1 = {3*1.25e6/7}
.param step1_tone2 = {5*1.25e6/7}
.param step1_tone3 = {8*1.25e6/7}

.csparam step7_onv    = {step7_on}
.csparam step6_onv    = {step6_on}
.csparam step1_onv    = {step1_on}
.csparam step7_ionv   = {step7_ion}
.csparam step6_ionv   = {step6_ion}
.csparam step1_ionv   = {step1_ion}
.csparam step7_tone1v = {step7_tone1}
.csparam step7_tone2v = {step7_tone2}
.csparam step6_tone1v = {step6_tone1}
.csparam step6_tone2v = {step6_tone2}
.csparam step1_tone1v = {step1_tone1}
.csparam step1_tone2v = {step1_tone2}
.csparam step1_tone3v = {step1_tone3}

.include $ROOT/benches/held.inc
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/build/seq/seq_cmfb_loop.inc
.include $ROOT/benches/cm_probe.inc

Vinp vinp_s 0 {vcm + vin/2}
Vinn vinn_s 0 {vcm - vin/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan onp onn yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_held

.include $ROOT/benches/cm_run.inc

.control
* windows of 5, 5 and 7 periods, each span from three periods after its tones
let vstart7 = step7_onv + 3*tclk
let istart7 = step7_ionv + 3*tclk
let vstart6 = step6_onv + 3*tclk
let istart6 = step6_ionv + 3*tclk
let vstart1 = step1_onv + 3*tclk
let istart1 = step1_ionv + 3*tclk
echo "window cmfb1 $&vstart1 $&step1_ionv $&step1_onv $&istart1 $&step7_ionv $&step1_ionv $&step1_tone1v $&step1_tone2v $&step1_tone3v" >> loop_setup.txt
echo "window cmfb6 $&vstart6 $&step1_onv $&step6_onv $&istart6 $&tstopv $&step6_ionv $&step6_tone1v $&step6_tone2v" >> loop_setup.txt
echo "window cmfb7 $&vstart7 $&step6_onv $&step7_onv $&istart7 $&step6_ionv $&step7_ionv $&step7_tone1v $&step7_tone2v" >> loop_setup.txt
.endc
.end
