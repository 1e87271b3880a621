* ------------------------------------------------------------------------------
* kc_bias.sp  Beta multiplier, vdd-ratio references and VCR replica
* ------------------------------------------------------------------------------

* Port ib_ring is appended after the architecture's ports. It sources the reference
* for the ring's fixed share from vdd, because a reference on vreg inside kc_ring made
* the ring frequency follow the rail and carry the beta multiplier's temperature slope.

.subckt kc_bias vdd vss en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset ib_ring

* ------------------------------------------------------------------------------
* Logic inverters
* ------------------------------------------------------------------------------

xenn      en_b     en       vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp      en_b     en       vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsel0n   psel0_b  psel0    vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsel0p   psel0_b  psel0    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsel1n   psel1_b  psel1    vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsel1p   psel1_b  psel1    vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* Quarter-current copy of the ring's own reference
xbn1      nref     nref     vss      vss  sky130_fd_pr__nfet_01v8     w=2     l=4    ad=0.58 as=0.58 pd=4.58 ps=4.58                $ unit device
xbn2      pref     nref     sref     vss  sky130_fd_pr__nfet_01v8     w=8     l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 4x unit
xrb1      sref     rb1      vss      sky130_fd_pr__res_high_po w=1 l=20        $ four of the ring's reference resistor, 4.7 uA
xrb2      rb1      rb2      vss      sky130_fd_pr__res_high_po w=1 l=20
xrb3      rb2      rb3      vss      sky130_fd_pr__res_high_po w=1 l=20
xrb4      rb3      vss      vss      sky130_fd_pr__res_high_po w=1 l=20
xbp1      pref     pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58                $ mirror unit
xbp2      nref     pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=4     l=4    ad=1.16 as=1.16 pd=8.58 ps=8.58

* Start-up
xsu1      start    en_b     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ weak pull-up, off when disabled
xsu2      start    nref     vss      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58                $ overpowers xsu1 once running
xsu3      pref     start    nref     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Disable
xdis1     nref     en_b     vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdis2     pref     en       vdd      vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdis3     vigate   en_b     vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdis4     start    en_b     vss      vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ else xsu3 shorts the disabled mirror

* Current outputs into the consumers' NMOS diodes
xoreg     ib_reg   pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8.44  l=4    ad=2.448 as=2.448 pd=17.46 ps=17.46            $ 10 uA
xopfd     ib_pfd   pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=8.44  l=4    ad=2.448 as=2.448 pd=17.46 ps=17.46            $ 10 uA
xobuf     ib_buf   pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=16.88 l=4    ad=4.895 as=4.895 pd=34.34 ps=34.34            $ 20 uA
xoring    ib_ring  pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ 0.5 uA, rising with temperature

* ------------------------------------------------------------------------------
* vdd-ratio divider
* ------------------------------------------------------------------------------

* Six equal units, taps at vdd/6 and vdd/2, about 5 uA
xdtop     dtop     en_b     vdd      vdd  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ 0.3 % of the divider
xdv1      dtop     dv1      vss      sky130_fd_pr__res_high_po w=1 l=200       $ 60 kOhm unit
xdv2      dv1      dv2      vss      sky130_fd_pr__res_high_po w=1 l=200
xdv3      dv2      dhalf    vss      sky130_fd_pr__res_high_po w=1 l=200
xdv4      dhalf    dv4      vss      sky130_fd_pr__res_high_po w=1 l=200
xdv5      dv4      dsixth   vss      sky130_fd_pr__res_high_po w=1 l=200
xdv6      dsixth   vss      vss      sky130_fd_pr__res_high_po w=1 l=200

* Filters
* Two sections of 240 kOhm into 2 pF. The second section takes a 5 MHz tone on vdd
* 23 to 27 dB further down than one section did, at the cost of about 6 us more settling.
xrf1      dhalf    rf1      vss      sky130_fd_pr__res_high_po w=1 l=200       $ first section
xrf2      rf1      rf2      vss      sky130_fd_pr__res_high_po w=1 l=200
xrf3      rf2      rf3      vss      sky130_fd_pr__res_high_po w=1 l=200
xrf4      rf3      vrefa    vss      sky130_fd_pr__res_high_po w=1 l=200
xcf1      vrefa    vss      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrf6      vrefa    rf6      vss      sky130_fd_pr__res_high_po w=1 l=200       $ second section
xrf7      rf6      rf7      vss      sky130_fd_pr__res_high_po w=1 l=200
xrf8      rf7      rf8      vss      sky130_fd_pr__res_high_po w=1 l=200
xrf9      rf8      vref     vss      sky130_fd_pr__res_high_po w=1 l=200
xcf3      vref     vss      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrf5      dsixth   vratio   vss      sky130_fd_pr__res_high_po w=1 l=200
xcf2      vratio   vss      sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5      $ 2 pF, corner near 1.3 MHz for the pump and ring references

* ------------------------------------------------------------------------------
* Pump reference, vdd/6 over a replica of R
* ------------------------------------------------------------------------------

