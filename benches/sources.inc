* ----------------------------------------------------------------------------
* sources.inc    supplies, references, bias and clock for every bench
* ----------------------------------------------------------------------------

* vdd, vref and the corner come from the run's header, and each bench sets
* tramp before it includes this file. Every node starts at 0 V (tran uic),
* because the switched-capacitor CMFB leaves no DC operating point, and the
* supply, references and bias ramp up together in tramp.
.param vcm   = 0.6
.param tclk  = 800n
.param rref  = 500
.csparam tclk  = {tclk}
.csparam vrefv = {vref}
.csparam vddv  = {vdd}

* Supplies and references
* The references come through the output resistance of a reference buffer,
* so the macro's own decoupling carries the charge that C1 draws.
Vdd    vdd      0 pwl(0 0 {tramp} {vdd})
Vss    vss      0 0
Vcm    vcm_s    0 pwl(0 0 {tramp} {vcm})
Rcm    vcm_s    vcm {rref}
Vrefp  vrefp_s  0 pwl(0 0 {tramp} {vcm + vref/2})
Rrefp  vrefp_s  vrefp {rref}
Vrefn  vrefn_s  0 pwl(0 0 {tramp} {vcm - vref/2})
Rrefn  vrefn_s  vrefn {rref}
Ibias  vdd      ibias pwl(0 0 {tramp} 1u)
Rbias  vdd      ibias 100Meg

* Clock, 1 ns edges through 100 ohm, rising edges at (k + 0.5) tclk
Vclk clk_s 0 pulse(0 {vdd} {0.5*tclk - 0.5n} 1n 1n {0.5*tclk - 1n} {tclk})
Rclk clk_s clk 100
