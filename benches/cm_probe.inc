* ----------------------------------------------------------------------------
* cm_probe.inc    gated common-mode tone probes at the core's split
* ----------------------------------------------------------------------------

* The CMFB refreshes once a clock period, so every tone reappears at its
* clock images and each held step gets its own tones. The voltage tones play
* through steps 7, 6 and 1, and the current tones through a longer step 1
* and then steps 7 and 6 once more, each from its own start and zero phase.
.param vtone  = 2m
.param itone  = 160n
.csparam vtonev = {vtone}
.csparam itonev = {itone}

.func tones7(t) {sin(2*pi*step7_tone1*t) + sin(2*pi*step7_tone2*t)}
.func tones6(t) {sin(2*pi*step6_tone1*t) + sin(2*pi*step6_tone2*t)}
.func tones1(t) {sin(2*pi*step1_tone1*t) + sin(2*pi*step1_tone2*t) + sin(2*pi*step1_tone3*t)}

* Gates
Vgate7v gate7v 0 pwl(0 0 {step7_on} 0 {step7_on + 1n} 1 {step6_on} 1 {step6_on + 1n} 0)
Vgate6v gate6v 0 pwl(0 0 {step6_on} 0 {step6_on + 1n} 1 {step1_on} 1 {step1_on + 1n} 0)
Vgate1v gate1v 0 pwl(0 0 {step1_on} 0 {step1_on + 1n} 1 {step1_ion} 1 {step1_ion + 1n} 0)
Vgate1i gate1i 0 pwl(0 0 {step1_ion} 0 {step1_ion + 1n} 1 {step7_ion} 1 {step7_ion + 1n} 0)
Vgate7i gate7i 0 pwl(0 0 {step7_ion} 0 {step7_ion + 1n} 1 {step6_ion} 1 {step6_ion + 1n} 0)
Vgate6i gate6i 0 pwl(0 0 {step6_ion} 0 {step6_ion + 1n} 1)
Rgate7v gate7v 0 1G
Rgate6v gate6v 0 1G
Rgate1v gate1v 0 1G
Rgate7i gate7i 0 1G
Rgate6i gate6i 0 1G
Rgate1i gate1i 0 1G

* Unit tones
Btones_v tones_v 0 V = v(gate7v)*tones7(time - step7_on) + v(gate6v)*tones6(time - step6_on)
+ + v(gate1v)*tones1(time - step1_on)
Btones_i tones_i 0 V = v(gate7i)*tones7(time - step7_ion) + v(gate6i)*tones6(time - step6_ion)
+ + v(gate1i)*tones1(time - step1_ion)
Rtones_v tones_v 0 1G
Rtones_i tones_i 0 1G

* Voltage probes, onp = oap + v and onn = oan + v
Vprobe_p probe_p oap 0
Vprobe_n probe_n oan 0
Btone_p  onp     probe_p V = vtone*v(tones_v)
Btone_n  onn     probe_n V = vtone*v(tones_v)

* Current probes into the OTA side
Btone_ip 0 oap I = itone*v(tones_i)
Btone_in 0 oan I = itone*v(tones_i)
