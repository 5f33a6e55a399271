* ============================================================================
* scnet.sp  ratio-independent switch and capacitor network
* ============================================================================

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

* Every switch range holds vcm, where at ss_cold and 1.14 V both devices sit
* near threshold. The widths are set by that point, not by the range ends.

.subckt scnet_tgloop a b g gb vdd vss
* 1.9 kohm worst at 0.61 V at ss_cold, one NMOS finger because the wide device has the lower threshold
xn a g  b vss sg13_lv_nmos w=12u l=0.13u ng=1 as=3.48p ad=3.48p ps=24.58u pd=24.58u
xp a gb b vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=2.32p ad=2.32p ps=18.32u pd=18.32u
.ends scnet_tgloop

.subckt scnet_tgcm a b g gb vdd vss
* 4.7 kohm worst at 0.60 V, ss_cold
xn a g  b vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xp a gb b vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
.ends scnet_tgcm

.subckt scnet_tgref a b g gb vdd vss
* 4.0 kohm at vrefn and 3.2 kohm at vrefp, ss_cold
xn a g  b vss sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xp a gb b vdd sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
.ends scnet_tgref

* ----------------------------------------------------------------------------
* Capacitors
* ----------------------------------------------------------------------------

.subckt scnet_cap top bottom vss
* four 250 fF units for a common-centroid array
xc1 top bottom cap_cmim w=12.91u l=12.91u
xc2 top bottom cap_cmim w=12.91u l=12.91u
xc3 top bottom cap_cmim w=12.91u l=12.91u
xc4 top bottom cap_cmim w=12.91u l=12.91u
* bottom plate to substrate
xcw bottom vss cparasitic c=8f
.ends scnet_cap

* ----------------------------------------------------------------------------
* Network
* ----------------------------------------------------------------------------

.subckt scnet vdd vss vinp vinn vrefp vrefn vcm inp inn outp outn yp yn
+ g_a gb_a g_b gb_b g_rp gb_rp g_rn gb_rn g_rz gb_rz g_x gb_x g_c1cm gb_c1cm g_u gb_u
+ g_c2cm gb_c2cm g_c2y gb_c2y g_cdy gb_cdy g_cdcm gb_cdcm g_cdx gb_cdx g_nrm gb_nrm g_crs gb_crs

* The MIM top plate (plus) carries the least parasitic, so it faces the
* summing-node side of every capacitor and the bottom plate faces a driven node.
xc1p c1rp c1lp vss scnet_cap
xc2p c2ap c2bp vss scnet_cap
xcdp cdbp cdtp vss scnet_cap
xc1n c1rn c1ln vss scnet_cap
xc2n c2an c2bn vss scnet_cap
xcdn cdbn cdtn vss scnet_cap

* sample
xap   vinp c1lp g_a gb_a vdd vss scnet_tgcm
xan   vinn c1ln g_a gb_a vdd vss scnet_tgcm
xup   xp   yp   g_u gb_u vdd vss scnet_tgloop
xun   xn   yn   g_u gb_u vdd vss scnet_tgloop

* C1 left plate
xbp   yp    c1lp g_b  gb_b  vdd vss scnet_tgloop
xbn   yn    c1ln g_b  gb_b  vdd vss scnet_tgloop
xrpp  vrefp c1lp g_rp gb_rp vdd vss scnet_tgref
xrpn  vrefn c1ln g_rp gb_rp vdd vss scnet_tgref
xrnp  vrefn c1lp g_rn gb_rn vdd vss scnet_tgref
xrnn  vrefp c1ln g_rn gb_rn vdd vss scnet_tgref
xrzp  vcm   c1lp g_rz gb_rz vdd vss scnet_tgcm
xrzn  vcm   c1ln g_rz gb_rz vdd vss scnet_tgcm

* C1 right plate and C2 summing plate
xx1p  xp  c1rp g_x    gb_x    vdd vss scnet_tgloop
xx1n  xn  c1rn g_x    gb_x    vdd vss scnet_tgloop
xx2p  xp  c2ap g_x    gb_x    vdd vss scnet_tgloop
xx2n  xn  c2an g_x    gb_x    vdd vss scnet_tgloop
xc1cp vcm c1rp g_c1cm gb_c1cm vdd vss scnet_tgcm
xc1cn vcm c1rn g_c1cm gb_c1cm vdd vss scnet_tgcm

* C2 output plate
xc2cp vcm c2bp g_c2cm gb_c2cm vdd vss scnet_tgcm
xc2cn vcm c2bn g_c2cm gb_c2cm vdd vss scnet_tgcm
xc2yp yp  c2bp g_c2y  gb_c2y  vdd vss scnet_tgloop
xc2yn yn  c2bn g_c2y  gb_c2y  vdd vss scnet_tgloop

* CD
xdyp  yp  cdtp g_cdy  gb_cdy  vdd vss scnet_tgloop
xdyn  yn  cdtn g_cdy  gb_cdy  vdd vss scnet_tgloop
xdcp  vcm cdbp g_cdcm gb_cdcm vdd vss scnet_tgcm
xdcn  vcm cdbn g_cdcm gb_cdcm vdd vss scnet_tgcm
xdxp  xp  cdbp g_cdx  gb_cdx  vdd vss scnet_tgloop
xdxn  xn  cdbn g_cdx  gb_cdx  vdd vss scnet_tgloop

* crossbar
xnip  xp  inp  g_nrm gb_nrm vdd vss scnet_tgloop
xnin  xn  inn  g_nrm gb_nrm vdd vss scnet_tgloop
xnop  yp  outp g_nrm gb_nrm vdd vss scnet_tgloop
xnon  yn  outn g_nrm gb_nrm vdd vss scnet_tgloop
xcip  xp  inn  g_crs gb_crs vdd vss scnet_tgloop
xcin  xn  inp  g_crs gb_crs vdd vss scnet_tgloop
xcop  yp  outn g_crs gb_crs vdd vss scnet_tgloop
xcon  yn  outp g_crs gb_crs vdd vss scnet_tgloop

* reference decoupling
* C1 draws up to 0.5 pC from vrefp, vrefn or vcm at a transfer, and the
* reference buffers outside the macro answer within their own bandwidth, so
* each reference carries 2 pF of its own.
xdrp1 vrefp vss cap_cmim w=25.8u l=25.8u          $ 1 pF, two per reference
xdrp2 vrefp vss cap_cmim w=25.8u l=25.8u          $ 1 pF, two per reference
xdrn1 vrefn vss cap_cmim w=25.8u l=25.8u          $ 1 pF, two per reference
xdrn2 vrefn vss cap_cmim w=25.8u l=25.8u          $ 1 pF, two per reference
xdcm1 vcm   vss cap_cmim w=25.8u l=25.8u          $ 1 pF, two per reference
xdcm2 vcm   vss cap_cmim w=25.8u l=25.8u          $ 1 pF, two per reference

* wire loads
xwxp  xp    vss cparasitic c=4f
xwxn  xn    vss cparasitic c=4f
xwyp  yp    vss cparasitic c=8f
xwyn  yn    vss cparasitic c=8f
xwip  inp   vss cparasitic c=3f
xwin  inn   vss cparasitic c=3f
xwop  outp  vss cparasitic c=3f
xwon  outn  vss cparasitic c=3f
xwrp  vrefp vss cparasitic c=6f
xwrn  vrefn vss cparasitic c=6f
xwcm  vcm   vss cparasitic c=8f

.ends scnet
