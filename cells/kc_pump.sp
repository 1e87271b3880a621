* ------------------------------------------------------------------------------
* kc_pump.sp  Unipolar cascode pump with sample-hold switch
* ------------------------------------------------------------------------------

.subckt kc_pump vdd vreg vss up rst icp_ref trim0 trim1 trim2 trim3 trim4 pump_en preset vpreset vctrl

* ------------------------------------------------------------------------------
* Trim mirror
* ------------------------------------------------------------------------------

XMref  icp_ref icp_ref vss  vss sky130_fd_pr__nfet_01v8 w=8 l=2       ad=2.32 as=2.32 pd=16.58 ps=16.58   $ diode for icp_ref, eight units of 0.75 uA
XMbase tb      icp_ref vss  vss sky130_fd_pr__nfet_01v8 w=12 l=2      ad=3.48 as=3.48 pd=24.58 ps=24.58  $ twelve units always on
XMt0   t0      icp_ref vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2       ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one unit
XMt1   t1      icp_ref vss  vss sky130_fd_pr__nfet_01v8 w=2 l=2       ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two units
XMt2   t2      icp_ref vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2       ad=1.16 as=1.16 pd=8.58 ps=8.58   $ four units
XMt3   t3      icp_ref vss  vss sky130_fd_pr__nfet_01v8 w=8 l=2       ad=2.32 as=2.32 pd=16.58 ps=16.58   $ eight units
XMt4   t4      icp_ref vss  vss sky130_fd_pr__nfet_01v8 w=16 l=2      ad=4.64 as=4.64 pd=32.58 ps=32.58  $ sixteen units
XMs0   tsum    trim0   t0   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58   $ trim switch
XMs1   tsum    trim1   t1   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58   $ trim switch
XMs2   tsum    trim2   t2   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58   $ trim switch
XMs3   tsum    trim3   t3   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ trim switch
XMs4   tsum    trim4   t4   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ trim switch
XMsb   tsum    vdd     tb   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58   $ matches the trim switches
XMen   vbp     pump_en tsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58   $ pump enable
XMoff  vbp     pump_en vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds every source off when disabled

* ------------------------------------------------------------------------------
* Cascode biases
* ------------------------------------------------------------------------------

* Fixed 6 uA legs. vbpc sits about 0.72 V below vdd, which leaves the UP source
* about 0.15 V and keeps its cascode saturated up to about vdd - 0.3 V. vbnc
* does the same for the sink, down to about 0.3 V
XMcb_n  vbpc icp_ref vss vss sky130_fd_pr__nfet_01v8     w=8 l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 6 uA copy of icp_ref
XMcb_p  vbpc vbpc    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58   $ diode, Vsg of the cascode plus 0.2 V
XMcb_pm vbnc vbpc    vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 6 uA into the NMOS bias diode
XMcb_nd vbnc vbnc    vss vss sky130_fd_pr__nfet_01v8     w=3 l=1    ad=0.87 as=0.87 pd=6.58 ps=6.58   $ diode, Vgs of the sink cascode plus 0.12 V

* ------------------------------------------------------------------------------
* UP source and reset sink
* ------------------------------------------------------------------------------

* Wide-swing mirrors: each replica leg repeats its output leg, so the ratio holds
* at every trim code although the cascode gates are fixed
XMpd   pd_m   vbp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1   ad=6.96 as=9.28 pd=1.74 ps=18.32  $ Icp replica, main
XMpdc  vbp    vbpc pd_m  vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=6.96 as=8.12 pd=1.74 ps=10.03   $ Icp replica, cascode, repeats XMupc
XMup   up_m   vbp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1   ad=6.96 as=9.28 pd=1.74 ps=18.32  $ UP source, 1x, about 0.15 V Vdsat at 32 uA
XMupc  source vbpc up_m  vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=6.96 as=8.12 pd=1.74 ps=10.03   $ UP cascode, half of 96/1 for half the drain capacitance to vdd, 3 to 5 % from 0.3 to 1.3 V at slow
XMrep  rep_m  vbp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1   ad=6.96 as=9.28 pd=1.74 ps=18.32  $ Icp copy for the sink
XMrepc vbn_d  vbpc rep_m vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=6.96 as=8.12 pd=1.74 ps=10.03   $ copy cascode, repeats XMupc
XMndc  vbn_d  vbnc nd_m  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ sink replica, cascode
XMnd   nd_m   vbn_d vss  vss sky130_fd_pr__nfet_01v8     w=8 l=0.5  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ sink replica, main
XMrst  rst_m  vbn_d vss  vss sky130_fd_pr__nfet_01v8     w=80 l=0.5 ad=11.6 as=13.92 pd=2.9 ps=19.48  $ reset sink, 10x the replica
XMrstc sink   vbnc rst_m vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 ad=11.6 as=13.92 pd=2.9 ps=19.48  $ reset cascode, low Vt for the window bottom

