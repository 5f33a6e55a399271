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
| model | model/cricyc_model.sv, model/cricyc_bench.sv | real-number model of the analog part around the real FSM |
| benches | benches/, tb/, flow/ | ngspice decks of the transistor rows, Icarus benches of the FSM, the OpenROAD flow of the FSM |
| measurements | tools/ | loop gain, residue fit, FFT (spectrum.py), DNL and INL (linearity.py), the power, model and agreement benches |

## 2 Results

The transistor figures below come from `.ci/run` on commit b497399 in a
clean clone with an empty HOME (2026-12-21), whose `signoff run
signoff/cricyc.toml` is the check of CI. They are schematic figures, with
estimated wire loads, at the corners of the locked table (tt 1.20 V 27 C,
ss_cold 1.14 V -20 C, ff_hot 1.32 V 85 C). The drawn core is kept out of the
check until it settles (signoff/pending, core_layout), so there is no
extracted figure yet, and hold_phase_margin and hold_settling are measured
on the schematic core. The model's benches failed in that run on a deck
that still named a removed breakpoint file. They were run again after the
fix, on commit dfc6aa9 in a clean clone, with `signoff sim
signoff/cricyc.toml model agree --samples 0`, and their figures are marked
so. The results are given in the following table.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_dc (conv2, two inputs) | 2 LSB | 1 | 1 | 1 | schematic |
| convert_dc_typical (conv4, four inputs) | 2 LSB | 0 | | | schematic |
| ota_gain (ota_ac) | 66 dB min | 94.3 | 97.3 | 87.6 | schematic |
| hold_phase_margin (hold_loop, worse of steps 7 and 8) | 60 deg min | 73.0 | 76.3 | 82.2 | schematic |
| unity_phase_margin (unity_loop, worse of steps 1 and 6) | 45 deg min | 95.9 | 97.7 | 106.5 | schematic |
| cmfb_phase_margin (cmfb_loop, worst of steps 1, 6 and 7) | 45 deg min | 70.1 | 71.9 | 71.2 | schematic |
| hold_settling (settle, step 7, to 0.25 mV) | 350 ns | 208.5 | 231.9 | 221.9 | schematic |
| residue_offset (offset, 30 samples at tt) | 2 LSB at 3 sigma | 0.56 | | | schematic |
| startup (output common mode from 10 us after the ramp) | 20 mV | 4.6 | 10.5 | 4.6 | schematic |
| power (analog run and logic run) | 60 uW | 27.69 | | | schematic, signoff sim of commit 5ea5295 |
| sndr (model, no noise yet) | 56 dB min | 61.4 | 61.6 | 60.9 | model, rerun |
| dnl (model, no noise yet) | 0.5 LSB | 0.20 | 0.17 | 0.28 | model, rerun |
| model_agreement (agree, conv2's inputs) | 1 LSB | 0 | 0 | 0 | model and schematic, rerun |
| fsm_self_check (fsm_check, Icarus) | 0 failures | 0 | | | RTL |
| fsm_reset (fsm_reset, Icarus) | 0 unknown outputs | 0 | | | RTL |
| flow_route, flow_setup_slack, flow_hold_slack (flow) | 0, 0 ns min, 0 ns min | 0, 1.10 ns, 0.18 ns | | | routed FSM |
| residue_gain (own row, residue) | 0.1% | -0.080 | -0.047 | -0.118 (missed) | schematic |
| comparator_threshold (own row, 30 samples at tt) | 60 mV at 3 sigma | 23.5 | | | schematic |

No ngspice run of the check stopped. conv2 converted +0.1255 and -0.4700 V
to 640 and 31 at every corner (ideal 640 and 30), and conv4 converted
-0.4900, +0.1245, +0.1255 and +0.3000 V to 10, 639, 640 and 819, exactly
the ideal codes. In that check the power bench's logic run read code 817
against the analog run's 819, so it printed no total. With its step now
bounded over the replayed comparator edges and its decisions checked
against the analog run's, `signoff sim signoff/cricyc.toml power --corner
tt` on commit 5ea5295 gave 27.69 uW at tt, 25.75 uW of it in the analog run,
1.94 uW in the logic and 21.52 uW in the OTA (doc/design_notes.rst 5.8 and
5.9). The model runs without its noise, because the .noise decks are not
built, so its SNDR is an upper bound (signoff/pending, model_noise). The planted faults are
caught as follows: the CMFB sign error drives the code to 512 at every
corner, which fails startup, and the misweighted decision gives 928
failures in fsm_check. In the reruns the short second-stage length of the
OTA moved model.dnl_lsb to 0.46, 0.58 and 0.59 LSB at tt, ss_cold and ff_hot
(patched clean clone of commit dfc6aa9), past the 0.5 LSB row at two
corners. The check of commit b497399 could not count that catch, because
its model bench had failed. Every open row stands in signoff/pending with its
reason.

The same transistor benches at the crossings of the ranges are in
doc/crossings.rst, and the datasheet is doc/datasheet.rst.

## 3 Use

The project needs the kit under $PDK_ROOT, ngspice with d_cosim, Verilator,
Yosys, Icarus, OpenROAD with its flow scripts under $FLOW_HOME, numpy, and
the sign-off command `signoff`, a tool that this project needs and does not
contain. `make plots` also needs matplotlib. Only a last line of SIGNOFF PASS from
`signoff run` is a sign-off. Items not yet met are listed in signoff/pending.

The main commands are given in the following table.

| Command | What it does |
|---|---|
| `make convert VIN=0.3` | builds the FSM and converts one differential DC input with the whole macro on transistors at tt, printing the code and the ideal code |
| `make check` | the test command: builds everything from source, runs the unit tests and then `signoff run` on each configuration in signoff/ |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI, and writes doc/crossings.rst |
| `make fsm-check`, `make reset`, `make flow` | the FSM's self-checking and reset benches in Icarus, and the OpenROAD flow of the FSM |
| `make plots RUN=build/signoff/cricyc SOURCE=...` | draws the datasheet's curves from a finished check into doc/ (tools/plots.py) |

The ideal code is (1024 + S) >> 1 with S = round(1024 vin / Vref), which is
floor(1024 vin / 1.0 V + 512.25), clamped to 0 and 1023. `make convert
VIN=0.3` gave code 819 against an ideal 819 on commit 3c3a6b5 (schematic,
tt, 2026-12-21), in 644 CPU seconds and 12 minutes on a loaded machine,
the FSM build included.

## 4 Run times

`.ci/run` on commit b497399, in a clean clone with an empty HOME, ended
SIGNOFF OPEN with "114 passed, 0 failed" in 5,182 s of wall time and 29,586 CPU
seconds (493 CPU minutes, user and system time from /usr/bin/time) on the
8 cores of this machine, which other runs shared only in its last 20
minutes. That is over the 180 CPU minutes that
`make check` may take (signoff/pending, check_cpu), and the run left out the
model's own block runs, which failed at once on the deck that named a
removed file. The CPU time of each bench is given in the following table,
summed over its ngspice processes as read from the kernel's process
accounting every 2 s during that run, except the rows marked rerun, which
come from /usr/bin/time on the reruns of commit dfc6aa9 described in
section 2. The flow's time is the one that flow/flow.py printed.

| Bench | Runs | CPU time of the runs (s) |
|---|---|---|
| offset (30 mismatch samples) | 30 | 4,537 |
| conv2 (two conversions at each corner) | 3 | 3,709 |
| model and agree together (block runs, model records, conv2's inputs on transistors, rerun) | 6 | 6,394 |
| conv4 (four conversions) | 1 | 2,358 |
| cmfb_loop | 3 | 2,292 |
| startup | 3 | 2,082 |
| hold_loop | 3 | 1,814 |
| fault cmfb_sign (startup at each corner) | 3 | 1,773 |
| power (analog run and logic run) | 2 | 1,411 |
| unity_loop | 3 | 1,391 |
| residue | 3 | 1,234 |
| cmp_threshold (30 mismatch samples) | 30 | 1,233 |
| settle | 3 | 861 |
| ota_ac | 3 | 498 |
| flow (OpenROAD, both corners) | 1 | 282 |
| fault model_dnl (model at each corner, rerun) | 3 | 1,658 |
| fsm_check, fsm_reset, fault fsm_weight (Icarus) | 3 | under 20 |

A conversion costs about 590 CPU s on this run (conv4 at tt), against the
aim of 240. CPU time follows Newton iterations, and each iteration
evaluates all 623 PSP instances of a held-step bench, of which the phase
driver holds 293, so a clock period costs 7 to 9 CPU s at tt whatever steers
the time step. The 0.5 ns edge comb is needed: without it 6 of 10 census
runs stopped (doc/design_notes.rst 5.2). The ramp comb of every bench but
startup became a 100 MHz tone, which halves the cost of the supply ramp,
and the comparator deck lost its edge comb and its 5 ns step, which more
than halved cmp_threshold (2,926 to 1,233 s). The model's bench and the
agreement bench, which converts conv2's two inputs on transistors again,
add about 4,400 CPU s to that run (the model part of both and the
model_dnl fault), so the whole check now takes about 565 CPU minutes, and
on 2 cores it would not end within CI's 120 minutes.

`make crossings` on commit 493ca52 took 7,416 CPU seconds for its 21 runs.

## 5 Documents

doc/datasheet.rst describes the macro for its users. doc/design_review.rst
keeps the review of the plan with the runs that cover each finding,
doc/design_notes.rst keeps each design failure met, with its cause and fix,
and doc/crossings.rst the benches at the crossings of the ranges.
