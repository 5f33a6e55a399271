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
| ota | spice/ota.sp | two-stage Miller OTA, tail-boosted weak-inversion NMOS pair with cascodes, class-AB output, switched extra Miller capacitance, bias mirrors for the comparators and the CMFB reference |
| cmfb | spice/cmfb.sp | switched-capacitor common-mode feedback |
| scnet | spice/scnet.sp | transmission gates, C1, C2 and CD of four cap_cmim units each, crossbar, 2 pF decoupling on each reference |
| core | spice/core.sp | ota, cmfb and scnet, with the split ports oap/oan and onp/onn |
| comparator | spice/comparator.sp | capacitive threshold, preamplifier, StrongARM latch, SR latch |
| phasegen | spice/phasegen.sp | non-overlapping phase driver with ordered openings |
| adc | spice/adc.sp | adc_analog (all analog blocks and the enable buffers) and adc (with the FSM co-simulated through d_cosim) |
| FSM | rtl/cyclic_fsm.sv, rtl/fsm_top.sv | conversion control and digital correction, code = (1024 + S) >> 1 |

## 2 Results

The figures below come from `make check` on commit 694d890 in a working
tree (2026-12-21), whose `signoff run signoff/cricyc.toml` is the check
that CI runs. They are schematic figures, with estimated wire loads, at the
corners of the locked table (tt 1.20 V 27 C, ss_cold 1.14 V -20 C, ff_hot
1.32 V 85 C). The core's layout is not part of the project yet
(signoff/pending, core_layout), so there is no extracted figure, and
hold_phase_margin and hold_settling are measured on the schematic core.
The results are given in the following table.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| convert_dc (conv2, two inputs) | 2 LSB | 1 | 1 | 1 |
| convert_dc_typical (conv4, four inputs) | 2 LSB | 0 | | |
| ota_gain (ota_ac) | 66 dB min | 94.3 | 96.7 | 87.6 |
| hold_phase_margin (hold_loop, worse of steps 7 and 8) | 60 deg min | 73.0 | 76.3 | 82.2 |
| unity_phase_margin (unity_loop, worse of steps 1 and 6) | 45 deg min | 95.9 | 97.7 | 106.5 |
| cmfb_phase_margin (cmfb_loop, worst of steps 1, 6 and 7) | 45 deg min | 70.1 | 71.9 | 71.2 |
| hold_settling (settle, step 7, to 0.25 mV) | 350 ns | 208.5 | 231.9 | 221.9 |
| residue_offset (offset, 30 samples at tt) | 2 LSB at 3 sigma | 0.56 | | |
| startup (output common mode from 10 us after the ramp) | 20 mV | 4.6 | 10.5 | 4.6 |
| power (analog run and logic run) | 60 uW | no figure (the logic run stopped) | | |
| residue_gain (own row, residue) | 0.1% | -0.080 | -0.047 | -0.118 (missed) |
| comparator_threshold (own row, 30 samples at tt) | 60 mV at 3 sigma | 23.5 | | |

No run of this check stopped except the logic run of the power bench, which
ngspice ended with "timestep too small" at 19.2 us. conv2 converted
+0.1255 and -0.4700 V to 640 and 31 at every corner (ideal 640 and 30),
and conv4 converted -0.4900, +0.1245, +0.1255 and +0.3000 V to 10, 639,
640 and 819, exactly the ideal codes. settle ended 0.005 to 0.46 mV from
2x - D Vref, and the reference droop in the D = +1 transfer step was 27.6,
17.4 and 37.9 mV at tt, ss_cold and ff_hot, recovered by the end of the
step. Step 7 is the lowest step of cmfb_loop at every corner, and steps 1
and 6 read 75 to 83 degrees. The residue fit gives offsets of 0.09 LSB or
less at D = -1, 0 and +1 at every corner. The power bench's analog run gave
25.75 uW at tt with code 819. startup converted +0.3 V to 819 after the
ramp at every corner. The planted CMFB sign error
(tests/faults/cmfb_sign.patch) drove the output common mode 600 mV off and
the code to 512 at every corner, and signoff counts it as caught. Rows of the model (sndr, dnl, model_agreement) and of
the logic (fsm_self_check, fsm_reset, flow) are not built yet. Every open
row stands in signoff/pending with its reason.

The same benches at the crossings of the ranges are in doc/crossings.rst.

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
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI, and writes doc/crossings.rst |

The ideal code is (1024 + S) >> 1 with S = round(1024 vin / Vref), which is
floor(1024 vin / 1.0 V + 512.25), clamped to 0 and 1023. `make convert
VIN=0.3` gave code 819 against an ideal 819 on commit 3c3a6b5 (schematic,
tt, 2026-12-21), in 644 CPU seconds and 12 minutes on a loaded machine,
the FSM build included.

## 4 Run times

`make check` on commit 694d890 took 24,771 CPU seconds (413 CPU minutes,
user and system time from /usr/bin/time) and 95 minutes on the 8 cores of
this machine, which other jobs shared for most of the run. That is over the
180 CPU minutes that `make check` may take (signoff/pending, check_cpu).
`.ci/run` on commit 3c3a6b5, in a clean clone with an empty HOME, ended
SIGNOFF OPEN in 3,779 s (63 minutes) and 24,315 CPU seconds on the 8
otherwise idle cores of this machine.
The CPU time of each bench is given in the following table, summed over
its ngspice processes, as read from the kernel's process accounting every
2 s during the same run. The build, the unit tests and the post-processing
scripts make up the rest.

| Bench | Runs | CPU time of the runs (s) |
|---|---|---|
| offset (30 mismatch samples) | 30 | 4,977 |
| cmp_threshold (30 mismatch samples) | 30 | 2,926 |
| conv2 (two conversions at each corner) | 3 | 2,882 |
| fault cmfb_sign (startup at each corner) | 3 | 2,064 |
| startup | 3 | 1,928 |
| conv4 (four conversions) | 1 | 1,902 |
| cmfb_loop | 3 | 1,885 |
| hold_loop | 3 | 1,442 |
| power (analog run, and the logic run to its stop at 19.2 us) | 2 | 1,159 |
| residue | 3 | 1,153 |
| unity_loop | 3 | 1,126 |
| settle | 3 | 707 |
| ota_ac | 3 | 468 |
| total (ngspice runs) | 90 | 24,619 |

A conversion costs about 475 CPU s (conv4 at tt), against the aim of 240.
Most of the time goes into the breakpoint combs and the phase driver: the
0.5 ns edge comb and the ramp comb to 0.5 us, which keep ngspice from
stopping (doc/design_notes.rst 5.2), set the time points of every run,
and the phase driver holds 297 of the 624 MOS of a held-step bench. An
offset run spends about 2,400 of its 6,500 time points in the first
0.5 us, and about 340 in each clock period after it. Sampling for two
periods instead of six before the held cycle cut the time points of an
offset run by 21% but moved vos_lsb by up to 0.2 LSB, so the six periods
are kept (scratch copies of the offset deck, mismatch seeds 41 to 45, tt,
schematic).

`make crossings` on commit 493ca52 took 7,416 CPU seconds for its 21 runs.

## 5 Documents

doc/design_review.rst keeps the review of the plan with the runs that cover
each finding, and doc/design_notes.rst keeps each design failure met, with
its cause and fix.
