conv4: whole macro, four DC inputs
* ----------------------------------------------------------------------------
* conv4.sp    whole macro on transistors, four DC inputs
* ----------------------------------------------------------------------------

* Inputs near full scale and either side of the +Vref/4 decision level
.param tramp = 0.2u
.param nconv = 4
.param vin0  = -0.4900
.param vin1  = 0.1245
.param vin2  = 0.1255
.param vin3  = 0.3000
.model fsmcosim d_cosim simulation="$ROOT/build/fsm_top" delay=0.3n
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/benches/conv_bench.inc
.include $ROOT/benches/conv_measure.inc
.end
