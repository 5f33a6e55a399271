* ============================================================================
* phasegen.sp  break-before-make gate and phase driver
* ============================================================================

* ----------------------------------------------------------------------------
* Leaf gates
* ----------------------------------------------------------------------------

.subckt phasegen_inv a y vdd vss
* minimum inverter for internal nodes
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xp y a vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
.ends phasegen_inv

.subckt phasegen_drive a y vdd vss
* 50 fF gate line in under 1 ns at ss_cold
xn y a vss vss sg13_lv_nmos w=0.40u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
xp y a vdd vdd sg13_lv_pmos w=0.80u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
.ends phasegen_drive

.subckt phasegen_drive2 a y vdd vss
* strobe, phase and two-switch loop lines, 100 to 150 fF
xn y a vss vss sg13_lv_nmos w=0.80u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
xp y a vdd vdd sg13_lv_pmos w=1.60u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
.ends phasegen_drive2

.subckt phasegen_drive4 a y vdd vss
* crossbar and X lines, about 300 fF of switch gates
xn y a vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
xp y a vdd vdd sg13_lv_pmos w=3.2u l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u
.ends phasegen_drive4

.subckt phasegen_nand a b y vdd vss
* stacked pull-down at twice the minimum width
xna y a mid vss sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xnb mid b vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpa y a vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xpb y b vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends phasegen_nand

* ----------------------------------------------------------------------------
* Delay stages
* ----------------------------------------------------------------------------

* The slow node ramps down through a long NMOS once a rises, and a stacked
* inverter (xp1, xp2, xn1) detects it. xf then pulls the slow node down, so
* that y completes its edge in about 1 ns and the inverter leaves its
* high-gain region. The source of xf is ab, the inverted input, so that it
* never holds the slow node against the reset. The stage has no fast
* regenerative loop, because ngspice failed to converge on one that flipped
* within a time step.

.subckt phasegen_delay10 a ab y vdd vss
* long pull-down into 45 fF sets the 10 ns closing delay
xn  slow a    vss vss sg13_lv_nmos w=0.15u l=5.8u  as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* reset, minimum because the NAND after the cell ends its output at once
xp  slow a    vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xc  slow vss  cap_cmim w=5.5u l=5.5u
* pull-up stack, widened so that the trip point sits near 0.55 V at tt
xp1 p    slow vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xp2 y    slow p   vdd sg13_lv_pmos w=0.60u l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
* pull-down, minimum
xn1 y    slow vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* slow node pull-down after the trip, minimum
xf  slow y    ab  vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends phasegen_delay10

.subckt phasegen_delay4 a ab y vdd vss
* shorter pull-down into 37 fF sets the 4 ns late opening
xn  slow a    vss vss sg13_lv_nmos w=0.15u l=2.2u  as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* reset, minimum since k4b has until the next rising edge to return
xp  slow a    vdd vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xc  slow vss  cap_cmim w=5u l=5u
* pull-up stack, widened so that the trip point sits near 0.55 V at tt
xp1 p    slow vdd vdd sg13_lv_pmos w=0.60u l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xp2 y    slow p   vdd sg13_lv_pmos w=0.60u l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
* pull-down, minimum
xn1 y    slow vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* slow node pull-down after the trip, minimum
xf  slow y    ab  vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends phasegen_delay4

* ----------------------------------------------------------------------------
* Gate pair cells
* ----------------------------------------------------------------------------

* Each cell is one set/reset gate whose output gn is held through the
* inverter gp. An early group is ready = e AND (k10 OR ready), so it opens as
* soon as e falls. A late group sets on e AND k10 and resets on NOT e AND k4,
* so it opens 4 ns after the edge. The reset of a late group uses k4b, the
* complement of k4.

.subckt phasegen_early e k10 gn gp vdd vss
* closing path e, k10 stacked at twice the minimum, hold path gp minimum
xne  gn   e   mid  vss sg13_lv_nmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xnk  mid  k10 vss  vss sg13_lv_nmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xnh  mid  gp  vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* opening path e alone, as wide as a NAND input
xpe  gn   e   vdd  vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
* hold path, minimum
xpk  hold k10 vdd  vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xph  gn   gp  hold vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xinv gn   gp  vdd  vss phasegen_inv
.ends phasegen_early

