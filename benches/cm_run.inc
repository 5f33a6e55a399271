* ----------------------------------------------------------------------------
* cm_run.inc    voltage and current runs of the common-mode loop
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
let tlast = tstopv - tclk
meas tran out_cm_v avg cmout from=$&tlast to=$&tstopv
linearize va vb iab
wrdata loop_v.txt va vb iab

alterparam vscale = 0
alterparam iscale = 1
reset
tran 2n $&tstopv 0 5n uic
let va  = v(oap) + v(oan)
let vb  = v(onp) + v(onn)
let iab = -i(vprobe_p) - i(vprobe_n)
linearize va vb iab
wrdata loop_i.txt va vb iab

echo "vtone $&vtonev" > loop_setup.txt
echo "itone $&itonev" >> loop_setup.txt
echo "clock $&tclk" >> loop_setup.txt
.endc
