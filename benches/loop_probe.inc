* ----------------------------------------------------------------------------
* loop_probe.inc    Tian voltage and current probes at the core's split
* ----------------------------------------------------------------------------

* The probe sits between the OTA outputs (oap, oan) and the network side
* (onp, onn). Eight tones at odd multiples of 625 kHz, so that each fits a
* whole number of cycles in a 1.6 us window of two clock periods and stays
* clear of the clock's harmonics, are injected at once. vscale and
* iscale select the voltage or the current run; nsign is -1 for the
* differential loop and +1 for the common-mode loop.
.param vscale = 1
.param iscale = 0
.param vtone  = 0.5m
.param itone  = 20n
.param tone1 = 0.625Meg
.param tone2 = 1.875Meg
.param tone3 = 3.125Meg
.param tone4 = 4.375Meg
.param tone5 = 5.625Meg
.param tone6 = 6.875Meg
.param tone7 = 9.375Meg
.param tone8 = 11.875Meg
.csparam tone1v = {tone1}
.csparam tone2v = {tone2}
.csparam tone3v = {tone3}
.csparam tone4v = {tone4}
.csparam tone5v = {tone5}
.csparam tone6v = {tone6}
.csparam tone7v = {tone7}
.csparam tone8v = {tone8}
.csparam vtonev = {vtone}
.csparam itonev = {itone}
.csparam tonv   = {ton}

* Voltage probes, onp = oap + v, onn = oan + nsign v
Vprobe_p1 probe_p1 oap dc 0 sin(0 {1*vscale*vtone} {tone1} {ton})
Vprobe_p2 probe_p2 probe_p1 dc 0 sin(0 {1*vscale*vtone} {tone2} {ton})
Vprobe_p3 probe_p3 probe_p2 dc 0 sin(0 {1*vscale*vtone} {tone3} {ton})
Vprobe_p4 probe_p4 probe_p3 dc 0 sin(0 {1*vscale*vtone} {tone4} {ton})
Vprobe_p5 probe_p5 probe_p4 dc 0 sin(0 {1*vscale*vtone} {tone5} {ton})
Vprobe_p6 probe_p6 probe_p5 dc 0 sin(0 {1*vscale*vtone} {tone6} {ton})
Vprobe_p7 probe_p7 probe_p6 dc 0 sin(0 {1*vscale*vtone} {tone7} {ton})
Vprobe_p8 onp probe_p7 dc 0 sin(0 {1*vscale*vtone} {tone8} {ton})
Vprobe_n1 probe_n1 oan dc 0 sin(0 {nsign*vscale*vtone} {tone1} {ton})
Vprobe_n2 probe_n2 probe_n1 dc 0 sin(0 {nsign*vscale*vtone} {tone2} {ton})
Vprobe_n3 probe_n3 probe_n2 dc 0 sin(0 {nsign*vscale*vtone} {tone3} {ton})
Vprobe_n4 probe_n4 probe_n3 dc 0 sin(0 {nsign*vscale*vtone} {tone4} {ton})
Vprobe_n5 probe_n5 probe_n4 dc 0 sin(0 {nsign*vscale*vtone} {tone5} {ton})
Vprobe_n6 probe_n6 probe_n5 dc 0 sin(0 {nsign*vscale*vtone} {tone6} {ton})
Vprobe_n7 probe_n7 probe_n6 dc 0 sin(0 {nsign*vscale*vtone} {tone7} {ton})
Vprobe_n8 onn probe_n7 dc 0 sin(0 {nsign*vscale*vtone} {tone8} {ton})

* Current probes into the OTA side
Iprobe_p1 0 oap dc 0 sin(0 {1*iscale*itone} {tone1} {ton})
Iprobe_p2 0 oap dc 0 sin(0 {1*iscale*itone} {tone2} {ton})
Iprobe_p3 0 oap dc 0 sin(0 {1*iscale*itone} {tone3} {ton})
Iprobe_p4 0 oap dc 0 sin(0 {1*iscale*itone} {tone4} {ton})
Iprobe_p5 0 oap dc 0 sin(0 {1*iscale*itone} {tone5} {ton})
Iprobe_p6 0 oap dc 0 sin(0 {1*iscale*itone} {tone6} {ton})
Iprobe_p7 0 oap dc 0 sin(0 {1*iscale*itone} {tone7} {ton})
Iprobe_p8 0 oap dc 0 sin(0 {1*iscale*itone} {tone8} {ton})
Iprobe_n1 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone1} {ton})
Iprobe_n2 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone2} {ton})
Iprobe_n3 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone3} {ton})
Iprobe_n4 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone4} {ton})
Iprobe_n5 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone5} {ton})
Iprobe_n6 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone6} {ton})
Iprobe_n7 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone7} {ton})
Iprobe_n8 0 oan dc 0 sin(0 {nsign*iscale*itone} {tone8} {ton})
