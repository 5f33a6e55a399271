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

The figures below come from `.ci/run` on commit 8503391 in a clean clone
with an empty HOME (2026-12-22), whose `signoff run signoff/cricyc.toml` is
the check of CI. They are schematic figures, with estimated wire loads, at
the corners of the locked table (tt 1.20 V 27 C, ss_cold 1.14 V -20 C,
ff_hot 1.32 V 85 C), and model figures where the source says so. The drawn
core has its own configuration, signoff/core.toml, which judges its layout
(DRC and LVS), the layout fault and the hold margin of its extracted
netlist. signoff/cricyc.toml still simulates the schematic core
(signoff/pending, core_layout), because the extracted core's residue step
still misses its final value. The results are given in the following
table, where the extracted column comes from the shielded drawing: the
hold margin from `signoff run signoff/core.toml` in the `.ci/run` of commit
2261e0d, the settle bench from a scratch copy of signoff/core.toml on
commit 3e83803 (doc/design_notes.rst 8.9), and the convert_dc,
residue_gain and dnl entries from whole-macro runs with the drawn core,
which the check does not hold (signoff/pending, core_layout).

| Row | Limit | tt | ss_cold | ff_hot | Source | Extracted (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|---|
| convert_dc (conv2, two inputs) | 2 LSB | 1 | 1 | 1 | schematic | fails at ff_hot near full scale |
| convert_dc_typical (conv4, four inputs) | 2 LSB | 0 | | | schematic | not run |
| ota_gain (ota_ac) | 66 dB min | 94.67 | 97.32 | 87.66 | schematic | not run |
| hold_phase_margin (hold_loop, worse of steps 7 and 8) | 60 deg min | 73.33 | 76.41 | 82.41 | schematic | 70.45, 73.02, 79.71 |
| unity_phase_margin (unity_loop, worse of steps 1 and 6) | 45 deg min | 94.28 | 95.65 | 105.79 | schematic | not run |
| cmfb_phase_margin (cmfb_loop, worst of steps 1, 6 and 7) | 45 deg min | 69.82 | 72.90 | 72.43 | schematic | not run |
| hold_settling (settle, step 7, to 0.25 mV) | 350 ns | 208.57 | 231.75 | 221.86 | schematic | fails: final value 2.7 to 4.2 mV off |
| residue_offset (offset, 30 samples at tt) | 2 LSB at 3 sigma | 0.54 | | | schematic | not run |
| startup (output common mode from 10 us after the ramp to D2) | 20 mV | 4.43 | 10.54 | 3.29 | schematic | not run |
| power (analog run and logic run) | 60 uW | 27.69 | | | schematic | not run |
| power_stretch | 35 uW | 27.69 | | | schematic | not run |
| sndr (model with its .noise estimate) | 56 dB min | 57.07 | 58.17 | 55.42 (missed) | model | |
| sndr_stretch | 59 dB min | 57.07 (missed) | 58.17 (missed) | 55.42 (missed) | model | |
| dnl (model, ramp of 72,000 samples) | 0.5 LSB | 0.30 | 0.28 | 0.30 | model | fails with the drawn core's residue |
| model_agreement (conv2, its two inputs) | 1 LSB | 0 | 0 | 0 | model and schematic | |
| fsm_self_check (fsm_check, Icarus) | 0 failures | 0 | | | RTL | |
| fsm_reset (fsm_reset, Icarus) | 0 unknown outputs | 0 | | | RTL | |
| flow_route, flow_setup_slack, flow_hold_slack (flow) | 0, 0 ns min, 0 ns min | 0, 1.10 ns, 0.18 ns | | | routed FSM | |
| residue_gain (own row, model bench's residue deck) | 0.1% | -0.088 | -0.047 | -0.129 (missed) | schematic | fails |
| residue_fit (own row, level fit's worst residual) | 0.0977 mV | 0.0152 | 0.0067 | 0.0703 | schematic | not run |
| comparator_threshold (own row, 30 samples at tt) | 60 mV at 3 sigma | 23.5 | | | schematic | |
| transfer_settling (own row, step 5 against its held copy) | 0.25 mV | 0.136 | 0.141 | 0.090 | schematic | not run |
| restore_settling (own row, step 6) | 0.25 mV | 0.032 | 0.017 | 0.038 | schematic | not run |
| store_settling (own row, step 8) | 0.25 mV | 0.192 | 0.188 | 0.138 | schematic | not run |
| gate_timing (own row, timed gate lines against the phase driver) | 50 ps | 0.5 | 0.5 | 0.5 | schematic | |

conv2 converted +0.1255 and -0.4700 V to 640 and 31 at every corner (ideal
640 and 30), on transistors and in the model alike, and conv4 converted
-0.4900, +0.1245, +0.1255 and +0.3000 V to the ideal codes. startup took
D1 = +1 and D2 = 0 at every corner, as the ideal conversion of +0.3 V does.
Of the 27.69 uW at tt, the OTA with its bias takes 21.52 uW, the
comparators 2.07 uW, the FSM 1.94 uW, the CMFB with its reference 1.20 uW
and the phase driver 0.90 uW (doc/design_notes.rst 5.8 and 5.9). The sndr
and dnl rows come from the model bench, whose model takes the level fit of
its nine-cycle residue deck and the kT/C and sampled OTA noise of the
.noise decks of tools/noise.py (doc/design_notes.rst 7.4 and 7.8). sndr
misses at ff_hot, where six recorded circuit attempts reached at best
56.03 dB with costs elsewhere (doc/design_notes.rst 7.9), and residue_gain
misses at ff_hot (signoff/pending). The long ramp of `make linearity`
(doc/linearity.rst, commit 3be1c2f, about 1,074 samples a code) gives the
model's DNL as 0.17, 0.14 and 0.24 LSB without the histogram scatter of
the check's ramp. The planted faults are all caught: the CMFB sign error
drives the common mode 600 mV off and D1 and D2 to 0, which fails startup
at every corner, the misweighted decision and the dropped restore enables
fail fsm_check, and the short second-stage length of the OTA moves
model.dnl_lsb past its row (0.566 LSB at ff_hot, doc/design_notes.rst
7.7). Every open row stands in signoff/pending with its reason.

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

`.ci/run` on commit ada8be0, in a clean clone with an empty HOME, ended
SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for
signoff/cricyc.toml, with "223 passed, 0 failed", in 3,613 s of wall time.
`make check` took 18,421 CPU seconds (307 CPU minutes, 18,325 s user and
96 s system from /usr/bin/time) on the 8 cores of a machine whose
processor /proc/cpuinfo names "Intel(R) Xeon(R) Processor @ 2.00GHz", with
no other work running. That is over the 180 CPU minutes of CI
(signoff/pending, check_cpu). The `.ci/run` of commit 8503391 ran the same
benches of signoff/cricyc.toml, which have not changed since (the core's
drawing has, in commit 3e83803), on an 8-core "AMD EPYC" machine in
9,215 CPU s (154 CPU minutes, 9,155 s user and 60 s system, 2,205 s wall),
while two simulations of other work shared it during parts of the run; the
`.ci/run` of commit 2261e0d there took 9,376 CPU s. The CPU time of each
bench and fault in both checks is given in the following table, summed over
the processes of each run folder as tools/cputime.py read them from /proc
once a second (the counters that /usr/bin/time reads). `.ci/run` prints the
same table with each check. The runs add up to 18,026 s on the Xeon and
8,944 s on the EPYC, and the rest is the build, the unit tests and signoff
itself.

| Bench or fault | Runs | CPU s, Xeon, ada8be0 | CPU s, EPYC, 8503391 |
|---|---|---|---|
| conv2 (two conversions, the model's block runs and the model at each corner) | 3 | 4,461 | 2,055 |
| settle (two cycles and six held copies at each corner) | 3 | 3,080 | 1,329 |
| conv4 (four conversions) | 1 | 1,760 | 841 |
| model (block runs, .noise decks and model records) | 3 | 1,578 | 900 |
| fault model_dnl (model at each corner) | 3 | 1,437 | 902 |
| offset (30 mismatch samples) | 30 | 1,373 | 584 |
| power (analog run and logic run) | 1 | 965 | 634 |
| cmp_threshold (30 mismatch samples) | 30 | 689 | 368 |
| startup | 3 | 641 | 334 |
| fault cmfb_sign (startup at each corner) | 3 | 529 | 327 |
| cmfb_loop | 3 | 472 | 227 |
| hold_loop of signoff/core.toml (extracted core) | 3 | 273 | 109 |
| hold_loop | 3 | 222 | 102 |
| unity_loop | 3 | 222 | 97 |
| flow (OpenROAD, both corners) | 1 | 167 | 69 |
| ota_ac | 3 | 98 | 44 |
| drc, lvs and the layout fault of the core | 3 | 35 | 13 |
| fsm_check, fsm_reset, faults fsm_weight and fsm_restore (Icarus) | 4 | 25 | 11 |

The Xeon took 1.5 to 2.7 times the CPU seconds of the EPYC for the same
decks, so CPU seconds compare only side by side on one machine. On 2 cores
the Xeon's check would take at least 154 minutes of wall time against
CI's 120. The changes measured side by side on the EPYC before commit 8503391
are these: the model is built with Verilator (264 against 341 CPU s for
the model bench at tt, doc/design_notes.rst 5.20), the threshold search
drops its two window trials (5.21), the settle bench holds copies of steps
5, 6 and 8 for their rows (4.2 to 4.4 times its old CPU time, 5.19), and
the timing table gained the RZ lines (5.22). The model's residue deck on
timed gate lines saved 69% of its time but moved the residue figures
beyond their bounds, so it was rejected (5.18).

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
