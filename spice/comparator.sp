* ======================================================================
* comparator.sp   capacitive-threshold comparator with SR output latch
* ======================================================================

.subckt comparator vdd vss ibias inp inn vrefp vrefn vcm phr phrb phc phcb strobe out

* ----------------------------------------------------------------------
* Input sampling and threshold injection
* ----------------------------------------------------------------------
* The input plates sit at vcm while phr is closed and take inp, inn in
* phc. The reference plates step from vrefp to vrefn (p side) and back
* (n side), which moves the differential gate voltage by 2 Cr Vref and
* puts the threshold at 2 (Cr/Ci) Vref = Vref/4 with Ci = 8 Cr.

* input switches, p side, minimum TG because Ci settles within 2 ns
XMIPN  ap   phc   inp   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIPP  ap   phcb  inp   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMCPN  ap   phr   vcm   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMCPP  ap   phrb  vcm   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* input switches, n side
XMINN  an   phc   inn   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMINP  an   phcb  inn   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMCNN  an   phr   vcm   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMCNP  an   phrb  vcm   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* reference switches, p side, minimum TG for one 5 fF unit
XMRPHN rp   phr   vrefp vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRPHP rp   phrb  vrefp vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMRPLN rp   phc   vrefn vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRPLP rp   phcb  vrefn vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* reference switches, n side
XMRNLN rn   phr   vrefn vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRNLP rn   phrb  vrefn vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMRNHN rn   phc   vrefp vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMRNHP rn   phcb  vrefp vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* Ci, eight separate 5.1 fF units per side so that Ci/Cr tracks edge effects
XCIP1  gp ap cap_cmim w=1.8u l=1.8u
XCIP2  gp ap cap_cmim w=1.8u l=1.8u
XCIP3  gp ap cap_cmim w=1.8u l=1.8u
XCIP4  gp ap cap_cmim w=1.8u l=1.8u
XCIP5  gp ap cap_cmim w=1.8u l=1.8u
XCIP6  gp ap cap_cmim w=1.8u l=1.8u
XCIP7  gp ap cap_cmim w=1.8u l=1.8u
XCIP8  gp ap cap_cmim w=1.8u l=1.8u
XCIN1  gn an cap_cmim w=1.8u l=1.8u
XCIN2  gn an cap_cmim w=1.8u l=1.8u
XCIN3  gn an cap_cmim w=1.8u l=1.8u
XCIN4  gn an cap_cmim w=1.8u l=1.8u
XCIN5  gn an cap_cmim w=1.8u l=1.8u
XCIN6  gn an cap_cmim w=1.8u l=1.8u
XCIN7  gn an cap_cmim w=1.8u l=1.8u
XCIN8  gn an cap_cmim w=1.8u l=1.8u

* Cr, one unit per side
XCRP   gp rp cap_cmim w=1.8u l=1.8u
XCRN   gn rn cap_cmim w=1.8u l=1.8u

* gate reset to vcm, minimum size to keep injection small and matched
XMGPN  gp   phr   vcm   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMGPP  gp   phrb  vcm   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMGNN  gn   phr   vcm   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMGNP  gn   phrb  vcm   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

XCWAP  ap   vss cparasitic c=3f
XCWAN  an   vss cparasitic c=3f
XCWGP  gp   vss cparasitic c=3f
XCWGN  gn   vss cparasitic c=3f

* ----------------------------------------------------------------------
* Bias and preamplifier
* ----------------------------------------------------------------------
* The tail mirror gate is connected to the ibias diode only while phr or
* phc is closed and is pulled to vss otherwise. The diode sits on the
* tail's enable switches (ts), so the bias current also flows only while
* phr or phc is closed, and diode and tail see the same source voltage.
* Between those phases ibias is clamped to vdd, so the OTA's PMOS mirror
* delivers no current and an ideal bias source in a testbench still sees a
* defined node.

* ibias diode, 1 uA at moderate inversion, long for mirror accuracy
XMBD   ibias ibias ts   vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* idle clamp, minimum since it carries at most the 1 uA bias
XMKR   ibias phr   kc   vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMKC   kc    phc   vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* mirror gate enable, minimum since it moves only gate charge
XMEBR  nb   phr   ibias vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMEBC  nb   phc   ibias vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMOFR  nb   phrb  nboff vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMOFC  nboff phcb vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* tail, 1:1 copy of the diode
XMT    tail nb    ts    vss  sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* The tail is also stacked on two enable switches, because a 2 um tail
* with its gate at vss still leaks 18 nA at ff and 85 C.
XMTR   ts   phr   vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMTC   ts   phc   vss   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* input pair, 8 um2 in weak inversion for 1.4 mV Vt sigma
XMP1   dp   gp    tail  vss  sg13_lv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMP2   dn   gn    tail  vss  sg13_lv_nmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* diode loads, W/L of 0.5 sets the output level near 0.7 V and a gain of 2.2
XMP3   dp   dp    vdd   vdd  sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMP4   dn   dn    vdd   vdd  sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

XCWDP  dp   vss cparasitic c=3f
XCWDN  dn   vss cparasitic c=3f

* ----------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------
* dn rises with inp, so it drives the xa side and xa falls for a high input.

* tail, 1 um for regeneration within a few ns at ss_cold
XMS0   st   strobe vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* input pair, 1.2 um2 for 3.6 mV Vt sigma, since the preamplifier gain is only 2.2
XMS1   fa   dn    st    vss  sg13_lv_nmos w=4u l=0.3u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMS2   fb   dp    st    vss  sg13_lv_nmos w=4u l=0.3u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Cross-coupled pair at 0.5 um2 each, because the latch offset dominates
* the threshold spread. The 400 ns strobe leaves ample time to regenerate.
XMS3   xa   xb    fa    vss  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS4   xb   xa    fb    vss  sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS5   xa   xb    vdd   vdd  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMS6   xb   xa    vdd   vdd  sg13_lv_pmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* precharge, minimum
XMS7   xa   strobe vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS8   xb   strobe vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS9   fa   strobe vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMS10  fb   strobe vdd  vdd  sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

XCWXA  xa   vss cparasitic c=2f
XCWXB  xb   vss cparasitic c=2f

* ----------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------
* Equal inverters buffer xa and xb, so the latch state never loads the
* StrongARM outputs unequally and the threshold keeps no memory of the
* previous decision.

* buffers, set and reset active high
XMIAN  set  xa    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIAP  set  xa    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMIBN  reset xb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIBP  reset xb   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* q = nor(reset, qb), series PMOS at twice the NMOS width
XMQN1  q    reset vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQN2  q    qb    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMQP1  qm   reset vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMQP2  q    qb    qm    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* qb = nor(set, q)
XMBN1  qb   set   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMBN2  qb   q     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMBP1  qbm  set   vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMBP2  qb   q     qbm   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* output inverter from qb, sized for the FSM input and wire
XMON   out  qb    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMOP   out  qb    vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* dummy inverter on q to balance the latch load
XMDN   qd   q     vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMDP   qd   q     vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

XCWOUT out  vss cparasitic c=5f

.ends comparator
