=================
cricyc datasheet
=================

1 Description
=============

cricyc is a 10-bit, 25 kS/s cyclic ADC hard macro for IHP SG13G2, made for
the sensor channels of a wearable patch. One fully differential OTA with
three capacitors per side (C1, C2 and CD, about 1 pF each) runs the
ratio-independent algorithm at 1.5 bits per cycle. In each cycle C1
carries the same charge twice, so the residue 2x - D Vref does not depend
on the ratio C1/C2. The OTA's inputs and outputs are cross-connected in one
step of every cycle (offset polarity reversal), so its offset cancels. Two
comparators at +Vref/4 and -Vref/4 give the decision D of -1, 0 or +1, and
the redundancy of the 1.5-bit cycle tolerates comparator offsets up to
Vref/4. A synthesised FSM on sg13g2_stdcell runs the 50-period schedule
and forms the code from the ten decisions.

The features of the macro are these:

* 10-bit resolution at 25 kS/s from a 1.25 MHz clock, 50 periods a code
* ratio-independent residue 2x - D Vref with D of -1, 0 or +1
* offset polarity reversal of the OTA in every cycle, no trim
* 1.0 Vpp differential full scale with Vref = 0.5 V, code 512 at zero input
* one supply of 1.14 to 1.32 V, -20 to 85 C
* 27.7 uW at 1.20 V and 27 C, analog and logic together
* parallel 10-bit code with a done flag
* drawn core of 209.42 um x 249.11 um with common-centroid capacitors

2 Block diagram
===============

The macro is built from the blocks in the figure below. The FSM runs on the
clock and drives switch enables into the phase driver, which takes the
clock as well and makes break-before-make gate pairs for the core and the
phases and strobe of the comparators. The comparators take their bias
from the OTA's mirrors (icmp1, icmp2) and their thresholds from vrefp,
vrefn and vcm, and their decisions hi and lo go back to the FSM.

::

   vinp, vinn ───►┌──────────── core (drawn) ─────────────┐ yp, yn   ┌──────────────┐
   vrefp, vrefn ─►│ scnet: C1 C2 CD per side, switches,   ├─────────►│ comparators  │
   vcm ──────────►│        crossbar at OTA input, output  │ icmp1, 2 │ at +Vref/4   │
   ibias ────────►│ ota:   two-stage Miller, class-AB out ├─────────►│ and -Vref/4  │
                  │ cmfb:  switched-capacitor             │          └───▲───────┬──┘
                  └───────────────▲───────────────────────┘   phases,    │       │
                                  │ gate pairs                strobe     │       │ hi, lo
                  ┌───────────────┴──────────────────────────────────────┴──┐    │
   clk ──────────►│ phase driver                                            │    │
                  └───────────────▲─────────────────────────────────────────┘    │
                                  │ enables                                      │
                  ┌───────────────┴───────────────────────┐                      │
   clk, rst_n, en►│ FSM (sg13g2_stdcell)                  │◄─────────────────────┘
                  └───────────────┬───────────────────────┘
                                  ▼ code[9:0], done

The blocks and their files are given in the following table.

============  ===========================  =================================================
Block         File                         Contents
============  ===========================  =================================================
ota           spice/ota.sp                 two-stage Miller OTA, tail-boosted weak-inversion
                                           NMOS pair, class-AB output, switched Miller
                                           capacitance CX, bias mirrors
cmfb          spice/cmfb.sp                switched-capacitor common-mode feedback
scnet         spice/scnet.sp               transmission gates, C1, C2 and CD of four
                                           cap_cmim units each, crossbar, 2 pF on each
                                           reference
core          spice/core.sp                ota, cmfb and scnet
comparator    spice/comparator.sp          capacitive threshold, preamplifier, StrongARM
                                           latch, SR latch
phasegen      spice/phasegen.sp            non-overlapping phase driver with ordered openings
adc           spice/adc.sp                 the macro, with the FSM co-simulated by d_cosim
FSM           rtl/cyclic_fsm.sv            conversion control and digital correction
============  ===========================  =================================================

3 Pins
======

The pins of the macro (subcircuit adc in spice/adc.sp, with the FSM's
ports of rtl/cyclic_fsm.sv and rtl/fsm_top.sv) are given in the following
table.

