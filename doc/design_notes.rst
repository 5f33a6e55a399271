===================
cricyc design notes
===================

Each entry records a design failure met while building the macro, with its
cause and its fix. Figures name the run that made them, and all of them come
from schematic simulation unless marked otherwise.

1 OTA and CMFB
==============

1.1 DC gain of 57 dB on the first cut
-------------------------------------

The sg13_lv NMOS has a low output resistance (gds/Id about 0.7/V at
L = 0.5 um and still 0.3 to 0.5/V at L = 2 to 4 um), so a plain two-stage
amplifier stopped at 57 dB. The NMOS output devices are now cascoded, and
the input pair and the PMOS drivers use L = 1 um. The block run that sized it
gave 71.9 dB at tt, 73.3 dB at ss_cold and 67.0 dB at ff_hot (loop gain at
10 Hz in an AC dev deck with a stand-in CMFB, outside the sign-off benches).

1.2 Latched at 0 V in unity feedback
------------------------------------

With fixed PMOS loads an output at 0 V starved the input pair, because in
step 1 the input common mode follows the output, and the amplifier stayed at
0 V. The loads now carry all of the first-stage current and follow cmc,
and 0.2 uA keepers pull the first-stage outputs down.

1.3 Tail boost closed a positive common-mode loop
-------------------------------------------------

Coupling the whole tail to the common source fed the input common mode back
into the tail current. Only a small boost device is coupled now, and the
main tail is fixed.

1.4 CMFB margin read at the wrong break
---------------------------------------

A break at cmc gave a sign-flipped and misleading margin, because the OTA's
own common-mode path through the input pair is a second loop. The margin is
read at the output split, where both paths open, which showed 35 degrees at
full coupling. A 180 fF divider capacitor on cmc brought it to 56 degrees or
more in the block runs.

1.5 Step 8 phase margin of 53 degrees
-------------------------------------

CD adds 1 pF of load in steps 4 and 8, which lowers the second pole. The
nulling resistor was raised from 7 to 16 kohm, for 64 degrees or more in
the block runs.

1.6 CMFB refresh kick
---------------------

At each refresh the capacitors pulled about CR (y - vcm) from each output, a
differential kick of 26 mV. CR is now 25 fF, half of CS. In the macro the
refresh capacitors meet the outputs while the clock is high (core.sp swaps
the phases), because with the clock low the kick landed at the comparator
strobe and in the middle of every step. The settle bench at tt still sees a
0.87 mV disturbance after the falling edge of a hold step (settle run,
mid_step_error_mv), which recovers before the end of the step.

1.7 DC sweep at ss_cold
-----------------------

The plan left the input pair's headroom at ss_cold open. The OTA's first DC
sweep (mos_ss, 1.14 V, -20 C, input common mode 0.6 V, outp forced to
0.85 V and outn to 0.35 V by a bench offset) gave the margins below, as
the magnitude of Vds less vdss from PSP. The NMOS pair's Vgs is 0.280 V with its source at
0.320 V, so the pair fits below vcm with room to spare. The block run is a
dev deck outside the sign-off benches.

The margins of every device are given in the following table.

=================  ===============================  =========  ============
Device             Role                             Id (uA)    Margin (mV)
=================  ===============================  =========  ============
XM1A, XM1B         input pair                       2.29       230, 233
XMT                tail                             3.91       217
XMB                boost, at rest                   0.68       202
XMLA, XMLB         loads                            2.49       340
XMKA, XMKB         keepers                          0.20       538
XMCM, XMCD         CMFB mirror                      1.19       478, 403
XMPA               PMOS driver, outp at 0.85 V      3.17       189
XMPB               PMOS driver, outn at 0.35 V      3.10       690
XMNA, XMQA         NMOS output, cascode (outp)      3.17       103, 553
XMNB, XMQB         NMOS output, cascode (outn)      3.10       86, 68
bias devices       references, mirrors, cascode     0.4 - 1.0  244 - 614
=================  ===============================  =========  ============

Every signal device keeps at least 50 mV beyond saturation. The
pseudo-resistors (XMR*) are in triode by intent, XMVD sets the cascode bias
at -77 mV, and the CX switches are off in this state.

1.8 Residue gain error of 0.18% from finite gain
------------------------------------------------

The residue bench fitted a gain error of -0.181% a cycle at tt on the first
cut (71 dB), and the settle bench's final value at D = +1 ended 1.01 mV
from 2x - D Vref. The input pair now has NMOS cascodes whose gate follows
the common source through a copied Vgs and a triode drop, and the keepers
sit under the cascodes. The gain came to 94.5, 96.8 and 87.7 dB at tt,
ss_cold and ff_hot, and settle ends within 0.47 mV (signoff run of commit
35608f6). The residue gain error at ff_hot is still -0.115%, so the part of
the error that is not gain (parasitic charge at the summing node, or the
reference path) remains open, and the tt and ss_cold residue runs stopped
there. The DC sweep of 1.7, repeated with the cascoded pair (block run at
ss_cold, 1.14 V, input common mode 0.6 V, outp at 0.85 V and outn at
0.35 V, with a stand-in for the CMFB), gave at least 68 mV beyond
saturation for every signal device: 68 mV for the pair, 70 and 73 mV for
its cascodes, and 86 mV for the NMOS output device of outn. The OTA and
CMFB draw 18.0 uA at tt without the 2 uA of icmp1 and icmp2, 0.1 uA less
than before (block run).

1.9 Residue gain error at ff_hot traced to the X switches
---------------------------------------------------------

The residue bench at ff_hot gave -0.11501% (signoff sim residue --corner
ff_hot --samples 0, commit 25201c3, schematic), outside the 0.1% of
residue_gain. The tt run stopped at 26.8 us with "timestep too small" at
node vcm, so no tt figure exists. The cause is not yet fixed, and no device
was changed.

Copies of the ff_hot deck saved the plate voltages of C1, C2 and CD. The
error arises in step 7 and follows the residue itself: a fit over the seven
cycles gives y7 = 0.99898 y6 + 0.99899 y5. The CD copy of x in step 6 is
0.028% low and the droop of CD in step 5 and of C2 in step 6 stays below
0.01%. The network's X difference at the end of step 7 is 49 uV per volt of
y7, so the finite gain of the OTA explains only about 0.01%, and y drifts
by less than 25 uV over the last 500 ns of the step, so settling explains
none of it.

Each experiment below changed one thing in a copy of that deck. The step 7
error is the slope s - 1 of y7 = s (y6 + y5) + o over the cycles that each
run completed, and all figures come from the schematic at ff_hot unless the
row says otherwise.

==========================================  ========  ===============  ====================
Copy of the ff_hot deck                     Cycles    Step 7 error     Error of cycle 0
==========================================  ========  ===============  ====================
as built (residue.py gives -0.11501%)       7         -0.102%          -438 uV
ff at 27 C (--at temp=27)                   7         n/a              residue.py -0.0989%
CMFB as an ideal continuous loop            7         -0.089%          -368 uV
every network switch ideal                  4         -0.009%          -41 uV
X switches ideal                            6         -0.041%          -156 uV
X, C1CM and CDX switches ideal              2         n/a              -114 uV
C1CM switches ideal                         2         n/a              -413 uV
U and input crossbar switches ideal         6         -0.103%          -431 uV
CDY switches ideal                          1         n/a              -373 uV
CDX opened with C1CM, at the edge           4         -0.092%          -354 uV
==========================================  ========  ===============  ====================

Every copy except the first three stopped with "timestep too small"
between 11.6 and 27.6 us, so their figures cover only the cycles before the
stop, and residue.py cannot fit them because it needs two cycles at D = -1.
An ideal switch here is an XSPICE aswitch with the same gate line and a
fixed on-resistance (1.5 kohm for the loop switches, 4 kohm for the vcm
switches).

Leakage of the off switches does not explain the error, because the ff
process at 27 C still gives -0.0989% and a DC sweep of an off loop switch at
ff_hot shows 89 pA from either terminal, nearly all of it junction current,
which changes by less than 0.5 pA between 0.4 and 0.8 V. The CMFB, the U
switch and the input crossbar are also cleared. Most of the error goes with
the four X switches (12/16 um transmission gates from the summing node to
C1.r and C2.a), and the rest with the other switches of CD and C1.
On the merged phase driver (commit 5ba32d8) the residue bench at ff_hot
gave -0.1189% (signoff sim residue --corner ff_hot --samples 0, run
build/r0_ff, schematic). Copies of that deck split the step 7 error as
e7 = y7 - y6 - y5 = a y6 + b y5 + o, so that an X switch term can be told
from a C1 term. The residue.py figure of each copy is given in the following
table, with a and b, all from the schematic at ff_hot.

=========================================  ============  =========  =========
Copy of the ff_hot deck of 5ba32d8         residue.py    a          b
=========================================  ============  =========  =========
X NMOS ideal (3 kohm), PMOS as built       -0.04397%     -0.097%    +0.031%
X PMOS ideal (3 kohm), NMOS as built       -0.14330%     -0.103%    -0.156%
X gates through 60 kohm (slow edges)       -0.00748%     -0.090%    +0.034%
half-size dummies on C2.a, antiphase       -0.12472%     -0.112%    -0.111%
=========================================  ============  =========  =========

The y5 term comes from the NMOS of the X switches at their opening on the 5
to 6 edge. An ideal NMOS or a slow gate edge removes it, and a dummy on C2.a
does not, so the charge that matters is the part that lands on X while the
OTA runs open loop. The OTA then moves y, and C2.a follows y through C2
until the channel has gone. The slow edge is no fix, because the X opening
then overlaps the reference switches and y6 - x moves by 250 uV with D.
The y6 term of about -0.1% does not depend on the X switches and stays with
C1CM, CDX and CDY.

Half-size dummy transmission gates on X, gated in antiphase to the X
switches, were tried in the macro. With a dummy beside each of the four X
switches the ff_hot run stopped at 9.21 us, and with dummies beside the two
C2.a switches only it stopped at 27.61 us, both with "timestep too small"
at node vcm (runs build/r1_ff and build/r2_ff), so neither gave a figure.

Further copies of the same deck (the network at commit 7b5baba is that of
5ba32d8) gave the figures below. Where the unchanged copy stopped, the input
was raised by 5 uV or the bench clock delayed by 0.2 ns, and the row says
so. Every figure is from the schematic at ff_hot, and the scripts and runs
are in build/exp3.

====================================================  ============  =========  =========
Copy of the ff_hot deck                               residue.py    a          b
====================================================  ============  =========  =========
as built                                              -0.11890%     -0.109%    -0.102%
dummies beside all four X switches, input +5 uV       -0.12696%     -0.126%    -0.113%
dummies beside the C2.a switches, clock +0.2 ns       -0.12141%     -0.114%    -0.107%
X switches 8/32 um                                    -0.11023%     -0.119%    -0.075%
X switches 8/40 um                                    -0.11100%     -0.127%    -0.069%
100 fF MIM from each X node to vss                    -0.11394%     -0.127%    -0.099%
CDY switches 6/8 um (as the vcm switches)             -0.12491%     -0.116%    -0.100%
CDX switches 6/8 um                                   -0.10857%     -0.086%    -0.102%
====================================================  ============  =========  =========

The dummies beside the C2.a switches stopped at 8.41 us with the input
raised by 5 uV, so that row uses the delayed clock. Both dummy variants make
the error worse, and the one whose charge matches that of all four X
switches is the worst. An X switch opens early in its gate edge and a dummy
closes late in its own, so X is kicked in between while the OTA runs open
loop.

The X NMOS was narrowed and the PMOS widened so that the opening charge on
X cancels. The NMOS cannot go below 8 um, because the worst on-resistance
at ss_cold (0.2 V to vdd - 0.2 V, 1.14 V, -20 C) would then exceed that of
the present switch. The following table gives that resistance for the sizes
tried (DC sweeps of the transmission gate alone, schematic).

==============  ===================  ==============
NMOS/PMOS (um)  Worst at ss_cold     Where
==============  ===================  ==============
12/16           1.86 kohm            0.61 V
8/32            1.82 kohm            0.57 V
8/40            1.65 kohm            0.57 V
6/32            2.35 kohm            0.56 V
6/40            2.15 kohm            0.56 V
==============  ===================  ==============

Resizing moves b from -0.102% to -0.075%, but a grows by 0.010%, and a
wider PMOS gains no more. The 100 fF on X shows the same trade, so the y6
term does depend on the X node capacitance. Halving CDX cuts a to -0.086%,
but its worst on-resistance at ss_cold rises to 4.65 kohm in the step 6 loop
of CD, and X switches 8/32 with CDX 6/8 stopped at 8.41 us unchanged and at
22.40 us with the input raised by 5 uV. Its five cycles give a step 7 slope
of -0.080% against -0.106% as built, but residue.py needs two cycles at
D = -1, so that pair has no figure. Halving CDY makes a worse.

X switches of 8/32 um were then run in the macro from a changed
spice/scnet.sp (a new scnet_tgsum for xx1p, xx1n, xx2p and xx2n), and the
following table compares those runs with the network as built, all from
the schematic.

=====================================  =======  =====================  =====================
Bench (signoff sim ... --samples 0)    Corner   As built               X switches 8/32 um
=====================================  =======  =====================  =====================
residue, gain_error_pct                ff_hot   -0.1189% (r0_ff)       -0.11023% (res_ff1)
residue, gain_error_pct                tt       stopped at 28.40 us    stopped at 24.41 us
residue copy, input +5 uV              tt       -0.08838%              -0.10011%
settle, t_settle_ns                    tt       208.5 ns (settle0)     224.13 ns (settle1)
settle, error_middle                   tt       32.7 uV                37.0 uV
offset, vos_lsb                        tt       -2.7e-6 (o0)           +1.5e-7 (o1)
offset, vos_lsb                        ss_cold  -5.2e-6                -3.6e-6
offset, vos_lsb                        ff_hot   +2.3e-6                +1.3e-6
=====================================  =======  =====================  =====================

The two tt residue runs (res_tt0 and res_tt1) stopped with "timestep too
small" at node vcm, so the tt figures come from copies of their decks with
the input raised by 5 uV (build/exp3/tt_base_v5 and tt_sz8_32_v5). The
resized switches gain 0.009% at ff_hot but lose 0.012% at tt, which takes
tt just past the limit. The wider PMOS also adds gate load to gb_x and
junction capacitance to X, and the settle bench at tt is 15.6 ns slower
with it. The change is therefore not taken, the network stays as built, and
the change was not kept. The runs were made on commit 7b5baba.

residue_gain still misses its 0.1% at ff_hot. The y5 term that is left
needs the X channel to be gone before the OTA is left open loop. The y6
term is cut by a smaller CDX and raised by more capacitance on X, which
points to the charge on X at the openings of CDX and the crossbar on the 6
to 7 edge. The ss_cold residue run and the loop-margin benches with a
smaller CDX were not made.

The runs on commits 5ba32d8 and 7b5baba used breakpoint combs left in
their build folder from before commit 493ca52 (1 ns edge comb, ramp comb to
0.3 us), not the combs of the commit, which explains their stops. On the
combs of the commit, the signoff check of commit 694d890 gave -0.0796%,
-0.0473% and -0.1179% at tt, ss_cold and ff_hot with no stop. These are the
three recorded attempts on this row (1.8 and the two trials above), and
the row stays open in signoff/pending with its best figure.

2 Comparator
============

2.1 Threshold followed the previous decision
--------------------------------------------

A NAND SR latch straight on the StrongARM outputs loaded them unequally
with its state, so the threshold read 119.8 mV after a high decision and
130.2 mV after a low one. Equal inverters now sit between the StrongARM
latch and a NOR SR latch, and both histories give 125.1 mV.

2.2 Preamplifier current when off
---------------------------------

The tail still conducted 18 nA at ff_hot with its gate at vss. It now sits
on two parallel enable switches (phr, phc), and the preamplifier's off
current is 1.4 nA. The whole comparator still draws 16 nA idle at ff_hot
(about 0.02 uW).

2.3 Threshold spread under mismatch
-----------------------------------

Minimum-size latch devices behind a preamplifier gain of about 2.3 gave a
threshold sigma of 13 mV. Larger latch and preamplifier pairs gave 9.5 mV
(10 fixed-seed samples at tt in a block run).

3 Network and phase driver
==========================

3.1 Transmission-gate dead zone at ss_cold
------------------------------------------

Every switch's signal range holds vcm, where at ss_cold and 1.14 V both
devices sit near threshold, so a 2/4 um gate measured 13 kohm. The loop
switches are now a 12 um single-finger NMOS with a 16 um PMOS (1.86 kohm
worst, at 0.61 V) and the vcm switches 6/8 um (4.65 kohm). The gate load grew
about fourfold, so the crossbar and X lines have stronger drivers.

3.2 One delay line per group drew too much power
------------------------------------------------

A 10 ns delay for every enable needed about 40 fF per group. Two shared
delays of the clock (4 ns and 10 ns) now clock a latch per group, so every
closing and late opening counts from the clock edge. This needs the enables
to change only in the clock's high half, which the FSM's registers ensure.
One conversion at tt drew 2.40 uW in the driver and the switch gates in the
first block run. A later comparison bench measured 0.92 uW for the same
driver over a conversion-like plan of 52 periods, and 0.97 uW for the
driver of 3.5 (block runs at tt, 2026-12-21), so the first figure is not
confirmed.

3.3 Amplifier offset only partly cancelled
------------------------------------------

With a stand-in amplifier of +-5 mV offset, about 0.17 Voff remained in y7
and 0.06 Voff in y2. The likely cause is the junction and overlap
capacitance of the six large switches at the summing node, which CD = C1
does not cancel. This is open; the offset bench measures its effect with
the real OTA.

3.4 Leakage at ff_hot beyond the residue range
----------------------------------------------

With y driven to +-1.1 V by a wrong decision, the open U switch leaked from
y into X and gave 5.8 and 7.4 mV errors at ff_hot. It lies outside the valid
residue range and is open.

3.5 Phase driver rebuilt with fewer devices and steep delayed edges
-------------------------------------------------------------------

Every bench spent most of its time in device evaluation, and the phase
driver held 436 of the macro's 770 MOS. Each group's static latches and
NAND are now one set/reset gate (an early group holds on e AND (k10 OR
ready), a late group sets on e AND k10 and resets on NOT e AND k4), so the
driver holds 297 MOS. The k10, k4 and ph2 delay stages now end in a small
Schmitt stage and a pull-down that regenerates the slow node, so their
outputs switch in 0.3 to 0.4 ns instead of 0.6 to 2.0 ns. On the whole
macro through a 52-period plan with D = 0, +1 and -1, every gate line kept
its order and its 984 crossings at tt, ss_cold and ff_hot. Openings moved by
at most 0.44 ns, and closings and late openings by at most 9% (ph2 at
ss_cold, where the Schmitt stage trips lower). The settle bench at tt moved
by 0.5 ns and 3 uV (block runs, 2026-12-21).

3.6 Comparator bias diode drew current at all times
---------------------------------------------------

Each comparator's bias diode took its 1 uA from the OTA's mirror in every
step. It now sits on the tail's own enable switches, so the current flows
only while phr or phc is closed, and two series PMOS clamp ibias to vdd in
between. The idle current per comparator fell from 1,019 nA to 1.3 nA at tt
(20.6 nA at ff_hot), and both comparators draw 2.06 uW at tt over a
conversion, diode included. The decision time after the strobe and the
nominal thresholds did not move beyond one search step (block runs,
2026-12-21).

3.7 Regenerative delay stages stopped the simulator
---------------------------------------------------

