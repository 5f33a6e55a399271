* ----------------------------------------------------------------------------
* cm_probe.inc    gated common-mode tone probes at the core's split
* ----------------------------------------------------------------------------

* The CMFB refreshes once a clock period, so every tone reappears at its
* clock images and each held step gets its own tones. They play from the
* step's first edge to its end, each starting at zero phase. vscale and
* iscale select the voltage or the current run.
.param vscale = 1
.param iscale = 0
.param vtone  = 2m
.param itone  = 160n
.csparam vtonev = {vtone}
.csparam itonev = {itone}

* Gates
Vgate7 gate7 0 pwl(0 0 {step7_on} 0 {step7_on + 1n} 1 {step6_on} 1 {step6_on + 1n} 0)
Vgate6 gate6 0 pwl(0 0 {step6_on} 0 {step6_on + 1n} 1 {step1_on} 1 {step1_on + 1n} 0)
Vgate1 gate1 0 pwl(0 0 {step1_on} 0 {step1_on + 1n} 1)
Rgate7 gate7 0 1G
Rgate6 gate6 0 1G
Rgate1 gate1 0 1G

* Unit tones
Btones tones 0 V =
+ v(gate7)*(sin(2*pi*step7_tone1*(time - step7_on)) + sin(2*pi*step7_tone2*(time - step7_on)))
+ + v(gate6)*(sin(2*pi*step6_tone1*(time - step6_on)) + sin(2*pi*step6_tone2*(time - step6_on)))
+ + v(gate1)*(sin(2*pi*step1_tone1*(time - step1_on)) + sin(2*pi*step1_tone2*(time - step1_on))
+ + sin(2*pi*step1_tone3*(time - step1_on)))
Rtones tones 0 1G

* Voltage probes, onp = oap + v and onn = oan + v
Vprobe_p probe_p oap 0
Vprobe_n probe_n oan 0
Btone_p  onp     probe_p V = vscale*vtone*v(tones)
Btone_n  onn     probe_n V = vscale*vtone*v(tones)

* Current probes into the OTA side
Btone_ip 0 oap I = iscale*itone*v(tones)
Btone_in 0 oan I = iscale*itone*v(tones)