* ------------------------------------------------------------------------------
* Steering pairs
* ------------------------------------------------------------------------------

* The UP pair and the sample switch's PMOS sit in an n-well on vreg, not vdd. A
* junction to vdd on the source node or on Cs passes C*dvdd/dt into Cs through
* each pulse, and vreg holds 100 MHz ripple about 60 dB down

XMsu_cs cs    g_ucs  source vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ UP onto Cs, on from 0 V down to Cs = 0.3 V
XMsu_dm dummy g_udm  source vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35  ad=1.16 as=1.16 pd=8.58 ps=8.58   $ UP into the dummy node
XMsr_cs cs    g_rcs  sink   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ reset sink from Cs, 400 uA at 1.5 V gate
XMsr_dm dummy g_rdm  sink   vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15  ad=1.74 as=1.74 pd=12.58 ps=12.58   $ reset sink from the dummy node

* ------------------------------------------------------------------------------
* Steering drive
* ------------------------------------------------------------------------------

* Guard pair: the sample switch opens one gate after the raw inputs, so the
* three gates to the steering are its guard. More gates lose a 0.2 ns pulse at
* the slow corner
XMua_n up_1    up      vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ guard, as Mra_n
XMua_p up_1    up      vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ guard, as Mra_p
XMub_n up_s    up_1    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ guard, slow trailing edge widens UP by about 50 ps to centre its error
XMub_p up_s    up_1    vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ guard, widest single finger for up_s

* Phase split: an inverter against an always-on pass gate of the same delay
XMus_n up_n    up_s    vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ inverted phase
XMus_p up_n    up_s    vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ inverted phase
XMut_n up_p    vreg    up_s    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ true phase
XMut_p up_p    vss     up_s    vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ true phase

* Skewed drivers: fast falls and slow rises, so the PMOS gates cross near 0.3 V
* and both PMOS conduct through every edge (make-before-break)
XMgu1_n g_ucs   up_p    vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Cs gate, fast fall into 23 fF of wiring
XMgu1_p g_ucs   up_p    vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Cs gate, slow rise
XMgu2_n g_udm   up_n    vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy gate, fast fall
XMgu2_p g_udm   up_n    vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy gate, slow rise

XMra_n rst_1   rst     vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ guard, pulls its wiring plus Mrb fast on the leading edge
XMra_p rst_1   rst     vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ guard, trailing edge a little slower than the leading one
XMrb_n rst_s   rst_1   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ guard, trailing edge of rst_s, sets the reset width with Mrs_p
XMrb_p rst_s   rst_1   vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ guard, leading edge of rst_s, widest single finger for 19 fF of wiring and the split

* Reset phase split: the true phase comes from rst_n through a further
* inverter. A pass gate from rst_s passes a slow_cold runt only to about 0.66 V,
* which leaves the dummy gate on through the pulse
XMrs_n rst_n   rst_s   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverted phase, leading edge into Mgr1 and Mrt
XMrs_p rst_n   rst_s   vreg vreg sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ inverted phase, trailing edge, trims the reset width on Cs
XMrt_n rst_p   rst_n   vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ true phase, fast fall releases the dummy gate early
XMrt_p rst_p   rst_n   vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ true phase, rises in time for the dummy gate to fall within the pulse

