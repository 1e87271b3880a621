* ------------------------------------------------------------------------------
* kc_regulator.sp  PMOS low-dropout regulator with soft-start taps
* ------------------------------------------------------------------------------

* Multi-finger devices carry shared-diffusion junctions: with nf fingers of width
* Wf, an even nf has nf/2 drain and nf/2+1 source regions, an odd nf has
* (nf+1)/2 of each, and every region counts Wf*0.29 of area and 2*(Wf+0.29) of
* perimeter.

.subckt kc_regulator vdd vss en vref ib_reg ss0 ss1 vreg

* ------------------------------------------------------------------------------
* Enable and code inverters
* ------------------------------------------------------------------------------

Xen_n    en_b   en     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xen_p    en_b   en     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for mobility
Xss0_n   ss0_b  ss0    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xss0_p   ss0_b  ss0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for mobility
Xss1_n   ss1_b  ss1    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xss1_p   ss1_b  ss1    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x for mobility

* ------------------------------------------------------------------------------
* Soft-start taps
* ------------------------------------------------------------------------------

* Taps sit at 9/24, 10/24 and 11/24 of vdd and the full code takes vref itself,
* so vreg steps through 1.125, 1.25, 1.375 and 1.5 V at 1.8 V. The taps come
* from vdd rather than vref because a divider on vref would load its RC filter.
* The lowest tap keeps the input pair above 0.6 V at the slow corner.
* The gates are lvt because regular devices are nearly off at mid-rail at
* slow and cold, which left refin floating on their gate coupling from vdd.

Xtap_top   vdd    tap11  vss  sky130_fd_pr__res_high_po w=0.35 l=533   $ 13 units, 41 kOhm each
Xtap_11    tap11  tap10  vss  sky130_fd_pr__res_high_po w=0.35 l=41    $ one unit
Xtap_10    tap10  tap9   vss  sky130_fd_pr__res_high_po w=0.35 l=41    $ one unit
Xtap_bot   tap9   tapoff vss  sky130_fd_pr__res_high_po w=0.35 l=369   $ 9 units, 1 MOhm in all
Xtap_off   tapoff en     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1.8 uA, disabled when off

Xmux_a0n   tap9   ss0_b  muxa  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at mid-rail
Xmux_a0p   tap9   ss0    muxa  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, minimum length
Xmux_a1n   tap10  ss0    muxa  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at mid-rail
Xmux_a1p   tap10  ss0_b  muxa  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, minimum length
Xmux_b0n   tap11  ss0_b  muxb  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at mid-rail
Xmux_b0p   tap11  ss0    muxb  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, minimum length
Xmux_b1n   vref   ss0    muxb  vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at mid-rail
Xmux_b1p   vref   ss0_b  muxb  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, minimum length
Xmux_0n    muxa   ss1_b  refin vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at mid-rail
Xmux_0p    muxa   ss1    refin vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, minimum length
Xmux_1n    muxb   ss1    refin vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, on at mid-rail
Xmux_1p    muxb   ss1_b  refin vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt, minimum length

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

Xdiode     ib_reg ib_reg vss    vss  sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ 10 uA, five units of 2/1
Xbias_off  ib_reg en_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
Xtail      tail   ib_reg vss    vss  sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48  $ 20 uA, ten units of 2/1
Xpair_fb   mirror fb     tail   vss  sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ gm/ID about 22 at 10 uA, table nfet_01v8 L=1
Xpair_ref  gate   refin  tail   vss  sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ matches Xpair_fb
Xload_d    mirror mirror vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 10 uA, balanced output near the pass gate
Xload_o    gate   mirror vdd    vdd  sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ matches Xload_d

* ------------------------------------------------------------------------------
* Pass device and compensation
* ------------------------------------------------------------------------------

* The loop has two integrators, the output capacitor and Ccomp. Rcomp puts the
* zero near 1.1 MHz, and the pass gate's own capacitance against Rcomp sets the
* next pole near 18 MHz. The pass device is short (0.25 um) to keep that pole
* high with the 20 uA tail. Ccomp returns to vdd so that the gate follows supply
* ripple. comp settles slowly after a load change; preset it with the gate.