============  =========  ==============================================================
Pin           Direction  Function
============  =========  ==============================================================
vdd           supply     1.14 to 1.32 V, analog and logic
vss           supply     ground
ibias         input      bias current, 1 uA into the macro from a source at vdd
vinp, vinn    input      differential input, 1.0 Vpp full scale around vcm
vrefp, vrefn  input      references, vcm + Vref/2 and vcm - Vref/2
vcm           input      common mode, 0.6 V
clk           input      1.25 MHz clock, the FSM acts on the rising edge
rst_n         input      asynchronous reset, active low
en            input      conversions run back to back while en is high
code0..code9  output     output code, code9 the most significant bit
done          output     high for the one period in which a new code is registered
============  =========  ==============================================================

The analog pins vinp and vinn each load the source with C1 (about 1 pF)
through switch A in the sampling periods. At every transfer step C1 draws up
to 0.5 pC from vrefp, vrefn or vcm, and each of the three carries 2 pF of
decoupling inside the macro. The ibias pin sits at 0.27 V at tt, 0.35 V at
ss_cold and 0.19 V at ff_hot (settle bench, run R2 of table 6.6).

4 Operating conditions
======================

The macro is specified at the three corners of the locked limit table
(signoff/cricyc.limits.toml), which are given in the following table.

=========  =======  ==========  ===========  =========================
Corner     Process  Supply (V)  Temperature  Resistors, capacitors, HBT
=========  =======  ==========  ===========  =========================
tt         tt       1.20        27 C         typical
ss_cold    ss       1.14        -20 C        wcs
ff_hot     ff       1.32        85 C         bcs
=========  =======  ==========  ===========  =========================

The remaining conditions, under which every figure of section 6 was
measured, are given in the following table.

==========================  ====================================================
Condition                   Value
==========================  ====================================================
Clock                       1.25 MHz (800 ns), 1 ns edges through 100 ohm
Vref (vrefp - vrefn)        0.5 V
vcm                         0.6 V
ibias                       1 uA
Reference source impedance  500 ohm on vrefp, vrefn and vcm
Input source impedance      1 kohm on vinp and on vinn
Full scale                  1.0 Vpp differential
Simulation                  Whole-macro transient runs carry a breakpoint every
                            0.5 ns from 1 to 14 ns after each clock edge and a
                            bound on the time step through the supply ramp (a
                            breakpoint every 1 ns, or a 100 MHz tone into 1 pF,
                            tools/combgen.py), and conv2 and the power decks use
                            Sparse in place of KLU. Without them ngspice often
                            stops with 'timestep too small'.
==========================  ====================================================

5 Conversion and timing
=======================

5.1 Transfer function
---------------------

The ten decisions D1 to D10 give S = sum Dk 2^(10-k), which lies between
-1023 and +1023, and the code is (1024 + S) >> 1, a floor computed in 11
bits. For a differential input vin = vinp - vinn the code is therefore
floor(1024 vin / 1.0 V + 512.25), clamped to 0 and 1023. Every code is
1 LSB (0.977 mV) wide, vin = 0 gives 512, and an input beyond full scale
saturates the residue chain and gives 0 or 1023, never a wrapped code.

5.2 Steps of a conversion
-------------------------

A conversion takes 50 periods of the clock, one step per period. The FSM
changes its enables on the rising edge, a switch opens at the edge or 4 ns
after it, and every closing waits 10 ns. The comparators are strobed on
the falling edge of a compare or residue step, and the FSM takes their
decision at the next rising edge. The steps and the switch groups closed
in each (tools/stepgen.py, rtl/cyclic_fsm.sv) are given in the following
table.

================  ==========  =================================  ==========================  ========
Periods           Step        Groups closed                      Amplifier output y          Decision
================  ==========  =================================  ==========================  ========
0 to 9, 49        sample      A, X, U, C2CM, NRM, CX             unity feedback, y = Voff
10                hold        B, X, C2CM, NRM                    C1 flipped around, y = vin
11                compare     B, X, C2CM, NRM                    y = vin                     D1
12                store       B, X, C2CM, CDY, CDCM, NRM         CD samples y
13 + 4(k - 1)     transfer    X, C2Y, NRM, one of RP, RN, RZ     C2 in feedback,
                                                                 y = k12 (x - Dk Vref)
14 + 4(k - 1)     restore     B, C1CM, CDY, CDX, CRS, CX         crossed, CD in feedback,
                                                                 C1 samples x - Voff
15 + 4(k - 1)     residue     B, X, C2CM, NRM                    C1 in feedback,             Dk+1
                                                                 y = 2x - Dk Vref