* Skewed drivers. The dummy gate follows the Cs gate one stage later, so both
* NMOS conduct at the leading edge. At the trailing edge the fast rst_p fall and
* g_rdm rise overtake the slow g_rcs fall, and the gates cross above 0.85 V at
* slow_cold (make-before-break)
XMgr1_n g_rcs   rst_n   vss  vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ Cs gate, slow fall so the dummy gate rises first
XMgr1_p g_rcs   rst_n   vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Cs gate, fast rise into 17 fF of wiring, Msr_cs and Mqc_n2
XMgr2_n g_rdm   rst_p   vss  vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy gate, falls one stage after the Cs gate rises
XMgr2_p g_rdm   rst_p   vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy gate, fast rise ahead of the Cs gate fall

* ------------------------------------------------------------------------------
* Switch gating
* ------------------------------------------------------------------------------

* The switch opens one gate after either input rises. It stays open while the
* guard pair still carries a pulse and closes only after both Cs steering gates
* are off and a further two-gate delay has passed
XMuo_n  ucs_on  g_ucs   vss   vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Cs PMOS on, fast fall into 18 fF of wiring and the NOR
XMuo_p  ucs_on  g_ucs   vreg  vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Cs PMOS on, threshold as before

XMqb_p1 qb_m    up_s    vreg  vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR of the late taps
XMqb_p2 quiet_b rst_s   qb_m  vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR of the late taps
XMqb_n1 quiet_b up_s    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR of the late taps, 2 um so the hold comes before the 0.2 ns pulse ends
XMqb_n2 quiet_b rst_s   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR of the late taps, 2 um so the hold comes before the 0.2 ns pulse ends
XMqc_p1 qc_m    g_rcs   vreg  vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR of the steering states, early input at the rail, light on g_rcs
XMqc_p2 quiet_c ucs_on  qc_m  vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NOR of the steering states, late input at the output, 18 fF of wiring
XMqc_n1 quiet_c ucs_on  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR of the steering states, 2 um for 10 fF of wiring
XMqc_n2 quiet_c g_rcs   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR of the steering states, light on g_rcs
XMqd1_n qd1     quiet_c vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ close guard delay, fall into 17 fF of wiring
XMqd1_p qd1     quiet_c vreg  vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ close guard delay, for 10 fF of wiring
XMqd2_n quiet_d qd1     vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ close guard delay, fast fall holds the switch open
XMqd2_p quiet_d qd1     vreg  vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ close guard delay, release into 17 fF of wiring

XMnb_p1 sw_nbd  quiet_b vreg  vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND, fast rise holds the switch open
XMnb_p2 sw_nbd  quiet_d vreg  vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND, fast rise holds the switch open
XMnb_n1 sw_nbd  quiet_d nb_m  vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND, late input at the output, 14 fF of wiring
XMnb_n2 nb_m    quiet_b vss   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND, early input at the rail
XMsc_p1 sc_m1   up      vreg  vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15    ad=2.61 as=2.61 pd=18.58 ps=18.58 $ NOR3, three in series close the switch into 29 fF of wiring
XMsc_p2 sc_m2   rst     sc_m1 vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15    ad=2.61 as=2.61 pd=18.58 ps=18.58 $ NOR3, three in series close the switch into 29 fF of wiring
XMsc_p3 sw_close sw_nbd sc_m2 vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15    ad=2.61 as=2.61 pd=18.58 ps=18.58 $ NOR3, three in series close the switch into 29 fF of wiring
XMsc_n1 sw_close up     vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR3, opens the switch at once into 25 fF of wiring and the switch gates
XMsc_n2 sw_close rst    vss   vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR3, opens the switch at once into 25 fF of wiring and the switch gates
XMsc_n3 sw_close sw_nbd vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58    $ NOR3
XMso_n  sw_open sw_close vss   vss  sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS gate drive, low threshold so sw_open falls with the sw_close rise
XMso_p  sw_open sw_close vreg  vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ PMOS gate drive, 22 fF of wiring and XMtg_p

* ------------------------------------------------------------------------------
* Sample capacitor and switch
* ------------------------------------------------------------------------------

XCs        cs      vss     sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ Cs, about 0.5 pF
XMtg_n vctrl sw_close cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sample switch, low side, settles Cs within 17 ns at slow_cold
XMtg_p vctrl sw_open  cs vreg sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sample switch, high side

