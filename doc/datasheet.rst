=================
cricyc datasheet
=================

1 Description
=============

cricyc is a 10-bit, 25 kS/s cyclic ADC hard macro for IHP SG13G2, made for
the sensor channels of a wearable patch. One fully differential OTA with
three capacitors per side (C1, C2 and CD, about 1 pF each) runs the
ratio-independent algorithm at 1.5 bits per cycle. In each cycle the same
capacitor carries the charge twice, so the residue 2x - D Vref does not
depend on C1/C2, and the OTA's inputs and outputs are cross-connected once
per cycle, so its offset cancels. Two comparators at +Vref/4 and -Vref/4
give the decision D of -1, 0 or +1, and the redundancy tolerates comparator
offsets up to Vref/4. A synthesised FSM runs the 50-period schedule and
forms the code (1024 + S) >> 1 from the ten decisions.

2 Pins
======

The pins of the macro (subcircuit adc in spice/adc.sp) are given in the
following table.

============  =========  ======================================================
Pin           Direction  Function
============  =========  ======================================================
vdd, vss      supply     1.14 to 1.32 V, analog and logic
ibias         input      bias current, 1 uA into the macro
vinp, vinn    input      differential input, 1.0 Vpp full scale around vcm
vrefp, vrefn  input      references, vcm + Vref/2 and vcm - Vref/2
vcm           input      common mode, 0.6 V
clk           input      1.25 MHz clock, the FSM acts on the rising edge
rst_n         input      asynchronous reset, low returns every switch to sampling
en            input      conversions run back to back while en is high
code0..code9  output     code, code9 the most significant bit
done          output     high for the period in which a new code is registered
============  =========  ======================================================

3 Operating conditions
======================

The conditions under which the figures of section 5 hold are given in the
following table. The benches drive the references, vcm and the inputs
through 500 ohm and 1 kohm, and the clock with 1 ns edges through 100 ohm.

=====================  =================  ====================================
Condition              Value              Note
=====================  =================  ====================================
Supply                 1.14 to 1.32 V     1.20 V typical
Temperature            -20 to 85 C        27 C typical
Clock                  1.25 MHz           800 ns period, 50 periods per code
Vref                   0.5 V              vrefp - vrefn
Full scale             1.0 Vpp            differential
vcm                    0.6 V
ibias                  1 uA
=====================  =================  ====================================

4 Conversion and timing
=======================

A conversion takes 50 periods. The input is sampled in periods 0 to 9 and
held in period 10, the first decision D1 is taken in period 11, and nine
cycles of four periods each (transfer, restore, residue and store) follow
in periods 13 to 48. At the rising edge that starts period 49 the FSM
registers the code and raises done for one period. The code then holds
until the next conversion's period 49, 40 us later. A conversion starts at
the first rising edge after rst_n rises with en high.

The code is floor(1024 vin / 1.0 V + 512.25), clamped to 0 and 1023, so
vin = 0 gives 512, every code is 1 LSB (0.977 mV) wide, and an input beyond
full scale gives 0 or 1023.

5 Performance
=============

The figures below come from the sign-off check of README.md section 2,
`.ci/run` on commit 5c12e39, on the schematic with estimated wire loads,
and the conv2 row at ff_hot from `signoff sim` of that bench on commit
46608dc. Rows still open are listed in signoff/pending with their reasons.
The performance is given in the following table.

=============================================  ============  ===========  ===========  ===========  ==========
Parameter                                      Limit         tt           ss_cold      ff_hot       Source
=============================================  ============  ===========  ===========  ===========  ==========
Conversion error, conv2 inputs (LSB)           2             1            1            1            schematic
Conversion error, conv4 inputs (LSB)           2             0                                      schematic
OTA gain (dB)                                  66 min        94.3         96.7         87.6         schematic
Hold-step phase margin (deg)                   60 min        73.3         76.4         82.3         schematic
Unity-feedback phase margin (deg)              45 min        94.2         95.7         105.8        schematic
Common-mode loop phase margin (deg)            45 min        70.1         72.9         70.4         schematic
Hold settling to 0.25 mV (ns)                  350           208.5        231.9        221.9        schematic
Residue offset, 3 sigma of 30 samples (LSB)    2             0.56                                   schematic
Output common mode after start-up (mV)         20            4.4          10.5         3.3          schematic
Residue gain error (%)                         0.1           -0.080       -0.047       -0.118       schematic
Comparator threshold, 3 sigma (mV)             60            23.5                                   schematic
Total power (uW)                               60            27.69                                  schematic
SNDR with .noise estimate (dB)                 56 min        57.1         58.2         55.5         model
DNL (LSB)                                      0.5           0.30         0.26         0.33         model
Model against transistor codes (LSB)           1             0            0            0            model
=============================================  ============  ===========  ===========  ===========  ==========

The residue gain error misses its 0.1% at ff_hot. Of the 27.69 uW at tt,
the OTA with its bias takes 21.52 uW, the comparators 2.07 uW, the FSM
1.94 uW, the CMFB with its reference 1.20 uW and the phase driver 0.90 uW.
The SNDR and DNL rows come from `signoff sim` of the model bench on commit
d425228, with kT/C and the sampled OTA noise estimated from .noise decks of
the held steps: 376, 314 and 490 uV rms referred to the input at tt,
ss_cold and ff_hot. SNDR misses its 56 dB at ff_hot. Without that noise the
model gave 61.4, 61.6 and 60.9 dB. The drawn core is not part of these
figures.

6 Curves
========

The curves below are drawn by tools/plots.py (`make plots`) from the
hold-loop run of `.ci/run` on commit b497399 and from the model bench's
rerun on commit dfc6aa9, all at tt.

.. image:: plot_hold_loop.png

.. image:: plot_spectrum.png

.. image:: plot_dnl.png