With the Schmitt stages of 3.5, ngspice stopped offset runs at ff_hot 3.2 ns
after a rising clock edge, in the one time step in which the 4 ns stage's
hysteresis loop flipped its output from 0.27 to 0.76 V (probe of the stopped
run, schematic, offset deck, mismatch seed 44). A loop that regenerates
faster than a time step leaves Newton's method without a solution near its
starting point, and ngspice then fails every shorter step too. The
hysteresis device xp3 is removed from both delay stages, so only xf, which
works on the 37 to 45 fF slow node, still speeds the edge. Without the
hysteresis the stages tripped about 1.5 ns early, so the long pull-downs
were lengthened from 5 to 5.8 um and from 1.9 to 2.2 um. The table below
gives the delays of the stage alone (block runs, schematic).

===========  =========================  =========================  =========================
Stage        tt, old and new (ns)       ss_cold, old and new (ns)  ff_hot, old and new (ns)
===========  =========================  =========================  =========================
10 ns        10.13, 9.98                12.97, 12.12               8.75, 8.99
4 ns         3.81, 3.70                 5.14, 4.88                 3.10, 3.13
===========  =========================  =========================  =========================

The output edge now takes 0.5 to 1.4 ns from 10 to 90% instead of 0.2 to
0.4 ns, and the trip point sits near 0.55 V at tt instead of 0.45 V. In
the whole macro, through the 52-period plan of 3.5 with D = 0, +1 and -1,
every gate line moved by at most 0.14 ns at tt, 0.84 ns at ss_cold (the
closings, now 12.1 to 12.9 ns after the edge) and 0.27 ns at ff_hot. Every
closing still follows the last opening of its edge by 5.6 ns or more
(block runs, schematic, 2026-12-21).

4 Integration
=============

4.1 Amplifier polarity
----------------------

The OTA's outp follows its own inp, while the network expects its inp
terminal to pull outp down. The first settle run railed the output at
1.2 V differential. core.sp now lands the network's inp terminal on the OTA's
inn pin.

4.2 No operating point
----------------------

The switched-capacitor CMFB and the floating plates leave .op without a
solution (gmin and source stepping both failed). Every bench now starts
from 0 V on every node (tran uic) and ramps the supply, references and bias
in the first microsecond, so each bench also repeats the start-up.

4.3 CMFB reference on the bias diode
------------------------------------

The CMFB's refresh capacitors first met the OTA's reference diode (ibias)
every period, so each refresh kicked every mirror of the amplifier and of
the comparators. In simulation the runs stopped about 9 ns after falling
clock edges with "timestep too small" at node vcm, and removing the four
cmref and cmc switches of the CMFB in a copy let the same run through. The
OTA now makes cmref from a copy of the reference diode (XMC3, XMBC) with its
own 200 fF decoupling capacitor.

4.4 Simulator settings
----------------------

