* ----------------------------------------------------------------------------
* sources.inc    supplies, references, bias and clock for every bench
* ----------------------------------------------------------------------------

* vdd, vref and the corner come from the run's header. Every node starts at
* 0 V (tran uic), because the switched-capacitor CMFB leaves no DC operating
* point, and the supply, references and bias ramp up in the first microsecond.
.param vcm   = 0.6
.param tclk  = 800n
.param tramp = 1u
.csparam tclk  = {tclk}
.csparam vrefv = {vref}
.csparam vddv  = {vdd}

* Supplies and references, each through its source impedance
Vdd    vdd      0 pwl(0 0 {tramp} {vdd})
Vss    vss      0 0
Vcm    vcm_s    0 pwl(0 0 {tramp} {vcm})
Rcm    vcm_s    vcm 50
Vrefp  vrefp_s  0 pwl(0 0 {tramp} {vcm + vref/2})
Rrefp  vrefp_s  vrefp 50
Vrefn  vrefn_s  0 pwl(0 0 {tramp} {vcm - vref/2})
Rrefn  vrefn_s  vrefn 50
Ibias  vdd      ibias pwl(0 0 {tramp} 1u)
Rbias  vdd      ibias 100Meg

* Clock, 1 ns edges through 100 ohm, rising edges at (k + 0.5) tclk
Vclk clk_s 0 pulse(0 {vdd} {0.5*tclk - 0.5n} 1n 1n {0.5*tclk - 1n} {tclk})
Rclk clk_s clk 100

* Breakpoint comb after every clock edge and through the supply ramp
.include $ROOT/build/comb.inc
