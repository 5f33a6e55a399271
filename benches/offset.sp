offset: input-referred residue offset after polarity reversal
* ----------------------------------------------------------------------------
* offset.sp    residue offset at D = 0, +1 and -1
* ----------------------------------------------------------------------------

* One sample and one cycle at vin = 0 for each decision. The offset is
* y7 - y2 + D Vref, the sampling error plus one cycle's residue error,
* because every later cycle repeats the latter.
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/seq/seq_offset.inc

Vinp vinp_s 0 {vcm}
Vinn vinn_s 0 {vcm}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.control
set num_threads=1
save v(yp) v(yn) v(vrefp) v(vrefn)
let tstop = (plan_periods + 0.5)*tclk
tran 1n $&tstop 0 5n uic
let y = v(yp) - v(yn)
let lsb = 2*vrefv/1024

* hold and residue periods of the three cycles, from seq_offset.inc
let hold = vector(3)
let hold[0] = 12
let hold[1] = 20
let hold[2] = 28
let decision = vector(3)
let decision[0] = 0
let decision[1] = 1
let decision[2] = -1
let k = 0
while k < 3
  let t2 = (hold[k] + 1.5)*tclk - 5n
  let t7 = (hold[k] + 6.5)*tclk - 5n
  meas tran y2 find y at=$&t2
  meas tran y7 find y at=$&t7
  meas tran vrefp_at find v(vrefp) at=$&t7
  meas tran vrefn_at find v(vrefn) at=$&t7
  let vos = (y7 - y2 + decision[k]*(vrefp_at - vrefn_at))/lsb
  if k = 0
    echo "y2_v = $&y2"
    echo "vos_lsb = $&vos"
  end
  if k = 1
    echo "vos_plus_lsb = $&vos"
  end
  if k = 2
    echo "vos_minus_lsb = $&vos"
  end
  let k = k + 1
end
.endc
.end
