* ------------------------------------------------------------------------------
* kc_ring.sp  Current-fed differential ring with VCR and bands
* ------------------------------------------------------------------------------

* Port ib_ring is appended after the architecture's ports. It carries a reference
* current from kc_bias on vdd for the fixed share of the ring current, because a
* reference inside the cell on vreg made the frequency follow the rail and gave it
* the beta multiplier's temperature slope.

* Port preset is appended after ib_ring. While the loop's preset is high it shorts
* the two bias filters, because through 0.8 MOhm nref and pcas settle only about
* 25 us after enable, after the calibration has counted the ring.

.subckt kc_ring vreg vss vctrl band0 band1 band2 band3 band4 outp outn ib_ring preset

* ------------------------------------------------------------------------------
* Fixed share and cascode bias
* ------------------------------------------------------------------------------

xrd       ib_ring ib_ring vss  vss   sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ unit diode, ib_ring about 3.5 uA at tt
xrf       ib_ring nref   vss   sky130_fd_pr__res_high_po w=0.35 l=800                                   $ about 0.8 MOhm, filters bias and resistor noise
xcf       vss    nref   vss    vss   sky130_fd_pr__nfet_01v8     w=40    l=20    ad=11.6 as=11.6 pd=80.58 ps=80.58                $ MOS capacitor, 7 pF with the gates, corner near 30 kHz
xfix      sum    nref   vss    vss   sky130_fd_pr__nfet_01v8     w=44    l=4     ad=12.76 as=12.76 pd=88.58 ps=88.58              $ 22 units, about 60 % of the mirror input at vmid
xcbn      pcasd  nref   vss    vss   sky130_fd_pr__nfet_01v8     w=2     l=4     ad=0.58 as=0.58 pd=4.58 ps=4.58                  $ one unit for the cascode bias
xcbp      pcasd  pcasd  vreg   vreg  sky130_fd_pr__pfet_01v8_lvt w=1.2   l=1     ad=0.348 as=0.348 pd=2.98 ps=2.98                $ narrow, puts 0.11 to 0.17 V across xmout
xrc       pcasd  pcas   vss   sky130_fd_pr__res_high_po w=0.35 l=800                                   $ about 0.8 MOhm, 6 pF on pcas, corner near 35 kHz
xcbc      vreg   pcas   vreg   vreg  sky130_fd_pr__pfet_01v8_lvt w=10    l=10    ad=2.9 as=2.9 pd=20.58 ps=20.58                  $ MOS capacitor, holds pcas to vreg

* Filter bypass while preset
xsf       ib_ring preset nref  vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, a few kOhm against the diode's 30 kOhm
xsc       pcasd  preset pcas   vss   sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, lvt for the gate drive above pcasd

* ------------------------------------------------------------------------------
* Voltage-controlled resistor and mirror
* ------------------------------------------------------------------------------

* Seven units share one degeneration resistor, and kc_bias holds one unit over seven
* resistors as the replica for vmid. The degeneration is light on purpose, because the
* VCR's convex current cancels the ring's concave frequency against current. The gate
* area is kept near 10 um2 because the ring's input is part of the filter's C1.
xvcr1     sum    vctrl  svcr   vss   sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1     ad=0.406 as=0.406 pd=3.38 ps=3.38                  $ about 5 uA a unit at vmid
xvcr2     sum    vctrl  svcr   vss   sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1     ad=0.406 as=0.406 pd=3.38 ps=3.38
xvcr3     sum    vctrl  svcr   vss   sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1     ad=0.406 as=0.406 pd=3.38 ps=3.38
xvcr4     sum    vctrl  svcr   vss   sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1     ad=0.406 as=0.406 pd=3.38 ps=3.38
xvcr5     sum    vctrl  svcr   vss   sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1     ad=0.406 as=0.406 pd=3.38 ps=3.38
xvcr6     sum    vctrl  svcr   vss   sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1     ad=0.406 as=0.406 pd=3.38 ps=3.38
xvcr7     sum    vctrl  svcr   vss   sky130_fd_pr__nfet_01v8_lvt w=1.4   l=1     ad=0.406 as=0.406 pd=3.38 ps=3.38
xrvcr     svcr   vss    vss   sky130_fd_pr__res_high_po w=1 l=7.8                                      $ about 2.9 kOhm, light degeneration

* Multi-finger devices carry shared-diffusion junctions. An even nf of width Wf has
* nf/2 drain and nf/2+1 source regions, each Wf*0.29 in area and 2*(Wf+0.29) in perimeter.
xmin      sum    sum    vreg   vreg  sky130_fd_pr__pfet_01v8_lvt w=240   l=0.8   nf=8  ad=34.8 as=43.5 pd=242.32 ps=302.9         $ mirror input, 30 um fingers
xmout     pdrn   sum    vreg   vreg  sky130_fd_pr__pfet_01v8_lvt w=1800  l=0.8   nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98       $ 7.5x input, wide for a low vdsat
xmcas     vring  pcas   pdrn   vreg  sky130_fd_pr__pfet_01v8_lvt w=1800  l=1.2   nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98       $ long for output resistance

