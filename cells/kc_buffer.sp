* ------------------------------------------------------------------------------
* kc_buffer.sp  Differential to 1.8 V clock buffer
* ------------------------------------------------------------------------------

.subckt kc_buffer vreg vdd vss ib_buf inp inn out

* The amplifiers and the latch run from vreg, so that only the two driver
* stages see vdd ripple. The level shift happens in Nd2 and Pd2.

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XNbias    ib_buf  ib_buf  vss     vss   sky130_fd_pr__nfet_01v8     w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ 20 uA diode, long for matching

* ------------------------------------------------------------------------------
* Input amplifiers
* ------------------------------------------------------------------------------
* Two mirror-loaded pairs of opposite polarity. Each edge reaches the
* latch once through a mirror and once directly, so the slow mirror path
* is shared equally by rising and falling edges.

XNtaila   taila   ib_buf  vss     vss   sky130_fd_pr__nfet_01v8     w=96    l=0.5  nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ wide, in triode it sets the pair's current
XNpa      amp_a   inp     taila   vss   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt for the ring's 0.47 V common mode
XNma      mir_a   inn     taila   vss   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches Npa
XPma      mir_a   mir_a   vreg    vreg  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror diode
XPoa      amp_a   mir_a   vreg    vreg  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twice the diode, fast rise of amp_a

XNtailb   tailb   ib_buf  vss     vss   sky130_fd_pr__nfet_01v8     w=96    l=0.5  nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ wide, in triode it sets the pair's current
XNpb      amp_b   inn     tailb   vss   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ lvt for the ring's 0.47 V common mode
XNmb      mir_b   inp     tailb   vss   sky130_fd_pr__nfet_01v8_lvt w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches Npb
XPmb      mir_b   mir_b   vreg    vreg  sky130_fd_pr__pfet_01v8     w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ mirror diode
XPob      amp_b   mir_b   vreg    vreg  sky130_fd_pr__pfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ twice the diode, fast rise of amp_b

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

XNsa      lat_a   amp_a   vss     vss   sky130_fd_pr__nfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives the driver's gates, low offset
XPsa      lat_a   amp_a   vreg    vreg  sky130_fd_pr__pfet_01v8     w=7.5   l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58  $ 2.5x Nsa, trip near vreg/2
XNsb      lat_b   amp_b   vss     vss   sky130_fd_pr__nfet_01v8     w=3     l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58   $ matches Nsa
XPsb      lat_b   amp_b   vreg    vreg  sky130_fd_pr__pfet_01v8     w=7.5   l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58  $ matches Psa

XNxa      lat_a   lat_b   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, aligns the two phases
XPxa      lat_a   lat_b   vreg    vreg  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ weak, aligns the two phases
XNxb      lat_b   lat_a   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak, aligns the two phases
XPxb      lat_b   lat_a   vreg    vreg  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ weak, aligns the two phases

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
* lat_b carries a copy of the first driver stage so that both latch
* nodes see the same load.

XNd2      drv2    lat_a   vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ trip centres the duty over corners
XPd2      drv2    lat_a   vdd     vdd   sky130_fd_pr__pfet_01v8     w=7.5   l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58  $ fanout 3 to Pd3
XNd3      out     drv2    vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=0.15 ad=2.9    as=2.9    pd=20.58  ps=20.58  $ about 80 ps into 200 fF
XPd3      out     drv2    vdd     vdd   sky130_fd_pr__pfet_01v8     w=25    l=0.15 ad=7.25   as=7.25   pd=50.58  ps=50.58  $ equal rise and fall

XNdd      spare   lat_b   vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   $ copy of Nd2
XPdd      spare   lat_b   vdd     vdd   sky130_fd_pr__pfet_01v8     w=7.5   l=0.15 ad=2.175  as=2.175  pd=15.58  ps=15.58  $ copy of Pd2

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_ib_buf ib_buf  vss     3f    $ wire estimate
Cw_taila  taila   vss     2f    $ wire estimate
Cw_tailb  tailb   vss     2f    $ wire estimate
Cw_amp_a  amp_a   vss     2f    $ wire estimate
Cw_amp_b  amp_b   vss     2f    $ wire estimate
Cw_mir_a  mir_a   vss     2f    $ wire estimate
Cw_mir_b  mir_b   vss     2f    $ wire estimate
Cw_lat_a  lat_a   vss     3f    $ wire estimate
Cw_lat_b  lat_b   vss     3f    $ wire estimate
Cw_drv2   drv2    vss     5f    $ wire estimate
Cw_spare  spare   vss     2f    $ wire estimate

.ends kc_buffer
