* ----------------------------------------------------------------------------
* loop_run.inc    voltage and current runs of a held loop
* ----------------------------------------------------------------------------

* The deck sets nsign, ton and tstop, includes loop_probe.inc, and names
* its windows in a second control block.
.csparam nsignv = {nsign}
.csparam tstopv = {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(oap) v(oan) v(onp) v(onn) i(vprobe_p1) i(vprobe_n1)

tran 2n $&tstopv 0 5n uic
let va  = v(oap) + nsignv*v(oan)
let vb  = v(onp) + nsignv*v(onn)
let iab = -i(vprobe_p1) - nsignv*i(vprobe_n1)
let cmout = (v(oap) + v(oan))/2
let tcm = tonv + 3e-6
meas tran out_cm_v find cmout at=$&tcm
linearize va vb iab
wrdata loop_v.txt va vb iab

alterparam vscale = 0
alterparam iscale = 1
reset
tran 2n $&tstopv 0 5n uic
let va  = v(oap) + nsignv*v(oan)
let vb  = v(onp) + nsignv*v(onn)
let iab = -i(vprobe_p1) - nsignv*i(vprobe_n1)
linearize va vb iab
wrdata loop_i.txt va vb iab

echo "tones $&tone1v $&tone2v $&tone3v $&tone4v $&tone5v $&tone6v $&tone7v $&tone8v" > loop_setup.txt
echo "vtone $&vtonev" >> loop_setup.txt
echo "itone $&itonev" >> loop_setup.txt
echo "ton $&tonv" >> loop_setup.txt
.endc
