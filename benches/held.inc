* ----------------------------------------------------------------------------
* held.inc    core and comparators for held-step benches
* ----------------------------------------------------------------------------

* The phase driver's gate lines come from the sequence file as timed sources
* on the global drv_* nets (tools/stepgen.py --timing), so the phase driver
* and the enable buffers are left out. The ports are those of adc_analog,
* whose f_* inputs and clk stay unconnected here. The prefix keeps the
* global nets apart from the subcircuits' own port names, because the core
* passes ph2 to the CMFB's ph1 port.
.global drv_g_a drv_gb_a drv_g_b drv_gb_b drv_g_rp drv_gb_rp drv_g_rn drv_gb_rn drv_g_rz drv_gb_rz drv_g_x drv_gb_x
+ drv_g_c1cm drv_gb_c1cm drv_g_u drv_gb_u drv_g_c2cm drv_gb_c2cm drv_g_c2y drv_gb_c2y drv_g_cdy drv_gb_cdy drv_g_cdcm drv_gb_cdcm
+ drv_g_cdx drv_gb_cdx drv_g_nrm drv_gb_nrm drv_g_crs drv_gb_crs drv_g_cx drv_gb_cx drv_g_phr drv_gb_phr
+ drv_g_phc drv_gb_phc drv_strobe drv_ph1 drv_ph1b drv_ph2 drv_ph2b

.subckt adc_held vdd vss ibias vinp vinn vrefp vrefn vcm clk oap oan onp onn yp yn hi lo
+ f_a f_b f_rp f_rn f_rz f_x f_c1cm f_u f_c2cm f_c2y f_cdy f_cdcm f_cdx f_nrm f_crs f_cx f_phr f_phc f_cmp

* Core
xcore vdd vss ibias vinp vinn vrefp vrefn vcm oap oan onp onn yp yn icmp1 icmp2
+ drv_g_a drv_gb_a drv_g_b drv_gb_b drv_g_rp drv_gb_rp drv_g_rn drv_gb_rn drv_g_rz drv_gb_rz drv_g_x drv_gb_x drv_g_c1cm drv_gb_c1cm drv_g_u drv_gb_u
+ drv_g_c2cm drv_gb_c2cm drv_g_c2y drv_gb_c2y drv_g_cdy drv_gb_cdy drv_g_cdcm drv_gb_cdcm drv_g_cdx drv_gb_cdx drv_g_nrm drv_gb_nrm drv_g_crs drv_gb_crs
+ drv_g_cx drv_gb_cx drv_ph1 drv_ph1b drv_ph2 drv_ph2b
+ core

* Comparators at +Vref/4 and -Vref/4
xhi vdd vss icmp1 yp yn vrefp vrefn vcm drv_g_phr drv_gb_phr drv_g_phc drv_gb_phc drv_strobe hi comparator
xlo vdd vss icmp2 yp yn vrefn vrefp vcm drv_g_phr drv_gb_phr drv_g_phc drv_gb_phc drv_strobe lo comparator

.ends adc_held