Xpass      vreg   gate   vdd    vdd  sky130_fd_pr__pfet_01v8 w=860 l=0.25 nf=20 ad=124.7 as=137.17 pd=865.8 ps=952.38  $ 62 mV above vdsat at 4 mA and slow, cgg 1.2 pF
Xpass_off  gate   en     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pass off when disabled
Xrcomp     gate   comp   vss  sky130_fd_pr__res_high_po w=1 l=20    $ 7.2 kOhm
Xccomp     vdd    comp   vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=700 l=4 nf=70 ad=101.5 as=104.4 pd=720.3 ps=740.88  $ 21 pF, about 17 times the pass gate

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

* Cff bypasses the upper units. Without it the pair's gate capacitance and the
* divider make a pole near the crossover at 4 mA.

Xfb_t1     vreg   fbt    vss  sky130_fd_pr__res_high_po w=0.35 l=150  $ 150 kOhm unit, 2 uA
Xfb_t2     fbt    fb     vss  sky130_fd_pr__res_high_po w=0.35 l=150  $ two units above fb
Xfb_b1     fb     fbb1   vss  sky130_fd_pr__res_high_po w=0.35 l=150  $ three units below fb
Xfb_b2     fbb1   fbb2   vss  sky130_fd_pr__res_high_po w=0.35 l=150  $ unit
Xfb_b3     fbb2   vss    vss  sky130_fd_pr__res_high_po w=0.35 l=150  $ unit
Xcff       vreg   fb     sky130_fd_pr__cap_mim_m3_1 w=22 l=22    $ 1 pF

* ------------------------------------------------------------------------------
* Output capacitor
* ------------------------------------------------------------------------------

* MIM over NMOS decoupling: 88 MIM units of 30 x 30 um make 160 pF and cover
* about 80000 um2, with the 380 pF NMOS array and Ccomp beneath.
* Each MIM unit is its own instance because ngspice ignores mult= on this cap.

Xdecap     vss    vreg   vss    vss  sky130_fd_pr__nfet_01v8 w=12000 l=4 nf=1200 ad=1740 as=1742.9 pd=12348 ps=12368.58  $ 380 pF at 1.5 V
Xmim1      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim2      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim3      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim4      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim5      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim6      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim7      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim8      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim9      vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim10     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim11     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim12     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim13     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim14     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim15     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim16     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim17     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim18     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim19     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim20     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim21     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim22     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim23     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim24     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim25     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim26     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim27     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim28     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim29     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim30     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim31     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim32     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim33     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim34     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim35     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim36     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim37     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim38     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim39     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim40     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim41     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim42     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim43     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim44     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim45     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim46     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim47     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim48     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim49     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim50     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim51     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim52     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim53     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim54     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim55     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim56     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim57     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim58     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim59     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim60     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim61     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim62     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim63     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim64     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim65     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim66     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim67     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim68     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim69     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim70     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim71     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim72     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim73     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim74     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim75     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim76     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim77     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim78     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim79     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim80     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim81     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim82     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim83     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim84     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim85     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim86     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim87     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xmim88     vreg   vss    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_gate    gate   vss  20f   $ wire estimate, spans the pass array
Cw_comp    comp   vss  5f    $ wire estimate
Cw_mirror  mirror vss  2f    $ wire estimate
Cw_tail    tail   vss  2f    $ wire estimate
Cw_fb      fb     vss  3f    $ wire estimate
Cw_refin   refin  vss  3f    $ wire estimate
Cw_muxa    muxa   vss  2f    $ wire estimate
Cw_muxb    muxb   vss  2f    $ wire estimate
Cw_tap9    tap9   vss  2f    $ wire estimate
Cw_tap10   tap10  vss  2f    $ wire estimate
Cw_tap11   tap11  vss  2f    $ wire estimate
Cw_en_b    en_b   vss  2f    $ wire estimate
Cw_ss0_b   ss0_b  vss  2f    $ wire estimate
Cw_ss1_b   ss1_b  vss  2f    $ wire estimate

.ends kc_regulator