.subckt phasegen_late e k10 k4b gn gp vdd vss
* closing path e, k10 stacked at twice the minimum
xne  gn   e   mid  vss sg13_lv_nmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xnk  mid  k10 vss  vss sg13_lv_nmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xnh  mid  gp  vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* holds a closed switch between the fall of e and k4, minimum
xnr  gn   gp  rst  vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
xnq  rst  k4b vss  vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* opening path e, k4b stacked at twice the NAND width
xpe  gn   e   top  vdd sg13_lv_pmos w=0.60u l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
xpq  top  k4b vdd  vdd sg13_lv_pmos w=0.60u l=0.13u as=0.174p  ad=0.174p  ps=1.78u pd=1.78u
* hold paths, minimum
xpr  top  gp  vdd  vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xpk  hold k10 top  vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xph  gn   gp  hold vdd sg13_lv_pmos w=0.30u l=0.13u as=0.087p  ad=0.087p  ps=1.18u pd=1.18u
xinv gn   gp  vdd  vss phasegen_inv
.ends phasegen_late

* ----------------------------------------------------------------------------
* Phase driver
* ----------------------------------------------------------------------------

.subckt phasegen vdd vss clk
+ e_a e_b e_rp e_rn e_rz e_x e_c1cm e_u e_c2cm e_c2y e_cdy e_cdcm e_cdx e_nrm e_crs e_cx e_phr e_phc e_cmp
+ g_a gb_a g_b gb_b g_rp gb_rp g_rn gb_rn g_rz gb_rz g_x gb_x g_c1cm gb_c1cm g_u gb_u
+ g_c2cm gb_c2cm g_c2y gb_c2y g_cdy gb_cdy g_cdcm gb_cdcm g_cdx gb_cdx g_nrm gb_nrm g_crs gb_crs
+ g_cx gb_cx g_phr gb_phr g_phc gb_phc strobe ph1 ph1b ph2 ph2b

* clock timing
* Closings and late openings are timed from the rising clock edge by two
* shared delays, k10 and k4, which every group gate reads directly. clkb
* takes a driver because it also carries the ph2 delay and the strobe gate.
xclkb  clk    clkb   vdd vss phasegen_drive
xclkr  clkb   clkr   vdd vss phasegen_inv
xd10   clkr   clkb   y10  vdd vss phasegen_delay10
xn10   clkr   y10    k10n vdd vss phasegen_nand
xk10   k10n   k10    vdd vss phasegen_drive
xd4    clkr   clkb   y4   vdd vss phasegen_delay4
xk4b   y4     k4b    vdd vss phasegen_drive