After the fix of 4.3, runs still stopped now and then with "timestep too
small" about 4 or 9 ns after a clock edge, when the delayed openings and
closings fire. No single cause was found. In trials, a run at ss_cold went
through with the phase driver's delay capacitors taken as ideal capacitors
in a copy, but MOS gate capacitors in their place (same delays within 10%
at tt, ss_cold and ff_hot in the driver's own bench) stopped other runs.
Gear stopped runs that the trapezoidal method passed, and xtrtol = 7 (which
keeps trtol at its usual value where XSPICE lowers it to 1 for the FSM) made
conversions 1.7 times faster but stopped a four-input conversion at 79 us.
The sign-off runs use the one setting under which the four-input conversion
at tt ran through: the trapezoidal method, abstol = 1e-10 and rshunt =
1e12, with the cap_cmim delay capacitors. The shunt is 1 Tohm on every node,
so it leaks under 1 pA and moves a held 1 pF plate by less than 25 uV over
a 40 us conversion (0.03 LSB). A run that still stops is listed in
signoff/pending with its corner; making every run go through is open.

4.5 Simulation time
-------------------

A maximum time step of 0.5 ns made an 11.6 us hold bench take 7 minutes.
The held-step benches now use 5 ns and the conversion benches 10 ns as
their largest step, and the step control refines at the edges.

4.6 d_cosim bit order
---------------------

The first co-simulated FSM saw no clock. In this ngspice, the first node of
a d_cosim vector is its most significant bit, so the clock at in[0] was
wired to the last node, which was tied low. adc.sp now lists every vector
from its most significant bit, which a one-bit test module confirmed.

4.7 A failed read-out printed a zero error
------------------------------------------

When a conversion run stopped early, the read-out measures failed and kept
no value, and the worst error stayed at its start value of 0. Each read now
starts from a value that counts as a miss, and the read-out has its own
known-answer tests (tests/test_conv_measure.py).

4.8 The conversion command read its own figure as an error
----------------------------------------------------------

make convert VIN=0.3 converted to 819 (ideal 819) but reported a failure,
because its check for ngspice errors matched the line "error_lsb = 0"
without regard to case. tools/convert.py now looks for ngspice's own
messages only, and its read-out has unit tests (tests/test_tools.py).

4.9 The logic power run drove its loads backwards
-------------------------------------------------

The first logic run of the power bench gave 42 uW for the FSM alone, rising
through the reset periods. Its enable loads were sg13g2_buf_1 cells written
with the FSM output on the X pin, so every buffer drove an FSM output from a
floating input near mid-rail. The loads now take the FSM output on A, as in
adc_analog. A DC operating point of the FSM cells alone draws 36 nA in
reset (block run at tt).

4.10 Shared failed-run check and crossing table
-----------------------------------------------

When power.py and convert.py were given one check for failed ngspice runs
(tools/deck.py), the first version matched "Error" in one case only and a
failed measure only at the start of a line, which was weaker than the
power run's old check, and a case-blind match would have failed a log that
prints error_lsb. The check now matches an error line in any case and a
failed measure anywhere in a line, but not a figure name, and unit tests
hold all of these cases. The first crossing table had title rules one
character short, which docutils rejects, and tools/crossings.py now draws
them from the title's length.

5 Benches and run time
======================

5.1 Supply ramp
---------------

The first breakpoint comb (a corner every 0.5 ns from 1 to 14 ns after each
clock edge, and every 1 ns through the first 1.2 us) let the settle bench
at tt run through where it had stopped at 0.41 us. The ramp part alone took
4,800 of the run's 11,900 time points and 125 of its 307 CPU seconds,
because ngspice restarts with a short step after every breakpoint. Every
bench except startup now ramps the supply in 0.2 us with a 1 ns comb to
0.3 us, and only startup keeps the 1 us ramp with its 1.2 us comb. On the
settle bench at tt the short ramp moved t_settle_ns from 223.26 to 222.86
and the final value by 1 uV (scratch copies of the signoff run folder of
2026-12-21, old settle bench, schematic).

After every breakpoint ngspice restarts at a tenth of the gap to the next
one, so each corner of a comb costs four to five time points. In an offset
run at tt the 1 ns ramp comb to 0.5 us took 2,373 of 6,498 time points and
57 of 171 CPU s. The ramp comb of every bench but startup is now replaced by
a 100 MHz tone into 1 pF until 0.5 us, written by `tools/combgen.py tone`.
Its truncation error holds the step to about 1.4 ns without breakpoints.
The startup bench, whose supply ramps in 1 us while the clock runs, keeps
its 1 ns comb to 1.5 us, because with a tone to 1.5 us in its place 1 of 20
census runs stopped in the ramp (5.2). The
table below gives the cost of the first 0.6 us of that offset run (mismatch
seed 41, scratch copies of a signoff deck of commit 1db78d9, schematic).

============================  ==========  ===========  ==========
Ramp element                  CPU (s)     Time points  Iterations
============================  ==========  ===========  ==========
1 ns comb (first 0.5 us)      57.2        2,373        5,493
2 ns comb                     33.4        1,344        3,397
100 MHz tone                  29.1        873          3,010
50 MHz tone                   21.8        595          2,189
none                          17.7        362          1,702
============================  ==========  ===========  ==========

Without a ramp element 11 of the first 37 census runs stopped in the ramp
(5.2), so the tone is kept at 100 MHz, the closest to the comb's 1 ns bound.
On four offset samples of signoff's own seeds (1 to 4, tt) the tone moved
vos_lsb by at most 2.1e-4 LSB, and on the settle bench at tt it left both
final values and the miss unchanged to the printed digits and moved the
settling times from 207.284 and 208.53 ns to 207.275 and 208.53 ns. conv4
at tt gave the same four codes (10, 639, 640, 819) and the same forty
decisions as the `.ci/run` of commit 3c3a6b5 (`signoff sim
signoff/cricyc.toml conv4 --corner tt --samples 0 -j 1` on commit 8160922,
2,398 CPU s on a machine loaded with 8 to 13 runs, against 1,902 s on the
idle one). The startup bench, run once with the tone before it went back to
its comb, gave 4.6376 mV against 4.6374 mV.

5.2 Stop census
---------------

Each candidate below was judged by counting the runs that ngspice stopped
with "timestep too small". The first two rows were counted on the first-cut
netlist, the next five on the netlist with the cascoded OTA and the
Schmitt delay stages of 3.5, and the others on the delay stages of 3.7,
the last six on commit 1db78d9. The offset, startup and comparator censuses
ran copies of signoff's decks with mismatch seeds 41 to 70, which signoff's
own 30 samples do not use (scratch runs, schematic, 2026-12-21). A run
"to 1.3 us" or "to 2.2 us" ends there, past the ramp and the first clock
periods.

==========================================  ======================================  =====  =====  ==========================================
Candidate                                   Benches                                 Runs   Stops  Where the stops fell
==========================================  ======================================  =====  =====  ==========================================
0.5 ns comb, 1 us ramp without ramp comb    settle family, clock shifts, 3 corners  58     1      in the supply ramp at ss_cold
0.5 ns comb, 1 us ramp with 1 ns comb       settle family, new clock shifts         40     0      none
no edge comb, 0.2 us ramp with 1 ns comb    offset mismatch samples, 3 corners      14     5      3.9 to 9 ns after a clock edge (vcm, ibias)
1 ns comb, 0.2 us ramp with 1 ns comb       signoff run of commit 35608f6           56     17     0.41 us at ss_cold (3), 1 to 13 ns after a clock edge
1 ns comb as above, itl4 = 100              hold_loop at ss_cold, the stopped run   1      1      the same 0.41 us as without it
0.5 ns comb, ramp comb to 0.5 us            offset seeds, ss_cold and ff_hot        32     2      3.2 and 8.7 ns after a rising edge, ff_hot
step limiter instead of the edge comb       offset seeds, ss_cold                   2      2      4.2 and 5.0 ns after a rising edge
0.5 ns comb, ramp comb to 0.5 us, 3.7       offset seeds, 3 corners                 60     1      5.3 ns after a rising edge, ss_cold
0.5 ns comb, no ramp element                offset seeds to 1.3 us, 3 corners       37     11     47 to 116 ns, in the ramp (vcm)
0.5 ns comb, 100 MHz ramp tone to 0.5 us    offset seeds to 1.3 us, 3 corners       60     0      none
no edge comb, 100 MHz ramp tone             offset seeds, 3 corners                 10     6      2.5 to 10 ns after a clock edge (vcm)
no edge comb, ramp tone, 20 ns step         cmp_threshold seeds 41 to 70, tt        30     0      none (240 trials)
0.5 ns comb, 100 MHz tone to 1.5 us         startup seeds to 2.2 us, 3 corners      20     1      0.42 us at ff_hot, in the ramp (ibias)
==========================================  ======================================  =====  =====  ==========================================

Of the 14 runs without the edge comb, 5 stopped and the other 9 were ended
unfinished when the candidate was dropped. The step limiter was a 100 MHz
tone into 1 pF, windowed to 0.5 to 14.5 ns after each clock edge, which
bounds the time step through the truncation error without breakpoints. It
cut the points of an offset run from 5,683 to 3,515 but stopped both of its
first runs, so it was dropped, and so was the 0.5 ns comb on the Schmitt
stages after 2 of its 12 ff_hot runs stopped. Probes of the stopped runs
showed the cause of 3.7 at the first stop. The stop of the eighth row fell
as the 4 ns stage's output k4b fell and the seven late groups opened
together, 0.16 ns after an accepted step (offset deck, seed 60, ss_cold).
The offset runs of the last row took 121, 164 and 174 CPU s on average at
ff_hot, ss_cold and tt, on a machine loaded with 10 to 13 runs.

The signoff run of commit 35608f6 (2026-12-21) stopped 17 of its 56 bench
runs, at node vcm except the power run (cause unrecorded), and none of the
240 comparator trials of cmp_threshold. Three of the stops fell at 0.41 us
at ss_cold, 12.5 ns after the first rising clock edge, and the others 1 to
13 ns after later clock edges. The 1 ns comb had been adopted for its speed
before it was counted, which was a mistake.

The censuses of commit 1db78d9 looked for CPU time (5.1). The candidates
without a ramp element, without the edge comb and with the startup tone
were ended after the runs listed, once their stops had ruled them out. A
200 MHz tone windowed to 0.5 to 14.5 ns after each clock edge, in place of
both combs, cut an offset run at tt from 6,498 to 3,565 time points but
took 19,163 Newton iterations and 173 CPU s against 19,011 and 171 s, so
it buys nothing and was not counted. CPU time follows the iterations, and a
comb's extra points converge in two or three each.

The delay stages of 3.7 with the 0.5 ns comb are adopted, with the 100 MHz
ramp tone to 0.5 us of 5.1 (the 1 ns ramp comb to 1.5 us for startup), and
the comparator deck runs without the edge comb. In `make check` on commit
694d890, before the ramp tone, all 90
of its ngspice runs finished except the logic run of the power bench, which
stopped at 19.2 us at node hi. That run carries 3,000 MOS of the FSM's cells
and has no edge comb. The crossing runs of doc/crossings.rst stopped once
in 21 (hold_loop at ff, 1.32 V, 85 C with wcs passives, at 10.80 us). One
stop in 60 census runs remains as well, so the run_stops item stays open,
and every run of the signoff check that stops is listed in signoff/pending
with its corner and time.

5.3 Simulator settings for speed
--------------------------------

Each setting below was run side by side with the settings it replaces, on
copies of the same signoff run folder at tt (schematic, 2026-12-21). The
figures did not move beyond the stated amount, and the settings were
adopted together.

=====================  ============================  ==========  =====================================
Bench                  Setting                       CPU (s)     Figures
=====================  ============================  ==========  =====================================
settle (step 7)        as before                     311         t 209.24 ns, miss 1.0055 mV
settle (step 7)        reltol 3e-4                   260         t 209.16 ns, miss 1.0014 mV
settle (step 7)        comb every 1 ns               267         t 209.11 ns, miss 1.0039 mV
offset (nominal)       as before                     189         y7 - y2 below 1e-6 LSB
offset (nominal)       largest step 20 ns            172         y7 - y2 below 1e-5 LSB
offset (nominal)       all three                     129         y7 - y2 below 1e-5 LSB
hold_loop (7 and 8)    as before, largest step 2 ns  770         86.72 and 74.86 deg
hold_loop (7 and 8)    5 ns, reltol 3e-4, 1 ns comb  440         86.73 and 74.86 deg
=====================  ============================  ==========  =====================================

KLU cut 9% on the old settle bench and is not used, because it breaks
.noise, which the model's noise runs need. A largest step of 20 ns moved the
settling time by 7 ns, so settle keeps 5 ns and the loop benches keep 5 ns
for their tones. The decks with XSPICE devices (the conversions, startup and
the power run) take `set xtrtol=7`, which keeps trtol at its usual value
where XSPICE lowers it to 1.

5.4 Held plans
--------------

The held-step benches now sample for six to eight periods after the 0.2 us
ramp instead of twelve to thirty, and the differential loop benches read
1.6 us windows of two clock periods with tones at odd multiples of 625 kHz
instead of 4 us windows. On the old netlist at tt, ota_ac gave 71.18 dB
against 71.2 dB, hold_loop 74.86 degrees (step 8) against 75.1 and
unity_loop 97.08 degrees (step 1) against 95.6, with smooth loop gain over
all eight tones.

5.5 Common-mode loop under clock images
---------------------------------------

The same 1.6 us windows failed on the common-mode loop. The switched
capacitor CMFB makes that loop change once per clock period, so every tone
at an odd multiple of fs/2 lands on the clock images of every other tone,
and step 1 read phases that alternated by about 180 degrees from tone to
tone (cmfb_loop at tt, old netlist).

cmfb_loop now holds steps 7, 6 and 1 one after the other, each with its own
gated tones on the grid fs/N of its window of N periods. No two tones of a
window sum or differ by a multiple of fs, so no tone falls on another's
clock image: step 1 gets three tones in 7 periods and steps 6 and 7 two in
5. Each window starts three periods after its step, and tools/loopgain.py
fits the tones together with the clock ripple and a drift. On the
cascoded OTA this bench read at least 71 degrees in every step at every
corner, step 7 being the lowest with 71.0, 72.6 and 72.2 degrees at tt,
ss_cold and ff_hot, each within 3 degrees of the same fit with the tones
off subtracted and in line with the overshoot of a common-mode step (block
runs of commit c6be5fc, schematic). A run took 529 to 563 CPU s.

5.6 Comparator threshold search
-------------------------------

The search ran both polarities one after the other, with twelve trials each
from a 1 us ramp, 204 CPU s a mismatch sample. Each comparator now has an
input of its own, so both thresholds are searched in the same trials, with
two window checks and six halvings (2.2 mV final interval) from the 0.2 us
ramp, 57 CPU s a sample at tt.

The comparator deck has no delay stage, because its phases are bench
sources, so it now runs without the clock edge comb, with the 100 MHz ramp
tone of 5.1 and a largest step of 20 ns instead of 5 ns. A census of 30
mismatch samples (seeds 41 to 70, tt, 240 trials) had no stop, at 43 to
47 CPU s a sample against 103 to 115 CPU s for seeds 41 to 44 on the old
settings, which gave the same thresholds on all four seeds (scratch copies
of a signoff deck of commit 1db78d9, schematic, on a loaded machine).

5.7 Logic run of the power bench
--------------------------------

The logic run of the power bench (benches/power_logic.sp) simulates the FSM
as 3,000 transistors of kit cells and replays the comparator outputs that
the analog run recorded. In the check of commit 694d890 it stopped at
19.2 us with "timestep too small" at node hi, after 577 CPU s. Each of the
five stops met in this run and its trials fell within 0.65 ns after the
start of a clock edge, two of them as the clock crossed mid-rail, where the
44 flops switch together, and none at a replayed comparator edge. The node named in the message (hi or clk) is where Newton
gave up, not the cause. Runs without a comb took 6 to 24 Newton iterations
a time point and runs with one 3 to 3.5, so the failures that stop a run
also set much of its CPU time.

The supply ramp was a second cost. Its 1 ns comb took 2,355 time points and
224 CPU s for the first 2 us, and without the comb the ramp stopped at 73
ns. The FSM alone has a DC operating point in reset, so the logic run now
starts from it with the supplies on, and the ramp and its comb are gone.
The reset then lasts 2.5 periods instead of 9.5. tools/power.py reads the
window that the analog run prints and writes the replayed edges from tfrom,
the logic run's own window start, so the averaged 50 periods are the same
in both runs.

Each setting below was run at tt on the comparator trace of the check of
commit 694d890 (schematic, scratch copies of the deck of commit 1db78d9, on
a machine loaded with 7 to 11 runs). All start from the operating point
with trap and reltol 1e-3. A run that finished covered the first nine
periods of the window, and its power is averaged over them. The first two
rows ran for the whole bench and stopped.

===========================================================  ======  ======  ==========  ============
Setting                                                      CPU s   Points  Iterations  Power (uW)
===========================================================  ======  ======  ==========  ============
9.5 period reset, largest step 20 ns, itl4 = 10              278     1,123   12,046      stop 13.2 us
9.5 period reset, largest step 200 ns, itl4 = 10             381     1,069   17,270      stop 19.6 us
9.5 period reset, 200 ns, itl4 = 40                          188     715     4,096       1.4985
as above, gear                                               245     883     5,481       1.6384
as above with trap, comparator levels set from the start     188     664     3,493       1.4101
2.5 period reset, 200 ns, itl4 = 40                          131     415     2,752       1.3713
as above, reltol 3e-3 and vntol 1e-4                         105     195     4,384       stop 4.0 us
as above with reltol 1e-3, clock 0.3 ns later                83      141     3,398       stop 2.4 us
as above, clock in place, comb of 16 corners an edge         246     1,872   5,544       1.4514
as above, clock 0.3 ns later                                 238     1,814   5,277       1.4509
as above, comb of 7 corners an edge                          171     1,148   3,688       1.4341
as above, comb of 3 corners an edge                          141     804     2,849       1.4747
===========================================================  ======  ======  ==========  ============

Without a comb the three runs that finished, which should give the same
figure, spread over 0.13 uW, and gear gave 0.14 uW more than the same run
with trap. With a comb the four runs agree within 0.041 uW, and the two
clock phases of the dense comb within 0.001 uW. The comb of 3 corners an edge is adopted, with corners 0.25 ns
before, at and 0.25 ns after the middle of every clock edge, together with
itl4 = 40, a largest step of 200 ns and reltol 1e-3. It is a PWL source that
repeats every period inside the deck, so it needs no build step.

The adopted setting was judged by a stop census of 60 short runs, 20 at
each of tt, ss_cold and ff_hot through the kit's corner libraries and the
corner's supply. Each run covers the operating point, the 2.5 period reset
and the first 2 periods of the conversion (3.6 us), with the bench clock
delayed by 0.07, 0.23, 0.41, 0.58 or 0.86 ns. The replayed trace is one of
the two recorded by the signoff runs of the power bench at commits 694d890
and cda6477 (vin = +0.3 V, code 819), or the decisions of an ideal
conversion of -0.2 V or +0.45 V placed 0.8 ns after the falling clock edge
as recorded. Each trace is moved by whole periods so that its first
decision edge falls in the run. The census is
given in the following table (schematic, scratch runs of commit ea273c7).

=========  ====  =====  ============  ===========
Corner     Runs  Stops  Median CPU s  Total CPU s
=========  ====  =====  ============  ===========
tt         20    0      80            1,604
ss_cold    20    0      95            1,915
ff_hot     20    0      78            1,524
all        60    0      83            5,043
=========  ====  =====  ============  ===========

None of the 60 runs stopped. They took 57 to 111 CPU s each and 3.7 Newton
iterations a time point. The census crosses the end of reset and the first
decision edges, but not periods 7, 14 and 15 of the conversion, where the
whole runs without a comb had stopped, because a run that long costs about
230 CPU s. The bench run at tt below crossed them without a stop.

The power bench at tt (`signoff sim signoff/cricyc.toml power --corner tt
--samples 0 -j 1`, commit ea273c7, schematic) took 1,558 CPU s in all. The
analog run gave analog_uw = 25.7509 and code 819 in about 725 CPU s. The
logic run finished without a stop in 833 CPU s and printed logic_uw = 1.947,
but it read code 817, so power.py printed no total and the row stays
unmeasured. The code is 2 lower, so the sum S is 4 lower than the recorded
decisions give, while the replayed edges fall at the recorded times within
the same periods. The cause lay in the FSM run on transistors and is given
in 5.8. No earlier logic run reached the read-out, so it is not known
whether the setting changed the code. A zero-delay simulation of the same
Yosys netlist in Icarus (the kit's Verilog cell models with their timing
blocks removed), fed with the nine recorded comparator edges of the tt run
2 ns late as in the replay, registers code 819, so the netlist's function is
right and the difference arises in the run on transistors (scratch run,
2026-12-21). The logic run also misses its aim of 200 CPU s by a factor of
four. A run with the comb costs about 45 ms a Newton iteration and 35 time
points a clock edge, and 101 edges are simulated.

5.8 Flop upset at a replayed comparator edge
--------------------------------------------

The logic run of 5.7 read code 817 where the analog run gave 819. Probes
of that run showed a flop of the sum (bit 2) fall from 1.20 to 0.10 V
within one accepted step of 0.4 ns between clock edges, while a replayed
comparator edge ramped. The comb of 5.7 bounds the step only around the
clock edges, and at reltol 1e-3 a long step across the 1 ns ramp of a
replayed edge let Newton settle the flop on its wrong side. The run did not
stop, and the census of 5.7 counted stops only, so it could not see the
wrong state. A copy of the deck with a step limiter over the replayed edges
as well gave code 819 on the same trace (scratch run on the deck and
trace of 5.7).

tools/power.py now writes a second comb into comparators.inc
(Vcomb_replay), with corners 0.25 ns before, at and 0.25 ns after the
middle of every replayed edge, the same three corners as at the clock
edges. With the two corners of the ramp itself, no step across a replayed
edge is longer than 0.25 ns.

The bench also checks the state that the logic run reaches. Both runs write
the FSM's 19 enables. A quarter period after the rising edge of each of the
50 periods of the window, every enable must lie within 20% of vdd of a
rail, and the logic run's enables must equal the analog run's. The
decisions D1 to D10 are read from the recorded comparator outputs a quarter
period before the rising edge that samples them. In both runs the enables
rp, rn and rz of each transfer step must select D1 to D9, and the code must
be (1024 + S) >> 1 of all ten decisions. D10 selects no reference, so it is
checked through the code alone, where a D10 of 0 and one of +1 give the same
code. Any difference, a missing or garbled file, a missing done pulse or a
level between the rails ends tools/power.py with a message and a non-zero
exit.

The logic decks before and after the change were run side by side on this
machine (AMD EPYC, 8 cores, loaded with about 7 runs), on the comparator
trace of the analog run of commit 5ea5295 at tt (vin = +0.3 V, code 819,
schematic, scratch runs). The results are given in the following table.
The old deck's CPU time comes from /usr/bin/time, the new deck's from its
wall time on one busy core, and its points and iterations are those of the
identical logic run of the bench below.

=================================  =====  ======  ==========  ==================================
Logic deck                         CPU s  Points  Iterations  Result
=================================  =====  ======  ==========  ==================================
commit b473673, clock comb only    530    4,073   38,366      stop at 39.20 us, node hi
commit 5ea5295, both combs         545    4,417   19,296      code 819, every enable as recorded
=================================  =====  ======  ==========  ==================================

The old deck stopped with "timestep too small" as the replayed lo edge of
period 47 ramped (39.2030 to 39.2040 us), on a trace other than the one of
5.7, which it had finished with a wrong code. Both failures fall on a
replayed edge. The new deck took half the Newton iterations for 8% more
time points (the old deck's counts run to its stop), so the comb costs no
CPU time.

The changed logic run was judged by a census of 45 short runs, 15 at each of
tt, ss_cold and ff_hot through the kit's corner libraries and the corner's
supply. Each run covers the operating point, the 2.5 period reset and the
first 2 periods of the conversion (3.6 us). The clock, the reset and the
clock comb are delayed by 0.07, 0.23, 0.41, 0.58 or 0.86 ns, and the
replayed edges are not, so they fall 1.9 to 3.2 ns after the falling clock
edge, except the edge that the analog run recorded in its reset, which falls
about 0.1 us after it. The replayed trace is the analog run's above, or the
decisions of an ideal conversion of -0.2 V or +0.45 V placed 0.8 ns after
the falling clock edge, moved by whole periods so that one chosen edge falls
in period 1 or 2 of the window. The 45 runs place each of the 28 edges of
the three traces at least once. Each run checks its own state, a quarter
period after each rising edge and 0.05 us before its end: every flop's
output and every enable must lie within 20% of vdd of a rail, the period
counter must read 0, 0, 1, 2 and 2, and every other flop and enable must
hold its reset level. That check reads the Yosys netlist's internal nets and
belongs to the census script, not to the bench. The census is given in the
following table (schematic, scratch runs of commit 5ea5295).

=========  ====  =====  ============  ============  ===========
Corner     Runs  Stops  Wrong states  Median CPU s  Total CPU s
=========  ====  =====  ============  ============  ===========
tt         15    0      0             60            908
ss_cold    15    0      0             66            981
ff_hot     15    0      0             59            902
all        45    0      0             61            2,791
=========  ====  =====  ============  ============  ===========

None of the 45 runs stopped or left a wrong state. They took 45 to 81 CPU s
each and 3.6 Newton iterations a time point. The same 45 runs without the
replay comb also gave no stop and no wrong state, in 2,674 CPU s, so a
census of short runs with one replayed edge each does not tell the two
settings apart. The case for the comb rests on the whole runs, where the
deck without it failed on both traces that it met, once with a wrong code
and once with a stop. Two further whole logic runs with the bench's checks
(the transfer enables and the code against the decisions, and for the
recorded trace every enable against the analog run's) finished with the
right decisions, with 9 and 8 replayed edges in their windows: ss_cold on
the tt trace gave code 819 and logic_uw = 1.526 in 867 CPU s, and ff_hot on
the ideal conversion of +0.45 V gave code 973, its ideal code, and
logic_uw = 6.288 in 609 CPU s (scratch runs of commit 5ea5295, schematic).

The power bench at tt (`signoff sim signoff/cricyc.toml power --corner
tt`, commit 5ea5295, schematic) met the row. It printed code 819, the
decisions +1, 0, +1, 0, -1, 0, +1, 0, -1, 0 in both runs, analog_uw =
25.751, logic_uw = 1.944 and total_uw = 27.694 (limit 60 uW, stretch
35 uW). It took 979 CPU s (user and system time from /usr/bin/time), about
426 s for the analog run and 550 s for the logic run, on the same machine
loaded with about 7 runs. The bench of 5.7 took 1,558 CPU s on another
load, so the two are not side by side.

5.9 Power of each block
-----------------------

The analog run reports what each block draws from vdd. tools/power.py
places a 0 V source in series with each sensed pin in its own copy of the
netlist, and the files under spice/ are not changed. ngspice's .probe adds
the same sources, but only to instances at the top level of the deck. The
sensed pins are the vdd pins of the OTA, the CMFB and the switch network
in the core, of both comparators, of the phase driver and of the 19 enable
buffers together, the bias input of the macro, and the sources of the
OTA's mirror branches XMC1 and XMC2 (the comparators' bias) and XMC3 (the
CMFB's reference). The power of a part is v(vdd) times the current of its
sources, averaged over the window of 5.7. The mirror branches are counted
with the blocks that they feed, and the clock source, whose only load in
the analog run is the phase driver, with the phase driver. The references
and the input sources feed several blocks and stay parts of their own. The
split goes by supply pin, so the gate charge that the phase driver puts on
the switches counts with the phase driver, and the charge that the CMFB
moves counts with the OTA's output stage and the references. The parts
must add up to total_uw within 0.01 uW, or the bench fails. A vdd branch
that no sensor covers, or a sensor with the wrong sign, shows there, but a
mirror branch moved between two parts does not.

The split of the bench run above is given in the following table (commit
5ea5295, tt, schematic).

==================  ================  ==========  ==================================================
Part                Figure            Power (uW)  Made of
==================  ================  ==========  ==================================================
OTA with its bias   ota_uw            21.524      vdd pin 22.472 and bias input 1.211, less the
                                                  mirror branches XMC1, XMC2 and XMC3
CMFB                cmfb_uw           1.203       XMC3 1.203, vdd pin (switch bulks) 0.000004
Switch network      scnet_uw          0.000       vdd pin (switch bulks) 0.000009
Comparators         comparators_uw    2.067       vdd pins 0.555 and 0.556, XMC1 and XMC2 0.478 each
Phase driver        phasegen_uw       0.895       vdd pin 0.894, clock source 0.001
Enable buffers      buffers_uw        0.052       19 sg13g2_buf_1 of adc_analog
References          references_uw     0.009       vcm, vrefp and vrefn sources, not attributed
Inputs              inputs_uw         0.001       vinp, vinn and rst_n sources, not attributed
Logic               logic_uw          1.944       logic run
Total               total_uw          27.694      every bench source of both runs
==================  ================  ==========  ==================================================

The parts add up to the total within 0.00005 uW (split_error_uw), and the
vdd source delivered 25.7401 uW against 25.7401 uW at the sensed pins. The
OTA takes 78% of the total. The references deliver almost no net energy,
because vrefn and vcm take back most of what vrefp gives. With the sensors
in place the analog total moved from 25.7509 uW (5.7, commit ea273c7) to
25.7506 uW. The sensors need the hierarchy of the schematic netlist. An
extracted core without the instances xota, xcmfb and xnet, or without
XMC1 to XMC3 in the OTA, stops the bench with "no instance found for the
supply sensors", so the split must follow the drawn core when it enters
the check.

5.10 Each conversion once
-------------------------

The agreement bench converted conv2's two inputs on transistors a second
time at every corner, about a fifth of the check. conv2 is now the command
bench tools/conv2.py. It runs benches/conv2.sp on transistors with the
co-simulated FSM, prints error_lsb from that run, then runs the model's
two block decks at the same corner and converts the same inputs with the
model, and prints code_diff_lsb. A failure of either part exits non-zero,
and an error_lsb below the error of a printed code fails as an unread
record. At tt (`signoff sim signoff/cricyc.toml conv2 --corner tt`,
schematic, commit 6b6f091 without KLU) it converted +0.1255 and -0.4700 V
to 640 and 31 against the ideal 640 and 30, as before, and the model
converted them to the same codes (code_diff_lsb = 0) in 1,168 CPU s for the
whole bench.

5.11 Start-up ends after the second decision
--------------------------------------------

startup ran the whole first conversion after the ramp (52.5 periods),
although its figure needs only the periods that end 10 us after the ramp.
It now ends at the end of period 15 of that conversion, when the FSM has
taken D1 and D2. At vin = +0.3 V the ideal decisions are +1 and 0, which
neither a latched loop (+1, +1 or -1, -1) nor a dead one (0, 0) gives, so a
mismatch sets the figure to 1,000 mV. The old and new decks were run side by
side at tt (schematic, old deck of commit b473673, both without KLU) on one
machine that other runs shared. The output common mode at the end of each
of the first 16 periods was the same in both to seven digits. The figure
fell from 4.637 to 4.433 mV, because its largest period (period 36 at
4.637 mV) now lies past the end of the run. The CPU time fell from 504 to
230 s. With tests/faults/cmfb_sign.patch applied the new deck read D1 = D2 = 0
with the common mode 600 mV from vcm, and printed cm_error_mv = 1000 (tt,
185 CPU s).

5.12 Offset run proves its own state
------------------------------------

With the CMFB sign error planted, both outputs of the offset bench
collapsed together and y7 - y2 read about 0.05 LSB, better than the
working circuit. The bench now saves the output common mode and runs one
more cycle at D = +1 after the measured one (plan sample*6 hold compare
store transfer:0 restore residue store transfer:+1 restore residue). The run
sets vos_lsb to 1,000 when the common mode at the hold or residue read
point is more than 50 mV from vcm (5.14 gives the spread that sets this
bound), or when the D = +1 cycle ends more than
5 mV from 2 y7 - Vref, the reference read at the end of its transfer step.
tools/stepgen.py now writes the first period of each step of a plan
(first_hold_1 and so on), so the read points follow the plan.

The runs below were made at tt on the schematic, on one machine that other
runs shared, with the old deck of commit b473673 and the new one of commit
6b6f091.

=====================================  ============  ============  ==========  ============
Run                                    vos_lsb       cm_error_mv   check (mV)  CPU s
=====================================  ============  ============  ==========  ============
old deck, sample 1                     -0.143877
old deck, sample 2                     -0.015498
new deck with KLU, sample 1            -0.143850     2.26          0.159       141 a sample
new deck with KLU, sample 2            -0.015536     2.22          0.179
new deck, nominal, no mismatch         0.000004      8.68          0.234       139
new deck, nominal, cmfb_sign patch     1000          600.03        499.96      133
=====================================  ============  ============  ==========  ============

The extra cycle and KLU moved vos_lsb by at most 4e-5 LSB. Four sampling
periods in place of six moved samples 1 and 2 by -0.008 and +0.022 LSB, so
the 30-sample figure could move by more than 0.02 LSB, and the six periods
stay. That run was stopped after two samples.

5.13 KLU in transient decks
---------------------------

The [spice] options now select KLU (`klu`), which reaches every deck of
signoff and of the command benches through tools/deck.py. The settle
bench at tt (schematic, commit b473673 with and without the option, run
side by side) gave t_settle_ns = 208.52 with KLU against 208.53 without,
and 194.5 against 214.1 CPU s. KLU breaks .noise analyses, so a .noise deck
must select Sparse with `.option sparse` before its analysis.

In the .ci/run of commit 5c12e39 every run finished with KLU except conv2
at ff_hot, which stopped at 76.4 us ('timestep too small', node vcm) in
its second conversion. Stops are chaotic, and a change of solver changes
the step sequence of every run. benches/conv2.sp therefore selects Sparse
again with its own `.option sparse`, after the [spice] options, and the
same deck with Sparse finished at every corner in the check of commit
b497399. `signoff sim signoff/cricyc.toml conv2 --corner ff_hot` on commit
46608dc gave error_lsb = 1 and code_diff_lsb = 0 in 1,202 CPU s. On commit 2ce1711 the
tt and ss_cold runs gave the same figures. The choice rests on these
finished runs of one deck, which ngspice repeats exactly, and not on a stop
census, so a change of that deck or its circuit rolls the dice again. The power
bench took 1,818 CPU s in that check against 979 s in a run with Sparse on
a machine loaded differently, so KLU may slow the logic run of the 3,000
stdcell transistors, which was not measured side by side.

5.14 Edge comb every 1 ns
-------------------------

A comb with a corner every 1 ns from 1 to 14 ns after each clock edge, in
place of every 0.5 ns, had cut the Newton iterations of offset runs by 7 to
13% without a stop in 17 short runs. It was judged by a census of whole
offset runs (16 periods, 13.2 us) on commit e98a447, which differs from
d6e5a08 only in the comb's step. Each corner ran 20 mismatch samples with
`signoff sim signoff/cricyc.toml offset --corner CORNER --samples 20 --seed
S -j 3`, with S = 1, 2 and 3 at tt, ss_cold and ff_hot, so the samples are
10001 to 10020, 20001 to 20020 and 30001 to 30020, none of which the
check's own samples 1 to 30 use. The census is given in the following table
(schematic, scratch runs, 2026-12-21). CPU seconds (user plus system) were
read for each ngspice process from /proc once a second. At ss_cold and
ff_hot their sums lie within 15 s of /usr/bin/time of the signoff call.

=========  ====  =====  ========================================  ============
Corner     Runs  Stops  Stop times (us)                           Median CPU s
=========  ====  =====  ========================================  ============
tt         20    5      5.2095, 6.8035, 9.2042, 10.8036, 11.6094  115
ss_cold    20    4      8.4132, 9.2052, 11.6114, 12.4044          99
ff_hot     20    5      7.6032, 7.6086, 7.6094, 8.4086, 11.6087   120
all        60    14                                               109
=========  ====  =====  ========================================  ============

The medians are those of the finished runs (10 of the 15 at tt, where the
first six samples were not timed). Every stop was "timestep too small" at
node vcm, 3.2 to 13.2 ns after a rising clock edge between 5.2 and 12.4 us. The
0.5 ns comb on the same 20 samples at tt (commit d6e5a08, same command)
stopped none, at a median of 157 CPU s under a different load. The 1 ns
comb is therefore rejected and the 0.5 ns comb stays (commit d3d05ec).

The two commits then ran the same samples at the same time, each with
-j 1, so one run of each was in progress throughout. The results are given
in the following table. Where vos_lsb reads 1000 the bench's state check
failed (cm_error_mv above 20), and (y7 - y2)/LSB from the printed y2 and
y7 is given in parentheses.

===============  ======  =======  ===============  ===================  ===========  ==============
Corner, sample   Comb    Commit   CPU s            vos_lsb              cm_error_mv  check_error_mv
===============  ======  =======  ===============  ===================  ===========  ==============
tt, 10001        0.5 ns  d6e5a08  127.3            -0.114363            17.1019      0.18528
tt, 10001        1 ns    e98a447  125.1            -0.114697            17.102       0.182329
tt, 10002        0.5 ns  d6e5a08  126.5            -0.378011            8.024        -0.12421
tt, 10002        1 ns    e98a447  127.4            -0.378607            8.04129      -0.119869
tt, 10003        0.5 ns  d6e5a08  140.5            -0.573489            17.3342      -0.275716
tt, 10003        1 ns    e98a447  98.4 to a stop   stop at 9.2042 us    none         none
ss_cold, 20001   0.5 ns  d6e5a08  156.5            1000 (-0.0298)       32.742       0.0779828
ss_cold, 20001   1 ns    e98a447  131.6            1000 (-0.0364)       32.741       0.0688984
ss_cold, 20002   0.5 ns  d6e5a08  146.1            1000 (0.0716)        26.2361      0.142756
ss_cold, 20002   1 ns    e98a447  126.5            1000 (0.0735)        26.2007      0.144552
===============  ======  =======  ===============  ===================  ===========  ==============

The 1 ns comb moved the offset by at most 6e-4 LSB at tt and 6.6e-3 LSB at
ss_cold, and took the same CPU time at tt and 15% less at ss_cold. Its
runs repeated the census runs of the same samples to every printed digit,
the stop of sample 10003 included. The machine (AMD EPYC, 8 cores) was
shared with other simulations at a load average of 5 to 10 throughout.

The census also read the state check of the offset bench, whose common-mode
bound was then 20 mV, and the working circuit failed it with either comb.
Of the finished runs, 13 of 16 at ss_cold printed cm_error_mv of 21.2 to
34.9, 2 at ff_hot printed 20.1 and 33.4, and sample 10013 at tt printed
23.1 (23.1 with the 0.5 ns comb as well). Over the 20 tt samples of the
0.5 ns comb the common mode at the hold read point had a mean of 9.4 mV
and a sigma of 5.9 mV, and it read 1 to 6 mV lower at the residue read
point, so it is still settling from the supply ramp there and carries a
mismatch offset besides. The bound is now 50 mV, about 7 sigma above the
tt mean and 15 mV above the worst ss_cold run, while a collapsed loop reads
600 mV (5.12).

5.15 Loop benches in one transient
----------------------------------

The three loop benches ran their deck twice, once with the voltage tones of
Tian's probe and, after a reset, once with the current tones, so the supply
ramp, the sampling and the held steps before the tones were simulated twice.
Each bench now runs one transient. Every measured step is read under the
voltage tones and under the current tones, each set from zero phase while
the other is off, and each read after a settling time of its own. The run
writes one loop.txt, and each window line of loop_setup.txt names a voltage
span and a current span with the time at which its tones started.
tools/loopgain.py reads each span on its own, with the clocked fit of 5.5
for the common-mode loop, and refuses spans that overlap, that start before
their tones or that the run does not hold. The plans are given in the
following table.

==========  ======================================  ==============================================
Bench       Before (two runs)                       Now (one run)
==========  ======================================  ==============================================
hold_loop   steps 7 and 8 held four periods each,   steps 7 and 8 held six periods each, voltage
            twice 17.2 us                           span 1.2 us and current span 0.4 us after
                                                    their tones, 20.4 us
unity_loop  step 1 read from 3.6 us, step 6 held    step 1 read from 6.8 us, step 6 held six
            four periods, twice 13.2 us             periods, 19.6 us
cmfb_loop   steps 7, 6 and 1 held 8, 8 and 10       the same with the voltage tones, then step 1
            periods, twice 22.8 us                  held ten periods more and steps 7 and 6 held
                                                    again with the current tones, 43.6 us
==========  ======================================  ==============================================

The current span of a differential loop waits only for the switch of the
tones, not for a change of step. In runs with 1.2 us of settling for both
spans (decks of commit a8f2a30), current spans that started 0.4, 0.8 and
1.2 us after their tones gave margins within 0.03 degrees of each other in
hold_loop and unity_loop at tt and ss_cold, and within 0.25 degrees in
hold_loop at ff_hot.

Some windows of the old benches were read while the loop still settled
after power-up, so their figures depend on when the window falls, and a
bench whose voltage and current spans fall at different times cannot
reproduce them. At tt, sliding the old unity_loop window of step 1 in steps
of 0.4 us gave 97.74, 97.76, 95.88 and 95.91 degrees for windows from 4.0,
4.4, 4.8 and 5.2 us, and the phase of the voltage-run loop gain at 11.875
MHz still turned by 1.5 to 1.7 degrees every 0.4 us. With its voltage span
at 4.8 us and its current span at 7.6 us the one-run bench gave 93.73
degrees (scratch run). Step 1 is now read from 6.8 us, where that phase moved by 0.14
degrees from 7.2 to 8.0 us. A copy of the old two-run bench with its step 1
window moved to the same time (commit b473673 with ton at 6.8 us, scratch
runs) gave 94.38, 96.03 and 105.95 degrees at tt, ss_cold and ff_hot,
within 0.4 degrees of the new bench, so unity1 now reads the old
measurement after the loop has settled.

The common-mode loop settles for longer. At tt the current response of
step 1 at 0.54 MHz was 11.35 nA at 17.2 us after power-up and 9.89 nA at
38.0 us, after the same steps. With the voltage and current spans of each
step one after the other in one hold (commit a8f2a30), steps 1 and 6 read
77.00 and 79.54 degrees at tt against 74.95 and 77.40 from the old bench,
and 1.1 and 1.9 degrees of the differences came from the voltage spans,
which then fell 12.8 and 6.4 us later than before. The voltage spans are
therefore kept at their old times, and each current span comes as soon
after its voltage span as the plan allows. Step 1 is held on with the
current tones, and steps 7 and 6 are held a second time, their current
spans again three periods after the change. This saves only the 2 us
before step 7. The old two-run bench itself moves by up to 3 degrees when its
whole plan starts 6.4 us later (commit b473673 with sample*10 before step 7,
scratch runs), as given in the following table, each cell with the figure
as built first.

========  ==============  ==============  ==============
Window    tt              ss_cold         ff_hot
========  ==============  ==============  ==============
cmfb7     70.14, 69.62    71.91, 71.46    71.17, 71.89
cmfb6     77.40, 79.45    83.24, 81.19    79.73, 78.49
cmfb1     74.95, 77.92    83.12, 80.88    79.53, 77.83
========  ==============  ==============  ==============

Each bench was run with `signoff sim signoff/cricyc.toml BENCH --corner
CORNER` from copies of commit b473673 (old decks) and commit 7d3a441 (new
decks), the old and the new run of each bench and corner started together,
on the schematic, on 2026-12-21 and 22. The machine (8 cores, AMD EPYC as
/proc/cpuinfo names it) was shared by other runs, zero to four other
ngspice processes when sampled every minute. No run stopped. The phase
margins are given in the following table, each cell with the old figure
first.

=====================  ==================  ==================  ==================
Window                 tt                  ss_cold             ff_hot
=====================  ==================  ==================  ==================
hold_loop step 7       85.02, 85.12        88.65, 88.80        91.71, 91.62
hold_loop step 8       73.02, 73.30        76.28, 76.43        82.16, 82.31
unity_loop step 1      95.88, 94.23        97.66, 95.66        106.46, 105.76
unity_loop step 6      103.12, 103.11      110.87, 110.89      109.56, 109.52
cmfb_loop step 7       70.14, 70.12        71.91, 72.88        71.17, 70.05
cmfb_loop step 6       77.40, 77.39        83.24, 83.36        79.73, 79.68
cmfb_loop step 1       74.95, 75.54        83.12, 82.72        79.53, 79.14
hold_loop pm_deg       73.02, 73.30        76.28, 76.43        82.16, 82.31
unity_loop pm_deg      95.88, 94.23        97.66, 95.66        106.46, 105.76
cmfb_loop pm_deg       70.14, 70.12        71.91, 72.88        71.17, 70.05
=====================  ==================  ==================  ==================

All windows agree within 1 degree except three. The old bench read unity1
at tt and ss_cold (-1.65 and -2.00 degrees) before the loop had settled,
and the current span of cmfb7 now falls after the power-up transient,
which moves it by -1.12 degrees at ff_hot and +0.97 degrees at ss_cold.
The row figures (pm_deg, the lowest window) moved by at most 0.28 degrees
for hold_loop, by -0.02, +0.97 and -1.12 degrees for cmfb_loop and by
-1.65, -2.00 and -0.70 degrees for unity_loop, and all stay at least 13
degrees above their limits. out_cm_v of unity_loop is still read 3 us after
the first tones start, now at 9.8 us instead of 6.6 us, so at ss_cold it
reads 609.97 mV against 618.98 mV.

The CPU times (user and system, /usr/bin/time around `signoff sim`) are
given in the following table, each cell with the old figure first.

===========  ==============  ==============  ==============  ==============
Bench        tt (s)          ss_cold (s)     ff_hot (s)      Total saved
===========  ==============  ==============  ==============  ==============
hold_loop    436, 263        374, 236        343, 205        39%
unity_loop   311, 238        269, 187        262, 187        27%
cmfb_loop    480, 441        407, 371        438, 401        9%
===========  ==============  ==============  ==============  ==============

Over the three corners the benches took 2,529 CPU s against 3,321 s, 24%
less. cmfb_loop saves the least, because it simulates 43.6 us against
twice 22.8 us before.

5.16 Timed gate lines in held-step benches
------------------------------------------

In a held-step run of the offset bench at tt (schematic, commit c4dc860,
sample 1, ngspice's rusage), device evaluation took 116 of 129 s over 21,798
Newton iterations, and the phase driver with the 19 enable buffers holds
370 of the run's 621 PSP instances. Their own switching sets most of the
iterations: the same run with the driver's 41 output lines replayed from the
transistor run as piecewise-linear sources took 35.6 CPU s against 132.7 s
and gave vos_lsb = -0.1431 against -0.1439.

The held-step benches offset, ota_ac, hold_loop, unity_loop and cmfb_loop
therefore run the core and the comparators (benches/held.inc, subcircuit
adc_held) with the gate lines driven by sources, and the phase driver and
the enable buffers are left out. tools/stepgen.py writes the sources from
the plan and from benches/gate_timing.csv, which tools/gatetime.py made from
the settle deck on transistors at each corner (nominal devices, commit
c4dc860). Each line holds its level from before the first clock edge, and
each transition comes at the median delay after its clock edge that the
transistor run gave for that line, direction and edge, with its median
10 to 90% time as a linear ramp. The delays of one line spread by 40 ps at
most over the run. A source multiplies its level by the supply, so the
lines follow the supply ramp. The deck picks the timing set by its supply
(below 1.17 V ss_cold, above 1.26 V ff_hot), so at the crossings of
`make crossings` a line takes the timing of the corner whose supply it
shares. The lines of RZ, which the settle plan never switches, take the
timing of RP, whose gate cell and driver are the same.

A first cut declared the sources' nets global under the lines' own names.
The core passes ph2 to the CMFB's port ph1 and ph1 to its port ph2, so the
global names swapped the CMFB's phases, the output common mode at the
offset bench's read points moved by about -12 mV and vos_lsb by up to 0.10
LSB. The nets are now named drv_*, which no subcircuit uses.

The settle bench keeps the phase driver on transistors, writes its gate
lines, and tools/gatetime.py compares them with the table (the project row
gate_timing, worst delay difference, at most 50 ps). A change of the phase
driver or of its loads therefore fails the check until the table is made
again (`make gate-timing` from settle runs at the three corners). The
model's residue deck (model_residue.sp) also keeps the driver on
transistors, because its gain error follows the charge that the switches
leave at their openings. A scratch copy of the residue bench (since
replaced by that deck, 7.5) with timed
lines gave -0.0796, -0.0271 and -0.1174% at tt, ss_cold and ff_hot against
-0.080, -0.0473 and -0.1177% on transistors in the check of commit 5c12e39,
and 0.02 points at ss_cold is a fifth of the limit (5.18). The
whole-macro benches (conv2, conv4, startup and power) keep the phase driver
on transistors.

Each bench was run with `signoff sim signoff/cricyc.toml BENCH --corner
tt,ss_cold,ff_hot -j 3` from copies of commit c4dc860 (transistor driver)
and commit 73449fb (timed lines), on the schematic, on 2026-12-22, one
bench after the other on a machine (8 cores, AMD EPYC as /proc/cpuinfo
names it) that other runs shared. No run stopped. The figures are given in
the following table, each cell with the transistor driver first.

=====================  ==================  ==================  ==================
Figure                 tt                  ss_cold             ff_hot
=====================  ==================  ==================  ==================
hold_loop step 7       85.11, 85.08        88.80, 88.76        91.36, 91.51
hold_loop step 8       73.30, 73.33        76.43, 76.41        82.31, 82.42
unity_loop step 1      94.23, 94.27        95.66, 95.65        105.76, 105.79
unity_loop step 6      103.11, 103.15      110.89, 110.90      109.52, 109.51
cmfb_loop step 7       70.12, 69.83        72.88, 72.90        70.35, 72.46
cmfb_loop step 6       77.39, 77.63        83.22, 82.96        79.76, 80.52
cmfb_loop step 1       75.54, 76.42        82.72, 81.83        79.14, 79.14
ota_ac gain_db         94.32, 94.67        96.71, 97.32        87.61, 87.66
=====================  ==================  ==================  ==================

The hold and unity margins agree within 0.15 degrees. The common-mode loop
moves by up to 0.9 degrees, and by 2.1 degrees in step 7 at ff_hot, which
stays within the 3 degrees by which the same bench moves when its plan
starts later (5.15). The OTA gain is the ratio of a 0.9 V output
difference to an input difference of about 17 uV at tt, so 0.4 uV of
charge moves it by 0.2 dB, and it moved by at most 0.61 dB, 21 dB above
its limit.

The 30 mismatch samples of the offset bench (seeds 1 to 30, tt) gave a
mean of -0.0403 and a sigma of 0.1724 LSB on transistors (the check's
figure -0.5576 LSB) and -0.0370 and 0.1676 LSB with timed lines (-0.5399
LSB). Sample by sample the difference had a mean of 0.003, a sigma of 0.019
and a largest magnitude of 0.045 LSB, so the figure moved by 0.018 LSB,
within the 0.02 LSB by which a change of the offset bench may move it
(5.12). The common mode at the read points stayed within 19.2 mV (20.8 mV
before), and every D = +1 check cycle within 0.43 mV.

The CPU times (user and system, /usr/bin/time around `signoff sim`) are
given in the following table, each cell with the transistor driver first.

===========  ====================  ===========
Bench        Three corners (s)     Saved
===========  ====================  ===========
hold_loop    736, 204              72%
unity_loop   695, 191              73%
cmfb_loop    1,361, 355            74%
ota_ac       367, 98               73%
offset       4,629, 1,340          71%
===========  ====================  ===========

The offset row compares the check of commit 5c12e39 with the 30 samples
above (run with -j 3 on commit 73449fb).

The timed decks change the step sequence of every held-step run, so their
stops were counted again over every run of the final decks made here: 32
offset samples at tt, each loop bench and ota_ac twice at each corner, the
drawn core's hold bench at each corner, and 20 offset samples at ss_cold
and 20 at ff_hot with seeds that the check never uses (`--seed 7`, commit
73449fb). All 99 runs finished. In those samples the common mode at a read
point reached 44 mV at ss_cold, within the bench's 50 mV bound (5.12).
`make mismatch` on commit 46e3c13 (200 samples at tt, seeds 1 to 200) then
stopped one run, sample 72 at 6.40 us ('timestep too small', node vcm),
about the rate of one in 200 that 200 offset runs of commit b473673 gave
with the phase driver on transistors. The check's samples, 1 to 30, all
finished. The record is doc/mismatch.rst. The drawn core's hold bench
(signoff/core.toml) gave 70.35, 73.00 and 79.62 degrees with timed lines
against 70.31, 72.96 and 79.59 with the transistor driver, in 264 against
833 CPU s for the three corners.

5.17 Sparse in the power bench
------------------------------

The power bench took 1,818 CPU s with KLU in the check of commit 5c12e39.
Run side by side at tt from two copies of commit c4dc860, one with `klu`
and one with `sparse` in the [spice] options, it took 1,983 CPU s with KLU
and 1,044 s with Sparse and printed the same code (819) and the same
total of 27.694 uW. Both power decks now select Sparse with `.option
sparse`. The same pair of copies gave 238 against 254 CPU s for startup at
tt and 1,611 against 1,671 s for conv4, so those benches keep KLU.

5.18 Timed gate lines in the model's residue deck
-------------------------------------------------

benches/model_residue.sp runs nine times in a check (the model bench, the
block runs of conv2 and the model_dnl fault, each at three corners), and
with the phase driver on transistors it costs about 150 CPU s a run. It
was moved onto adc_held with the timed gate lines of 5.16 (commit
f07e022, with seq_model_residue in the Makefile's TIMED list), and it kept
its state checks. The table holds no transition of the RZ lines, because
the settle run never switches them, so tools/stepgen.py gave RZ the timing
of RP, as it does in the offset, hold_loop and unity_loop benches. The
change was to stand only if at every corner gain_error_pct moved by at
most 0.005 points, each offset by at most 0.02 LSB, fit_residual_mv by at
most 0.010 mV, settle_tau_ns by at most 2%, dnl_lsb by at most 0.02 LSB
and sndr_db by at most 0.1 dB.

The model bench was run with `signoff sim signoff/cricyc.toml model
--corner CORNER --out ...` from a clone of commit a9e47f5 (transistor
driver) and from commit f07e022 (timed lines), on the schematic, on
2026-12-22, on a machine (8 cores, AMD EPYC as /proc/cpuinfo names it)
that up to four other ngspice runs shared. The tt run of the transistor
driver came from an earlier copy whose Makefile, deck, tools/model.py and
signoff/cricyc.toml are those of commit a9e47f5. No run stopped. The model parameters come from the
schematic block runs, and sndr_db and dnl_lsb from the model. They are
given in the following table, each cell with the transistor driver first.

======================  ==================  ==================  ==================
Figure                  tt                  ss_cold             ff_hot
======================  ==================  ==================  ==================
gain_error_pct          -0.08765, -0.08818  -0.04748, -0.02763  -0.12906, -0.12978
offset_minus_lsb        0.2035, 0.1901      0.1446, 0.0965      0.1765, 0.2414
offset_zero_lsb         -0.0015, 0.0093     -0.0120, -0.0090    0.0172, 0.0168
offset_plus_lsb         -0.2040, -0.1905    -0.1419, -0.0950    -0.1772, -0.2418
step_mv                 -0.6045, -0.4747    -0.2038, -0.1426    -0.5843, -0.7337
step_width_mv           148.94, 121.93      54.77, 60.53        300.00, 300.00
fit_residual_mv         0.0152, 0.0323      0.0067, 0.0018      0.0703, 0.0672
cycle_error_mv          0.508, 0.507        0.301, 0.187        0.595, 0.611
settle_tau_ns           43.689, 43.646      43.186, 57.967      52.711, 69.619
settle_strobe_error_mv  0.023, 0.023        0.028, 0.028        0.016, 0.024
sndr_db                 57.073, 57.046      58.165, 58.254      55.415, 55.415
dnl_lsb                 0.3043, 0.2899      0.2753, 0.2461      0.3047, 0.3192
======================  ==================  ==================  ==================

The change missed its bounds at every corner, so the deck keeps the phase
driver on transistors. fit_residual_mv moved by 0.017 mV at tt,
gain_error_pct by 0.020 points at ss_cold, the offsets by 0.048 LSB at
ss_cold and by 0.065 LSB at ff_hot, settle_tau_ns by 34% at ss_cold and
32% at ff_hot, and dnl_lsb by 0.029 LSB at ss_cold. The error of a single
cycle, y - (2x - D Vref), moved by up to 0.091, 0.114 and 0.043 mV at tt,
ss_cold and ff_hot. At ff_hot the level fit takes the largest width of
tools/residue.py (300 mV), where its step and its offsets trade against
each other, so a small change of the errors moves the offsets by more.
settle_tau_ns is the slowest of the cycles' estimates from the errors left
100 and 200 ns after the edge. With the timed lines it came from cycle 8
at ss_cold (1.61 and 0.29 mV left) and from cycle 4 at ff_hot (0.31 and
-0.07 mV), whose small or overshooting errors follow small changes of the
settling waveform.

Scratch runs of the residue deck alone at ss_cold separate the causes.
The deck of commit a9e47f5 with its gate lines written out gave transition
medians within 6.3 ps of the table for every line but RZ. The RZ lines
switched 64 to 89 ps later than the table's RP lines, with ramps of 0.19
to 0.22 ns against 0.08 to 0.10 ns. The same deck at tt and ff_hot put RZ
57 to 68 ps and 38 to 56 ps after RP, again with about twice the ramp,
while every other line stayed within 13.2 and 48.0 ps of the table. The
settle bench never switches RZ, so its gate_timing row cannot see this,
and the offset, hold_loop and unity_loop benches drive RZ with the timing
of RP. The timed deck with RZ timed from that run gave a
gain error of -0.02692% against -0.02763% with the timing of RP. The held
deck driven by the recorded gate lines themselves (piecewise linear,
within 0.2 mV) gave -0.04125%, 0.006 points from the transistor run, with
the offsets within 0.004 LSB of it and settle_tau_ns = 41.448 against
43.186. Most of the change therefore comes from the table's one edge for
each line and direction, a median delay with a linear ramp, and only a
small part from RZ or from the driver's load on its lines.

The CPU times (user and system, /usr/bin/time) are given in the following
table, each cell with the transistor driver first. The residue deck alone
is the deck that signoff wrote into each run folder, run again with
ngspice, the two decks of a corner side by side. Both gave the same
residue.txt as their bench runs.

==================  ==============  ==============  ==============  ==============
Run                 tt (s)          ss_cold (s)     ff_hot (s)      Saved
==================  ==============  ==============  ==============  ==============
residue deck alone  148.3, 45.9     146.2, 45.1     161.1, 49.9     69%
model bench         341.4, 212.2    306.3, 210.2    338.0, 224.7    34%
==================  ==============  ==============  ==============  ==============

With the timed deck signoff also reported the residue_fit row at ss_cold
as not measured, because it took fit_residual_mv = 0.0018 against the
0.098 mV limit for a figure not printed in mV.
5.19 Steps 5, 6 and 8 without a row
-----------------------------------

The row hold_settling reads step 7 alone. C2 takes the end of step 5 at the
5 to 6 edge, C1 the end of step 6 at the 6 to 7 edge and CD the end of
step 8 at the 8 to 5 edge, and no row read any of them. At ss_cold step 6
was still 0.65 to 0.79 mV off at its falling clock edge and reached 0.25 mV
only after 477 to 495 ns (design review G3), so a slower restore loop could
have passed the check.

The settle bench now runs eight copies of a cycle in one transient (90
periods against 20). Copy 0 is the former first cycle (x = +20 mV, D = +1)
with a store step after its residue step. Copies 1, 2 and 3 repeat it
after two sampling periods and end after holding step 5, 6 or 8 for five
periods. Copies 4 to 7 do the same with x = -20 mV and D = -1. Each step is
read at the rising clock edge that ends it, in the short copy and in its
held copy, and the larger difference of the two decisions is printed as
step5_error_mv, step6_error_mv and step8_error_mv. The project rows
transfer_settling, restore_settling and store_settling hold each to
0.25 mV. The run prints an Error line and none of these figures when a held
copy does not repeat its short copy with the one step four periods longer,
when the gate lines of RP, RN and RZ do not show the forced decision in the
first and last period of every transfer step, or when a copy's input at its
sampling edge is more than 10 uV from the intended one. t_settle_ns is read
in copies 0 and 4 as before.

A first cut held steps 5, 6 and 8 in one copy of each decision (64
periods). Its held copy carried settled ends of steps 5 and 6 into step 7
through C2 and C1, so its step 8 differed from the short copy's by the
errors of steps 5 and 6 as well. With each held copy right after its short
copy (commit 1483015), store_settling read 0.304 and 0.295 mV at tt and
ss_cold, about the sum of the step 5 and step 6 figures (0.136 and
0.142 mV at tt), and with both held copies after both short ones (commit
e164e8c) 0.189 mV at tt. Each held copy now holds one step, so its charges
entering the held step are those of the short copy. The e164e8c deck also
stopped at ff_hot at 24.41 us ('timestep too small', node vcm), 8.7 ns
after a rising clock edge in a held transfer step.

Each deck was run with `signoff sim signoff/cricyc.toml settle --corner
CORNER` on the schematic, the old deck from a copy of commit a9e47f5 and
the new one on commit a7c28b0, the two runs of each corner started
together, on 2026-12-22. The figures are given in the following table,
each cell of a figure that both decks print with the old deck first.

=========================  ================  ================  ================
Figure                     tt                ss_cold           ff_hot
=========================  ================  ================  ================
step5_error_mv             0.1359            0.1406            0.0895
step6_error_mv             0.0323            0.0175            0.0383
step8_error_mv             0.1920            0.1875            0.1382
t_settle_ns                208.52, 208.57    231.90, 231.75    221.86, 221.86
timing_error_ps            0.5, 22.5         0.5, 11.0         0.5, 28.1
=========================  ================  ================  ================

Every row is met at every corner. Step 6 ends within 0.04 mV of its held
value, so the slow approach seen at its falling edge is over by the 6 to 7
edge. The worse decision is D = -1 for every figure, and there 65 to 75% of
each step 5 and step 8 figure is already present one period into the step,
before the held copy holds any longer. The copies are alike from their
sampling step on, so that part comes from what precedes each copy, and its
source was not traced. The held copies still moved by 2 to 13 uV over
their last two periods.

The gate timing moved because the medians of tools/gatetime.py now include
the transitions of the longer plan. The worst lines were 10 ns closings at
tt and ff_hot (CDCM 10.600 against 10.577 ns in the table, PHC 9.368
against 9.340 ns) and a 4 ns opening of C2Y at ss_cold (5.777 against
5.788 ns), within the 50 ps of gate_timing. benches/gate_timing.csv is
unchanged.

The CPU times (user and system, /usr/bin/time around `signoff sim`) of the
same runs are given in the following table. The machine has 8 cores, and
/proc/cpuinfo names its processor "AMD EPYC". Other runs shared it.

===========  ==============  ==============  ==========
Corner       Old deck (s)    New deck (s)    Ratio
===========  ==============  ==============  ==========
tt           79.7            347.5           4.4
ss_cold      80.0            337.4           4.2
ff_hot       88.6            373.9           4.2
===========  ==============  ==============  ==========

The 64-period cut of commit e164e8c took 241.3 and 244.9 CPU s at tt and
ss_cold. At the old deck's 653 CPU s for three corners in the check of
commit 5c12e39, the new deck would add about 2,100 CPU s to `make check`.
The new deck runs 90.5 periods against 20.5, about 4.4 times the old
deck's exposure to a simulator stop. Its runs at the three corners
finished, and no stop census was run.
5.20 Model built with Verilator
-------------------------------

The model bench converted its records (a sine of 4,096 samples, a ramp of
72,000 and five sweeps of 8,192) in Icarus at about 0.54 ms a conversion,
about 65 s of each run, and make linearity's ramp of 1,100,000 samples
would take about 10 minutes more. tools/model.py now builds the model
bench with Verilator (--binary --timing, -O2, one build job, warnings
fatal), which takes about 10 CPU s. The same model sources and plusargs,
with a gain error, three offsets, a level step, moved thresholds, settling
and both noise draws, gave the same codes in both simulators, 4,096 of the
sine and 300,000 of a ramp, and the ramp took 5.6 CPU s against 160.8 s in
vvp ($dist_normal draws the same sequence in both). The model bench at tt
printed the figures of commit e743ab1 again (sndr_db 57.073, dnl_lsb
0.3043, gain_error_pct -0.08765, fit_residual_mv 0.0152) and took 264 CPU s
against 341 s for the Icarus build of commit a9e47f5, side by side on this
machine (AMD EPYC, `signoff sim signoff/cricyc.toml model --corner tt`,
/usr/bin/time). conv2 builds the same model for its two inputs, about 10 s
more at each corner. The model tests build the model once for their class.

5.21 Threshold search without the window trials
-----------------------------------------------

The threshold search of 5.6 spent two of its eight trials at the window
ends, only to show that the window brackets each threshold. The six
halvings show the same, because a search that brackets its threshold
decides high at least once and low at least once, so the deck now runs the
halvings alone and fails (an Error line, no figure) when a polarity never
moved its upper or its lower bound. The halvings see the same levels as
before, so the thresholds are the same. Side by side on this machine (AMD
EPYC, `signoff sim signoff/cricyc.toml cmp_threshold --corner tt --samples
4 -j 1` on two copies of commit 8fd613b, schematic), the four samples gave
the same thresholds to the last digit (+132.656/-132.656, +119.531/-128.281,
+121.719/-128.281 and +126.094/-130.469 mV) and took 50.2 CPU s against
61.5 s. With the window cut to 2 mV in a scratch copy both samples failed
with "never decides high below the top of the window" and "never decides
low above the bottom of the window".

5.22 RZ lines in the timing table
---------------------------------

Cause. The settle runs that benches/gate_timing.csv is measured from
switch only RP and RN, so the table held no transition of the RZ lines, and
tools/stepgen.py gave RZ the timing of RP in the held-step benches that use
it (offset, hold_loop and unity_loop). The RZ lines of the transistor driver
switch later than that, with about twice the ramp (5.18), and the
gate_timing row could not see it.

Fix. The settle plan now ends with a transfer at D = 0 and a restore, which
no figure reads, so gates.txt holds both edges of the RZ lines. The table
was measured again from the settle runs of commit f1a9c5a at the three
corners (`signoff sim signoff/cricyc.toml settle --corner C`, schematic,
phase driver on transistors). The old table's check failed on those runs
with "the table has no f transition of g_rz after a r edge", and
tools/stepgen.py no longer lets RZ borrow the timing of RP, so a missing row
stops the build. The new RZ rows close 0.848, 0.935 and 0.790 ns after the
edge at tt, ss_cold and ff_hot with ramps of 0.149, 0.194 and 0.123 ns,
against 0.780 ns and 0.064 ns for RP at tt. The other rows moved by at most
28 ps, because the medians now come from the longer plan of 5.19.

The timed benches were run side by side on this machine from copies of
commit 4d3a272 (old table) and of commit dcf4595 (new table)
(`signoff sim signoff/cricyc.toml offset hold_loop unity_loop cmfb_loop
ota_ac`, schematic). The figures are given in the following table, old
first.

=========================  ==================  ==================  ==================
Figure                     tt                  ss_cold             ff_hot
=========================  ==================  ==================  ==================
ota_gain (dB)              94.6688, 94.6716    97.3156, 97.3171    87.6642, 87.6628
hold_phase_margin (deg)    73.33, 73.33        76.41, 76.41        82.42, 82.41
unity_phase_margin (deg)   94.27, 94.28        95.65, 95.65        105.79, 105.79
cmfb_phase_margin (deg)    69.83, 69.82        72.90, 72.90        72.46, 72.43
residue_offset, 3 sigma    -0.5399, -0.5444
(LSB, 30 samples)
=========================  ==================  ==================  ==================

The settle bench with the new table gave timing_error_ps and ramp_error_ps
of 0.5 at every corner and the figures of 5.19 again.

6 Logic and flow
================

The FSM (rtl/cyclic_fsm.sv) is checked in Icarus by a reset bench and a
self-checking bench, and is taken through the kit's stock OpenROAD flow by
flow/flow.py. All three are command benches without corners in
signoff/cricyc.toml (fsm_reset, fsm_check and flow). The RTL met them
unchanged. The figures of 6.1 and 6.3 come from
`signoff sim signoff/cricyc.toml fsm_reset` and `signoff sim
signoff/cricyc.toml flow` at commit 2b1b9f3, and 6.2 names its own runs.
The slack is that of the
routed FSM with parasitics extracted by OpenRCX.

6.1 Reset bench
---------------

tb/fsm_reset_tb.sv drives the 800 ns clock with en high and gives the
comparator outputs new random values 1 ns after every falling edge (hi
implies lo). From seed 11 it asserts rst_n 400 times at random points of
the conversion, mid-period included, holds it for 10 ns to five periods and
releases it for 1 ns to 120 periods. A release never falls on a rising
edge, because the SDC times rst_n from that edge. The outputs are checked
0.1 ns after every clock edge and after every assertion of rst_n, 51,867
checks in all. The figure unknown_outputs adds up every X or Z bit of sw,
code and done at every check, every check with rst_n low at which sw is not
the sampling state (groups A, X, U, C2CM, NRM and CX) or done is high, and
every rising edge after a release at which done differs from period 49 of
the restarted schedule. A run takes 6.4 CPU s.

The bench was run on copies of the RTL with one slip each, which were not
committed. Each slip and its figure are given in the following table.

========================================  ===============
Copy of rtl/cyclic_fsm.sv                 unknown_outputs
========================================  ===============
as built                                  0
done not reset                            48
sw reset to the hold step                 2425
reset synchronous to the clock            531
period counter not reset                  73972
code not reset                            1060
========================================  ===============

6.2 Self-checking bench
-----------------------

tb/fsm_check_tb.sv places the FSM inside the ideal model (section 7) and
converts 1,217 inputs: 0, both full scales, 1.05 full scale both ways, each
side of +-Vref/4 by 1 uV and 0.3 LSB, and a sweep of 1,200 points from
-0.53 to +0.53 V. Every code is compared with floor(1024 vin / 1.0 V +
512.25), clamped to 0 and 1023. The model reads only the enables that move
its charges (A, B, RP, RN, C2Y, CDCM, CRS, PHR, PHC and CMP), so the bench
also compares all 19 enables with the step plan of the architecture in
every period of every conversion. It counts the periods itself from the
release of rst_n, and holds its own table of the steps in which each group
is closed. The table is that of the switch groups, with CX in steps 1 and 6,
PHR in steps 2 and 6, and PHC and CMP in steps 3 and 7. In a transfer step
the expected reference group (RP, RN or RZ) is the one that the comparator
outputs chose at the end of the preceding step 3 or step 7. The plan gives
the output period (49) no step of its own, and the bench expects the sample
step there, which is what the FSM drives.

Every enable that differs from the plan counts as one failure, and the
first ten are printed with the period, the group and the input. Every step
is also checked for a closed pair that joins two of vin, vrefp, vrefn, vcm,
the summing node and the OTA output. A comparator pair that is unknown, or
gives hi without lo, has no decision in the plan and fails. A run that
compares other than 50 periods a conversion fails as well.

`signoff sim signoff/cricyc.toml fsm_check` at commit 177710f gave
failures = 0, with 60,850 periods and 1,156,150 enables compared. A run of
tb/fsm_check.sh at that commit took 6.4 CPU s (user and system). The two logic faults were applied with
patch -p1 to copies of the same commit and tb/fsm_check.sh was run in each.
Two further slips were tried in copies that were not committed. The results
are given in the following table.

========================================  ===========  =================  ========
Copy of rtl/cyclic_fsm.sv                 code misses  enable mismatches  failures
========================================  ===========  =================  ========
as committed                              0            0                  0
fault fsm_weight (D1 weighted 256)        928          0                  928
fault fsm_restore (C1CM, CDX open in 6)   0            21,906             21,906
RP and RN exchanged in step 5             1,139        20,746             21,885
period 49 left out of the sample step     0            7,302              7,302
========================================  ===========  =================  ========

The fault fsm_restore leaves C1CM and CDX open in the nine restore steps of
every conversion, which gives 2 x 9 x 1,217 mismatches. With it the model
still gives the ideal code for every input, and the bench of commit
b473673, which compared codes and shorts only, gave 0 failures on the same
patched copy. With period 49 taken out of the sample condition of step_of,
the FSM drives a transfer step there. Six groups then differ in each
conversion while every code stays right.

6.3 Flow
--------

flow/flow.py clears build/flow, runs the stock flow in $FLOW_HOME on
flow/config.mk up to the finished layout, and reads its reports. The route
figure adds the violations of the last detailed-routing pass (route log and
5_route_drc.rpt, the larger of the two) to the net and pin violations of
the last antenna check. The slack figures are the worst of the two corners,
written by flow/corner_slack.tcl after the final extraction. Hold slack
includes the removal checks of rst_n. A missing report, count or corner
stops the bench. The settings that matter are given in the following
table.

=========================  =============================  ==============================================
Setting                    Value                          Reason
=========================  =============================  ==============================================
CORNERS                    slow fast                      1.08 V 125 C and 1.32 V -40 C Liberty, which
                                                          enclose the macro's supply and temperature
derate                     0.95 early, 1.05 late          cells and nets, at both corners
clock                      800 ns on clk                  1.25 MHz
hi, lo                     0.5 to 2.0 ns after the        the latches settle about 1 ns after the strobe,
                           falling edge                   and the rising edge samples them
en, rst_n                  0 to 20 ns after the           driven by registers of the system on clk
                           rising edge
sw[18:0]                   valid 2 ns after the edge      the phase driver's 4 ns ordered openings count
                                                          from the rising edge
code, done                 20 ns before the next edge     sampled by the system at a rising edge
output load                5 fF                           sg13g2_buf_1 input (2.1 fF) and wire
input driver               sg13g2_buf_4
HOLD_SLACK_MARGIN          0.1 ns                         also SETUP_SLACK_MARGIN
CORE_UTILIZATION           30%                            PLACE_DENSITY 0.60
CTS_CLUSTER_SIZE           8                              the Liberty fanout limit binds the tree
CTS_BUF_DISTANCE           100 um
MAKE_TRACKS                0.48 um by 0.42 um             Metal1 to Metal5 on the site and row grid
FASTROUTE_TCL              layer adjustment 0.3
FILL_CELLS                 sg13g2_fill_1, sg13g2_fill_2   no decap cells
NUM_CORES                  2
=========================  =============================  ==============================================

Both corners read one set of parasitics, because the platform has one
OpenRCX rules file. The results are given in the following table.

=======================  ==========  =================================================
Figure                   Value       Where
=======================  ==========  =================================================
route_violations         0           37 and 17 after the first two passes
setup_slack_ns           1.1006      slow, register sw[7] to its port, 2 ns budget
hold_slack_ns            0.1772      fast, code[4] to itself
cells                    315         after synthesis, 4,748 um2, die 161 by 161 um
CPU time                 298 s       user and system, 273 s of wall time on 2 cores
=======================  ==========  =================================================

Of the 188 s that the flow's steps take, detailed routing takes 118 s and
global routing 28 s. Two runs gave the same figures. Every path other than
those to the switch enables keeps more than 398 ns of setup slack.

6.4 Figure printed under the bench's name
-----------------------------------------

The reset bench first printed fsm_reset.unknown_outputs, and signoff found
no figure, because it adds the bench's name itself. Both benches now print
bare names (unknown_outputs, route_violations, setup_slack_ns and
hold_slack_ns).

6.5 Empty antenna report
------------------------

The first flow run routed clean, but the bench stopped on
drt_antennas.log, which check_antennas leaves empty when no net breaks the
rule. The counts are now read from the ANT-0001 and ANT-0002 lines of the
route log, whose last pair follows the antenna repair, and a log without
them still stops the bench.

7 Model
=======

model/cricyc_model.sv is a real-number model of the macro around the real
rtl/cyclic_fsm.sv. It follows the FSM's enables. C1 takes vin when A opens,
CD takes y when CDCM opens, and each step sets a target for y that y
approaches with one time constant from the 10 ns closing delay on. Step 7
sets y = (1 + g)(2x - D Vref) + o_D + a tanh((x - D Vref)/w), and the
comparators take y at the falling edge of a compare step against their two
thresholds. The last term is the level step of 7.4. Noise enters as
two seeded Gaussian draws ($dist_normal), one at the sample and one at each
store of CD.

The model bench (tools/model.py) takes its parameters from two block decks
at the corner, and conv2 takes the same ones. The parameters are given in
the following table.

============================  ========================================  ==========================================
Parameter                     Block run                                 Taken as
============================  ========================================  ==========================================
g, o\_-1, o\_0, o\_+1, a, w   benches/model_residue.sp, 9 cycles        level fit of tools/residue.py, w from a
                                                                        grid of 10 to 300 mV, worst residual
                                                                        held by the row residue_fit (97.7 uV)
settling time constant        the same run, y 100 and 200 ns after      slowest cycle with a step over 50 mV
                              the rising edge of step 7
thresholds                    benches/cmp_threshold.sp, 6 trials        nominal sample, 2.2 mV resolution
noise                         benches/noise_*.sp, four held steps       .noise, 10 kHz to 100 GHz (7.8)
============================  ========================================  ==========================================

The same run gives the residue_gain row (model.gain_error_pct) from one
gain error and three offsets, and fails when the output common mode at a
residue read point lies more than 50 mV from vcm. A sweep of 8,192 inputs
is also converted with each threshold moved from +-Vref/4 by the 60 mV of
comparator_threshold, four ways, and the bench fails when a code moves by
more than 2 LSB against the sweep at the measured thresholds.

The records are a sine of 0.49 V amplitude in bin 127 of 4,096 samples and
a ramp of 72,000 samples from -0.51 to +0.51 V, about 69 samples a code.
tools/spectrum.py and tools/linearity.py measure them. The run of
`signoff sim signoff/cricyc.toml model --corner tt --samples 0 -j 1` on the
schematic (commit 7b9edff) gave the figures below, in 722 CPU s (user and
system), of which the ramp in Icarus took about 110 s.

=======================  ===========
Figure                   tt
=======================  ===========
gain_error_pct           -0.07956
offset_minus_lsb         -0.0888
offset_zero_lsb          -0.0144
offset_plus_lsb          0.0668
settle_tau_ns            26.503
settle_strobe_error_mv   0.0180
threshold_hi_mv          123.906
threshold_lo_mv          -123.906
sndr_db                  61.412
sfdr_db                  72.543
dnl_lsb                  0.2025
inl_lsb                  0.2543
=======================  ===========

The SNDR holds no noise, because the .noise decks of the model are not
built. The budget's 270 uV rms of thermal noise would bring a noiseless
61.4 dB to about 58 dB, so sndr stays pending until the noise is measured.
Only tt was run. The figures with the noise of the .noise decks are in 7.8.

The agree bench converts the two inputs of conv2 with the whole macro on
transistors and then with the model at the parameters of its own block runs.
`signoff sim signoff/cricyc.toml agree --corner tt --samples 0 -j 1` on
commit 7b9edff (schematic) gave codes 640 and 31 from both, a code_diff_lsb
of 0, in 1,903 CPU s, most of it the conversions on transistors.

The self-checking FSM bench converts 1,217 inputs with the ideal model and
compares every enable with the step plan (6.2).

The fault model_dnl gives the output PMOS of the OTA the minimum length of
0.13 um in place of 1 um. In a patched copy at tt it moved the figures as
given in the following table, so it is not caught at tt, and the other
corners were not run.

=======================  ===========  ===========
Figure                   tt           tt, fault
=======================  ===========  ===========
gain_error_pct           -0.07956     -0.19138
settle_tau_ns            26.503       31.826
sndr_db                  61.412       59.778
dnl_lsb                  0.2025       0.464
inl_lsb                  0.2543       0.6051
=======================  ===========  ===========

7.1 Figure line read before the end of the log
----------------------------------------------

The first fsm_check script took its figure from the last line of the log,
but vvp writes its $finish note after the bench's own lines, so a good run
failed. The script now searches the whole log for the failures line.

7.2 Threshold test that forgot the last decision
------------------------------------------------

A unit test expected no code to move when both thresholds moved within the
redundancy, and three codes moved by 1 LSB. The last decision has no cycle
after it to correct it, so its threshold sets the final transition. The
test now bounds the change to 1 LSB, and a second test moves a threshold
beyond the redundancy and expects errors of more than 8 LSB.

7.3 Deck left on a removed file
-------------------------------

benches/model_residue.sp was written beside the ramp comb and still
included build/comb_ramp_200ns.inc after that file gave way to the ramp
tone of 5.1, and it lacked the edge comb that the other held-step benches
now include themselves. In the `.ci/run` of commit b497399 the model and
agree benches therefore stopped at once at every corner, and the model_dnl
fault could not be counted. The deck now includes the ramp tone and the
edge comb (commit ba4d2dd). Both benches were run again at the three
corners in a clean clone of commit dfc6aa9 (`signoff sim
signoff/cricyc.toml model agree --samples 0`), and the fault in a patched
clean clone (`signoff sim signoff/cricyc.toml model --samples 0`). They
gave the figures below (model with schematic block parameters, no noise).

=======================  ===========  ===========  ===========  ======================
Figure                   tt           ss_cold      ff_hot       ff_hot with model_dnl
=======================  ===========  ===========  ===========  ======================
gain_error_pct           -0.07954     -0.04734     -0.11799     -0.24639
sndr_db                  61.412       61.601       60.891       58.975
sfdr_db                  72.543       76.976       69.102       62.994
dnl_lsb                  0.2025       0.1736       0.2755       0.5947
inl_lsb                  0.2543       0.1928       0.3862       0.7978
agree.code_diff_lsb      0       0       0
=======================  ===========  ===========  ===========  ======================

With the fault dnl_lsb was 0.464, 0.5801 and 0.5947 at tt, ss_cold and
ff_hot, so the fault passes the 0.5 LSB row at two corners and is caught.

7.4 Residue error over level
----------------------------

The seven-cycle deck gave one gain error and three offsets, and its fit
left 0.19 mV at tt against 0.32 mV for the whole gain term, so the model's
DNL followed that one gain error and no error that depends on the level.
benches/model_residue.sp now holds nine cycles, three for each decision,
from x = 0.1031 V with the forced decisions 0, 0, +1, +1, +1, 0, -1, -1,
-1. The stored levels ran from -0.42 to +0.41 V. The model bench and conv2
run this deck, and the residue bench is gone. The residue_gain row reads
model.gain_error_pct, still one gain error with an offset for each
decision.

The error of each cycle (y - (2x - D Vref)) follows y5 = x - D Vref, the
output of the transfer step, and saturates as y5 grows in size. At ss_cold the
two D = 0 cycles at y5 = 0.103 and 0.206 V gave -0.245 and -0.301 mV,
nearly the same error for twice the level, and the D = 0 cycle at
y5 = -0.208 V gave +0.248 mV. This fits the charge of the X switches at the
5 to 6 edge, whose share on C2.a depends on the on-resistance of C2Y at the
level y5 (design review G2). Four forms were fitted to the same cycles, and
the worst residual of each is given in the following table (uV, schematic,
the model bench runs listed below).

=====================================================  ======  ====  =======  ======
Form of y - u, u = 2x - D Vref                         Terms   tt    ss_cold  ff_hot
=====================================================  ======  ====  =======  ======
g u + o_D (residue_gain row)                           4       180   118      95
g_D u + o_D (a line for each decision)                 6       52    50       92
g u + o_D + c y5 abs(y5)                               5       20    30       73
g u + o_D + a tanh(y5 / w), w from 10 to 300 mV        6       15    7        70
=====================================================  ======  ====  =======  ======

The last form is the level fit of tools/residue.py, which the model now
takes. With the step in the fit, the gain error falls to +0.010% at tt
and -0.016% at ss_cold, about what the OTA's finite gain explains, so most
of the row's gain error is this step seen through a straight line. The
step is -0.60 mV high and 149 mV wide at tt and -0.21 mV high and 55 mV
wide at ss_cold. At ff_hot the error is mostly a gain error (-0.054% in the
level fit, -0.129% in the row's fit), the width lands on the 300 mV end of
the grid, and the 70 uV that remains falls on the middle cycles of D = +1
and D = -1 (+80 and -95 uV against the row's fit), which no smooth function
of the level takes. The bound of the level fit's residual is 0.1 LSB in y
(97.7 uV), 0.05 LSB at the input of the first cycle, so ff_hot passes it
with the least room.

The model bench at the three corners gave the figures below (`signoff sim
signoff/cricyc.toml model --corner CORNER --samples 0`, commit c465dda at tt
and ss_cold, and at ff_hot a copy of commit 8db7c28 with the input of
c465dda, whose deck is the same; model with schematic block parameters, no
noise). The last column gives the figures of 7.3, from the seven-cycle deck.

=======================  ===========  ===========  ===========  ========================
Figure                   tt           ss_cold      ff_hot       7.3, tt/ss_cold/ff_hot
=======================  ===========  ===========  ===========  ========================
gain_error_pct           -0.08765     -0.04748     -0.12906     -0.0795/-0.0473/-0.1180
gain_fit_residual_mv     0.1803       0.1181       0.0949
model_gain_pct           0.01043      -0.01635     -0.05422
offset_minus_lsb         0.2035       0.1446       0.1765
offset_zero_lsb          -0.0015      -0.0120      0.0172
offset_plus_lsb          -0.2040      -0.1419      -0.1772
step_mv                  -0.6045      -0.2038      -0.5843
step_width_mv            148.94       54.77        300
fit_residual_mv          0.0152       0.0067       0.0703
cycle_error_mv           0.508        0.301        0.595
cm_error_mv              5.291        10.787       3.574
settle_tau_ns            43.689       43.186       52.711
threshold_hi_mv          123.91       126.09       123.91
sndr_db                  61.208       61.539       60.731       61.412/61.601/60.891
dnl_lsb                  0.1882       0.1592       0.3190       0.2025/0.1736/0.2755
inl_lsb                  0.3636       0.2290       0.4256       0.2543/0.1928/0.3862
threshold_shift_lsb      1            1            1
CPU s (model bench)      506          670          599
=======================  ===========  ===========  ===========  ========================

conv2 at tt (`signoff sim signoff/cricyc.toml conv2 --corner tt
--samples 0`, commit c465dda, schematic) converted +0.1255 and -0.4700 V to
640 and 31 on transistors and in the model, so error_lsb = 1 and
code_diff_lsb = 0, in 1,312 CPU s for the whole bench. Its residue deck
repeated the figures of the model bench at tt to every printed digit.
conv2 was not run at ss_cold and ff_hot.

The offsets of the level fit are those of the model and hold the flat
part of the step, so they differ from the row fit's offsets. With the
thresholds moved by 60 mV four ways, no code of the 8,192-input sweep
moved by more than 1 LSB at any corner.

The settling time constant is the slowest cycle's. In the new deck that
is cycle 4 (y from 0.145 to -0.209 V), which gives 43.7 ns at tt and
43.2 ns at ss_cold, against 19 to 28 ns and 22 to 34 ns for the other
cycles, while the seven-cycle deck gave 26.5 and 31.1 ns. Its error at
100 ns after the edge is 1.7 mV at tt, so this step of 0.35 V downwards
has a slower tail than the others. At ff_hot its error changes sign
between 100 and 200 ns, so the one-exponential estimate of 52.7 ns does
not hold there. Both only slow the model's y at the comparator strobe,
where the redundancy takes the error, and the measured strobe error stays
below 0.03 mV.

7.5 Levels of the residue deck
------------------------------

The first nine-cycle plan started at x = 0.322 V with decisions +1, +1, 0,
-1, -1, -1, 0, 0, +1, for levels from -0.424 to +0.432 V. At tt its last
level came to 0.477 V (signoff sim of the deck of commit 968bc9d, schematic),
because every cycle doubles the error of the level before it, and the
errors of eight cycles added 45 mV. The plan now takes its extreme levels in
the first cycles, and the late levels keep at least 2^k x 0.4 mV of room
within their decision's range (k the cycle). At 0.1031 V the last level
came to -0.174, -0.160 and -0.185 V at tt, ss_cold and ff_hot against an
ideal -0.106 V.

At x = 0.103 V the ff_hot run stopped at 25.2033 us with "timestep too
small" at node vcm, 3.3 ns after the rising edge of period 31, both in a
signoff sim run of the deck alone and in the model bench (commit 8db7c28),
which therefore repeat the same step sequence. At 0.1031 V the same corner
finished, and so did tt and ss_cold. That choice rests on these runs of
one deck and not on a stop census (5.13).

The CPU times of the two decks, each run alone with `signoff sim` and
started together at the same corner on this machine (AMD EPYC, 8 cores,
shared with other runs), are given in the following table (user and system
time of /usr/bin/time, schematic).

=========  ======================  ======================  ========================
Corner     Seven cycles (c4dc860)  Nine cycles             Nine-cycle deck
=========  ======================  ======================  ========================
tt         303.5                   409.4                   first plan, 968bc9d
tt         274.1                   344.6                   x = 0.1031 V, c465dda
ss_cold    287.0                   409.8                   x = 0.103 V, 8db7c28
ss_cold    261.2                   313.4                   x = 0.1031 V, c465dda
ff_hot     350.0                   412.7                   x = 0.1031 V, c465dda
=========  ======================  ======================  ========================

Each row is one pair run together, and the load of the machine changed
from pair to pair. The nine cycles took 1.18 to 1.43 times the CPU time of
the seven, 52 to 123 CPU s more a run, for 44 periods against 36. Against
that, the residue bench's own run of the seven cycles at each corner is
gone.

7.6 Model tests and planted model bugs
--------------------------------------

Every earlier model test ran with a gain error of zero and one offset
shared by the three decisions, so the residue written with (1 - 2g) in
place of (1 + g), the offsets of D = +1 and -1 swapped, and a threshold
scaled by 1e-2 all passed them (design review G7). tests/test_model.py now
converts about 240 inputs over the whole range with the model and
compares every code with a conversion in Python of the same algorithm and
parameters, with gain errors of each sign, unequal offsets, a level step of
each sign and measured thresholds. Inputs whose conversion passes within
1 uV of a threshold are left out. Other tests map a known residue file,
settling rows and printed figures to the model parameters and their
plusargs, and fail a level fit beyond its bound, a missing or wrong common
mode and a missing threshold.

The three bugs are kept as patches in tests/mutations/, and
tests/test_mutations.py applies each to a copy of the tree and runs the
model tests there. The results are given in the following table (make
test at commit 40c7a53).

======================  ========================  ======  ==================================================
Patch                   Where                     Result  Tests that fail
======================  ========================  ======  ==================================================
residue_gain            model/cricyc_model.sv     caught  gain error of each sign, level step of each sign,
                                                          unequal offsets, measured thresholds
offsets_swapped         model/cricyc_model.sv     caught  unequal offsets, measured thresholds
threshold_scale         tools/model.py            caught  block figures to parameters, plusargs by name
======================  ========================  ======  ==================================================

A patch that no longer applies fails the test, and so does an unchanged
copy whose model tests fail.

7.7 The model_dnl fault under the level fit
-------------------------------------------

Cause. With tests/faults/model_dnl.patch applied to a copy of commit
c465dda, `signoff sim signoff/cricyc.toml model --corner ff_hot --samples 0`
stopped with "the level fit of the residue leaves 0.4439 mV, more than its
bound of 0.0977 mV", so sndr, dnl and residue_gain had no figure. In the
.ci/run of commit 1e1f243 signoff therefore did not count the fault as
caught: a run that gives no value is an error of the row, not a fail, and
the faults check failed with "no item of spec:dnl went from pass to fail".
Its cycles gave -0.274% in the row's fit, and the middle cycles of D = +1
and D = -1 missed that fit by +214 and -457 uV, the same pattern as the 80
and -95 uV of the working circuit at ff_hot (7.4).

Fix. The model bench no longer stops on the level fit's residual. It prints
it as fit_residual_mv, and the project row residue_fit fails it beyond
LEVEL_RESIDUAL (0.1 LSB, 0.09765625 mV; tests/test_model.py holds the row's
limit equal to the constant of tools/model.py). The bench goes on with the
fit, so a residue that the fit cannot follow reaches the SNDR and DNL rows.
With the fault in a copy of the working tree on commit 1e1f243, `signoff sim
signoff/cricyc.toml model --corner ff_hot` gave dnl_lsb = 0.5658,
sndr_db = 54.55 and fit_residual_mv = 0.4439, so dnl, sndr and residue_fit
fail, and at tt dnl_lsb = 0.4786, sndr_db = 56.41 and fit_residual_mv =
0.0125, which pass. ss_cold was not run with the fault. The working circuit
at tt gave the figures of commit e743ab1 again (sndr 57.073 dB, dnl 0.3043
LSB, residue_fit 0.0152 mV), in 339 CPU s.

Whether the middle cycles of D = +1 and -1 depart because of their level
(x near +-0.33 V) or because each follows a cycle of the same decision
was not settled, since the deck holds three cycles of each decision.

7.8 Noise of the sampling steps
-------------------------------

Four openings freeze a charge that the later steps use, and tools/noise.py
estimates the noise of each from a .noise run of that step held with static
enables. The output q of each deck is the frozen charge over its capacitor,
differential, so it is a voltage at the level of the sample. The steps are
given in the following table.

================  ===========  ===============================  ==========================
Step held         Opens first  q                                Enters the model as
================  ===========  ===============================  ==========================
1 sample          U            (C1.r - C1.l) + (C2.a - C2.b)    noise_sample
4 and 8 store     CDCM         CD.b - CD.t                      noise_store
5 transfer        X            C2.a - C2.b                      noise_store, half the rms
6 restore         C1CM         C1.r - C1.l                      noise_store, half the rms
================  ===========  ===============================  ==========================

C2 and C1 carry the charges of steps 5 and 6 into y = 2x - D Vref at unity
gain, so they count at the stored x with half their rms, and noise_store is
the square root of store^2 + (transfer^2 + restore^2)/4. The C2 term of the
sample step is there because C2 sits on X in step 1 as well, which doubles
the OTA noise that the hold step sees. The input-referred total adds the
nine stores with weights 4^-k, 0 to 8, to the sample.

benches/noise_settle.sp runs one sample and one cycle at vin = 0 and D = 0
in transient (11 periods) and writes the levels of y, X, cmc, the floating
plates and the tail current (XMT and XMB) 5 ns before the clock falls in the
last period of each of the four steps. Each .noise deck holds the clock high
and takes these levels for its DC paths, all noiseless resistors (noisy=0):
1 Gohm from each floating plate to its level, 2 Gohm from each output and 1
Gohm from a source to cmc for the common mode, and 100 Mohm across the
capacitor that closes the loop and from X to a source at 2 X - y. The
control block corrects these sources until y, X and the output common mode
lie within 0.2 mV of the transient, in at most four rounds (one at tt and
ss_cold, three at ff_hot). The run fails unless every gate pair of the 18
checked groups sits at its rails as the step's enables say, y, X and cmc lie
within 2 mV of the transient and the tail current within 5%.

The density is integrated from 10 kHz to 100 GHz, 10 points a decade, by the
trapezoid over ln f. The offset cancellation removes the OTA's slower noise,
and at tt 1.2 to 2.2% of each variance lies below 100 kHz, where the flicker
noise is counted in full, so the figures are upper estimates. 1.7 to 4.0%
lies above 1 GHz. The contributions are summed by instance: the switch
network (switch channels and the MIM series resistance, as the loop shapes
them), the OTA (with its rppd nulling resistors, which give 86 uV of the 228
uV of OTA noise of the sample step at tt, so the kit's poly resistors make
noise), the CMFB and the rest of the macro. The bench's own source resistors
are left out.

Four failures were met on the way. With the clock held low, the phase
driver's set/reset gates only hold their state, so the operating point left
switches at random, and the first restore deck showed noise from the NRM
switches, which are open in step 6, and no OTA noise at q. The clock is now
high and every gate pair is checked. With 1 Gohm at X, leakage into X (the
OTA's input gates and the switch junctions) held it 20 mV below the
transient at tt. The paths at X are 100 Mohm (corner near 800 Hz with 2 pF),
and after one correction the sample step at ff_hot was still 3.6 mV off, so
the correction repeats. In a let line ngspice reads < as a redirection, so
the first loop never saw its end and always made four rounds, about 24 CPU s
a deck more. Finding the sums of each device among the 10,000 names of a
deck by pairwise comparison took about 40 s of Python a deck, and a set of
prefixes now takes about 1 s. ngspice numbers its plots across analyses, so
the spectra are the plot before the integrated one, and some noise sources
of the rppd model have spaces in their names, which tools/noise.py joins.

The noise budget is given in the following table, in uV rms, differential,
at the level of the sample. `signoff sim signoff/cricyc.toml model
--corner CORNER` on an export of commit d425228 made it (schematic blocks,
estimate from .noise). 2kT/C of 1 pF is printed as a scale. The bench's
1 kohm input resistors and 500 ohm reference resistors add 32.7, 20.1 and
45.1 uV to the sample step at tt, ss_cold and ff_hot, which are left out.

=================================  ===========  ===========  ===========
Source                             tt           ss_cold      ff_hot
=================================  ===========  ===========  ===========
sample, switch network             80.1         112.9        80.1
sample, OTA                        227.8        163.2        309.8
sample, CMFB                       9.9          7.1          9.9
store, switch network              84.5         110.7        102.4
store, OTA                         206.0        151.8        263.6
store, CMFB                        7.0          5.0          7.5
transfer, switch network           56.9         76.5         79.7
transfer, OTA                      140.5        101.1        187.6
transfer, CMFB                     8.8          6.5          9.5
restore, switch network            71.4         86.5         91.3
restore, OTA                       151.4        108.4        208.8
restore, CMFB                      8.2          5.8          8.8
noise_sample                       241.6        198.6        320.2
noise_store                        249.9        210.2        321.6
input-referred total               376.3        313.6        490.3
2kT/C of 1 pF                      91.0         83.6         99.4
=================================  ===========  ===========  ===========

The OTA dominates every step, and the sample step most, because C1 and C2
both sit on X when U opens. The input-referred total is 1.2 to 1.8 times the
270 uV of the architecture's budget. The switch network reads more at
ss_cold than at tt although it is colder. Its switches lie inside the loop,
which shapes their noise, and this was not traced further.

The model figures with this noise are given in the following table beside
the model bench without noise, `signoff sim signoff/cricyc.toml model
--corner CORNER` on an export of commit c4dc860. CPU seconds are user and
system time from /usr/bin/time on this 8-core machine ("AMD EPYC"), which
other simulations shared throughout.

=============================  ===========  ===========  ===========
Figure                         tt           ss_cold      ff_hot
=============================  ===========  ===========  ===========
sndr_db without noise          61.412       61.601       60.886
sndr_db with noise             57.114       58.158       55.477
dnl_lsb without noise          0.2025       0.1736       0.2755
dnl_lsb with noise             0.3041       0.2611       0.3337
inl_lsb with noise             0.4629       0.3604       0.6134
CPU s without noise            402          396          427
CPU s with noise (d425228)     798          754          727
=============================  ===========  ===========  ===========

On commit 2d25142, which finds the sums of each device in 1 s in place of 40
s, tools/noise.py alone (run with the signoff environment of these runs)
took 186, 159 and 209 CPU s at tt, ss_cold and ff_hot. Of these the
transient took 86 to 101 s and each .noise deck 14 to 32 s (file times of
the single process), and the model bench at tt took 610 CPU s with the same
figures.

The sndr row (56 dB) is met at tt and ss_cold and missed at ff_hot by 0.52
dB, and sndr_stretch (59 dB) is missed at every corner, so the row stands in
signoff/pending. The DNL row holds at every corner.

7.9 Frozen OTA noise at ff_hot
------------------------------

Cause. The sndr row misses at ff_hot because the OTA noise that the four
openings of 7.8 freeze lies well above the architecture's estimate of
n(1 + k) kT/(beta Cc). The noise decks were run at ff_hot in a scratch
clone of commit a9e47f5 whose tools/noise.py also wrote the variance of
every noise source, through a scratch bench that runs tools/noise.py alone
(`signoff sim signoff/cricyc.toml noiseonly --corner ff_hot`, schematic,
estimate from .noise). It repeated the totals of 7.8 to the printed digit
(490.33 uV at the input). The split by device is given in the following
table, in uV rms at the level of the sample. Each row holds both sides, and
each device's induced gate noise is counted with it.

=============================================  ======  =====  ========  =======
Devices                                        Sample  Store  Transfer  Restore
=============================================  ======  =====  ========  =======
nulling resistors XRZA, XRZB                   173.6   109.0  91.3      119.1
first-stage loads XMLA, XMLB                   136.1   147.8  94.0      89.6
input pair XM1A, XM1B                          129.4   140.7  89.0      83.7
pseudo-resistors XMRA1 to 4, XMRB1 to 4        106.2   81.3   53.5      66.7
output PMOS XMPA, XMPB                         97.9    68.5   62.8      70.9
output NMOS XMNA, XMNB                         76.6    54.3   49.6      55.4
CX switches XMXAN, XMXAP, XMXBN, XMXBP         47.4    0.3    0.2       32.4
keepers XMKA, XMKB                             35.6    38.8   24.5      23.2
cascodes XMCA, XMCB, XMQA, XMQB                18.7    14.3   15.1      15.2
OTA in all (spice/ota.sp)                      309.8   263.6  187.6     208.8
CMFB in all (spice/cmfb.sp)                    9.9     7.5    9.5       8.8
=============================================  ======  =====  ========  =======

The CMFB plays no part. Flicker noise makes 1.4 to 2.8% of each step's
variance and the rest is thermal. The loads make as much noise as the pair,
and the nulling resistors make the most in the sample and restore steps,
where CX is closed.

The band sets the figure more than any one device. The noise bandwidth of
the OTA part of each step (its variance over the square of its density at
1 MHz) is 21.8, 13.9, 21.3 and 24.0 MHz in the sample, store, transfer and
restore steps, against loop crossovers near 4 MHz in steps 1 and 6 and 5.7
MHz in the others, and half of the sample step's OTA variance lies above 20
MHz. Each side's compensation branch is XRZA (16 kohm) in series with Cc,
and CX is switched onto the same node za. Above 1/(2 pi Rz C), 4 MHz with
CX and 12 MHz without, the branch looks like Rz, so the first stage stops
integrating and the loop gain stays near unity up to the output pole. Over
that band the sampled charge takes the first stage's noise, the 4kTRz of
the resistors and the noise of the second stage, which then reaches the
output directly. The pseudo-resistors count with the second stage, because
their thermal noise sits on the class-AB gates gna and gnb behind CA
(200 fF) and drives the output NMOS. A larger Cc alone helps less than its
ratio, because the zero falls with it.

Attempts. Each change was made in a scratch clone of commit a9e47f5,
screened with the scratch noise bench at ff_hot, and judged by `signoff sim
signoff/cricyc.toml model --corner ff_hot` (schematic block parameters,
noise estimated from .noise). The changes are given in the following table
with their scratch commits. Each row adds its change to the row above
unless it says "in place of", and a row without a commit was screened in
the clone before the next commit. The sndr_db column comes from the model
bench, the first row's from commit e743ab1. The noise columns of the last
four rows come from the model bench's own noise run, the others from the
screen. Attempts 1 to 6 are the model runs of ce13d91, 6ad1841, ba6c27d,
56c6a2a, 874dbb8 and 2f57571.

===========================================================  =======  =======  =========  =========
Change (scratch commit)                                      Sample   Store    Input      sndr_db
                                                             OTA uV   OTA uV   total uV
===========================================================  =======  =======  =========  =========
none (a9e47f5)                                               309.8    263.6    490.3      55.42
CX switches on v1a and v1b in place of za and zb (ce13d91)   281.6    263.5    468.0      55.568
XMLA, XMLB and XMCD at L = 4 um                              274.7    252.8    454.7
Cc 1.2 pF                                                    268.9    231.9    434.0
XRZA and XRZB about 12 kohm (dc7af33)                        268.5    221.1    424.3      stopped
XRZA and XRZB about 10 kohm in place of 12 kohm (70c2ed0)    268.5    216.6    420.4      stopped
CX 2.4 pF, on the 12 kohm row (6ad1841)                      264.5    221.2    421.4      56.222
CA 0.3 pF (96e9e71)                                          242.6    216.8    403.2
Cc 0.8 pF in place of 1.2 pF (8d0a4ff)                       246.7    241.0    425.6      no figure
Cc 1.0 pF in place of 0.8 pF (ba6c27d)                       244.4    226.3    412.0      56.289
CX 1.6 pF in place of 2.4 pF (56c6a2a)                       252.9    226.3    417.7      56.230
CA 0.25 pF in place of 0.3 pF (874dbb8)                      260.0    227.9    423.8      56.128
XMLA, XMLB, XMCD at L = 2 um, on the 56c6a2a row (2f57571)   259.8    236.0    430.1      56.027
===========================================================  =======  =======  =========  =========

Moving CX past the nulling resistors cut their share of the sample step
from 174 to 61 uV and the sample step's noise bandwidth from 21.8 to 16.9
MHz, while the second stage and the CX switches took back part of the gain.
Five runs gave no figure. The model bench of dc7af33 and 70c2ed0 stopped with "timestep too small" at node
vcm at 25.2033 us in the residue deck, the instant of 7.5. A screen of
ce13d91 with 10 kohm stopped the same way in noise_settle at 5.2033 us, and
a screen with CA 0.4 pF and 12 kohm on the 1.2 pF row failed the
operating-point check of tools/noise.py in the sample step (cmc 0.1881 V
against 0.1906 V in the transient), as the longer loads did at ss_cold
below. At 8d0a4ff the residue deck finished and its cycle 4 held
3 uV of strobe error, but that cycle's error changed sign between 100 and
200 ns (+73 and -56 uV), so the one-exponential fit of tools/model.py read
380 ns and the model then failed its own threshold check (31 LSB). The fit
does not reject a cycle whose error changes sign, and this stays open.

The attempts that reached 56 dB were judged by the rows below, at the
corner where each was tightest on the schematic of commit 5c12e39. The
results are given in the following table (`signoff sim signoff/cricyc.toml
BENCH --corner CORNER` in each scratch clone, schematic). The first column
gives the figures of the README (commit 5c12e39) and, for the model rows,
of commit e743ab1. cmfb_loop of attempt 1 was run only to trace the
failures of attempts 2 and 3, and attempt 5 was run with the model bench
alone.

=====================================  =======  =========  ===========  ===========  =========  =========
Row, limit, corner                     Before   1          2            3            4          6
                                                ce13d91    6ad1841      ba6c27d      56c6a2a    2f57571
=====================================  =======  =========  ===========  ===========  =========  =========
sndr, 56 dB min, ff_hot                55.42    55.568     56.222       56.289       56.230     56.027
dnl, 0.5 LSB max, ff_hot               0.305    0.3192     0.3047       0.3627       0.3482     0.3338
residue_gain, 0.1% max, ff_hot         -0.129   -0.1325    -0.1313      -0.1462      -0.1457    -0.1466
hold_settling, 350 ns max, ss_cold     231.9    not run    355.84       290.29       290.33     291.12
hold_phase_margin, 60 deg min, tt      73.3     not run    77.43        74.56        74.56      74.61
unity_phase_margin, 45 deg min, tt     94.2     not run    55.69        56.13        53.24      53.41
cmfb_phase_margin, 45 deg min, tt      70.1     64.75      no crossing  no crossing  55.59      65.20
ota_gain, 66 dB min, tt                94.3     not run    107.31       96.09        96.06      93.16
power, 60 uW max, tt                   27.69    not run    27.713       27.753       27.748     27.745
=====================================  =======  =========  ===========  ===========  =========  =========

Attempt 1 missed the sndr row. Attempt 2 missed hold_settling, because Cc
of 1.2 pF slows the hold step. In attempts 2 and 3 the common-mode loop
gain at the lowest tone of the cmfb_loop bench lay below 1 (0.897 and 0.946
in step 6), so tools/loopgain.py found no crossing and the row gave no
value. CX of 2.4 pF slows the common-mode loop as well, and with CX back at
1.6 pF the crossing returned.

Attempt 4 met every row of the table, and at ss_cold and ff_hot its hold,
unity and CMFB margins were 76.05 and 83.11, 60.51 and 65.96, and 59.25
and 53.63 degrees. At ss_cold, however, its model bench stopped in
tools/noise.py, whose restore deck held cmc at 0.3450 V against 0.3428 V
in the transient, beyond its 2 mV bound, with a tail current 4.9% above
the transient's. Attempt 5 (874dbb8, CA 0.25 pF) stopped the same
way at ss_cold and gave 56.128 dB at ff_hot. The screen at ss_cold passed
for ce13d91 (318.0 uV at the input) and stopped the same way for ce13d91
with the loads and their mirror at L = 4 um (cmc 0.3450 against 0.3424 V,
tail current 4.578 against 4.358 uA). The longer loads therefore leave the
common mode of the restore step unsettled at ss_cold when the step ends,
and attempt 6 keeps them at L = 2 um.

Attempt 6 meets every row it was judged by, at every corner where the
sndr row was run. It changes spice/ota.sp as given in the following table,
against commit a9e47f5. Every other device, CX (XCXA, XCXB, 1.6 pF) and
the loads included, is unchanged.

=================================  ====================================  ====================================
Devices                            Commit a9e47f5                        Attempt 6
=================================  ====================================  ====================================
XMXAN, XMXAP                       drain on za                           drain on v1a
XMXBN, XMXBP                       drain on zb                           drain on v1b
XRZA, XRZB                         rppd w 0.5 um, l 32 um (16 kohm)      rppd w 0.5 um, l 24 um (12 kohm)
XCCA, XCCB                         cap_cmim 23 um x 23 um (0.80 pF)      cap_cmim 25.8 um x 25.8 um (1.00 pF)
XCAA, XCAB                         cap_cmim 11.5 um x 11.5 um (0.20 pF)  cap_cmim 14.1 um x 14.1 um (0.30 pF)
=================================  ====================================  ====================================

Attempt 6 at every corner gave the figures below (schematic, same
commands).

==================================  =========  ==========  =========
Row                                 tt         ss_cold     ff_hot
==================================  =========  ==========  =========
sndr (model, dB)                    57.205     58.320      56.027
dnl (model, LSB)                    0.2754     0.2609      0.3338
residue_gain (model, %)             -0.0999    -0.0511     -0.1466
input-referred noise (uV)           361.1      303.8       430.1
hold_phase_margin (deg)             74.61      not run     not run
unity_phase_margin (deg)            53.41      60.59       not run
cmfb_phase_margin (deg)             65.20      not run     68.89
==================================  =========  ==========  =========

The sndr row holds at ff_hot with only 0.03 dB of room, and the circuit is
not in spice/ota.sp, so the row stays open.
Against the circuit of commit 5c12e39 attempt 6 costs about 40 degrees of
unity margin, and it moves residue_gain to -0.0999% at tt, at the edge of
its 0.1%, and to -0.147% at ff_hot, where the row was already missed. The
drawn core, its LVS, the extracted hold margin, conv2, conv4, startup,
offset and cmp_threshold were not run with any of these changes, so
spice/ota.sp keeps the circuit of commit a9e47f5.

The CPU time of the runs is given in the following table, as user and
system time from /usr/bin/time on this machine (8 cores, "AMD EPYC"),
which other simulations shared throughout.

=====================================  ====  ======================================================
Bench and corner                       Runs  CPU s of each run
=====================================  ====  ======================================================
noise screen, ff_hot                   11    95.0, 95.4, 29.1 (stopped), 100.7, 101.0, 53.5
                                             (failed check), 97.4, 95.0, 94.8, 97.7, 101.7
noise screen, tt (a9e47f5)             1     83.4
noise screen, ss_cold                  2     91.7, 95.4 (failed check)
model, ff_hot                          9     339.8, 116.9 (stopped), 117.8 (stopped), 337.3,
                                             340.4 (no figure), 348.9, 361.8, 341.8, 352.0
model, tt                              2     323.6, 329.5
model, ss_cold                         3     257.8 (no figure), 249.3 (no figure), 328.5
settle, ss_cold                        4     82.3, 83.1, 84.5, 88.0
hold_loop, tt, ss_cold, ff_hot         6     31.5, 35.8, 33.1, 31.2, 31.8, 34.3
unity_loop, tt, ss_cold, ff_hot        7     29.9, 29.3, 32.9, 30.2, 28.9, 30.0, 30.3
cmfb_loop, tt, ss_cold, ff_hot         8     66.8, 59.0, 61.7, 60.7, 67.5, 63.9, 62.3, 63.9
ota_ac, tt                             4     14.4, 15.1, 15.4, 14.2
power, tt                              4     504.4, 549.4, 553.0, 632.8
=====================================  ====  ======================================================

A first screen with CA 0.4 pF ran for about a minute without the CA change
before it was stopped, and its time was not recorded.

8 Layout
========

The core is drawn by layout/core.py, a KLayout script that places the
kit's PCells one at a time and draws every wire itself (`make layout`
writes build/gds/core.gds). The devices stand in rows. Each row holds the
p-side devices left of the centre line and their n-side partners mirrored
on the right, with the unpaired devices on the line. A transistor's drain
and source leave at the top of its strips and its gate through a poly bar
below the active area. A capacitor's top plate leaves upward through
TopMetal1 and its bottom plate downward, and a device drawn flipped faces
the other way. Every pin runs on Metal2 into the channel above or below
its row, where its net has a Metal3 track, and a net that reaches several
channels has a Metal4 trunk. A net and its mirror partner share a track
and take mirrored trunk columns, so both sides are wired alike.
Transistors and taps whose drain and source face up stand at the top of
their row, and vss tracks shield the output lines and the capacitor plates
from each other (8.9).

The summing nodes meet the capacitor units at their top plates, in the
channels on both sides of the summing switch row. That row holds the X,
CDX, C1CM and U switches, the crossbar and, on the centre line, the input
pair, whose gates face the crossbar's channel. The rows are given in the
following table, from the bottom.

===  ===========================================================================
Row  Devices
===  ===========================================================================
0    XCCA, XCCB, XCAA, XCAB, XCB, XCBC, the CMFB's XCA, XDRP1, XDRN1
1    XMRT1, XMRT2, XCXA, XCXB, XRZA, XRZB, output stage, CX switches, XMLA, XMLB,
     XMCD, XMBP, XMC1 to XMC3, XMVB, XMSP
2    XMRA3, XMRA4, XMRB3, XMRB4, keepers, cascodes, tail, boost device, XMSD,
     XMSR, XMCM, XMBN, XMBR, XMBC, XMVT, XMVD
3    XMRA1, XMRA2, XMRB1, XMRB2, the CMFB's capacitors and switches (flipped)
4    XDRP2, XDRN2, XDCM1, XDCM2, switches A, RZ, RP, RN, B, C2CM, C2Y, CDY, CDCM
5    units 1 and 2 of C1, C2 and CD on each side, top plates up
6    switches X (C1 and C2), CDX, C1CM, U, the crossbar, XM1A, XM1B
7    units 3 and 4 of C1, C2 and CD on each side, top plates down
===  ===========================================================================

signoff/core.toml compares the drawing with build/schematic/core.sp, which
tools/drawn_schematic.py writes from spice/ota.sp, cmfb.sp, scnet.sp and
core.sp without their 24 cparasitic estimates, because the extracted
wiring takes their place. signoff/cricyc.toml still simulates the schematic
core with the estimates. The PCells draw drain and source ends of 0.34 um
where the schematic's as and ad assume 0.29 um, so a 12 um switch device
has junction areas of 4.08 um2 in the extracted netlist against 3.48 um2
in the schematic.

The drawing of commit bc94451 gave the figures below. The margins come from
`signoff sim signoff/core.toml hold_loop --corner CORNER` on its extracted
netlist (Magic, capacitance only), and the CPU seconds are user and system
time from /usr/bin/time on this machine (8 cores, AMD EPYC, shared with
other runs).

===============================================  ==================================
Figure                                           Drawing of commit bc94451
===============================================  ==================================
size                                             209.42 um x 240.71 um (50,409 um2)
drc (kit's KLayout deck, maximal rules)          no violation
lvs                                              174 devices and 52 ports match
layout fault layout_c1c2                         caught by lvs
hold_phase_margin at tt, ss_cold, ff_hot         70.31, 72.96, 79.59 deg (step 8)
step 7 margin at tt, ss_cold, ff_hot             80.98, 83.77, 88.04 deg
output common mode at 13.8 us, tt                0.604 V (schematic core 0.601 V)
hold_loop CPU at tt, ss_cold, ff_hot             261.4, 263.0, 308.8 s
===============================================  ==================================

tools/summing_caps.py reads the wiring capacitance of each net from the
extracted netlist. Summed over the nets that form one summing node in
step 7 (x, C1's and C2's top plates and the OTA input on the normal
crossbar), the wiring adds 149.0 fF on the p side and 143.0 fF on the n
side, of which 31.5 and 33.5 fF go to vss and 20.0 fF to the other input.
The output lines (on, y) carry 151.3 and 158.8 fF, against 11 fF of
estimates in the schematic. The same bench on the schematic core
(`signoff sim signoff/cricyc.toml hold_loop --corner tt`, commit 9c739e0)
gave 73.3 degrees in 250.3 CPU s. The whole configuration, `signoff run -j 2
signoff/core.toml` on commit b4fad76, ended SIGNOFF PASS with the same
three margins, in 835 CPU s and 9 minutes of wall time.

8.1 PCell library absent in batch mode
--------------------------------------

`klayout -b` runs no autorun macros, so the kit's library SG13_dev was not
registered and the script stopped at its first capacitor ("the kit has no
PCell cmim"). The script now imports the kit's sg13g2_pycell_lib from
$PDK_ROOT when the library is missing, so that `-b` and `-zz` both draw.

8.2 Lone pads under the area rules
----------------------------------

The first DRC run found 40 M1.d errors at the via pads on the strips of
the 0.15 um and 0.3 um wide devices, and 86 M3.d and M4.d errors at the
pads between the vias of each capacitor pin, which stand alone. Metal1
pads are now 0.32 um and the middle pads of a via stack 0.4 um square.

8.3 Pseudo-resistor gates left open
-----------------------------------

For the 0.15 um wide, 20 um long devices the PCell ends the poly 0.105 um
below the active area instead of 0.18 um, and the gate bar, which stopped
at -0.15 um, left a 45 nm gap (10 Gat.b errors). LVS found vdd short of
ten gates. The bar now overlaps each gate's own end by 30 nm.

8.4 Tie reach and the kit's n-tap
---------------------------------

LU.a failed 8 times on the runs of nine switch PMOS, which had one n-tap at
their inner end, and NBL.b failed where two mirrored n-taps met on the
centre line 0.52 um apart, because ntap1 draws nBuLay (1.5 um spacing).
Every PMOS run now has an n-tap at both ends, a row whose halves meet at
the centre line has one n-tap on the line, and the script stops when an
NMOS or PMOS lies beyond 18 um of a tie in its row (LU.b and LU.a allow
20 um).

8.5 Notches at neighbouring vias
--------------------------------

Two vias of one net closer than a pitch left notches between their pads
(14 M3.b, 6 M2.b and 4 V2.b errors): a pin's via beside the trunk's via on
one track, and two pins of one net that meet a track from both sides at
nearly the same column. The first fix, a Metal2 bar between the two via
centres, left 8 M2.a errors at its corners. Tracks are now as wide as a
pad (0.29 um), and such pins share one via, joined by a Metal2 bar that
covers both pads.

8.6 Inputs far from the crossbar
--------------------------------

The first drawing (commit 79eb721, 216.14 um x 250.94 um) placed the input
pair in the first-stage row, five channels below the crossbar, so the OTA
inputs ran on Metal4 trunks of about 100 um. Its tracks and trunks were
assigned without regard to the mirror, so the two sides differed (x had
8.03 fF to vss on the p side and 2.79 fF on the n side). The input pair
now stands beside the crossbar with its gates facing the crossbar's
channel, the crossbar devices sit next to it, the decoupling capacitors
fill the rows beside the transistors, and mirror partners share tracks
and take mirrored trunks. The drawings gave the figures below (extracted,
hold_loop as above, commit bc94451 being the fix of 8.7).

==================================================  ===============  ===============  ===============
Figure                                              commit 79eb721   commit 9c739e0   commit bc94451
==================================================  ===============  ===============  ===============
size (um)                                           216.14 x 250.94  209.42 x 239.51  209.42 x 240.71
summing node wiring, p and n side (fF)              146.4, 140.5     149.0, 143.0     149.0, 143.0
output line wiring (on and y), p and n side (fF)    135.1, 131.9     157.3, 165.8     151.3, 158.8
hold_phase_margin at tt (deg)                       68.94            70.66            70.31
hold_phase_margin at ss_cold (deg)                  71.77            73.18            72.96
hold_phase_margin at ff_hot (deg)                   not run          79.32            79.59
hold_loop CPU at tt, ss_cold (s)                    278.6, 291.6     224.2, 250.4     261.4, 263.0
==================================================  ===============  ===============  ===============

The summing-node wiring did not fall, because the shorter inputs were
offset by longer X and top-plate tracks in the crossbar's channel, and the
output lines grew. Every run of the three drawings kept the 60 degree row.
Settling, residue and start-up have not been run on any extracted netlist.

8.7 CMFB node beside the switch gate lines
------------------------------------------

In the drawing of commit 9c739e0 the CMFB's pins faced up into the channel
of the reference switches' gates, and cmc ran beside g_c2y and g_cdy
(7.82 and 7.71 fF). Each edge of those single lines kicked cmc, and the
extracted tt hold run held the output common mode at 0.648 V, 3 us into
step 7, against 0.601 V on the schematic core. The CMFB's switches and
capacitors are now drawn flipped, so that cmc runs in the channel below
its row, where no gate line of the network runs. Its largest couplings are
now vss (8.15 fF), vcm (4.72 fF) and vcn (4.26 fF), and the tt run holds the
common mode at 0.604 V.

8.8 Residue step of the extracted core
--------------------------------------

The settle bench was run on the extracted core of commit 579df52, from a
scratch copy whose signoff/core.toml adds the settle bench and includes
spice/phasegen.sp (`signoff sim signoff/core.toml settle --corner C`). The
project's signoff/core.toml does not hold this bench. The D = -1 cycle
settled to 0.25 mV in 283.2, 294.1 and 209.6 ns at tt, ss_cold and ff_hot
and ended 0.25, 0.16 and 0.45 mV from 2x - D Vref, but the D = +1 cycle
ended 2.23, 2.55 and 2.39 mV from it, beyond the bench's 1 mV, so
t_settle_ns reads the failure value at every corner. On the schematic core
both cycles end within 1 mV.

The tt run was repeated with groups of the extracted wiring capacitors
removed from its netlist (ngspice on copies of the run folder, same deck).
The extracted netlist holds 1,464 wiring capacitors and no wire resistance.
The runs are given in the following table, where y6 is the output at the
end of the restore step, whose ideal value is x (+20 and -20 mV).

==============================================  =====  ======  ============  ============  ===========
Capacitors removed                              Count  fF      y6 (mV)       miss (mV)     t (ns)
==============================================  =====  ======  ============  ============  ===========
none                                            0      0       12.7, -11.6   2.23, -0.25   fail, 283.2
every wiring capacitor                          1,464  all     20.0, -19.9   0.26, -0.17   210.4, 211.6
every coupling between two nets                 1,362          20.0, -19.9   0.20, -0.17   197.6, 198.5
couplings to a gate or phase line               760            12.5, -11.7   2.21, -0.60   fail, 278.9
couplings between two signal nets               602            20.0, -19.9   0.18, -0.17   194.3, 192.3
couplings between the two sides only            44             14.7, -14.0   8.74, -7.55   fail, fail
outputs (y, oa, on) to plates and summing nets  50      157.0  20.8, -19.8   0.02, 1.78    267.8, fail
plate and summing nets among themselves         76      281.7  13.2, -12.8   0.28, 0.48    260.5, 278.6
references, input and vcm to plates             52      171.8  12.6, -11.5   2.36, -0.27   fail, 279.0
==============================================  =====  ======  ============  ============  ===========

The couplings between signal nets set both errors, and the gate lines and
the references do not. The outputs' couplings to the capacitor plates and
summing nets (about 157 fF, the largest being y to C1's left plate, 18 fF a
side, y to CD's top plate, 17.7 fF, and y to C2's bottom plate, 15.3 fF)
leave y6 at about 0.6 x, and the couplings among the plates of different
capacitors (for example C2.b to CD.t, 17.0 fF, and the X node to C1.r,
17.1 fF) add a residue offset whose sign follows D. Each such capacitor
joins a plate that the algorithm lets float to a line that moves, so the
charge that C1, C2 and CD carry from one step to the next is no longer the
charge of one capacitor, and the ratio independence is lost. The fix is in
the drawing: output lines kept off the capacitor array or shielded by a
grounded or vcm track, and the plates of different capacitors kept apart.
The drawings that followed are given in 8.9.

8.9 Shielded tracks and raised switches
---------------------------------------

Three drawings were tried on the couplings of 8.8. Each was judged by the
settle bench on its extracted core, from the scratch configuration of 8.8
(`signoff sim signoff/core.toml settle --corner C` in a clone of the
commit, never committed), and the couplings come from the netlist of that
run. The plate and summing nets are x, in and the two plates of C1, C2 and
CD on each side. A coupling counts between plates when its two nets belong
to different capacitors or summing nets, and between an output and a plate
when one net is oap, oan, onp, onn, yp or yn.

In the drawing of 8.8 the largest couplings were not beside the capacitor
array. A copy of the script that wrote out its tracks, trunks and pins,
with KLayout's net extraction and Magic's sidewall and overlap
coefficients, split each coupling by layer. Of yp to C1's left plate
(18.0 fF in the extracted netlist), 10.3 fF came from the Metal2 stubs of
switch B, whose drain and source stubs run side by side at 0.31 um from the
top of the 12 um device to the channel, about 17 um above it in the
28.8 um row of the reference switches. The Metal3 tracks of the channel
gave 3.7 fF and the device's own Metal1 strips 2.9 fF. The stubs of the X switches and of
switch U in the crossbar's row were likewise the largest part of x to C1's
right plate and of yp to x. C2's bottom plate to CD's top plate (17.0 fF)
came from two pairs of neighbouring tracks, in the channels below and
above the capacitor units.

The drawings change layout/core.py as follows.

- Commit eb9730c: every transistor and tap whose drain and source face up
  stands at the top of its row, so that its stubs are as short as the
  channel allows, and the capacitor units stand 3 um apart (1 um before).
- Commit 75b5810: as eb9730c, and a vss track is drawn between any two
  tracks within three pitches whose nets are kept apart. Each such shield
  runs out to the vss trunk, which now reaches every channel, and is tied
  there. Trunks of nets kept apart stand at least 1.8 um apart.
- Commit 3e83803: as 75b5810, and a trunk passes a capacitor unit whose
  plates its net is kept apart from only in the gap beside it, at least
  0.8 um from the plate's edge. Output lines and plates take the lowest
  tracks that the column order of each channel allows, which shortens the
  stubs of the switches between them.

The extracted figures are given in the following table, for the p side
where a coupling is named (the n side is equal within 0.1 fF). Every
settle run is listed, and "fail" is the bench's 10,000 ns failure value.

=============================================  ===============  ===============  ===============  ===============
Figure                                         commit 6003a14   commit eb9730c   commit 75b5810   commit 3e83803
=============================================  ===============  ===============  ===============  ===============
size (um)                                      209.42 x 240.71  209.42 x 240.71  209.42 x 246.71  209.42 x 249.11
area (um2)                                     50,409           50,409           51,666           52,169
outputs to plates, both sides (fF)             157.0            75.2             57.4             45.7
plates among themselves, both sides (fF)       250.2            167.9            86.9             80.9
references, inputs and vcm to plates (fF)      171.8            113.1            112.8            96.9
yp to C1's left plate (fF)                     18.03            5.51             7.18             5.03
yp to CD's top plate (fF)                      17.68            8.31             7.09             5.46
yp to C2's bottom plate (fF)                   15.27            6.38             4.63             4.51
yp to xp (fF)                                  9.40             4.47             4.51             4.46
C2's bottom plate to CD's top plate (fF)       17.00            8.81             3.21             1.62
xp to C1's right plate (fF)                    17.10            12.02            4.70             4.68
tt miss_mv, D = +1 and D = -1                  2.23, -0.25      -1.11, 2.82      3.67, -3.33      3.34, -2.97
tt y_start (mV, x = +20 and -20)               12.7, -11.6      16.2, -15.2      17.5, -17.6      17.8, -17.6
tt t_settle_ns                                 fail             fail             fail             fail
ss_cold miss_mv, y_start (mV)                  not run          not run          not run          2.78, -2.66; 17.9, -17.8
ff_hot miss_mv, y_start (mV)                   not run          not run          not run          4.17, -3.50; 17.7, -17.3
hold_phase_margin at tt, ss_cold (deg)         70.35, 73.00     70.58, 73.40     70.46, 73.06     70.44, 73.03
hold_phase_margin at ff_hot (deg)              not run          not run          not run          79.71
drc and lvs                                    clean, match     clean, match     clean, match     clean, match
layout fault layout_c1c2                       caught           caught           caught           caught
settle CPU at tt (s)                           92.1             98.8             89.7             98.7
hold_loop CPU at tt, ss_cold (s)               41.2, 43.4       42.9, 48.8       42.3, 43.1       42.1, 45.4
=============================================  ===============  ===============  ===============  ===============

The hold margins come from `signoff sim signoff/core.toml hold_loop
--corner C` on the project's configuration of each commit, and DRC, LVS
and the fault from `signoff run signoff/core.toml --only drc,lvs` and
`--only faults` there. The drawing of commit 6003a14 is that of section 8,
and the settle figures of its column come from this series. CPU seconds
are user and system time from /usr/bin/time on this machine (AMD EPYC,
shared with other runs). The settle runs of commit 3e83803 at ss_cold and
ff_hot took 95.0 and 103.2 s.

No drawing meets the bench. The shields took the outputs' couplings to
the plates from 157.0 to 45.7 fF and the couplings among plates from 250.2
to 80.9 fF, and the restore step now ends at 0.89 x instead of 0.6 x, but
the miss grew, because the two errors of 8.8 had partly cancelled each
other in the D = -1 cycle. The miss of commit 3e83803 has the sign of
D in both cycles, so it acts as a gain error on D Vref.

What is left is mostly the switches' own terminals. yp to C1's left plate
now holds 2.9 fF of switch B's Metal1 strips and 1.8 fF of its stubs, and
each switch between an output and a plate, or between two plates, holds
about 3 fF of Metal1 between its drain and source strips, which the kit's
PCell draws and no shield can reach. The tt run of commit 75b5810 was
repeated with groups of the extracted couplings removed or added (ngspice
on copies of the run folder, same deck), with the results below.

=================================================================  ========  ==============  ==============  ============
Change to the extracted netlist of commit 75b5810 at tt            fF        miss (mV)       y_start (mV)    t (ns)
=================================================================  ========  ==============  ==============  ============
none                                                               0         3.67, -3.33     17.5, -17.6     fail, fail
couplings between nets kept apart removed                          144.3     -0.02, 0.00     19.8, -20.1     261.2, 239.2
outputs to plates removed                                          57.4      0.47, -0.03     20.2, -20.2     262.9, 241.2
plates among themselves removed                                    86.9      2.96, -2.97     17.4, -17.6     fail, fail
y to x removed (across switch U)                                   9.0       1.77, -1.43     19.8, -19.9     fail, fail
y to C2's bottom plate removed (across switch C2Y)                 9.3       3.67, -3.32     17.6, -17.7     fail, fail
y to C1's left plate and CD's top plate removed                    28.5      3.51, -3.10     17.6, -17.7     fail, fail
plates and outputs to vss removed                                  539.9     3.97, -3.49     17.6, -17.3     fail, fail
outputs to plates matched by the other output to the same plate    57.4      0.34, -0.04     20.1, -20.2     273.9, 260.8
=================================================================  ========  ==============  ==============  ============

The same matching on the runs of commit 3e83803 (45.7 fF added) gave the
figures below.

=========  ==============  ==============  ============
Corner     miss (mV)       y_start (mV)    t (ns)
=========  ==============  ==============  ============
tt         0.45, -0.11     20.4, -20.2     263.1, 263.6
ss_cold    0.20, -0.04     20.2, -20.2     265.1, 265.1
ff_hot     1.06, -0.34     20.6, -20.2     fail, 214.9
=========  ==============  ==============  ============

The output lines' couplings to the plates set the error, and y to x across
switch U alone, 4.5 fF a side, moves it by 1.9 mV. A coupling from yp to a
plate of the p side, matched by an equal one from yn to the same plate,
carries only the output's common mode, so the differential error cancels.
Such neutralizing couplings (about 19 fF a side, one for each of switches
U, B, C2Y and CDY) are the remaining fix in the drawing. They have not
been drawn, and they must track the Metal1 strips of the switches across
the corners. At ff_hot the matched netlist still misses by 1.06 mV, so the
matching alone is not enough there, and the couplings among the plates
(80.9 fF) are the next to reduce.

The references are not mirror partners, because each side's RP and RN
switches take them in the opposite order, so their tracks differ between
the sides. In commit 3e83803 C1's left plate couples to vrefn by 7.40 fF on
the p side and 14.88 fF on the n side (14.91 and 22.09 fF before). The
runs of 8.8 found the references' couplings to the plates harmless at tt.
tools/summing_caps.py now also prints the bottom plates of C1, C2 and CD.

Commit 3e83803 is the best drawing. It has the smallest couplings, its
restore step ends closest to x, its miss has one cause, and with the
matching above it settles within the bench at tt and ss_cold. It keeps the
hold margins and is 3.5% taller than the drawing of section 8. Commit
f5996e3 moves three of its constants in the script, and its GDS differs
from that of commit 3e83803 on no layer (KLayout XOR).
