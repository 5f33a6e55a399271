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

RESULTS_TABLE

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
floor(1024 vin / 1.0 V + 512.25), clamped to 0 and 1023.

RUN_TIMES
