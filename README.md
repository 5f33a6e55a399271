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
| layout | layout/core.py | the drawn core, from the kit's PCells (build/gds/core.gds, `make layout`) |
| model | model/cricyc_model.sv, model/cricyc_bench.sv | real-number model of the analog part around the real FSM |
| benches | benches/, tb/, flow/ | ngspice decks of the transistor rows, Icarus benches of the FSM, the OpenROAD flow of the FSM |
| measurements | tools/ | loop gain, residue fit, FFT (spectrum.py), DNL and INL (linearity.py), the conv2, power and model benches, the CPU table of a check (cputime.py) |

## 2 Results

The figures below come from `.ci/run` on commit 5c12e39 in a clean clone
with an empty HOME (2026-12-22), whose `signoff run signoff/cricyc.toml` is
the check of CI. They are schematic figures, with estimated wire loads, at
the corners of the locked table (tt 1.20 V 27 C, ss_cold 1.14 V -20 C,
ff_hot 1.32 V 85 C). The drawn core has its own configuration,
signoff/core.toml, which judges its layout (DRC and LVS) and the hold
margin of its extracted netlist, 70.31, 72.96 and 79.59 degrees at tt,
ss_cold and ff_hot (`signoff sim signoff/core.toml hold_loop` on commit
bc94451, doc/design_notes.rst 8). signoff/cricyc.toml still simulates the
schematic core (signoff/pending, core_layout), so hold_phase_margin and
hold_settling in the table are schematic figures.
In that check conv2 stopped at ff_hot with KLU, so its deck now selects
Sparse. The ff_hot figures of conv2 come from `signoff sim
signoff/cricyc.toml conv2 --corner ff_hot` on commit 46608dc, which ran the
same deck as the check of commit b497399 did. The results are given in the
following table.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| convert_dc (conv2, two inputs) | 2 LSB | 1 | 1 | 1 | schematic |
| convert_dc_typical (conv4, four inputs) | 2 LSB | 0 | | | schematic |
| ota_gain (ota_ac) | 66 dB min | 94.3 | 96.7 | 87.6 | schematic |
| hold_phase_margin (hold_loop, worse of steps 7 and 8) | 60 deg min | 73.3 | 76.4 | 82.3 | schematic |
| unity_phase_margin (unity_loop, worse of steps 1 and 6) | 45 deg min | 94.2 | 95.7 | 105.8 | schematic |
| cmfb_phase_margin (cmfb_loop, worst of steps 1, 6 and 7) | 45 deg min | 70.1 | 72.9 | 70.4 | schematic |
| hold_settling (settle, step 7, to 0.25 mV) | 350 ns | 208.5 | 231.9 | 221.9 | schematic |
| transfer_settling (own row, settle on commit a7c28b0, step 5 against a copy held four periods longer) | 0.25 mV | 0.136 | 0.141 | 0.090 | schematic |
| restore_settling (own row, settle on commit a7c28b0, step 6 likewise) | 0.25 mV | 0.032 | 0.017 | 0.038 | schematic |
| store_settling (own row, settle on commit a7c28b0, step 8 likewise) | 0.25 mV | 0.192 | 0.188 | 0.138 | schematic |
| residue_offset (offset, 30 samples at tt) | 2 LSB at 3 sigma | 0.56 | | | schematic |
| startup (output common mode from 10 us after the ramp to D2) | 20 mV | 4.4 | 10.5 | 3.3 | schematic |
| power (analog run and logic run) | 60 uW | 27.69 | | | schematic |
| power_stretch | 35 uW | 27.69 | | | schematic |
| sndr (model with its .noise estimate, commit d425228) | 56 dB min | 57.1 | 58.2 | 55.5 (missed) | model |
| dnl (model with its .noise estimate, commit d425228) | 0.5 LSB | 0.30 | 0.26 | 0.33 | model |
| model_agreement (conv2, its two inputs) | 1 LSB | 0 | 0 | 0 | model and schematic |
| fsm_self_check (fsm_check, Icarus) | 0 failures | 0 | | | RTL |
| fsm_reset (fsm_reset, Icarus) | 0 unknown outputs | 0 | | | RTL |
| flow_route, flow_setup_slack, flow_hold_slack (flow) | 0, 0 ns min, 0 ns min | 0, 1.10 ns, 0.18 ns | | | routed FSM |
| residue_gain (own row, residue) | 0.1% | -0.080 | -0.047 | -0.118 (missed) | schematic |
| comparator_threshold (own row, 30 samples at tt) | 60 mV at 3 sigma | 23.5 | | | schematic |

The rows transfer_settling, restore_settling and store_settling come from
`signoff sim signoff/cricyc.toml settle` at each corner on commit a7c28b0,
whose deck also gave t_settle_ns = 208.57, 231.75 and 221.86 ns
(doc/design_notes.rst 5.19).

