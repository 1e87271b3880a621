* ------------------------------------------------------------------------------
* kc_pfd.sp  TSPC phase detector with starved reset pulse
* ------------------------------------------------------------------------------

* clear is the loop's preset (active high, vdd level). It holds both flip-flops
* in reset, so that an edge taken while the pump is off does not outlast release
.subckt kc_pfd vreg vss ref div ib_pfd up rst clear

* ------------------------------------------------------------------------------
* Starving bias
* ------------------------------------------------------------------------------

XMbias_in  ib_pfd ib_pfd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ diode for ib_pfd
XMbias_cap vss    ib_pfd vss vss sky130_fd_pr__nfet_01v8 w=10 l=4  ad=2.9 as=2.9 pd=20.58 ps=20.58  $ MOS decoupling, holds the bias through the ramp edges

* ------------------------------------------------------------------------------
* Reference input stage
* ------------------------------------------------------------------------------

* ref swings to vdd above vreg, which only holds the PMOS harder off
XMref_n1 ref_b ref   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small load on the 1.8 V clock
XMref_p1 ref_b ref   vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ balanced edges
XMref_n2 clk_r ref_b vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ drives both clock gates
XMref_p2 clk_r ref_b vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ balanced edges

* ------------------------------------------------------------------------------
* Divider input stage
* ------------------------------------------------------------------------------

XMdiv_n1 div_b div   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches the reference stage
XMdiv_p1 div_b div   vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ matches the reference stage
XMdiv_n2 clk_d div_b vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ matches the reference stage
XMdiv_p2 clk_d div_b vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matches the reference stage

* ------------------------------------------------------------------------------
* Clear latch
* ------------------------------------------------------------------------------

* The sequencer drops preset just after a rising reference edge. hold follows
* clear up at once but follows it down only while ref is low, so that edge is
* never half taken and the next one sets UP. The gates of clear and ref see
* vdd-level inputs, which only hold the PMOS further off
XMhold_pc  hold_m clear  vreg   vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ release path, twice minimum for the series pair
XMhold_pr  hold_b ref    hold_m vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ release only while ref is low, small load on the 1.8 V clock
XMhold_n   hold_b clear  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ asserts at once, minimum width overcomes the weak keeper
XMhold_kn  hold_b hold   hold_k vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum keeper, holds the clear while ref is high
XMhold_kr  hold_k ref    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper off while ref is low, so the release meets no fight
XMhold_kp  hold_b hold   vreg   vreg sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, holds the release while ref is high
XMhold_on  hold   hold_b vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives the four clear gates, timing not critical
XMhold_op  hold   hold_b vreg   vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the four clear gates, timing not critical

* ------------------------------------------------------------------------------
* UP flip-flop
* ------------------------------------------------------------------------------

XMu_pc u_n0 hold  vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ cuts the precharge in clear, at vreg away from u_x
XMu_p1 u_n1 reset u_n0 vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ precharge, off in reset
XMu_p2 u_x  clk_r u_n1 vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ precharge while the clock is low
XMu_n3 u_x  reset vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ reset discharge
XMu_nc u_x  hold  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clear discharge, minimum width for the least load on u_x
XMu_p4 u_y  u_x   vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58    $ output restore in reset
XMu_n5 u_y  clk_r u_n2 vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ evaluate on the rising edge
XMu_n6 u_n2 u_x   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ evaluate on the rising edge
XMu_on up   u_y   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58    $ drives the pump gating
XMu_op up   u_y   vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ drives the pump gating

* ------------------------------------------------------------------------------
* DN flip-flop
* ------------------------------------------------------------------------------

XMd_pc d_n0 hold  vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same as UP
XMd_p1 d_n1 reset d_n0 vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same as UP
XMd_p2 d_x  clk_d d_n1 vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same as UP
XMd_n3 d_x  reset vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same as UP
XMd_nc d_x  hold  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as UP
XMd_p4 d_y  d_x   vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15   ad=0.87 as=0.87 pd=6.58 ps=6.58    $ same as UP
XMd_n5 d_y  clk_d d_n2 vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as UP
XMd_n6 d_n2 d_x   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as UP

* ------------------------------------------------------------------------------
* NOR reset and starved ramp
* ------------------------------------------------------------------------------

XMnor_p1 nor_m u_y vreg  vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ series pair, wide for a fast both edge
XMnor_p2 both  d_y nor_m vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ series pair, wide for a fast both edge
XMnor_n1 both  u_y vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ pulse end edge
XMnor_n2 both  d_y vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ pulse end edge