16 + 4(k - 1)     store       B, X, C2CM, CDY, CDCM, NRM         CD samples y
================  ==========  =================================  ==========================  ========

Cycles k = 1 to 9 occupy periods 13 to 48, x is the cycle's input (the y
that CD took in the store step before it), and k12 stands for C1/C2. The
transfer step of cycle k closes RP, RN or RZ for Dk of +1, -1 or 0. C2
floats in the restore step and CD in the transfer and residue steps, so
their charge is held. The comparators' own phases (reset in hold and
restore, compare in compare and residue) are left out of the table. Four
openings are ordered so that each capacitor's charge is frozen by the
switch on its quiet plate before the signal-side switch injects charge.
They are given in the following table.

====================  ===========  ================
Edge                  Opens first  Opens 4 ns later
====================  ===========  ================
sample to hold        U            A
store to transfer     CDCM         CDY
transfer to restore   X            C2Y, NRM
restore to residue    C1CM         CRS, CDX, CDY
====================  ===========  ================

5.3 Control and output timing
-----------------------------

While rst_n is low the FSM holds period 0 with the sampling switches
closed, and code and done are 0. While en is low the period counter
returns to 0 at every rising edge, so a conversion in progress is dropped
and the macro samples. With en high the counter runs from the first rising
edge and wraps from 49 to 0, so conversions follow back to back and period
49 of one conversion is also a sampling period of the next. The input is
taken when A opens, 4 ns after the rising edge that starts period 10. At
the rising edge that starts period 49 the FSM registers the code and
raises done for that period. The code holds until the same edge of the
next conversion, 40 us later, so the latency from the sampling edge to the
code is 39 periods (31.2 us).

6 Electrical characteristics
============================

Every figure below comes from one of the runs of table 6.6, which says
whether it is a schematic figure (transistors, estimated wire loads), an
extracted figure (the drawn core with the wiring of its extracted netlist)
or a model figure (the real-number model with block parameters from
schematic runs at the same corner). Min and max are taken over the three
corners of section 4, with the corner in parentheses, and typical is the
tt figure. A row with a typical figure alone was measured at tt only.

6.1 Conversion
--------------

The whole macro converts DC inputs on transistors with the FSM
co-simulated. The figures are given in the following table.

=============================================  ======  ======  ======  =====  ===========  ===
Parameter                                      Min     Typ     Max     Unit   Limit        Run
=============================================  ======  ======  ======  =====  ===========  ===
Code error, conv2 inputs                       1       1       1       LSB    2 max        R7
Code error, conv4 inputs                               0               LSB    2 max        R6
Model code against transistor code, conv2      0       0       0       LSB    1 max        R7
=============================================  ======  ======  ======  =====  ===========  ===

conv2 converted +0.1255 V and -0.4700 V to 640 and 31 at every corner
(ideal 640 and 30), on transistors and in the model alike. conv4 converted
-0.4900, +0.1245, +0.1255 and +0.3000 V to 10, 639, 640 and 819, which are
the ideal codes. All are schematic figures. With the drawn core, inputs
near full scale at ff_hot convert with more than 2 LSB of error
(section 9).

6.2 Amplifier and loops
-----------------------

The loop gains are read with Tian's probe at the core's split with one
step held. The figures are given in the following table.

=======================================  ===============  ======  =================  ====  ========  ===
Parameter                                Min              Typ     Max                Unit  Limit     Run
=======================================  ===============  ======  =================  ====  ========  ===
OTA DC gain                              87.66 (ff_hot)   94.67   97.32 (ss_cold)    dB    66 min    R1
Hold phase margin, step 8                73.33 (tt)       73.33   82.42 (ff_hot)     deg   60 min    R1
Hold phase margin, step 7                85.08 (tt)       85.08   91.51 (ff_hot)     deg             R1
Hold crossover, step 8                   4.70 (ss_cold)   4.82    5.59 (ff_hot)      MHz             R1
Hold phase margin, step 8, extracted     70.44 (tt)       70.44   79.71 (ff_hot)     deg   60 min    R8
Unity phase margin, step 1               94.27 (tt)       94.27   105.79 (ff_hot)    deg   45 min    R1
Unity phase margin, step 6               103.15 (tt)      103.15  110.90 (ss_cold)   deg             R1
Unity crossover, step 1                  4.54 (tt)        4.54    5.75 (ff_hot)      MHz             R1
Common-mode phase margin, step 7         69.83 (tt)       69.83   72.90 (ss_cold)    deg   45 min    R1
Common-mode phase margin, steps 1 and 6  76.42 (tt)       76.42   81.83 (ss_cold)    deg             R1
Hold settling to 0.25 mV                 208.52 (tt)      208.52  231.90 (ss_cold)   ns    350 max   R2
Reference droop at a transfer            17.41 (ss_cold)  27.57   37.85 (ff_hot)     mV              R2
Gate timing of the held-step benches     0.5              0.5     0.5                ps    50 max    R2
=======================================  ===============  ======  =================  ====  ========  ===

