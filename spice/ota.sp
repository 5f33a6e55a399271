* ======================================================================
* ota.sp   two-stage Miller OTA with class-AB output
* ======================================================================

.subckt ota vdd vss ibias inp inn outp outn cmc cx cxb icmp1 icmp2 cmref

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
XMBN   ibias ibias vss   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ 1 uA reference, L = 1 um for the tail and CMFB copies
XMBR   bp    ibias vss   vss  sg13_lv_nmos w=1.5u l=1u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u        $ 1 uA into the PMOS reference, narrowed for its larger Vds
XMBP   bp    bp    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ PMOS reference, long for mirror accuracy
XMC1   icmp1 bp    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ 1 uA to comparator 1
XMC2   icmp2 bp    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ 1 uA to comparator 2

* CMFB reference
* The CMFB's refresh capacitors meet cmref every period, so cmref is a copy
* of the reference diode with its own decoupling. On the reference diode
* itself the refresh charge disturbed every mirror of the amplifier.
XMC3   cmref bp    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ 1 uA into the copy
XMBC   cmref cmref vss   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ same as XMBN and XMCM, so cmc = cmref at balance
XCBC   cmref vss   cap_cmim w=11.5u l=11.5u          $ 200 fF, eight times the refresh capacitor
XCWB   bp    vss   cparasitic c=5f

* output cascode bias
* The weak lower device sets vx near 0.16 V, which tracks the
* weak-inversion saturation voltage of the output devices.
XMVB   vcn   bp    vdd   vdd  sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ 0.5 uA
XMVT   vcn   vcn   vx    vss  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u          $ same current density as the output cascodes
XMVD   vx    vcn   vss   vss  sg13_lv_nmos w=0.3u l=6u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u        $ sets vx about 50 mV above the saturation voltage
XCWV   vcn   vss   cparasitic c=3f

* gate bias resistors
* Long NMOS in deep triode, 1.1 Mohm for the boost gate and 2.2 Mohm for
* the class-AB gates. Longer stacks leak more gate current and offset
* the gates from the reference.
XMRT1  g     vdd   rt1   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, boost gate
XMRT2  rt1   vdd   ibias vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, boost gate
XMRA1  gna   vdd   ra1   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate p
XMRA2  ra1   vdd   ra2   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate p
XMRA3  ra2   vdd   ra3   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate p
XMRA4  ra3   vdd   ibias vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate p
XMRB1  gnb   vdd   rb1   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate n
XMRB2  rb1   vdd   rb2   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate n
XMRB3  rb2   vdd   rb3   vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate n
XMRB4  rb3   vdd   ibias vss  sg13_lv_nmos w=0.15u l=20u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u    $ pseudo-resistor, class-AB gate n

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------
* Tail boost: a small extra tail device has its gate coupled to the
* common source by CB. A large differential input lifts the common source
* with the higher gate and multiplies the boost current exponentially,
* while small signals leave the common source still. The boost device is
* kept small because the same coupling feeds input common mode back.
XMT    s     ibias vss   vss  sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.74p ps=13.7u pd=13.7u            $ 4 uA tail, four reference fingers
XMB    s     g     vss   vss  sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ about 0.5 uA at rest, several uA when boosted
XCB    g     s     cap_cmim w=11.5u l=11.5u          $ 200 fF, couples about 3/4 of the swing
XM1A   d1a   inp   s     vss  sg13_lv_nmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.6u pd=40.6u             $ 2 uA deep in weak inversion, gm about 60 uS
XM1B   d1b   inn   s     vss  sg13_lv_nmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.6u pd=40.6u             $ 2 uA deep in weak inversion, gm about 60 uS
XMCA   v1a   vcs   d1a   vss  sg13_lv_nmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.6u pd=40.6u             $ cascode at the pair's density, the pair's gds had limited the gain
XMCB   v1b   vcs   d1b   vss  sg13_lv_nmos w=20u l=1u ng=1 as=5.8p ad=5.8p ps=40.6u pd=40.6u             $ cascode at the pair's density, the pair's gds had limited the gain
XCWS   s     vss   cparasitic c=3f
XCWE   d1a   vss   cparasitic c=2f
XCWF   d1b   vss   cparasitic c=2f

* cascode bias
* The cascode gate is referred to the common source and not to a rail,
* because s moves by 150 mV between ss_cold and ff_hot while the pair and
* its cascode share only 0.33 V at ss_cold. XMSR copies the cascode's Vgs
* and the triode drop of XMSD sets the pair's Vds, which grows with
* temperature as the pair's saturation voltage does. The bias current
* returns through the tail.
XMSP   vcs   bp    vdd   vdd  sg13_lv_pmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u        $ 0.25 uA, a quarter of the reference
XMSR   vcs   vcs   vcr   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ cascode copy at a tenth of its current
XMSD   vcr   vcs   s     vss  sg13_lv_nmos w=0.3u l=4.5u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u      $ in triode by intent, about 120 mV at ss_cold
XCWC   vcs   vss   cparasitic c=3f

