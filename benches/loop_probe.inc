* ----------------------------------------------------------------------------
* loop_probe.inc    Tian voltage and current probes at the core's split
* ----------------------------------------------------------------------------

* The probe sits between the OTA outputs (oap, oan) and the network side
* (onp, onn). Eight tones at odd multiples of 625 kHz, so that each fits a
* whole number of cycles in a 1.6 us span of two clock periods and stays
* clear of the clock's harmonics, are injected at once. nsign is -1 for the
* differential loop and +1 for the common-mode loop.
*
* The deck measures two steps over six periods each, from first_on and
* second_on. In each, the voltage tones play for 2.8 us and then the current
* tones for 2.0 us, each set from zero phase and read over its last 1.6 us.
* The voltage span waits out the step change, and the current span only the
* switch of the tones, which settles within 0.4 us.
.param vtone   = 0.5m
.param itone   = 20n
.param vsettle = 1.2u
.param isettle = 0.4u
.param span    = 1.6u
.param tone1 = 0.625Meg
.param tone2 = 1.875Meg
.param tone3 = 3.125Meg
.param tone4 = 4.375Meg
.param tone5 = 5.625Meg
.param tone6 = 6.875Meg
.param tone7 = 9.375Meg
.param tone8 = 11.875Meg
.param first_ion  = {first_on + vsettle + span}
.param first_off  = {first_ion + isettle + span}
.param second_ion = {second_on + vsettle + span}
.param tstop      = {second_ion + isettle + span}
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
.csparam vsettlev    = {vsettle}
.csparam isettlev    = {isettle}
.csparam first_onv   = {first_on}
.csparam first_ionv  = {first_ion}
.csparam first_offv  = {first_off}
.csparam second_onv  = {second_on}
.csparam second_ionv = {second_ion}
.csparam tstopv      = {tstop}

.func tones(t) {sin(2*pi*tone1*t) + sin(2*pi*tone2*t) + sin(2*pi*tone3*t) + sin(2*pi*tone4*t)
+ + sin(2*pi*tone5*t) + sin(2*pi*tone6*t) + sin(2*pi*tone7*t) + sin(2*pi*tone8*t)}

* Gates
Vgate_v1 gate_v1 0 pwl(0 0 {first_on} 0 {first_on + 1n} 1 {first_ion} 1 {first_ion + 1n} 0)
Vgate_i1 gate_i1 0 pwl(0 0 {first_ion} 0 {first_ion + 1n} 1 {first_off} 1 {first_off + 1n} 0)
Vgate_v2 gate_v2 0 pwl(0 0 {second_on} 0 {second_on + 1n} 1 {second_ion} 1 {second_ion + 1n} 0)
Vgate_i2 gate_i2 0 pwl(0 0 {second_ion} 0 {second_ion + 1n} 1)
Rgate_v1 gate_v1 0 1G
Rgate_i1 gate_i1 0 1G
Rgate_v2 gate_v2 0 1G
Rgate_i2 gate_i2 0 1G

* Unit tones
Btones_v tones_v 0 V = v(gate_v1)*tones(time - first_on) + v(gate_v2)*tones(time - second_on)
Btones_i tones_i 0 V = v(gate_i1)*tones(time - first_ion) + v(gate_i2)*tones(time - second_ion)
Rtones_v tones_v 0 1G
Rtones_i tones_i 0 1G

* Voltage probes, onp = oap + v, onn = oan + nsign v
Vprobe_p probe_p oap 0
Vprobe_n probe_n oan 0
Btone_p  onp     probe_p V = vtone*v(tones_v)
Btone_n  onn     probe_n V = nsign*vtone*v(tones_v)

* Current probes into the OTA side
Btone_ip 0 oap I = itone*v(tones_i)
Btone_in 0 oan I = nsign*itone*v(tones_i)