* The ramp runs down from vreg at 28 times ib_pfd into a MIM capacitor and
* trips an inverter near 0.6 V, so the ramp time grows with vreg. The weak
* pull-up of that inverter adds a delay that falls with vreg and cancels it
XMramp_pre ramp   both   vreg   vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ precharge between pulses
XMramp_sw  ramp   both   ramp_m vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15    ad=1.16 as=1.16 pd=8.58 ps=8.58      $ starts the ramp
XMramp_src ramp_m ib_pfd vss    vss  sky130_fd_pr__nfet_01v8 w=28 l=0.5   ad=4.06 as=8.12 pd=0.58 ps=29.16     $ 28 times ib_pfd, two fingers
XCramp     ramp   vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                 $ ramp capacitor, 35 fF
XMtrip_n   trip   ramp   vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ trip near 0.6 V
XMtrip_p   trip   ramp   vreg   vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ weak pull-up, sets the vreg slope
XMres_n    trip_b trip   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15    ad=0.29 as=0.29 pd=2.58 ps=2.58      $ reset buffer
XMres_p    trip_b trip   vreg   vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15    ad=0.58 as=0.58 pd=4.58 ps=4.58      $ reset buffer
XMres2_n   reset  trip_b vss    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15    ad=0.87 as=0.87 pd=6.58 ps=6.58      $ drives four reset gates
XMres2_p   reset  trip_b vreg   vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15    ad=1.74 as=1.74 pd=12.58 ps=12.58    $ drives four reset gates

* ------------------------------------------------------------------------------
* Reset output
* ------------------------------------------------------------------------------

* The pulse ends on the ramp trip through one NOR, not on the flip-flop reset,
* so the reset propagation through the flip-flops stays out of t_rst. The
* slowly rising trip cuts the NOR off before its output reaches vreg, so two
* inverters restore the pulse to the rail; the pump's reset path loses a runt
XMbb_n   both_b both   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ both inverse
XMbb_p   both_b both   vreg  vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ both inverse
XMrst_pa rst_m  both_b vreg  vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ NOR of both_b and trip
XMrst_pb rst_nor trip  rst_m vreg sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ NOR of both_b and trip
XMrst_na rst_nor both_b vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NOR of both_b and trip
XMrst_nb rst_nor trip  vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ NOR of both_b and trip, pulse end

* The runt on rst_nor peaks near 0.95 V at slow_cold, so XMrb1 is skewed low
* and kept small. Its weak rise is helped by XMrb1_a once trip_b falls, which
* happens only after the pulse has ended
XMrb1_n  rst_b  rst_nor vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ restores the runt, light load on rst_nor
XMrb1_p  rst_b  rst_nor vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ restores the runt, half of XMrb1_n for a low threshold
XMrb1_a  rst_b  trip_b  vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ pulse end, fast rst_b rise into 12 um of XMrb2
XMrb2_n  rst    rst_b   vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ pulse end into the drawn pump's 13 fF and 23 um of gate
XMrb2_p  rst    rst_b   vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ brings a 170 ps pulse to vreg on the drawn pump's input

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_ref_b   ref_b  vss  1f $ wire estimate
Cw_clk_r   clk_r  vss  2f $ wire estimate
Cw_div_b   div_b  vss  1f $ wire estimate
Cw_clk_d   clk_d  vss  2f $ wire estimate
Cw_u_x     u_x    vss  1f $ wire estimate
Cw_u_y     u_y    vss  1f $ wire estimate
Cw_d_x     d_x    vss  1f $ wire estimate
Cw_d_y     d_y    vss  1f $ wire estimate
Cw_both    both   vss  1f $ wire estimate
Cw_ramp    ramp   vss  1f $ wire estimate
Cw_ramp_m  ramp_m vss  1f $ wire estimate
Cw_trip    trip   vss  1f $ wire estimate
Cw_trip_b  trip_b vss  1f $ wire estimate
Cw_reset   reset  vss  3f $ wire estimate
Cw_both_b  both_b vss  1f $ wire estimate
Cw_rst_m   rst_m  vss  1f $ wire estimate
Cw_rst_nor rst_nor vss 1f $ wire estimate
Cw_rst_b   rst_b  vss  1f $ wire estimate
Cw_hold_b  hold_b vss  1f $ wire estimate
Cw_hold    hold   vss  2f $ wire estimate, to both flip-flops
Cw_up      up     vss  5f $ wire estimate, route to the pump
Cw_rst     rst    vss  5f $ wire estimate, route to the pump

.ends kc_pfd
