cmp_threshold: comparator thresholds at +Vref/4 and -Vref/4
* ----------------------------------------------------------------------------
* cmp_threshold.sp    comparator threshold search, both polarities
* ----------------------------------------------------------------------------

* Every trial is a fresh transient from 0 V (tran uic), because the comparator
* has floating nodes. The supply ramps in the first 0.2 us, and then a dummy
* compare at -vx and the trial compare at vx follow, each a reset step and a
* compare step as in the macro. The dummy leaves a firm decision of the
* opposite input in the output latch, so the trial starts from a previous
* decision and not from the power-up state. The two comparators have inputs
* of their own, so both thresholds are searched in the same trials.
.param tramp = 0.2u
.param vxhi = 0
.param vxlo = 0
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc

* No clock edge comb, because the phases here are bench sources and no delay
* stage of the phase driver is in the deck

* Step edges
.param tdummy = {0.5*tclk}
.param ttrial = {2.5*tclk}
.param tclose = 10n
.param tedge  = 1n
.csparam tstop = {ttrial + 2.25*tclk}

* Second bias current, one per comparator as in the macro
Ibiaslo  vdd      ibiaslo pwl(0 0 {tramp} 1u)
Rbiaslo  vdd      ibiaslo 100Meg

* Residue nodes, 1 pF behind 2 kohm, moved from -vx to vx in the trial's reset step
Vinph    inph_s   0 pwl(0 0 {tramp} {vcm - vxhi/2} {ttrial + 20n} {vcm - vxhi/2} {ttrial + 30n} {vcm + vxhi/2})
Rinph    inph_s   inph 2k
Cinph    inph     vss 1p
Vinnh    innh_s   0 pwl(0 0 {tramp} {vcm + vxhi/2} {ttrial + 20n} {vcm + vxhi/2} {ttrial + 30n} {vcm - vxhi/2})
Rinnh    innh_s   innh 2k
Cinnh    innh     vss 1p
Vinpl    inpl_s   0 pwl(0 0 {tramp} {vcm - vxlo/2} {ttrial + 20n} {vcm - vxlo/2} {ttrial + 30n} {vcm + vxlo/2})
Rinpl    inpl_s   inpl 2k
Cinpl    inpl     vss 1p
Vinnl    innl_s   0 pwl(0 0 {tramp} {vcm + vxlo/2} {ttrial + 20n} {vcm + vxlo/2} {ttrial + 30n} {vcm - vxlo/2})
Rinnl    innl_s   innl 2k
Cinnl    innl     vss 1p

* Phases, closing 10 ns after the rising clock edge and opening at the next
Vphr     phr_s    0 pwl(0 0
+ {tdummy + tclose}        0     {tdummy + tclose + tedge}        {vdd}
+ {tdummy + tclk}          {vdd} {tdummy + tclk + tedge}          0
+ {ttrial + tclose}        0     {ttrial + tclose + tedge}        {vdd}
+ {ttrial + tclk}          {vdd} {ttrial + tclk + tedge}          0)
Rphr     phr_s    phr 100
Vphrb    phrb_s   0 pwl(0 0 {tramp} {vdd}
+ {tdummy + tclose}        {vdd} {tdummy + tclose + tedge}        0
+ {tdummy + tclk}          0     {tdummy + tclk + tedge}          {vdd}
+ {ttrial + tclose}        {vdd} {ttrial + tclose + tedge}        0
+ {ttrial + tclk}          0     {ttrial + tclk + tedge}          {vdd})
Rphrb    phrb_s   phrb 100
Vphc     phc_s    0 pwl(0 0
+ {tdummy + tclk + tclose} 0     {tdummy + tclk + tclose + tedge} {vdd}
+ {ttrial}                 {vdd} {ttrial + tedge}                 0
+ {ttrial + tclk + tclose} 0     {ttrial + tclk + tclose + tedge} {vdd})
Rphc     phc_s    phc 100
Vphcb    phcb_s   0 pwl(0 0 {tramp} {vdd}
+ {tdummy + tclk + tclose} {vdd} {tdummy + tclk + tclose + tedge} 0
+ {ttrial}                 0     {ttrial + tedge}                 {vdd}
+ {ttrial + tclk + tclose} {vdd} {ttrial + tclk + tclose + tedge} 0)
Rphcb    phcb_s   phcb 100

