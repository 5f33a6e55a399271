* ----------------------------------------------------------------------------
* conv_bench.inc    whole-macro conversion testbench, up to four inputs
* ----------------------------------------------------------------------------

* Each deck includes sources.inc first and sets vin0 .. vin3 (differential
* volts) and nconv. Conversion k samples vin_k, which steps in the middle of
* the last period of conversion k - 1.
.param tstart = {9.5*tclk}
.param tconv  = {50*tclk}
.param tstep1 = {tstart + 1*tconv - 1.5*tclk}
.param tstep2 = {tstart + 2*tconv - 1.5*tclk}
.param tstep3 = {tstart + 3*tconv - 1.5*tclk}
.csparam tstart = {tstart}
.csparam tconv  = {tconv}
.csparam nconv  = {nconv}
.csparam vin0v  = {vin0}
.csparam vin1v  = {vin1}
.csparam vin2v  = {vin2}
.csparam vin3v  = {vin3}

* Differential input, 1 kohm per side, 1 ns steps
Vinp vinp_s 0 pwl(0 {vcm + vin0/2}
+ {tstep1} {vcm + vin0/2} {tstep1 + 1n} {vcm + vin1/2}
+ {tstep2} {vcm + vin1/2} {tstep2 + 1n} {vcm + vin2/2}
+ {tstep3} {vcm + vin2/2} {tstep3 + 1n} {vcm + vin3/2})
Vinn vinn_s 0 pwl(0 {vcm - vin0/2}
+ {tstep1} {vcm - vin0/2} {tstep1 + 1n} {vcm - vin1/2}
+ {tstep2} {vcm - vin1/2} {tstep2 + 1n} {vcm - vin2/2}
+ {tstep3} {vcm - vin2/2} {tstep3 + 1n} {vcm - vin3/2})
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

* Reset held through the first nine periods so that the CMFB settles in the
* sampling state, released half a period before the rising edge that starts
* conversion 0
Vrst rst_s 0 pwl(0 0 {tstart - 0.5*tclk} 0 {tstart - 0.5*tclk + 1n} {vdd})
Rrst rst_s rst_n 100
Ven  en 0 {vdd}

xadc vdd vss ibias vinp vinn vrefp vrefn vcm clk rst_n en done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 adc
