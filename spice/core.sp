* ----------------------------------------------------------------------------
* core.sp    OTA, CMFB and switched-capacitor network
* ----------------------------------------------------------------------------

* The OTA outputs (oap, oan) and the network's OTA-side terminals (onp, onn)
* are separate ports so that a bench can break both loops at this split.
.subckt core vdd vss ibias vinp vinn vrefp vrefn vcm oap oan onp onn yp yn icmp1 icmp2
+ g_a gb_a g_b gb_b g_rp gb_rp g_rn gb_rn g_rz gb_rz g_x gb_x g_c1cm gb_c1cm g_u gb_u
+ g_c2cm gb_c2cm g_c2y gb_c2y g_cdy gb_cdy g_cdcm gb_cdcm g_cdx gb_cdx g_nrm gb_nrm g_crs gb_crs
+ g_cx gb_cx ph1 ph1b ph2 ph2b

* Amplifier
* The OTA's outp follows its own inp, so the network's inp terminal, which
* must invert outp, lands on the OTA's inn pin.
xota vdd vss ibias inn inp oap oan cmc g_cx gb_cx icmp1 icmp2 cmref ota

* Common-mode feedback, sensing the network side of the split, with a copy
* of the bias diode as its reference level. The refresh capacitors meet the outputs
* while the clock is high, at the start of each step, so that their kick
* settles with the step and not at the comparator strobe.
xcmfb vdd vss onp onn vcm cmc ph2 ph2b ph1 ph1b cmref cmfb

* Switches and capacitors
xnet vdd vss vinp vinn vrefp vrefn vcm inp inn onp onn yp yn
+ g_a gb_a g_b gb_b g_rp gb_rp g_rn gb_rn g_rz gb_rz g_x gb_x g_c1cm gb_c1cm g_u gb_u
+ g_c2cm gb_c2cm g_c2y gb_c2y g_cdy gb_cdy g_cdcm gb_cdcm g_cdx gb_cdx g_nrm gb_nrm g_crs gb_crs
+ scnet

.ends core