* Ring rail decoupling
xdec1     vss    vring  vss    vss   sky130_fd_pr__nfet_01v8     w=20    l=6     ad=5.8 as=5.8 pd=40.58 ps=40.58                  $ MOS capacitor, about 1 pF
xdec2     vss    vring  vss    vss   sky130_fd_pr__nfet_01v8     w=20    l=6     ad=5.8 as=5.8 pd=40.58 ps=40.58                  $ MOS capacitor, about 1 pF

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

* Stage 1
xi1pn     p1     outp   vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.22  ad=2.9 as=2.9 pd=20.58 ps=20.58                  $ 1.5x minimum length, flicker against speed
xi1pp     p1     outp   vring  vring sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58                  $ lvt minimum length, keeps vring low
xi1nn     n1     outn   vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.22  ad=2.9 as=2.9 pd=20.58 ps=20.58
xi1np     n1     outn   vring  vring sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58
xl1an     n1     p1     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58                $ 0.15 strength, holds outputs apart
xl1ap     n1     p1     vring  vring sky130_fd_pr__pfet_01v8_lvt w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58
xl1bn     p1     n1     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58
xl1bp     p1     n1     vring  vring sky130_fd_pr__pfet_01v8_lvt w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58

* Stage 2
xi2pn     p2     p1     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.22  ad=2.9 as=2.9 pd=20.58 ps=20.58
xi2pp     p2     p1     vring  vring sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58
xi2nn     n2     n1     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.22  ad=2.9 as=2.9 pd=20.58 ps=20.58
xi2np     n2     n1     vring  vring sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58
xl2an     n2     p2     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2ap     n2     p2     vring  vring sky130_fd_pr__pfet_01v8_lvt w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58
xl2bn     p2     n2     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58
xl2bp     p2     n2     vring  vring sky130_fd_pr__pfet_01v8_lvt w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58

* Stage 3
xi3pn     outp   p2     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.22  ad=2.9 as=2.9 pd=20.58 ps=20.58
xi3pp     outp   p2     vring  vring sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58
xi3nn     outn   n2     vss    vss   sky130_fd_pr__nfet_01v8_lvt w=10    l=0.22  ad=2.9 as=2.9 pd=20.58 ps=20.58
xi3np     outn   n2     vring  vring sky130_fd_pr__pfet_01v8_lvt w=20    l=0.35  ad=5.8 as=5.8 pd=40.58 ps=40.58
xl3an     outn   outp   vss    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3ap     outn   outp   vring  vring sky130_fd_pr__pfet_01v8_lvt w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58
xl3bn     outp   outn   vss    vss   sky130_fd_pr__nfet_01v8_lvt w=1.5   l=0.3   ad=0.435 as=0.435 pd=3.58 ps=3.58
xl3bp     outp   outn   vring  vring sky130_fd_pr__pfet_01v8_lvt w=3     l=0.35  ad=0.87 as=0.87 pd=6.58 ps=6.58

* ------------------------------------------------------------------------------
* Band capacitors
* ------------------------------------------------------------------------------

* Binary MIM capacitors to vss through NMOS switches on every ring node. An open switch
* leaves its capacitor in series with the switch junction, which sets the top band.