* early groups
xrp   e_rp   k10          gn_rp    gp_rp    vdd vss phasegen_early
xdg_rp    gn_rp    g_rp     vdd vss phasegen_drive
xdgb_rp   gp_rp    gb_rp    vdd vss phasegen_drive
xrn   e_rn   k10          gn_rn    gp_rn    vdd vss phasegen_early
xdg_rn    gn_rn    g_rn     vdd vss phasegen_drive
xdgb_rn   gp_rn    gb_rn    vdd vss phasegen_drive
xrz   e_rz   k10          gn_rz    gp_rz    vdd vss phasegen_early
xdg_rz    gn_rz    g_rz     vdd vss phasegen_drive
xdgb_rz   gp_rz    gb_rz    vdd vss phasegen_drive
xx    e_x    k10          gn_x     gp_x     vdd vss phasegen_early
xdg_x     gn_x     g_x      vdd vss phasegen_drive4
xdgb_x    gp_x     gb_x     vdd vss phasegen_drive4
xc1cm e_c1cm k10          gn_c1cm  gp_c1cm  vdd vss phasegen_early
xdg_c1cm  gn_c1cm  g_c1cm   vdd vss phasegen_drive
xdgb_c1cm gp_c1cm  gb_c1cm  vdd vss phasegen_drive
xu    e_u    k10          gn_u     gp_u     vdd vss phasegen_early
xdg_u     gn_u     g_u      vdd vss phasegen_drive2
xdgb_u    gp_u     gb_u     vdd vss phasegen_drive2
xc2cm e_c2cm k10          gn_c2cm  gp_c2cm  vdd vss phasegen_early
xdg_c2cm  gn_c2cm  g_c2cm   vdd vss phasegen_drive
xdgb_c2cm gp_c2cm  gb_c2cm  vdd vss phasegen_drive
xcdcm e_cdcm k10          gn_cdcm  gp_cdcm  vdd vss phasegen_early
xdg_cdcm  gn_cdcm  g_cdcm   vdd vss phasegen_drive
xdgb_cdcm gp_cdcm  gb_cdcm  vdd vss phasegen_drive
xcx   e_cx   k10          gn_cx    gp_cx    vdd vss phasegen_early
xdg_cx    gn_cx    g_cx     vdd vss phasegen_drive
xdgb_cx   gp_cx    gb_cx    vdd vss phasegen_drive
xphr  e_phr  k10          gn_phr   gp_phr   vdd vss phasegen_early
xdg_phr   gn_phr   g_phr    vdd vss phasegen_drive
xdgb_phr  gp_phr   gb_phr   vdd vss phasegen_drive
xphc  e_phc  k10          gn_phc   gp_phc   vdd vss phasegen_early
xdg_phc   gn_phc   g_phc    vdd vss phasegen_drive
xdgb_phc  gp_phc   gb_phc   vdd vss phasegen_drive

* late groups
xa    e_a    k10 k4b      gn_a     gp_a     vdd vss phasegen_late
xdg_a     gn_a     g_a      vdd vss phasegen_drive
xdgb_a    gp_a     gb_a     vdd vss phasegen_drive
xb    e_b    k10 k4b      gn_b     gp_b     vdd vss phasegen_late
xdg_b     gn_b     g_b      vdd vss phasegen_drive2
xdgb_b    gp_b     gb_b     vdd vss phasegen_drive2
xc2y  e_c2y  k10 k4b      gn_c2y   gp_c2y   vdd vss phasegen_late
xdg_c2y   gn_c2y   g_c2y    vdd vss phasegen_drive2
xdgb_c2y  gp_c2y   gb_c2y   vdd vss phasegen_drive2
xcdy  e_cdy  k10 k4b      gn_cdy   gp_cdy   vdd vss phasegen_late
xdg_cdy   gn_cdy   g_cdy    vdd vss phasegen_drive2
xdgb_cdy  gp_cdy   gb_cdy   vdd vss phasegen_drive2
xcdx  e_cdx  k10 k4b      gn_cdx   gp_cdx   vdd vss phasegen_late
xdg_cdx   gn_cdx   g_cdx    vdd vss phasegen_drive2
xdgb_cdx  gp_cdx   gb_cdx   vdd vss phasegen_drive2
xnrm  e_nrm  k10 k4b      gn_nrm   gp_nrm   vdd vss phasegen_late
xdg_nrm   gn_nrm   g_nrm    vdd vss phasegen_drive4
xdgb_nrm  gp_nrm   gb_nrm   vdd vss phasegen_drive4
xcrs  e_crs  k10 k4b      gn_crs   gp_crs   vdd vss phasegen_late
xdg_crs   gn_crs   g_crs    vdd vss phasegen_drive4
xdgb_crs  gp_crs   gb_crs   vdd vss phasegen_drive4

* strobe
xsnand clkb   e_cmp  strobe_n vdd vss phasegen_nand
xsdrv  strobe_n strobe vdd vss phasegen_drive2

* CMFB phases
xph1  k10n  ph1  vdd vss phasegen_drive2
xph1b k10   ph1b vdd vss phasegen_drive2
xd2   clkb  clkr  y2   vdd vss phasegen_delay10
xn2   clkb  y2    ph2n vdd vss phasegen_nand
xph2x ph2n  ph2x vdd vss phasegen_inv
xph2  ph2n  ph2  vdd vss phasegen_drive2
xph2b ph2x  ph2b vdd vss phasegen_drive2

.ends phasegen