xotail    otail    pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1.69  l=4    ad=0.4901 as=0.4901 pd=3.96 ps=3.96            $ 2 uA tail
xoinp     od1      vratio   otail    vdd  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58                $ high threshold lifts the tail above the output
xoinn     vigate   vx       otail    vdd  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xold      od1      od1      vss      vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xolm      vigate   od1      vss      vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc       vigate   vss      sky130_fd_pr__cap_mim_m3_1 w=10 l=10            $ dominant pole
xvi       vidrn    vigate   vx       vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.5  ad=4.64 as=4.64 pd=32.58 ps=32.58              $ low Vgs keeps the amplifier output in range
xrr1      vx       rr1      vss      sky130_fd_pr__res_high_po w=1 l=37.6      $ four units, 46 kOhm, 6 uA
xrr2      rr1      rr2      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrr3      rr2      rr3      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrr4      rr3      vss      vss      sky130_fd_pr__res_high_po w=1 l=37.6
* Mirror of unit devices, 1.6 uA each
xvid1     vidrn    vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xvid2     vidrn    vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xvid3     vidrn    vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xvid4     vidrn    vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp1     icp_ref  vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp2     icp_ref  vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp3     icp_ref  vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp4     icp_ref  vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ring reference, two pump-reference units and about a sixth as much from the multiplier.
* The mix sets the ring's temperature slope at a fixed band and vctrl (ib_ring 3.5 uA at tt).
xring1    ib_ring  vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xring2    ib_ring  vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* VCR replica and preset steps
* ------------------------------------------------------------------------------

* One of the seven VCR units over seven of the ring's resistors, at its current at
* vmid, from the same mix of references as ib_ring (5.5 uA)
xorep     gmid     pref     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.63  l=4    ad=0.1827 as=0.1827 pd=1.84 ps=1.84            $ 0.75 uA, rising with temperature
xrepv1    gmid     vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepv2    gmid     vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xrepv3    gmid     vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xrep      gmid     gmid     srep     vss  sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1    ad=0.406 as=0.406 pd=3.38 ps=3.38              $ one VCR unit
xrv1      srep     rv1      vss      sky130_fd_pr__res_high_po w=1 l=7.8         $ the ring's degeneration resistor
xrv2      rv1      rv2      vss      sky130_fd_pr__res_high_po w=1 l=7.8
xrv3      rv2      rv3      vss      sky130_fd_pr__res_high_po w=1 l=7.8
xrv4      rv3      rv4      vss      sky130_fd_pr__res_high_po w=1 l=7.8
xrv5      rv4      rv5      vss      sky130_fd_pr__res_high_po w=1 l=7.8
xrv6      rv5      rv6      vss      sky130_fd_pr__res_high_po w=1 l=7.8
xrv7      rv6      vss      vss      sky130_fd_pr__res_high_po w=1 l=7.8

* Step of 1.6 uA through 93 kOhm, the same units as the pump reference
xsrc      ssrc     vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58                $ one unit, 1.6 uA
xsnp      sdio     vidrn    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnd      sdio     sdio     vss      vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnk      ssnk     sdio     vss      vss  sky130_fd_pr__nfet_01v8     w=1     l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 1.6 uA
xrs1      gmid     rs1      vss      sky130_fd_pr__res_high_po w=1 l=37.6      $ eight units, 93 kOhm
xrs2      rs1      rs2      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrs3      rs2      rs3      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrs4      rs3      rs4      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrs5      rs4      rs5      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrs6      rs5      rs6      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrs7      rs6      rs7      vss      sky130_fd_pr__res_high_po w=1 l=37.6
xrs8      rs7      vpreset  vss      sky130_fd_pr__res_high_po w=1 l=37.6

* Steering keeps the replica's net current at zero in every code
xup1      vpreset  psel1_b  ssrc     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2      gmid     psel1    ssrc     vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42  l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1      vpreset  psel0    ssnk     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2      gmid     psel0_b  ssnk     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_nref     nref     vss  3f   $ wire estimate
Cw_pref     pref     vss  5f   $ wire estimate
Cw_sref     sref     vss  2f   $ wire estimate
Cw_start    start    vss  1f   $ wire estimate
Cw_dtop     dtop     vss  2f   $ wire estimate
Cw_dhalf    dhalf    vss  3f   $ wire estimate
Cw_vrefa    vrefa    vss  2f   $ wire estimate
Cw_ib_ring  ib_ring  vss  3f   $ wire estimate
Cw_dsixth   dsixth   vss  3f   $ wire estimate
Cw_vratio   vratio   vss  2f   $ wire estimate
Cw_otail    otail    vss  2f   $ wire estimate
Cw_od1      od1      vss  1f   $ wire estimate
Cw_vigate   vigate   vss  2f   $ wire estimate
Cw_vx       vx       vss  2f   $ wire estimate
Cw_vidrn    vidrn    vss  3f   $ wire estimate
Cw_ssrc     ssrc     vss  2f   $ wire estimate
Cw_ssnk     ssnk     vss  2f   $ wire estimate
Cw_sdio     sdio     vss  1f   $ wire estimate
Cw_gmid     gmid     vss  3f   $ wire estimate
Cw_srep     srep     vss  1f   $ wire estimate

.ends kc_bias
