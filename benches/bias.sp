* Kohlinkclock bias bench
* ------------------------------------------------------------------------------
* bias.sp  Bias outputs, presets, start-up and power
* ------------------------------------------------------------------------------

* One copy of the cell for each preset code, one with en low and one on a
* supply ramp, so that a single operating point and a single transient give
* every figure. Each output sinks into a diode of its consumer's size.

.param ramp = 2u

* ------------------------------------------------------------------------------
* Code 00, vmid: currents and power
* ------------------------------------------------------------------------------

Vdd_mid     vdd_mid 0 {vdd}
Ven_mid     en_mid  0 {vdd}
Xbias_mid   vdd_mid 0 en_mid vref_mid icp_mid ibr_mid ibp_mid ibb_mid 0 0 vpre_mid ibg_mid kc_bias
Cpre_mid    vpre_mid 0 50f
Vm_icp_mid  icp_mid icpd_mid 0
Xd_icp_mid  icpd_mid icpd_mid 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
Vm_ibr_mid  ibr_mid ibrd_mid 0
Xd_ibr_mid  ibrd_mid ibrd_mid 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vm_ibp_mid  ibp_mid ibpd_mid 0
Xd_ibp_mid  ibpd_mid ibpd_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_ibb_mid  ibb_mid ibbd_mid 0
Xd_ibb_mid  ibbd_mid ibbd_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ibg_mid  ibg_mid ibgd_mid 0
Xd_ibg_mid  ibgd_mid ibgd_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Code 01, one step down
* ------------------------------------------------------------------------------

Vdd_low     vdd_low 0 {vdd}
Ven_low     en_low  0 {vdd}
Xbias_low   vdd_low 0 en_low vref_low icp_low ibr_low ibp_low ibb_low vdd_low 0 vpre_low ibg_low kc_bias
Cpre_low    vpre_low 0 50f
Xd_icp_low  icp_low icp_low 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd_ibr_low  ibr_low ibr_low 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd_ibp_low  ibp_low ibp_low 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_ibb_low  ibb_low ibb_low 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_ibg_low  ibg_low ibg_low 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Code 10, one step up
* ------------------------------------------------------------------------------

Vdd_high    vdd_high 0 {vdd}
Ven_high    en_high  0 {vdd}
Xbias_high  vdd_high 0 en_high vref_high icp_high ibr_high ibp_high ibb_high 0 vdd_high vpre_high ibg_high kc_bias
Cpre_high   vpre_high 0 50f
Xd_icp_high icp_high icp_high 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd_ibr_high ibr_high ibr_high 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd_ibp_high ibp_high ibp_high 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_ibb_high ibb_high ibb_high 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_ibg_high ibg_high ibg_high 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* En low
* ------------------------------------------------------------------------------

Vdd_off     vdd_off 0 {vdd}
Ven_off     en_off  0 0
Xbias_off   vdd_off 0 en_off vref_off icp_off ibr_off ibp_off ibb_off 0 0 vpre_off ibg_off kc_bias
Cpre_off    vpre_off 0 50f
Xd_icp_off  icp_off icp_off 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
Xd_ibr_off  ibr_off ibr_off 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xd_ibp_off  ibp_off ibp_off 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd_ibb_off  ibb_off ibb_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd_ibg_off  ibg_off ibg_off 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Supply ramp from 0 V with en tied to vdd
* ------------------------------------------------------------------------------

Vdd_ramp    vdd_ramp 0 PWL(0 0 {ramp} {vdd})
Xbias_ramp  vdd_ramp 0 vdd_ramp vref_ramp icp_ramp ibr_ramp ibp_ramp ibb_ramp 0 0 vpre_ramp ibg_ramp kc_bias
Cpre_ramp   vpre_ramp 0 50f
Vm_icp_ramp icp_ramp icpd_ramp 0
Xd_icp_ramp icpd_ramp icpd_ramp 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2  ad=2.32 as=2.32 pd=16.58 ps=16.58
Vm_ibr_ramp ibr_ramp ibrd_ramp 0
Xd_ibr_ramp ibrd_ramp ibrd_ramp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vm_ibp_ramp ibp_ramp ibpd_ramp 0
Xd_ibp_ramp ibpd_ramp ibpd_ramp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vm_ibb_ramp ibb_ramp ibbd_ramp 0
Xd_ibb_ramp ibbd_ramp ibbd_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_ibg_ramp ibg_ramp ibgd_ramp 0
Xd_ibg_ramp ibgd_ramp ibgd_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4  ad=0.58 as=0.58 pd=4.58 ps=4.58

.option method=trap

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point of every copy
* ------------------------------------------------------------------------------

op
let vddv = @vdd_mid[dc]
let icp_ref_ua = 1e6*i(vm_icp_mid)
let ib_reg_ua = 1e6*i(vm_ibr_mid)
let ib_pfd_ua = 1e6*i(vm_ibp_mid)
let ib_buf_ua = 1e6*i(vm_ibb_mid)
let ib_ring_ua = 1e6*i(vm_ibg_mid)
let vref_v = v(vref_mid)
let vref_ratio = vref_v/vddv
let vpreset_mid_v = v(vpre_mid)
let vpreset_low_v = v(vpre_low)
let vpreset_high_v = v(vpre_high)
let step_low_mv = 1e3*(vpreset_mid_v - vpreset_low_v)
let step_high_mv = 1e3*(vpreset_high_v - vpreset_mid_v)
let step_over_icp_kohm = (step_low_mv + step_high_mv)/2/icp_ref_ua
let step_over_vdd = (step_low_mv + step_high_mv)/2e3/vddv
let power_mw = -1e3*vddv*i(vdd_mid)
let off_current_ua = -1e6*i(vdd_off)
let off_vref_v = v(vref_off)
let off_vpreset_v = v(vpre_off)
print icp_ref_ua ib_reg_ua ib_pfd_ua ib_buf_ua ib_ring_ua
print vref_v vref_ratio vpreset_mid_v vpreset_low_v vpreset_high_v
print step_low_mv step_high_mv step_over_icp_kohm step_over_vdd
print power_mw off_current_ua off_vref_v off_vpreset_v
destroy all

* ------------------------------------------------------------------------------
* Start-up: last time each output of the ramped copy lay outside 2 % of its
* current, or 5 mV of its voltage, in the code 00 copy
* ------------------------------------------------------------------------------

tran 20n 20u 0 20n
let t = time
let outside = abs(i(vm_icp_ramp) - i(vm_icp_mid)) gt 0.02*i(vm_icp_mid)
let outside = outside + (abs(i(vm_ibr_ramp) - i(vm_ibr_mid)) gt 0.02*i(vm_ibr_mid))
let outside = outside + (abs(i(vm_ibp_ramp) - i(vm_ibp_mid)) gt 0.02*i(vm_ibp_mid))
let outside = outside + (abs(i(vm_ibb_ramp) - i(vm_ibb_mid)) gt 0.02*i(vm_ibb_mid))
let outside = outside + (abs(i(vm_ibg_ramp) - i(vm_ibg_mid)) gt 0.02*i(vm_ibg_mid))
let outside = outside + (abs(v(vref_ramp) - v(vref_mid)) gt 5e-3)
let outside = outside + (abs(v(vpre_ramp) - v(vpre_mid)) gt 5e-3)
let last = length(t) - 1
let startup_us = 1e6*vecmax(t*(outside gt 0))
let startup_ok = outside[last] eq 0
print startup_us startup_ok
.endc

.end