* Strobe, high from the falling clock edge of each compare step
Vstrobe  strobe_s 0 pwl(0 0
+ {tdummy + 1.5*tclk}      0     {tdummy + 1.5*tclk + tedge}      {vdd}
+ {ttrial}                 {vdd} {ttrial + tedge}                 0
+ {ttrial + 1.5*tclk}      0     {ttrial + 1.5*tclk + tedge}      {vdd})
Rstrobe  strobe_s strobe 100

* Comparators, the second with its reference pins exchanged
xhi vdd vss ibias   inph innh vrefp vrefn vcm phr phrb phc phcb strobe outhi comparator
xlo vdd vss ibiaslo inpl innl vrefn vrefp vcm phr phrb phc phcb strobe outlo comparator

.control
set num_threads=1
let window = 70m
let steps  = 6
let low    = vector(2)
let high   = vector(2)
let level  = vector(2)
let vrefm  = vector(2)
let low[0]  = vrefv/4 - window
let high[0] = vrefv/4 + window
let low[1]  = -vrefv/4 - window
let high[1] = -vrefv/4 + window
let ok = 1

* Both polarities at once, +Vref/4 on xhi and -Vref/4 on xlo. A trial that
* ends early or leaves an output between logic levels echoes an Error line
* and stops the search, so that no figure is printed and the run fails. A
* search that never decided high, or never low, has not bracketed its
* threshold inside the window and fails the same way, because the window
* ends themselves are not simulated.
let bottom = low
let top    = high
let trial = 0
while trial lt steps
  let level = (low + high)/2
  let level_hi = level[0]
  let level_lo = level[1]
  alterparam vxhi = $&level_hi
  alterparam vxlo = $&level_lo
  reset
  save v(outhi) v(outlo) v(vrefp) v(vrefn)
  tran 1n $&tstop 0 20n uic

  let last = length(time) - 1
  let tend = time[last]
  if tend lt tstop - 1n
    echo "Error: trial $&trial stopped at $&tend s"
    let ok = 0
    break
  end
  let outs = vector(2)
  let outs[0] = v(outhi)[last]
  let outs[1] = v(outlo)[last]
  let vrefm[0] = v(vrefp)[last] - v(vrefn)[last]
  let vrefm[1] = vrefm[0]
  let polarity = 0
  while polarity lt 2
    let outend = outs[polarity]
    let decision = outend gt vddv/2
    if abs(outend - vddv/2) lt 0.3*vddv
      echo "Error: output at $&outend V is no logic level, trial $&trial of polarity $&polarity"
      let ok = 0
    end
    if decision = 1
      let high[polarity] = level[polarity]
    else
      let low[polarity] = level[polarity]
    end
    let polarity = polarity + 1
  end
  if ok = 0
    break
  end
  destroy all
  let trial = trial + 1
end

* Bracket of each search
if ok = 1
  let polarity = 0
  while polarity lt 2
    if high[polarity] = top[polarity]
      echo "Error: never decides high below the top of the window, polarity $&polarity"
      let ok = 0
    end
    if low[polarity] = bottom[polarity]
      echo "Error: never decides low above the bottom of the window, polarity $&polarity"
      let ok = 0
    end
    let polarity = polarity + 1
  end
end

* Figures, the worse polarity with its sign
if ok = 1
  let threshold = (low + high)/2
  let threshold_hi_mv = 1000*threshold[0]
  let threshold_lo_mv = 1000*threshold[1]
  let error_hi_mv     = 1000*(threshold[0] - vrefm[0]/4)
  let error_lo_mv     = 1000*(threshold[1] + vrefm[1]/4)
  let error_mv = error_hi_mv
  if abs(error_lo_mv) gt abs(error_hi_mv)
    let error_mv = error_lo_mv
  end
  echo "threshold_hi_mv = $&threshold_hi_mv"
  echo "threshold_lo_mv = $&threshold_lo_mv"
  echo "error_mv = $&error_mv"
end
.endc
.end