The hold phase margin is the worse of steps 7 and 8 and is set by step 8,
the unity margin by step 1, and the common-mode margin by step 7 of the
three steps measured. Where a row names two steps, each corner gives the
worse of the two. The hold margin on the extracted core is 73.00 degrees at
ss_cold. Hold settling is the worse of two full-scale residue steps (y from
+0.02 to -0.46 V and from -0.02 to +0.46 V). It is the time from the rising
edge of the residue step until y stays within 0.25 mV of its value 5 ns
before the end of the period. The reference droop is the dip of vrefp -
vrefn behind the bench's 500 ohm when C1 is connected in a transfer step,
and it has recovered by the end of the step. Gate timing is the largest
delay difference between the phase driver on transistors and the timed gate
lines with which the other held-step benches drive the core.

6.3 Residue and comparators
---------------------------

The residue of one cycle and the comparator thresholds are given in the
following table.

=========================================  ================  =======  ================  ====  ==========  ===
Parameter                                  Min               Typ      Max               Unit  Limit       Run
=========================================  ================  =======  ================  ====  ==========  ===
Residue offset, mean - 3 sigma             -0.540                                       LSB   -2 min      R3
Residue offset, mean                                         -0.037                     LSB               R3
Residue offset, mean + 3 sigma                                        0.466             LSB   2 max       R3
Residue gain error                         -0.129 (ff_hot)   -0.088   -0.047 (ss_cold)  \%    +-0.1       R4
Comparator threshold, nominal devices      123.9 (tt)        123.9    126.1 (ss_cold)   mV                R4
Comparator threshold error, 3 sigma                                   23.5              mV    60 max      R7
=========================================  ================  =======  ================  ====  ==========  ===

The residue gain error misses its limit of 0.1% at ff_hot with -0.129%,
and, with the drawn core, at every corner, so that row is not met
(signoff/pending, residue_gain). On the schematic the error follows the
charge that the X, CDX and crossbar switches leave on the summing node at
their openings, and no fix has been shown yet. The residue offset is the
input-referred offset after polarity reversal over 30 fixed-seed mismatch
samples at tt (seeds 1 to 30, sigma 0.168 LSB, samples from -0.428 to
+0.232 LSB), with no trim. The nominal threshold is the upper comparator's
against its ideal of +125 mV, found to 2.2 mV, and the lower one lies at
the same distance below zero. The threshold error is the worse polarity
over 30 mismatch samples at tt. All figures of this table are schematic
figures, and the residue gain error and the nominal threshold come from the
block runs of the model bench.

6.4 Linearity and SNDR
----------------------

The model converts a sine of 0.49 V amplitude in bin 127 of 4,096 samples
and a ramp of 72,000 samples from -0.51 to +0.51 V, with the block
parameters of each corner and the noise that the .noise decks estimate for
each sampling step (section 7). The figures are given in the following
table.

=============================  ===============  ======  ===============  ====  ========  ===
Parameter                      Min              Typ     Max              Unit  Limit     Run
=============================  ===============  ======  ===============  ====  ========  ===
SNDR                           55.42 (ff_hot)   57.07   58.17 (ss_cold)  dB    56 min    R4
SFDR                           68.79 (ff_hot)   73.18   79.19 (ss_cold)  dB              R4
ENOB                           8.91 (ff_hot)    9.19    9.37 (ss_cold)   bit             R4
Largest abs(DNL)               0.275 (ss_cold)  0.304   0.305 (ff_hot)   LSB   0.5 max   R4
Largest abs(INL)               0.417 (ss_cold)  0.562   0.656 (ff_hot)   LSB             R4
Missing codes                  0                0       0                                R4
Largest abs(DNL), long ramp    0.136 (ss_cold)  0.174   0.241 (ff_hot)   LSB             R9
Largest abs(INL), long ramp    0.238 (ss_cold)  0.413   0.473 (ff_hot)   LSB             R9
=============================  ===============  ======  ===============  ====  ========  ===