conv2 converted +0.1255 and -0.4700 V to 640 and 31 at every corner (ideal
640 and 30), on transistors and in the model alike, and conv4 converted
-0.4900, +0.1245, +0.1255 and +0.3000 V to 10, 639, 640 and 819, exactly
the ideal codes. startup took D1 = +1 and D2 = 0 at every corner, as the
ideal conversion of +0.3 V does. Of the 27.69 uW at tt, the OTA with its
bias takes 21.52 uW, the comparators 2.07 uW, the FSM 1.94 uW, the CMFB
with its reference 1.20 uW and the phase driver 0.90 uW, and the logic run
took the analog run's code, decisions and enables (doc/design_notes.rst
5.8 and 5.9). The sndr and dnl rows come from `signoff sim
signoff/cricyc.toml model` at each corner on commit d425228, whose model
takes kT/C and the sampled OTA noise from the .noise decks of tools/noise.py
(doc/design_notes.rst 7.8). Without that noise the same bench gave 61.4,
61.6 and 60.9 dB, and with it sndr misses at ff_hot (signoff/pending). The planted faults were all caught in that check: the CMFB
sign error drives the common mode 600 mV off and D1 and D2 to 0, which
fails startup at every corner, the misweighted decision gives 928 failures
in fsm_check, C1CM and CDX dropped from the restore step give 21,906
enable failures in fsm_check, and the short second-stage length of the
OTA moves model.dnl_lsb past its row. The offset bench fails with the CMFB
sign error as well (doc/design_notes.rst 5.12). Every open row stands in
signoff/pending with its reason.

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
| `make layout` | draws the core into build/gds/core.gds and writes the schematic that it is compared with (build/schematic/core.sp) |
| `make crossings` | runs each block's shortest bench at the crossings of the ranges, outside CI, and writes doc/crossings.rst |
| `make fsm-check`, `make reset`, `make flow` | the FSM's self-checking and reset benches in Icarus, and the OpenROAD flow of the FSM |
| `make plots RUN=build/signoff/cricyc SOURCE=...` | draws the datasheet's curves (hold-loop gain, spectrum, DNL and INL) from a finished check into doc/ (tools/plots.py), the model's from MODEL_RUN if it is given |

The ideal code is (1024 + S) >> 1 with S = round(1024 vin / Vref), which is
floor(1024 vin / 1.0 V + 512.25), clamped to 0 and 1023. `make convert
VIN=0.3` gave code 819 against an ideal 819 on commit 3c3a6b5 (schematic,
tt, 2026-12-21), in 644 CPU seconds and 12 minutes on a loaded machine,
the FSM build included.

## 4 Run times

`.ci/run` on commit 5c12e39, in a clean clone with an empty HOME, ended
SIGNOFF FAIL with "148 passed, 1 failed" in 4,359 s of wall time, because
conv2 stopped at ff_hot with KLU (section 2). `make check` took 21,373 CPU
seconds (356 CPU minutes, user and system time from /usr/bin/time) on the
8 cores of this machine, whose processor /proc/cpuinfo names "AMD EPYC".
One or two other simulations shared the machine during parts of the run. That is over
the 180 CPU minutes that `make check` may take (signoff/pending,
check_cpu). The CPU time of each bench and fault is given in the following
table. It is summed over the processes of each run folder, as
tools/cputime.py read them from /proc once a second during that check
(the counters that /usr/bin/time reads), and `.ci/run` prints the same
table with each check. The runs add up to 21,144 s, and the rest is the
build, the unit tests and signoff itself.

| Bench or fault | Runs | CPU time of the runs (s) |
|---|---|---|
| offset (30 mismatch samples) | 30 | 4,629 |
| conv2 (two conversions and the model at each corner) | 3 | 3,254 (ff_hot stopped at 76.4 us after 820 s, and took 1,202 s with Sparse) |
| power (analog run and logic run) | 1 | 1,818 |
| conv4 (four conversions) | 1 | 1,798 |
| cmfb_loop | 3 | 1,495 |
| model (block runs and model records) | 3 | 1,349 |
| fault model_dnl (model at each corner) | 3 | 1,014 |
| cmp_threshold (30 mismatch samples) | 30 | 1,003 |
| residue | 3 | 927 |
| hold_loop | 3 | 732 |
| startup | 3 | 718 |
| unity_loop | 3 | 698 |
| settle | 3 | 653 |
| fault cmfb_sign (startup at each corner) | 3 | 505 |
| ota_ac | 3 | 358 |
| flow (OpenROAD, both corners) | 1 | 168 |
| fsm_check, fsm_reset, faults fsm_weight and fsm_restore (Icarus) | 4 | 25 |

A conversion costs about 400 to 500 CPU s here, and every clock period of
a transistor run costs 5 to 9 CPU s of PSP evaluation whatever steers the
time step. The changes of this landing, each measured side by side with the
old deck (doc/design_notes.rst 5.10 to 5.15), are these: conv2 converts its
inputs once and runs the model in the same bench (the agreement bench and
its second transistor conversion at each corner are gone), the loop benches
read both probes in one transient (24% less), startup ends after D2 (504 to
230 CPU s at tt), and KLU selects the linear solver (9% less on settle).
The offset bench runs four more periods to prove its own state, and two
levers were rejected: four sampling periods in place of six moved the
offset, and a 1 ns edge comb stopped 14 of 60 census runs. CPU seconds of
one run differ by a factor of about 2 between machines of this kind, so
these figures compare only with runs on the same machine.

`make crossings` on commit 493ca52 took 7,416 CPU seconds for its 21 runs.

## 5 Documents

doc/datasheet.rst describes the macro for its users. doc/design_review.rst
keeps the review of the plan with the runs that cover each finding,
doc/design_notes.rst keeps each design failure met, with its cause and fix,
and doc/crossings.rst the benches at the crossings of the ranges. The long
records that run outside CI are doc/mismatch.rst (`make mismatch`, the
offset bench over 200 fixed-seed samples) and doc/linearity.rst (`make
linearity`, the model's ramp with about 1,074 samples a code at every
corner).
