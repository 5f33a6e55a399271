* ----------------------------------------------------------------------------
* cm_run.inc    one transient of the common-mode loop, voltage then current
* ----------------------------------------------------------------------------

* The deck sets tstop, includes cm_probe.inc, and names its windows with
* their own tones in a second control block.
.csparam tstopv = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(oap) v(oan) v(onp) v(onn) i(vprobe_p) i(vprobe_n)

tran 2n $&tstopv 0 5n uic
let va  = v(oap) + v(oan)
let vb  = v(onp) + v(onn)
let iab = -i(vprobe_p) - i(vprobe_n)
let cmout = (v(oap) + v(oan))/2
let tcm = step1_ionv - tclk
meas tran out_cm_v avg cmout from=$&tcm to=$&step1_ionv
linearize va vb iab
wrdata loop.txt va vb iab

echo "vtone $&vtonev" > loop_setup.txt
echo "itone $&itonev" >> loop_setup.txt
echo "clock $&tclk" >> loop_setup.txt
.endc