SNDR misses its 56 dB at ff_hot, where the estimated noise is largest
(signoff/pending). Without noise the model bench of commit c465dda gave
61.21 and 61.54 dB at tt and ss_cold. INL is an end-point fit of the
ramp's transitions. The ramp of the check holds about 69 samples a code,
so its DNL carries about 0.12 LSB of histogram scatter. The long ramp of
run R9 holds 1,100,000 samples, about 1,074 a code, with the same
parameters, and gives the linearity of the model with less scatter
(doc/linearity.rst). With the residue of the drawn core, the model's DNL
misses its 0.5 LSB limit (section 9).

6.5 Start-up and power
----------------------

Start-up and the power of the whole macro are given in the following
table.

=====================================================  ==============  ======  ===============  ====  ===========  ======
Parameter                                              Min             Typ     Max              Unit  Limit        Run
=====================================================  ==============  ======  ===============  ====  ===========  ======
Output common-mode error from 10 us after the ramp     3.3 (ff_hot)    4.43    10.5 (ss_cold)   mV    20 max       R6, R7
Total power, analog and logic                                          27.69                    uW    60 max       R5
=====================================================  ==============  ======  ===============  ====  ===========  ======

The start-up bench ramps the supply, references, bias and input together
in 1 us from 0 V and converts +0.3 V. It took D1 = +1 and D2 = 0 at every
corner, as the ideal conversion does. The stretch aim of 35 uW for the
power is met as well. Section 8 splits the power by block. Both are
schematic figures.

6.6 Runs
--------

The runs that gave the figures of this section are given in the following
table. Each was made with `signoff sim signoff/cricyc.toml BENCH` at the
corners named, except R7, whose figures come from the `.ci/run` check of
commit 5c12e39 (README.md section 2) and, for conv2 at ff_hot, from
`signoff sim` of conv2 on commit 46608dc.

===  =================================  ==================  ==================================================
Run  Bench                              Commit              Corners and kind
===  =================================  ==================  ==================================================
R1   ota_ac, hold_loop, unity_loop,     73449fb             tt, ss_cold, ff_hot, schematic, gate lines as
     cmfb_loop                                              timed sources
R2   settle                             73449fb             tt, ss_cold, ff_hot, schematic, phase driver on
                                                            transistors
R3   offset, 30 samples                 73449fb             tt, schematic, gate lines as timed sources
R4   model                              e743ab1             tt, ss_cold, ff_hot, block runs on the schematic
                                                            (nine-cycle residue deck, thresholds, .noise
                                                            decks) and the model with their parameters
R5   power                              c4dc860             tt, schematic, Sparse solver
R6   conv4, startup                     c4dc860             tt, schematic
R7   conv2, model agreement,            5c12e39, and        conv2 and the agreement at tt and ss_cold,
     cmp_threshold, startup             46608dc for conv2   startup at ss_cold and ff_hot, cmp_threshold at
                                        at ff_hot           tt, schematic
R8   hold_loop of signoff/core.toml     3e83803             tt, ss_cold, ff_hot, extracted (Magic,
                                                            capacitance only), shielded drawing
R9   model, make linearity              3be1c2f             tt, ss_cold, ff_hot, block runs on the schematic,
                                                            ramp of 1,100,000 samples
R10  settle on the extracted core       3e83803             tt, ss_cold, ff_hot, extracted, from a scratch
                                                            copy of signoff/core.toml with the settle bench
===  =================================  ==================  ==================================================

Except for R8 and R10, every transistor figure is taken on the schematic
core. On the extracted core (R10) both cycles of the settle bench ended
their residue step 2.66 to 4.17 mV from 2x - D Vref, beyond the bench's
1 mV, because of couplings between the output lines and the capacitor
plates, now mostly inside the switches (doc/design_notes.rst 8.8 and 8.9). Residue and start-up have
not been run on the extracted netlist (signoff/pending, core_layout).

7 Noise
=======

ngspice has no periodic noise analysis and its devices are silent in a
transient run, so the noise of each sampling step is estimated from a
.noise run of that step held with static enables (tools/noise.py,
doc/design_notes.rst 7.8), integrated from 10 kHz to 100 GHz. The model
adds the sample step's noise to every sample and the store steps' noise to
every stored residue. The estimates of run R4 are given in the following
table, in uV rms, differential.