* Bank on p1
xcp10     p1     cp10   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsp10     cp10   band0  vss    vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58                $ switch 0.5 um per 10 fF unit, about 25 ps
xcp11     p1     cp11   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.2
xsp11     cp11   band1  vss    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp12     p1     cp12   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=8.4
xsp12     cp12   band2  vss    vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp13     p1     cp13   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=16.8
xsp13     cp13   band3  vss    vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp14     p1     cp14   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=33.6
xsp14     cp14   band4  vss    vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bank on p2
xcp20     p2     cp20   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsp20     cp20   band0  vss    vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp21     p2     cp21   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.2
xsp21     cp21   band1  vss    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp22     p2     cp22   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=8.4
xsp22     cp22   band2  vss    vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp23     p2     cp23   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=16.8
xsp23     cp23   band3  vss    vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp24     p2     cp24   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=33.6
xsp24     cp24   band4  vss    vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bank on outp
xcp30     outp   cp30   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsp30     cp30   band0  vss    vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xcp31     outp   cp31   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.2
xsp31     cp31   band1  vss    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp32     outp   cp32   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=8.4
xsp32     cp32   band2  vss    vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp33     outp   cp33   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=16.8
xsp33     cp33   band3  vss    vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp34     outp   cp34   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=33.6
xsp34     cp34   band4  vss    vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bank on n1
xcn10     n1     cn10   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsn10     cn10   band0  vss    vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn11     n1     cn11   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.2
xsn11     cn11   band1  vss    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn12     n1     cn12   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=8.4
xsn12     cn12   band2  vss    vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn13     n1     cn13   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=16.8
xsn13     cn13   band3  vss    vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn14     n1     cn14   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=33.6
xsn14     cn14   band4  vss    vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bank on n2
xcn20     n2     cn20   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsn20     cn20   band0  vss    vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn21     n2     cn21   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.2
xsn21     cn21   band1  vss    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn22     n2     cn22   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=8.4
xsn22     cn22   band2  vss    vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn23     n2     cn23   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=16.8
xsn23     cn23   band3  vss    vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn24     n2     cn24   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=33.6
xsn24     cn24   band4  vss    vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bank on outn
xcn30     outn   cn30   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xsn30     cn30   band0  vss    vss   sky130_fd_pr__nfet_01v8     w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58
xcn31     outn   cn31   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=4.2
xsn31     cn31   band1  vss    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn32     outn   cn32   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=8.4
xsn32     cn32   band2  vss    vss   sky130_fd_pr__nfet_01v8     w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn33     outn   cn33   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=16.8
xsn33     cn33   band3  vss    vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
xcn34     outn   cn34   sky130_fd_pr__cap_mim_m3_1 w=2.1 l=33.6
xsn34     cn34   band4  vss    vss   sky130_fd_pr__nfet_01v8     w=8     l=0.15  ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_p1         p1     vss  6f   $ wire estimate, ring node to its capacitor bank
Cw_p2         p2     vss  6f   $ wire estimate, ring node to its capacitor bank
Cw_outp       outp   vss  6f   $ wire estimate, ring node to its capacitor bank
Cw_n1         n1     vss  6f   $ wire estimate, ring node to its capacitor bank
Cw_n2         n2     vss  6f   $ wire estimate, ring node to its capacitor bank
Cw_outn       outn   vss  6f   $ wire estimate, ring node to its capacitor bank
Cw_cp10       cp10   vss  1f   $ wire estimate
Cw_cp11       cp11   vss  1f   $ wire estimate
Cw_cp12       cp12   vss  1f   $ wire estimate
Cw_cp13       cp13   vss  1f   $ wire estimate
Cw_cp14       cp14   vss  1f   $ wire estimate
Cw_cp20       cp20   vss  1f   $ wire estimate
Cw_cp21       cp21   vss  1f   $ wire estimate
Cw_cp22       cp22   vss  1f   $ wire estimate
Cw_cp23       cp23   vss  1f   $ wire estimate
Cw_cp24       cp24   vss  1f   $ wire estimate
Cw_cp30       cp30   vss  1f   $ wire estimate
Cw_cp31       cp31   vss  1f   $ wire estimate
Cw_cp32       cp32   vss  1f   $ wire estimate
Cw_cp33       cp33   vss  1f   $ wire estimate
Cw_cp34       cp34   vss  1f   $ wire estimate
Cw_cn10       cn10   vss  1f   $ wire estimate
Cw_cn11       cn11   vss  1f   $ wire estimate
Cw_cn12       cn12   vss  1f   $ wire estimate
Cw_cn13       cn13   vss  1f   $ wire estimate
Cw_cn14       cn14   vss  1f   $ wire estimate
Cw_cn20       cn20   vss  1f   $ wire estimate
Cw_cn21       cn21   vss  1f   $ wire estimate
Cw_cn22       cn22   vss  1f   $ wire estimate
Cw_cn23       cn23   vss  1f   $ wire estimate
Cw_cn24       cn24   vss  1f   $ wire estimate
Cw_cn30       cn30   vss  1f   $ wire estimate
Cw_cn31       cn31   vss  1f   $ wire estimate
Cw_cn32       cn32   vss  1f   $ wire estimate
Cw_cn33       cn33   vss  1f   $ wire estimate
Cw_cn34       cn34   vss  1f   $ wire estimate
Cw_vring      vring  vss  8f   $ wire estimate
Cw_sum        sum    vss  4f   $ wire estimate
Cw_pdrn       pdrn   vss  3f   $ wire estimate
Cw_pcas       pcas   vss  3f   $ wire estimate
Cw_pcasd      pcasd  vss  1f   $ wire estimate
Cw_svcr       svcr   vss  2f   $ wire estimate
Cw_nref       nref   vss  3f   $ wire estimate
Cw_ib_ring    ib_ring vss 10f   $ wire estimate, route from kc_bias
Cw_preset     preset vss 10f    $ wire estimate, route from the pump's preset input

.ends kc_ring
