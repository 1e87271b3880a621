* Kohlinkclock detector bench
* ------------------------------------------------------------------------------
* pfd.sp  Reset width, reset delay, supply slopes and reset charge
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------

.param vregv = {vdd*5/6}
.param step  = 20m
.param edge  = 80p
.param lead  = 2n
.param per   = 20n
.param high  = {per/2 - edge}
.param v_rst = 0.45

* ------------------------------------------------------------------------------
* One detector per supply point
* ------------------------------------------------------------------------------

* Each detector has its own bias cell and its own pump as load. The reference
* swings to that detector's vdd and the divider to its vreg, both through 1 kOhm

Vdd_nom    vdd_nom   0 {vdd}
Vregp_nom  vregp_nom 0 {vregv}
Vregq_nom  vregq_nom 0 {vregv}
Vref_nom   refs_nom  0 PULSE(0 {vdd} 5n {edge} {edge} {high} {per})
Vdiv_nom   divs_nom  0 PULSE(0 {vregv} {5n+lead} {edge} {edge} {high} {per})
Rref_nom   refs_nom  ref_nom 1k
Rdiv_nom   divs_nom  div_nom 1k
Xbias_nom  vdd_nom 0 vdd_nom vref_nom icp_nom ibr_nom ibp_nom ibb_nom 0 0 vpre_nom ibg_nom kc_bias
Vib_nom    ibp_nom   ibq_nom 0
Xpfd_nom   vregp_nom 0 ref_nom div_nom ibq_nom up_nom rst_nom 0 kc_pfd
Xpump_nom  vdd_nom vregq_nom 0 up_nom rst_nom icp_nom vdd_nom 0 0 0 0 vdd_nom 0 vpre_nom vctrl_nom kc_pump
Vctrl_nom  vctrl_nom 0 0.8
XMreg_nom  ibr_nom ibr_nom 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_nom  ibb_nom ibb_nom 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_nom ibg_nom ibg_nom 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The divider leads by the same time, so the net charge must come out negative
Vdd_lag    vdd_lag   0 {vdd}
Vregp_lag  vregp_lag 0 {vregv}
Vregq_lag  vregq_lag 0 {vregv}
Vref_lag   refs_lag  0 PULSE(0 {vdd} 5n {edge} {edge} {high} {per})
Vdiv_lag   divs_lag  0 PULSE(0 {vregv} {5n-lead} {edge} {edge} {high} {per})
Rref_lag   refs_lag  ref_lag 1k
Rdiv_lag   divs_lag  div_lag 1k
Xbias_lag  vdd_lag 0 vdd_lag vref_lag icp_lag ibr_lag ibp_lag ibb_lag 0 0 vpre_lag ibg_lag kc_bias
Vib_lag    ibp_lag   ibq_lag 0
Xpfd_lag   vregp_lag 0 ref_lag div_lag ibq_lag up_lag rst_lag 0 kc_pfd
Xpump_lag  vdd_lag vregq_lag 0 up_lag rst_lag icp_lag vdd_lag 0 0 0 0 vdd_lag 0 vpre_lag vctrl_lag kc_pump
Vctrl_lag  vctrl_lag 0 0.8
XMreg_lag  ibr_lag ibr_lag 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_lag  ibb_lag ibb_lag 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_lag ibg_lag ibg_lag 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vdd_rh    vdd_rh   0 {vdd}
Vregp_rh  vregp_rh 0 {vregv+step}
Vregq_rh  vregq_rh 0 {vregv+step}
Vref_rh   refs_rh  0 PULSE(0 {vdd} 5n {edge} {edge} {high} {per})
Vdiv_rh   divs_rh  0 PULSE(0 {vregv+step} {5n+lead} {edge} {edge} {high} {per})
Rref_rh   refs_rh  ref_rh 1k
Rdiv_rh   divs_rh  div_rh 1k
Xbias_rh  vdd_rh 0 vdd_rh vref_rh icp_rh ibr_rh ibp_rh ibb_rh 0 0 vpre_rh ibg_rh kc_bias
Vib_rh    ibp_rh   ibq_rh 0
Xpfd_rh   vregp_rh 0 ref_rh div_rh ibq_rh up_rh rst_rh 0 kc_pfd
Xpump_rh  vdd_rh vregq_rh 0 up_rh rst_rh icp_rh vdd_rh 0 0 0 0 vdd_rh 0 vpre_rh vctrl_rh kc_pump
Vctrl_rh  vctrl_rh 0 0.8
XMreg_rh  ibr_rh ibr_rh 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_rh  ibb_rh ibb_rh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_rh ibg_rh ibg_rh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vdd_rl    vdd_rl   0 {vdd}
Vregp_rl  vregp_rl 0 {vregv-step}
Vregq_rl  vregq_rl 0 {vregv-step}
Vref_rl   refs_rl  0 PULSE(0 {vdd} 5n {edge} {edge} {high} {per})
Vdiv_rl   divs_rl  0 PULSE(0 {vregv-step} {5n+lead} {edge} {edge} {high} {per})
Rref_rl   refs_rl  ref_rl 1k
Rdiv_rl   divs_rl  div_rl 1k
Xbias_rl  vdd_rl 0 vdd_rl vref_rl icp_rl ibr_rl ibp_rl ibb_rl 0 0 vpre_rl ibg_rl kc_bias
Vib_rl    ibp_rl   ibq_rl 0
Xpfd_rl   vregp_rl 0 ref_rl div_rl ibq_rl up_rl rst_rl 0 kc_pfd
Xpump_rl  vdd_rl vregq_rl 0 up_rl rst_rl icp_rl vdd_rl 0 0 0 0 vdd_rl 0 vpre_rl vctrl_rl kc_pump
Vctrl_rl  vctrl_rl 0 0.8
XMreg_rl  ibr_rl ibr_rl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_rl  ibb_rl ibb_rl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_rl ibg_rl ibg_rl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vdd_dh    vdd_dh   0 {vdd+step}
Vregp_dh  vregp_dh 0 {vregv}
Vregq_dh  vregq_dh 0 {vregv}
Vref_dh   refs_dh  0 PULSE(0 {vdd+step} 5n {edge} {edge} {high} {per})
Vdiv_dh   divs_dh  0 PULSE(0 {vregv} {5n+lead} {edge} {edge} {high} {per})
Rref_dh   refs_dh  ref_dh 1k
Rdiv_dh   divs_dh  div_dh 1k
Xbias_dh  vdd_dh 0 vdd_dh vref_dh icp_dh ibr_dh ibp_dh ibb_dh 0 0 vpre_dh ibg_dh kc_bias
Vib_dh    ibp_dh   ibq_dh 0
Xpfd_dh   vregp_dh 0 ref_dh div_dh ibq_dh up_dh rst_dh 0 kc_pfd
Xpump_dh  vdd_dh vregq_dh 0 up_dh rst_dh icp_dh vdd_dh 0 0 0 0 vdd_dh 0 vpre_dh vctrl_dh kc_pump
Vctrl_dh  vctrl_dh 0 0.8
XMreg_dh  ibr_dh ibr_dh 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_dh  ibb_dh ibb_dh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_dh ibg_dh ibg_dh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vdd_dl    vdd_dl   0 {vdd-step}
Vregp_dl  vregp_dl 0 {vregv}
Vregq_dl  vregq_dl 0 {vregv}
Vref_dl   refs_dl  0 PULSE(0 {vdd-step} 5n {edge} {edge} {high} {per})
Vdiv_dl   divs_dl  0 PULSE(0 {vregv} {5n+lead} {edge} {edge} {high} {per})
Rref_dl   refs_dl  ref_dl 1k
Rdiv_dl   divs_dl  div_dl 1k
Xbias_dl  vdd_dl 0 vdd_dl vref_dl icp_dl ibr_dl ibp_dl ibb_dl 0 0 vpre_dl ibg_dl kc_bias
Vib_dl    ibp_dl   ibq_dl 0
Xpfd_dl   vregp_dl 0 ref_dl div_dl ibq_dl up_dl rst_dl 0 kc_pfd
Xpump_dl  vdd_dl vregq_dl 0 up_dl rst_dl icp_dl vdd_dl 0 0 0 0 vdd_dl 0 vpre_dl vctrl_dl kc_pump
Vctrl_dl  vctrl_dl 0 0.8
XMreg_dl  ibr_dl ibr_dl 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_dl  ibb_dl ibb_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_dl ibg_dl ibg_dl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The reset alone, at the window's bottom where the pump's charge error is
* largest. up drives a second pump of its own with its own bias, whose Cs is
* held at 0.8 V with its reset steered on, so that its Cs source carries the
* sink current Irst between UP pulses
Vdd_one    vdd_one   0 {vdd}
Vregp_one  vregp_one 0 {vregv}
Vregq_one  vregq_one 0 {vregv}
Vref_one   refs_one  0 PULSE(0 {vdd} 5n {edge} {edge} {high} {per})
Vdiv_one   divs_one  0 PULSE(0 {vregv} {5n+lead} {edge} {edge} {high} {per})
Rref_one   refs_one  ref_one 1k
Rdiv_one   divs_one  div_one 1k
Xbias_one  vdd_one 0 vdd_one vref_one icp_one ibr_one ibp_one ibb_one 0 0 vpre_one ibg_one kc_bias
Xpfd_one   vregp_one 0 ref_one div_one ibp_one up_one rst_one 0 kc_pfd
Xpump_one  vdd_one vregq_one 0 0 rst_one icp_one vdd_one 0 0 0 0 vdd_one 0 vpre_one vctrl_one kc_pump
Vctrl_one  vctrl_one 0 {v_rst}
XMreg_one  ibr_one ibr_one 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_one  ibb_one ibb_one 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_one ibg_one ibg_one 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xbias_snk  vdd_one 0 vdd_one vref_snk icp_snk ibr_snk ibp_snk ibb_snk 0 0 vpre_snk ibg_snk kc_bias
Xpump_snk  vdd_one vregq_one 0 up_one vregq_one icp_snk vdd_one 0 0 0 0 vdd_one 0 vpre_snk vctrl_snk kc_pump
Vctrl_snk  vctrl_snk 0 0.8
Vcs_snk    xpump_snk.cs 0 0.8
XMpfd_snk  ibp_snk ibp_snk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreg_snk  ibr_snk ibr_snk 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1  ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbuf_snk  ibb_snk ibb_snk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_snk ibg_snk ibg_snk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap reltol=1e-4