* loads and common-mode control
* The loads carry all of the stage current and follow cmc, so a low output
* common mode turns them off and the keepers pull the first-stage outputs
* down. A fixed load would hold the OTA at 0 V in unity feedback, where the
* input common mode follows the output and starves the pair.
XMCM   cd    cmc   vss   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ 1 uA at cmc = cmref, copy of the reference
XMCD   cd    cd    vdd   vdd  sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ mirror input, 1 uA
XMLA   v1a   cd    vdd   vdd  sg13_lv_pmos w=4.4u l=2u ng=1 as=1.28p ad=1.28p ps=9.38u pd=9.38u          $ 2.2 uA, half tail plus keeper
XMLB   v1b   cd    vdd   vdd  sg13_lv_pmos w=4.4u l=2u ng=1 as=1.28p ad=1.28p ps=9.38u pd=9.38u          $ 2.2 uA, half tail plus keeper
XMKA   d1a   ibias vss   vss  sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u        $ 0.2 uA keeper, under the cascode so its gds does not load v1a
XMKB   d1b   ibias vss   vss  sg13_lv_nmos w=0.5u l=2u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u        $ 0.2 uA keeper, under the cascode so its gds does not load v1a
XCWD   cd    vss   cparasitic c=3f
XCWA   v1a   vss   cparasitic c=5f
XCWN   v1b   vss   cparasitic c=5f

* ----------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------
* The NMOS gates follow the first-stage outputs through CA and rest at the
* reference through the gate bias resistors, so both output devices are
* driven and the quiescent current stays a copy of ibias.
XMPA   outp  v1a   vdd   vdd  sg13_lv_pmos w=24u l=1u ng=1 as=6.96p ad=6.96p ps=48.6u pd=48.6u           $ 6 uA, gm about 110 uS, L = 1 um for ro
XMPB   outn  v1b   vdd   vdd  sg13_lv_pmos w=24u l=1u ng=1 as=6.96p ad=6.96p ps=48.6u pd=48.6u           $ 6 uA, gm about 110 uS, L = 1 um for ro
XMNA   dna   gna   vss   vss  sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u          $ 6 uA, gm about 150 uS, short for a small coupled gate
XMQA   outp  vcn   dna   vss  sg13_lv_nmos w=12u l=0.5u ng=1 as=3.48p ad=3.48p ps=24.6u pd=24.6u         $ cascode, NMOS ro alone limits the gain to about 30
XMNB   dnb   gnb   vss   vss  sg13_lv_nmos w=6u l=0.5u ng=1 as=1.74p ad=1.74p ps=12.6u pd=12.6u          $ 6 uA, gm about 150 uS, short for a small coupled gate
XMQB   outn  vcn   dnb   vss  sg13_lv_nmos w=12u l=0.5u ng=1 as=3.48p ad=3.48p ps=24.6u pd=24.6u         $ cascode, NMOS ro alone limits the gain to about 30
XCAA   v1a   gna   cap_cmim w=11.5u l=11.5u          $ 200 fF, about 10 times the NMOS gate
XCAB   v1b   gnb   cap_cmim w=11.5u l=11.5u          $ 200 fF, about 10 times the NMOS gate
XCWP   outp  vss   cparasitic c=8f
XCWQ   outn  vss   cparasitic c=8f

* ----------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------
XRZA   v1a   za    vss   rppd w=0.5e-6 l=32e-6       $ about 16 kohm, zero near 20 MHz keeps 60 degrees in step 8
XRZB   v1b   zb    vss   rppd w=0.5e-6 l=32e-6       $ about 16 kohm, zero near 20 MHz keeps 60 degrees in step 8
XCCA   za    outp  cap_cmim w=23u l=23u              $ Cc 0.8 pF, 5.7 MHz hold crossover
XCCB   zb    outn  cap_cmim w=23u l=23u              $ Cc 0.8 pF, 5.7 MHz hold crossover

* extra Miller capacitance, group CX
XMXAN  za    cx    xa    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u         $ closes at z near 0.7 V with the PMOS
XMXAP  za    cxb   xa    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ closes at z near 0.7 V with the NMOS
XMXBN  zb    cx    xb    vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u         $ closes at z near 0.7 V with the PMOS
XMXBP  zb    cxb   xb    vdd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ closes at z near 0.7 V with the NMOS
XCXA   xa    outp  cap_cmim w=32.7u l=32.7u          $ 1.6 pF, Cc + CX 2.4 pF for steps 1 and 6
XCXB   xb    outn  cap_cmim w=32.7u l=32.7u          $ 1.6 pF, Cc + CX 2.4 pF for steps 1 and 6

.ends ota
