* ======================================================================
* cmfb.sp   switched-capacitor common-mode feedback
* ======================================================================

.subckt cmfb vdd vss outp outn vcm cmc ph1 ph1b ph2 ph2b cmref

* ----------------------------------------------------------------------
* Sense capacitors
* ----------------------------------------------------------------------
XCSP   cmc   outp  cap_cmim w=5.8u l=5.8u            $ 50 fF, small beside the 0.9 pF output load
XCSN   cmc   outn  cap_cmim w=5.8u l=5.8u            $ 50 fF, small beside the 0.9 pF output load

* ----------------------------------------------------------------------
* Refresh capacitors
* ----------------------------------------------------------------------
* Each refresh capacitor takes vcm - cmref in ph1 and is laid across the
* sense capacitor in ph2, so the sense voltage converges by a third every
* period. CR is kept at half of CS because at each ph2 edge it pulls
* about CR (y - vcm) from each output, a differential kick the OTA must
* settle again.
XCRP   rpt   rpb   cap_cmim w=4.1u l=4.1u            $ 25 fF, half of CS
XCRN   rnt   rnb   cap_cmim w=4.1u l=4.1u            $ 25 fF, half of CS

* ph1, to vcm and cmref
XMP1N  rpt   ph1   vcm   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ minimum, 25 fF settles in a few ns
XMP1P  rpt   ph1b  vcm   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u     $ minimum, 25 fF settles in a few ns
XMN1N  rnt   ph1   vcm   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ minimum, 25 fF settles in a few ns
XMN1P  rnt   ph1b  vcm   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u     $ minimum, 25 fF settles in a few ns
XMP1R  rpb   ph1   cmref vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ cmref is near 0.3 V, NMOS alone conducts well
XMN1R  rnb   ph1   cmref vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ cmref is near 0.3 V, NMOS alone conducts well

* ph2, across the sense capacitors
XMP2N  rpt   ph2   outp  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ minimum, output swings 0.35 to 0.85 V
XMP2P  rpt   ph2b  outp  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u     $ minimum, output swings 0.35 to 0.85 V
XMN2N  rnt   ph2   outn  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ minimum, output swings 0.35 to 0.85 V
XMN2P  rnt   ph2b  outn  vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u     $ minimum, output swings 0.35 to 0.85 V
XMP2C  rpb   ph2   cmc   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ cmc is near 0.3 V, NMOS alone conducts well
XMN2C  rnb   ph2   cmc   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u     $ cmc is near 0.3 V, NMOS alone conducts well
XCWC   cmc   vss   cparasitic c=3f

* loop gain trim
* CA divides the output common mode down by about 2.5 on its way to cmc.
* At full coupling the first cut's CMFB loop had only 35 degrees of margin,
* because the internal common-mode path through the input pair works
* against it.
XCA    cmc   vss   cap_cmim w=11u l=11u              $ 180 fF, loop gain about 0.4

.ends cmfb
