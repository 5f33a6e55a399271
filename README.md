# cricyc

cricyc is a 10-bit, 25 kS/s cyclic ADC hard macro for the IHP SG13G2 process,
made for the sensor channels of a wearable patch. It runs from one supply of
1.14 to 1.32 V between -20 and 85 C. One fully differential OTA with three
capacitors per side (C1, C2, CD, about 1 pF each) carries out the
ratio-independent algorithm at 1.5 bits per cycle, so the result does not
depend on C1/C2, and the OTA's inputs and outputs are cross-connected once
per cycle, so its offset cancels. Full scale is 1.0 Vpp differential with
Vref = 0.5 V, and a conversion takes 50 periods of the 1.25 MHz clock.

## 1 Blocks

The macro is built from the blocks below. The FSM runs on the clock and
drives switch enables into the phase driver, which makes break-before-make
gate pairs for the core and the comparators.

```
 vinp,vinn ─►┌──────────── core ─────────────────────┐  yp,yn   ┌─────────────┐
 vrefp,vrefn►│ scnet: C1 C2 CD per side, switches,   ├─────────►│ comparators │ hi, lo
 vcm ───────►│        crossbar at OTA input, output  │          │ +-Vref/4    ├───────┐
 ibias ─────►│ ota: two-stage Miller, class-AB out   ├─────────►│ (bias from  │       │
             │ cmfb: switched-capacitor              │ icmp1,2  │  the OTA)   │       │
             └───────────────▲───────────────────────┘          └──────▲──────┘       │
                             │ gate pairs                              │ phases,      ▼
                       ┌─────┴──────────┐   enables    ┌───────────────┴──┐ strobe  clk, rst_n, en
                       │ phasegen       │◄─────────────┤ cyclic_fsm (SV)  ├◄────────────────
                       └────────────────┘              └──────────────────┘ ─► code[9:0], done
```

The files are given in the following table.

| Block | File | Contents |
|---|---|---|
| ota | spice/ota.sp | two-stage Miller OTA, tail-boosted weak-inversion NMOS pair, class-AB output, switched extra Miller capacitance, bias mirrors for the comparators and the CMFB reference |
| cmfb | spice/cmfb.sp | switched-capacitor common-mode feedback |
| scnet | spice/scnet.sp | transmission gates, C1, C2 and CD of four cap_cmim units each, crossbar |
| core | spice/core.sp | ota, cmfb and scnet, with the split ports oap/oan and onp/onn |
| comparator | spice/comparator.sp | capacitive threshold, preamplifier, StrongARM latch, SR latch |
| phasegen | spice/phasegen.sp | non-overlapping phase driver with ordered openings |
| adc | spice/adc.sp | adc_analog (all analog blocks and the enable buffers) and adc (with the FSM co-simulated through d_cosim) |
| FSM | rtl/cyclic_fsm.sv, rtl/fsm_top.sv | conversion control and digital correction, code = (1024 + S) >> 1 |

## 2 Results

The figures below come from the `signoff run` of the CI check (`bash .ci/run`
in a clean clone, 2026-12-20), on the schematic with estimated wire loads
and no layout, at the corners of the locked table (tt 1.20 V 27 C, ss_cold
1.14 V -20 C, ff_hot 1.32 V 85 C). "Stopped" marks a run that ngspice
ended with "timestep too small" before the figure (doc/design_notes.rst,
4.4); such a row stands open in signoff/pending. The results are given in
the following table.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| convert_dc (conv2, two inputs) | 2 LSB | 1 | stopped | 2 |
| convert_dc_typical (conv4, four inputs) | 2 LSB | 1 | | |
| ota_gain (ota_ac) | 66 dB min | 71.2 | 71.8 | 69.9 |
| hold_phase_margin (hold_loop, worse of steps 7 and 8) | 60 deg min | 75.1 | 78.0 | 84.1 |
| unity_phase_margin (unity_loop, worse of steps 1 and 6) | 45 deg min | 95.6 | 97.1 | 107.8 |
| cmfb_phase_margin (cmfb_loop) | 45 deg min | 71.9 | 72.9 | 70.1 |
| hold_settling (settle, to 0.25 mV) | 350 ns | stopped | 245.6 | 222.5 |
| residue_offset (offset, 30 samples at tt) | 2 LSB at 3 sigma | 0.64 (21 runs; 9 of 30 stopped) | | |
| startup (output common mode 10 us after the ramp) | 20 mV | 0.48 | stopped | 10.1 |
| power (whole macro, FSM as kit cells) | 60 uW | stopped | | |
| comparator_threshold (own row, 30 samples at tt) | 60 mV at 3 sigma | 25.8 (29 runs; 1 of 30 stopped) | | |

The four conversions of conv4 gave codes 11, 639, 640 and 819 for inputs of
-0.4900, +0.1245, +0.1255 and +0.3000 V (ideal 10, 639, 640 and 819). The
hold-loop crossover is 5.1 to 6.0 MHz in step 8, and the output common mode
at which the loops were probed is 0.605 to 0.613 V. Rows of the model
(sndr, dnl, model_agreement) and of the logic (fsm_self_check, fsm_reset,
flow) are not built yet and stand in signoff/pending. hold_phase_margin and
hold_settling count as the specification's rows only once the core is
drawn and extracted. The planted CMFB sign error (tests/faults/cmfb_sign.patch)
drives the startup figure to about 600 mV at all three corners, but signoff
cannot count the catch while the clean startup run at ss_cold stops, so the
fault stands in signoff/pending too.

## 3 Use

The project needs the kit under $PDK_ROOT, ngspice with d_cosim, Verilator,
Yosys and Icarus, and the sign-off command `signoff`, a tool that this
project needs and does not contain. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off. Items not yet met are listed in signoff/pending.

The main commands are given in the following table.

| Command | What it does |
|---|---|
| `make convert VIN=0.3` | builds the FSM and converts one differential DC input with the whole macro on transistors at tt, printing the code and the ideal code |
| `make check` | the test command: builds everything from source, runs the unit tests and then `signoff run` on each configuration in signoff/ |

The ideal code is (1024 + S) >> 1 with S = round(1024 vin / Vref), which is
floor(1024 vin / 1.0 V + 512.25), clamped to 0 and 1023. `make convert
VIN=0.3` gave code 819 against an ideal 819 (schematic, tt, 2026-12-20), in
about 20 minutes on a loaded machine.

## 4 Run times

One whole-macro conversion on transistors with the co-simulated FSM takes
about 12 CPU minutes at tt (the four conversions of conv4 with the reset
took 52 minutes on one core), against the plan's 2 minutes. The power
bench, with the 218 kit cells of the FSM on transistors, covered 14 us of
its 47.6 us in 12.6 minutes before it stopped, so a whole run would take
about 43 minutes. The whole CI run took 4,108 s (68 minutes) on the 8 cores
of this machine, over the 30-minute aim. The conversions and the 30
mismatch runs of the offset bench take most of it.

## 5 Documents

doc/design_review.rst keeps the review of the plan with the runs that cover
each finding, and doc/design_notes.rst keeps each design failure met, with
its cause and fix.