==============================  ===========  ===========  ===========
Source                          tt           ss_cold      ff_hot
==============================  ===========  ===========  ===========
Sample step, switches           80.1         112.9        80.1
Sample step, OTA                227.8        163.2        309.8
Store step, switches            84.5         110.7        102.4
Store step, OTA                 206.0        151.8        263.6
Transfer step, total            151.9        126.9        204.1
Restore step, total             167.7        138.9        228.0
Noise at each sample            241.6        198.6        320.2
Noise at each stored residue    222.8        187.9        282.9
Referred to the input           376.3        313.6        490.3
==============================  ===========  ===========  ===========

The CMFB adds 5 to 10 uV to each step. Most of the noise is OTA noise that
the sample and store steps freeze, and it exceeds the budget of 270 uV rms
at every corner, so the SNDR row is missed at ff_hot.

8 Power by block
================

The power bench runs one conversion of +0.3 V with the analog blocks on
transistors and the FSM as kit cells from Yosys, and splits the power by
supply pin. The split at tt (run R5) is given in the following table.

================================  ==========  =====
Part                              Power (uW)  Share
================================  ==========  =====
OTA with its bias                 21.524      77.7%
Comparators                       2.067       7.5%
Logic (FSM)                       1.944       7.0%
CMFB with its reference           1.203       4.3%
Phase driver with the clock       0.895       3.2%
Enable buffers                    0.052       0.2%
References and inputs             0.010       0.0%
Switch network                    0.000       0.0%
Total                             27.694      100%
================================  ==========  =====

The parts add up to the total within 0.00005 uW. The gate charge of the
switches counts with the phase driver, and the comparators' bias branches
in the OTA count with the comparators. The comparators' preamplifiers are
on in the hold, compare, restore and residue steps only. The budget was
32.5 uW, of which 23 uW for the OTA and CMFB.

9 Layout
========

The core (ota, cmfb and scnet) is drawn by layout/core.py from the kit's
PCells, with C1, C2 and CD of each side as common-centroid arrays of four
units. The drawing of commit 3e83803, with vss shields between the tracks
of the output lines and the capacitor plates (doc/design_notes.rst 8.9), is
given in the following table.

=======================================  ===========================================
Figure                                   Value
=======================================  ===========================================
Size                                     209.42 um x 249.11 um (52,169 um2)
DRC (kit's KLayout deck)                 no violation
LVS                                      174 devices and 52 ports match
Hold phase margin, extracted             70.44, 73.03, 79.71 deg at tt, ss_cold,
                                         ff_hot (`signoff sim signoff/core.toml
                                         hold_loop`, commit 3e83803)
Couplings of the outputs to the plates   45.7 fF, both sides
Couplings among the plates               80.9 fF, both sides
=======================================  ===========================================

The residue step of the extracted core still ends 2.7 to 4.2 mV from
2x - D Vref (signoff/pending, core_layout), so the macro's figures in this
datasheet are those of the schematic core. With the drawn core, the
residue gain error misses 0.1%, the model's DNL misses 0.5 LSB, and inputs
near full scale at ff_hot convert with more than 2 LSB of error.
The comparators, the phase driver and the FSM are not drawn. The drawing
is shown below (doc/layout_core.png).

.. image:: layout_core.png

10 Curves
=========

The curves are drawn by tools/plots.py from the output files of runs R1
(hold_loop at tt) and R4 (model at tt) with the command below.

::

   make plots PYTHON=<python> RUN=<hold_loop run> SOURCE="commit 73449fb, hold_loop, tt, schematic" \
     MODEL_RUN=<model run> MODEL_SOURCE="commit e743ab1, model bench, tt, model with schematic block parameters and .noise estimates"

Each run is the output folder of `signoff sim` for that bench and PYTHON
names an interpreter with matplotlib. Each picture names its run in its
lower corner. The hold-step loop gain of steps 7 and 8 with its phase is
shown below (schematic).

.. image:: plot_hold_loop.png

The model's output spectrum at tt, with the noise of section 7, is shown
below.

.. image:: plot_spectrum.png

The model's DNL at tt is shown below.

.. image:: plot_dnl.png

The model's INL at tt is shown below.

.. image:: plot_inl.png

The settling of y after the rising edge of the residue step is not drawn
yet, because the settle bench does not write its y waveform.
