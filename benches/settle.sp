settle: hold-phase settling of a full-scale step
* ----------------------------------------------------------------------------
* settle.sp    hold-phase settling to 0.25 mV
* ----------------------------------------------------------------------------

* Step 2 flips C1 around the OTA after a sample of 0.49 V, the largest output
* step that the hold configuration sees. The time counts from the clock edge
* to the last exit from the 0.25 mV band before the falling clock edge, with
* the final value taken at the end of the step. The disturbance that the
* falling edge brings (CMFB and comparator switches) is printed apart.
.param vin = 0.49
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/seq/seq_settle.inc

Vinp vinp_s 0 {vcm + vin/2}
Vinn vinn_s 0 {vcm - vin/2}
Rinp vinp_s vinp 1k
Rinn vinn_s vinn 1k

xdut vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan oap oan yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp
+ adc_analog

.control
set num_threads=1
save v(yp) v(yn) v(ibias)
let tedge = 12.5*tclk
let tstop = tedge + tclk
tran 1n $&tstop 0 5n uic
let y = v(yp) - v(yn)
let tfinal = tedge + tclk - 5n
meas tran yfinal find y at=$&tfinal
let error = abs(y - yfinal)
let tmiddle = tedge + 0.5*tclk
meas tran tlast when error=0.25m cross=last from=$&tedge to=$&tmiddle
meas tran error_middle find error at=$&tmiddle
meas tran mid_step_error max error from=$&tmiddle to=$&tfinal
let t_settle_ns = (tlast - tedge)*1e9
let mid_step_error_mv = mid_step_error*1000
if error_middle > 0.25m
  echo "still $&error_middle V from the final value at the falling clock edge"
  let t_settle_ns = 1e4
end
echo "mid_step_error_mv = $&mid_step_error_mv"
meas tran ibias_v find v(ibias) at=$&tedge
echo "y_final_v = $&yfinal"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