* Half-size devices on vctrl, gated in antiphase, take back the charge that the
* switch's channel and overlap put on vctrl while it is open
XMsd_n vctrl sw_open  vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ injection dummy, half of the low side
XMsd_p vctrl sw_close vctrl vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ injection dummy, half of the high side, in its well

* ------------------------------------------------------------------------------
* Dummy node
* ------------------------------------------------------------------------------

* Nine Icp units feed the dummy node, which is what it loses between pulses, so
* the buffer carries only its own fixed 24 uA there
XMcomp  comp_m vbp   vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=432 l=1   ad=62.64 as=64.96 pd=15.66 ps=32.24 $ 9 Icp, nine UP units
XMcompc dummy  vbpc  comp_m vdd sky130_fd_pr__pfet_01v8_lvt w=432 l=0.5 ad=62.64 as=64.96 pd=15.66 ps=32.24 $ 9 Icp cascode
XMfix   dummy  vbpc  vdd    vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1    ad=3.48 as=3.48 pd=24.58 ps=24.58  $ fixed 24 uA for the shunt

* Ten 2 pF units hold the dummy node through the pulses: a 0.2 ns reset moves
* 400 uA, which the buffer cannot follow
XCdm0      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 1 of 10
XCdm1      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 2 of 10
XCdm2      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 3 of 10
XCdm3      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 4 of 10
XCdm4      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 5 of 10
XCdm5      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 6 of 10
XCdm6      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 7 of 10
XCdm7      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 8 of 10
XCdm8      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 9 of 10
XCdm9      dummy   vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dummy hold, 10 of 10

* ------------------------------------------------------------------------------
* Dummy-node and preset buffer
* ------------------------------------------------------------------------------

XMpre_inv_n preset_b preset   vss     vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset inverse
XMpre_inv_p preset_b preset   vdd     vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ preset inverse
XMmx_cn     buf_in   preset_b vctrl   vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58    $ buffer input from vctrl
XMmx_cp     buf_in   preset   vctrl   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35    ad=0.29 as=0.29 pd=2.58 ps=2.58    $ buffer input from vctrl
XMmx_pn     buf_in   preset   vpreset vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58    $ buffer input from vpreset
XMmx_pp     buf_in   preset_b vpreset vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35    ad=0.29 as=0.29 pd=2.58 ps=2.58    $ buffer input from vpreset
XMps_n      vctrl    preset   dummy   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ preset switch
XMps_p      vctrl    preset_b dummy   vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ preset switch

* Two transconductors share the shunt gate, so one pair conducts anywhere in
* the window. The shunt gate is an integrator on Cc with Rc as its zero
XMbn_tail bn_t  icp_ref vss  vss sky130_fd_pr__nfet_01v8     w=16 l=2  ad=2.32 as=4.64 pd=0.58 ps=17.16 $ 12 uA tail
XMbn_1    bn_d  dummy   bn_t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS pair, feedback
XMbn_2    sh_g  buf_in  bn_t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS pair, reference
XMbn_m1   bn_d  bn_d    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS mirror load, long for a low offset
XMbn_m2   sh_g  bn_d    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS mirror load, long for a low offset
XMbp_tail bp_t  vbpc    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1   ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 12 uA tail
XMbp_1    bp_d  dummy   bp_t vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS pair, feedback
XMbp_2    sh_g  buf_in  bp_t vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ PMOS pair, reference
XMbp_m1   bp_d  bp_d    vss  vss sky130_fd_pr__nfet_01v8     w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS mirror load, long for a low offset
XMbp_m2   sh_g  bp_d    vss  vss sky130_fd_pr__nfet_01v8     w=4 l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS mirror load, long for a low offset
XRc       sh_g  sh_z    vss      sky130_fd_pr__res_high_po w=0.35 l=7 $ Rc, about 40 kOhm, with the drawn dummy-node wiring
XCc       sh_z  vss         sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ Cc, about 2 pF, with the drawn dummy-node wiring
XMsh      dummy sh_g    vss  vss sky130_fd_pr__nfet_01v8     w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shunt, sinks the fixed 24 uA

.ends kc_pump
