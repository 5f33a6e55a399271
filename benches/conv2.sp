conv2: whole macro, two DC inputs
* ----------------------------------------------------------------------------
* conv2.sp    whole macro on transistors, two DC inputs
* ----------------------------------------------------------------------------

* Sparse in place of the check's KLU. With KLU this deck stopped at 76.4 us
* at ff_hot ('timestep too small', node vcm), and with Sparse the same deck
* finished at every corner in the check of commit b497399.
.option sparse
.param tramp = 0.2u
.param nconv = 2
.param vin0  = 0.1255
.param vin1  = -0.4700
.param vin2  = -0.4700
.param vin3  = -0.4700
.model fsmcosim d_cosim simulation="$ROOT/build/fsm_top" delay=0.3n
.include $ROOT/spice/adc.sp
.include $ROOT/benches/sources.inc
.include $ROOT/build/limit_ramp_500ns.inc
.include $ROOT/build/comb_edge.inc
.include $ROOT/benches/conv_bench.inc
.include $ROOT/benches/conv_measure.inc
.end