.control
set num_threads=1

* A failed measure leaves a value no run can give, and the figures are then
* withheld
set measures = ( w_nom w_rh w_rl w_dh w_dl d_nom u_nom q_lead q_lag rst_top i_reg i_bias
+ w_one q_one i_snk rst_one_top )
foreach name $measures
  let $name = 1e30
end

tran 2p 45n 0 5p

* ------------------------------------------------------------------------------
* Reset width at each supply point
* ------------------------------------------------------------------------------

let hnom = @vregp_nom[dc]/2
let hrh  = @vregp_rh[dc]/2
let hrl  = @vregp_rl[dc]/2
let hdh  = @vregp_dh[dc]/2
let hdl  = @vregp_dl[dc]/2
meas tran w_nom trig v(rst_nom) val=hnom rise=2 targ v(rst_nom) val=hnom fall=2
meas tran w_rh  trig v(rst_rh)  val=hrh  rise=2 targ v(rst_rh)  val=hrh  fall=2
meas tran w_rl  trig v(rst_rl)  val=hrl  rise=2 targ v(rst_rl)  val=hrl  fall=2
meas tran w_dh  trig v(rst_dh)  val=hdh  rise=2 targ v(rst_dh)  val=hdh  fall=2
meas tran w_dl  trig v(rst_dl)  val=hdl  rise=2 targ v(rst_dl)  val=hdl  fall=2
meas tran d_nom trig v(div_nom) val=hnom rise=2 targ v(up_nom)  val=hnom fall=2
meas tran u_nom trig v(up_nom)  val=hnom rise=2 targ v(up_nom)  val=hnom fall=2

