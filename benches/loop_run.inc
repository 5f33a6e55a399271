* ----------------------------------------------------------------------------
* loop_run.inc    one transient of a held loop, voltage then current tones
* ----------------------------------------------------------------------------

* The deck sets nsign, first_on and second_on, includes loop_probe.inc, and
* names its two windows in a second control block from the spans below.
.csparam nsignv = {nsign}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(oap) v(oan) v(onp) v(onn) i(vprobe_p) i(vprobe_n)

tran 2n $&tstopv 0 5n uic
let va  = v(oap) + nsignv*v(oan)
let vb  = v(onp) + nsignv*v(onn)
let iab = -i(vprobe_p) - nsignv*i(vprobe_n)
let cmout = (v(oap) + v(oan))/2
let tcm = first_onv + 3e-6
meas tran out_cm_v find cmout at=$&tcm
linearize va vb iab
wrdata loop.txt va vb iab

* Spans of the two windows
let first_vstart  = first_onv + vsettlev
let first_istart  = first_ionv + isettlev
let second_vstart = second_onv + vsettlev
let second_istart = second_ionv + isettlev

echo "tones $&tone1v $&tone2v $&tone3v $&tone4v $&tone5v $&tone6v $&tone7v $&tone8v" > loop_setup.txt
echo "vtone $&vtonev" >> loop_setup.txt
echo "itone $&itonev" >> loop_setup.txt
.endc
