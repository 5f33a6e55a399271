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

The figures below come from `signoff run signoff/cricyc.toml` on commit
35608f6 in the working tree (2026-12-21), the same check that `make check`
runs, on the schematic with
estimated wire loads and no layout, at the corners of the locked table (tt
1.20 V 27 C, ss_cold 1.14 V -20 C, ff_hot 1.32 V 85 C). "Stopped" marks a
run that ngspice ended with "timestep too small" before its figure
(doc/design_notes.rst 5.2). Such a row stands open in signoff/pending, and
so does every row that is missed. The core is not drawn yet, so there is no
extracted figure. The results are given in the following table.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| convert_dc (conv2, two inputs) | 2 LSB | 1 | stopped | stopped |
| convert_dc_typical (conv4, four inputs) | 2 LSB | stopped | | |
| ota_gain (ota_ac) | 66 dB min | 94.5 | 96.8 | 87.7 |
| hold_phase_margin (hold_loop, worse of steps 7 and 8) | 60 deg min | 73.1 | stopped | stopped |
| unity_phase_margin (unity_loop, worse of steps 1 and 6) | 45 deg min | stopped | stopped | stopped |
| cmfb_phase_margin (cmfb_loop, worst of steps 1, 6 and 7) | 45 deg min | 11.5 (step 1, no measurement) | stopped | no crossover in step 1 |
| hold_settling (settle, step 7, to 0.25 mV) | 350 ns | 208.4 | stopped | 221.9 |
| residue_offset (offset, 30 samples at tt) | 2 LSB at 3 sigma | 0.53 (28 runs; 2 of 30 stopped) | | |
| startup (output common mode from 10 us after the ramp) | 20 mV | 2.47 | stopped | stopped |
| power (analog run and logic run) | 60 uW | stopped | | |
| residue_gain (own row, residue) | 0.1% | stopped | stopped | -0.115 |
| comparator_threshold (own row, 30 samples at tt) | 60 mV at 3 sigma | 23.5 (30 of 30) | | |

conv2 converted +0.1255 and -0.4700 V to 640 and 31 at tt (ideal 640 and
30). settle ended 0.24 and 0.15 mV from 2x - D Vref at tt, and the
reference droop in the D = +1 transfer step was 27.8 mV at tt and 37.8 mV
at ff_hot, recovered to 0.1 uV or less by the end of the step. cmfb_loop
read 103.3 degrees in step 6 and 66.6 in step 7 at tt, but its tones do
not give a measurement in step 1 (doc/design_notes.rst 5.5). The planted
CMFB sign error (tests/faults/cmfb_sign.patch) drove the output common mode
600 mV off and the code to 512 at tt and ff_hot, but signoff cannot count
the catch while the clean startup runs stop. Rows of the model (sndr, dnl,
model_agreement) and of the logic (fsm_self_check, fsm_reset, flow) are not
built yet. hold_phase_margin and hold_settling count as the
specification's rows only once the core is drawn and extracted. Every open
row stands in signoff/pending with its reason.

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
VIN=0.3` gave code 819 against an ideal 819 (schematic, tt, 2026-12-20), in
about 20 minutes on a loaded machine, with the first-cut netlist. It has not
been run on the netlist of this landing.

## 4 Run times

The signoff run of commit 35608f6 took 58 minutes on the 8 cores of this
machine and 15,478 CPU seconds (258 CPU minutes, user and system time from
/usr/bin/time), faults included. That is over the 180 CPU minutes that
`make check` may take, and 17 of its runs stopped early, so runs that go
through will cost more. The time of each bench is given in the following
table, as the summed wall time of its runs. Other jobs shared the machine
during the first half of the run, so these seconds overstate the CPU time
by about a third.

| Bench | Runs | Wall time of the runs (s) |
|---|---|---|
| offset (30 mismatch samples) | 30 | 5,997 |
| conv2 | 3 | 3,371 (two runs stopped) |
| cmp_threshold (30 mismatch samples) | 30 | 1,851 |
| cmfb_loop | 3 | 1,743 |
| hold_loop | 3 | 1,568 |
| unity_loop | 3 | 1,441 (all stopped) |
| settle | 3 | 1,439 |
| startup | 3 | 1,200 |
| fault cmfb_sign (startup) | 3 | 1,353 |
| conv4 | 1 | 925 (stopped at 40.4 us) |
| residue | 3 | 867 |
| ota_ac | 3 | 644 |
| power | 1 | 132 (stopped at 11.2 us) |

Single-bench runs at tt on the first-cut netlist gave the following
figures, user and system time from /usr/bin/time (2026-12-21): conv4 with
this landing's settings 2,066 s for four conversions and the reset, about
8 CPU minutes a conversion against the aim of 4; startup 501 s; the power
bench's analog run 492 s. The logic run of the power bench covered 16 us
of its 47.6 us in 261 to 394 s, so the whole power bench would take about
20 CPU minutes, against the aim of 12.

## 5 Documents

doc/design_review.rst keeps the review of the plan with the runs that cover
each finding, and doc/design_notes.rst keeps each design failure met, with
its cause and fix.