* ------------------------------------------------------------------------------
* Net charge a cycle into vctrl, and the reset pulse's height
* ------------------------------------------------------------------------------

meas tran q_lead integ i(vctrl_nom) from=20n to=40n
meas tran q_lag  integ i(vctrl_lag) from=20n to=40n
meas tran rst_top max v(rst_nom) from=20n to=40n

* ------------------------------------------------------------------------------
* Power from vdd at the detector's own share
* ------------------------------------------------------------------------------

meas tran i_reg avg i(vregp_nom) from=25n to=45n
meas tran i_bias avg i(vib_nom) from=25n to=45n

* ------------------------------------------------------------------------------
* Charge of the reset alone against Irst times its width
* ------------------------------------------------------------------------------

let hone = @vregp_one[dc]/2
meas tran w_one trig v(rst_one) val=hone rise=2 targ v(rst_one) val=hone fall=2
meas tran q_one integ i(vctrl_one) from=20n to=40n
meas tran i_snk avg i(vcs_snk) from=31n to=44n
meas tran rst_one_top max v(rst_one) from=20n to=40n

let missing = 0
foreach name $measures
  let missing = missing + ($name gt 1e29)
end

if missing eq 0
  let t_rst_ps = 1e12*w_nom
  let trst_sens_vreg_ps_per_mv = 1e12*(w_rh - w_rl)/(1e3*(@vregp_rh[dc] - @vregp_rl[dc]))
  let trst_sens_vdd_ps_per_mv = 1e12*(w_dh - w_dl)/(1e3*(@vdd_dh[dc] - @vdd_dl[dc]))
  let reset_delay_ps = 1e12*d_nom
  let t_up_lead_ps = 1e12*u_nom
  let power_mw = 1e3*@vdd_nom[dc]*(-i_reg + i_bias)
  let charge_lead_fc = 1e15*q_lead
  let charge_lag_fc = 1e15*q_lag
  let rst_peak_v = rst_top
  print t_rst_ps trst_sens_vreg_ps_per_mv trst_sens_vdd_ps_per_mv reset_delay_ps t_up_lead_ps power_mw
  print charge_lead_fc charge_lag_fc rst_peak_v

  * The reset pulls charge out of Cs, so q_one is negative
  let reset_width_ps = 1e12*w_one
  let reset_sink_ua = -1e6*i_snk
  let reset_charge_fc = -1e15*q_one
  let reset_charge_ideal_fc = -1e15*i_snk*w_one
  let reset_charge_error_pct = 100*(reset_charge_fc/reset_charge_ideal_fc - 1)
  let reset_peak_v = rst_one_top
  print reset_width_ps reset_sink_ua reset_charge_fc reset_charge_ideal_fc reset_charge_error_pct reset_peak_v
else
  echo "Error: $&missing measures of the detector deck found nothing"
end
.endc

.end
