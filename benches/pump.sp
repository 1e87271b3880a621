* Kohlinkclock pump bench
* ------------------------------------------------------------------------------
* pump.sp  Pump charge per pulse, dummy node and compliance
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and stimulus levels
* ------------------------------------------------------------------------------

.param vregv = {vdd*5/6}
.param edge  = 60p
.param t_up  = 2n
.param t_rst = 0.2n
.param t_long = 2.5n
.param t_short = 120p
.param t_wide = 350p
.param v_lo  = 0.45
.param v_mid = 0.8
.param v_hi  = 1.15

Vdd      vdd     0 {vdd}
Vreg     vreg    0 {vregv}
Vdd_mid  vdd_mid 0 {vdd}
Vreg_mid vreg_mid 0 {vregv}
Vtrim    trim    0 0
Ven      en      0 {vdd}
Vpreset  preset  0 0
Vvpreset vpreset 0 0.8

* Pulse train, 20 ns a window after a 10 ns idle window: UP alone, reset alone,
* UP with the reset at its end as in lock, long UP for the excursion, then the
* reset alone at the detector's shortest and longest widths. The idle current is
* steady, so twice the idle window's charge stands for 20 ns of it.
Vup_src  up_src  0 PWL(0 0 16n 0 {16n+edge} {vregv} {16n+t_up} {vregv} {16n+t_up+edge} 0
+                        56n 0 {56n+edge} {vregv} {56n+t_up+t_rst} {vregv} {56n+t_up+t_rst+edge} 0
+                        76n 0 {76n+edge} {vregv} {76n+t_long} {vregv} {76n+t_long+edge} 0)
Vrst_src rst_src 0 PWL(0 0 36n 0 {36n+edge} {vregv} {36n+t_rst} {vregv} {36n+t_rst+edge} 0
+                        {56n+t_up} 0 {56n+t_up+edge} {vregv} {56n+t_up+t_rst} {vregv} {56n+t_up+t_rst+edge} 0
+                        96n 0 {96n+edge} {vregv} {96n+t_short} {vregv} {96n+t_short+edge} 0
+                        116n 0 {116n+edge} {vregv} {116n+t_wide} {vregv} {116n+t_wide+edge} 0)

* ------------------------------------------------------------------------------
* Pumps at the bottom, middle and top of the control window
* ------------------------------------------------------------------------------

* Each input sees the source through 1 kOhm, so its edges are shaped by the
* pump's own gate load
Rup_lo   up_src  up_lo   1k
Rrst_lo  rst_src rst_lo  1k
Iicp_lo  vdd     icp_lo  6u
Xp_lo    vdd vreg 0 up_lo rst_lo icp_lo trim trim trim trim trim en preset vpreset vc_lo kc_pump
Vc_lo    vc_lo   0 {v_lo}

Vup_dc   up_src_mid  up_src  0
Vrst_dc  rst_src_mid rst_src 0
Rup_mid  up_src_mid  up_mid  1k
Rrst_mid rst_src_mid rst_mid 1k
Iicp_mid vdd_mid icp_mid 6u
Xp_mid   vdd_mid vreg_mid 0 up_mid rst_mid icp_mid trim trim trim trim trim en preset vpreset vc_mid kc_pump
Vc_mid   vc_mid  0 {v_mid}

Rup_hi   up_src  up_hi   1k
Rrst_hi  rst_src rst_hi  1k
Iicp_hi  vdd     icp_hi  6u
Xp_hi    vdd vreg 0 up_hi rst_hi icp_hi trim trim trim trim trim en preset vpreset vc_hi kc_pump
Vc_hi    vc_hi   0 {v_hi}

* ------------------------------------------------------------------------------
* Time-step pacer
* ------------------------------------------------------------------------------

* Three 1 fF capacitors on phased sines hold the step near 2.5 ps while pace_fine
* is high and near 20 ps while pace_med is high, through their truncation error
* at this deck's reltol and trtol. The fine windows run from each input edge to
* 1.5 ns after the pulse, the medium ones on to 4 ns through the switch closing
* and the charge sharing, and elsewhere the step follows the circuit up to 200 ps.
.param f_fine  = 57g
.param f_med   = 7g
.param lead    = 0.1n
.param ramp    = 50p
.param t_rise  = 1n
.param t_fine  = 1.5n
.param t_med   = 4n
.param e_up    = {16n+t_up+edge}
.param e_rst   = {36n+t_rst+edge}
.param e_lock  = {56n+t_up+t_rst+edge}
.param e_long  = {76n+t_long+edge}
.param e_short = {96n+t_short+edge}
.param e_wide  = {116n+t_wide+edge}

Vpace_fine pace_fine 0 PWL(0 0
+   {16n-lead-ramp} 0 {16n-lead} 1 {16n+t_rise} 1 {16n+t_rise+ramp} 0
+   {e_up-lead-ramp} 0 {e_up-lead} 1 {e_up+t_fine} 1 {e_up+t_fine+ramp} 0
+   {36n-lead-ramp} 0 {36n-lead} 1 {e_rst+t_fine} 1 {e_rst+t_fine+ramp} 0
+   {56n-lead-ramp} 0 {56n-lead} 1 {56n+t_rise} 1 {56n+t_rise+ramp} 0
+   {56n+t_up-lead-ramp} 0 {56n+t_up-lead} 1 {e_lock+t_fine} 1 {e_lock+t_fine+ramp} 0
+   {76n-lead-ramp} 0 {76n-lead} 1 {76n+t_rise} 1 {76n+t_rise+ramp} 0
+   {e_long-lead-ramp} 0 {e_long-lead} 1 {e_long+t_fine} 1 {e_long+t_fine+ramp} 0
+   {96n-lead-ramp} 0 {96n-lead} 1 {e_short+t_fine} 1 {e_short+t_fine+ramp} 0
+   {116n-lead-ramp} 0 {116n-lead} 1 {e_wide+t_fine} 1 {e_wide+t_fine+ramp} 0)
Vpace_med  pace_med  0 PWL(0 0
+   {16n+t_rise} 0 {16n+t_rise+ramp} 1 {e_up-lead-ramp} 1 {e_up-lead} 0
+   {e_up+t_fine} 0 {e_up+t_fine+ramp} 1 {e_up+t_med} 1 {e_up+t_med+ramp} 0
+   {e_rst+t_fine} 0 {e_rst+t_fine+ramp} 1 {e_rst+t_med} 1 {e_rst+t_med+ramp} 0
+   {56n+t_rise} 0 {56n+t_rise+ramp} 1 {56n+t_up-lead-ramp} 1 {56n+t_up-lead} 0
+   {e_lock+t_fine} 0 {e_lock+t_fine+ramp} 1 {e_lock+t_med} 1 {e_lock+t_med+ramp} 0
+   {76n+t_rise} 0 {76n+t_rise+ramp} 1 {e_long-lead-ramp} 1 {e_long-lead} 0
+   {e_long+t_fine} 0 {e_long+t_fine+ramp} 1 {e_long+t_med} 1 {e_long+t_med+ramp} 0
+   {e_short+t_fine} 0 {e_short+t_fine+ramp} 1 {e_short+t_med} 1 {e_short+t_med+ramp} 0
+   {e_wide+t_fine} 0 {e_wide+t_fine+ramp} 1 {e_wide+t_med} 1 {e_wide+t_med+ramp} 0)

Bpf0 pf0 0 V = v(pace_fine)*sin(2*pi*f_fine*time)
Bpf1 pf1 0 V = v(pace_fine)*sin(2*pi*f_fine*time + 2*pi/3)
Bpf2 pf2 0 V = v(pace_fine)*sin(2*pi*f_fine*time + 4*pi/3)
Cpf0 pf0 0 1f
Cpf1 pf1 0 1f
Cpf2 pf2 0 1f
Bpm0 pm0 0 V = v(pace_med)*sin(2*pi*f_med*time)
Bpm1 pm1 0 V = v(pace_med)*sin(2*pi*f_med*time + 2*pi/3)
Bpm2 pm2 0 V = v(pace_med)*sin(2*pi*f_med*time + 4*pi/3)
Cpm0 pm0 0 1f
Cpm1 pm1 0 1f
Cpm2 pm2 0 1f

* ------------------------------------------------------------------------------
* DC currents of the middle pump with Cs forced
* ------------------------------------------------------------------------------

* The operating points drive the middle pump's inputs through Vup_dc and Vrst_dc
* and force its Cs through Rforce at 1 mOhm. Rforce is 1e15 Ohm in the
* transients, where it moves Cs by under 1e-22 C a window. A fourth pump for the
* operating points alone would cost a quarter of every transient step.
Rforce   xp_mid.cs cs_force 1e15
Vforce   cs_force 0 {v_mid}

.option method=trap reltol=1e-4 klu

.control
set num_threads=1
let vr = @vreg[dc]
let vddv = @vdd[dc]
let half = vr/2
let vmid = 0.8
let vhi = 1.15

* A failed measure keeps the value of the code before, so every measure starts
* from a value no run can give and is counted as missing if it keeps it
set measures = ( m_dlo m_dmid m_dhi m_tup m_trst m_tshort m_twide m_q0lo m_q0mid m_q0hi
+ m_qulo m_qumid m_quhi m_qrlo m_qrmid m_qrhi m_qslo m_qsmid m_qshi m_qwlo m_qwmid m_qwhi
+ m_csmax m_ivdd m_ivreg m_uopen m_uon m_uoff m_uclose m_ropen m_ron m_roff m_rclose )

* ------------------------------------------------------------------------------
* Code 0
* ------------------------------------------------------------------------------

alter vtrim dc=0
tran 5p 135n 0 200p
foreach name $measures
  let $name = 1e30
end
let dlo  = abs(v(xp_lo.dummy) - v(vc_lo))
let dmid = abs(v(xp_mid.dummy) - v(vc_mid))
let dhi  = abs(v(xp_hi.dummy) - v(vc_hi))
meas tran m_dlo  max dlo  from=5n to=95n
meas tran m_dmid max dmid from=5n to=95n
meas tran m_dhi  max dhi  from=5n to=95n
meas tran m_tup  trig v(up_mid)  val=half rise=1 targ v(up_mid)  val=half fall=1
meas tran m_trst trig v(rst_mid) val=half rise=1 targ v(rst_mid) val=half fall=1
meas tran m_tshort trig v(rst_mid) val=half td=95n rise=1 targ v(rst_mid) val=half td=95n fall=1
meas tran m_twide  trig v(rst_mid) val=half td=115n rise=1 targ v(rst_mid) val=half td=115n fall=1
meas tran m_q0lo  integ i(vc_lo)  from=5n  to=15n
meas tran m_q0mid integ i(vc_mid) from=5n  to=15n
meas tran m_q0hi  integ i(vc_hi)  from=5n  to=15n
meas tran m_qulo  integ i(vc_lo)  from=15n to=35n
meas tran m_qumid integ i(vc_mid) from=15n to=35n
meas tran m_quhi  integ i(vc_hi)  from=15n to=35n
meas tran m_qrlo  integ i(vc_lo)  from=35n to=55n
meas tran m_qrmid integ i(vc_mid) from=35n to=55n
meas tran m_qrhi  integ i(vc_hi)  from=35n to=55n
meas tran m_qslo  integ i(vc_lo)  from=95n to=115n
meas tran m_qsmid integ i(vc_mid) from=95n to=115n
meas tran m_qshi  integ i(vc_hi)  from=95n to=115n
meas tran m_qwlo  integ i(vc_lo)  from=115n to=135n
meas tran m_qwmid integ i(vc_mid) from=115n to=135n
meas tran m_qwhi  integ i(vc_hi)  from=115n to=135n
meas tran m_csmax max v(xp_mid.cs) from=75n to=95n
meas tran m_ivdd  avg i(vdd_mid)  from=55n to=75n
meas tran m_ivreg avg i(vreg_mid) from=55n to=75n
meas tran m_uopen  when v(xp_mid.sw_close)=half fall=1 td=15n
meas tran m_uon    when v(xp_mid.g_ucs)=half    fall=1 td=15n
meas tran m_uoff   when v(xp_mid.g_ucs)=half    rise=1 td=15n
meas tran m_uclose when v(xp_mid.sw_close)=half rise=1 td=15n
meas tran m_ropen  when v(xp_mid.sw_close)=half fall=1 td=35n
meas tran m_ron    when v(xp_mid.g_rcs)=half    rise=1 td=35n
meas tran m_roff   when v(xp_mid.g_rcs)=half    fall=1 td=35n
meas tran m_rclose when v(xp_mid.sw_close)=half rise=1 td=35n
let missing = 0
foreach name $measures
  let missing = missing + ($name gt 1e29)
end
set missing0 = "$&missing"

* Steps inside the windows
let last = length(time) - 1
let prev = last - 1
let step = time[1,$&last] - time[0,$&prev]
let fine = v(pace_fine)
let med = v(pace_med)
let in_fine = (fine[1,$&last] gt 0.999)*(fine[0,$&prev] gt 0.999)
let in_med = (med[1,$&last] gt 0.999)*(med[0,$&prev] gt 0.999)
let x = 1e12*vecmax(step*in_fine)
set step_fine0 = "$&x"
let x = 1e12*vecmax(step*in_med)
set step_med0 = "$&x"

let x = 1e3*max(m_dlo, max(m_dmid, m_dhi))
set dummy0 = "$&x"
let x = -1e3*(m_ivdd + m_ivreg)*vddv
set power0 = "$&x"
let x = min(m_uon - m_uopen, m_ron - m_ropen)
set gopen0 = "$&x"
let x = min(m_uclose - m_uoff, m_rclose - m_roff)
set gclose0 = "$&x"
let x = m_qulo - 2*m_q0lo
set qulo0 = "$&x"
let x = m_qumid - 2*m_q0mid
set qumid0 = "$&x"
let x = m_quhi - 2*m_q0hi
set quhi0 = "$&x"
let x = m_qrlo - 2*m_q0lo
set qrlo0 = "$&x"
let x = m_qrmid - 2*m_q0mid
set qrmid0 = "$&x"
let x = m_qrhi - 2*m_q0hi
set qrhi0 = "$&x"
let x = m_qslo - 2*m_q0lo
set qslo0 = "$&x"
let x = m_qsmid - 2*m_q0mid
set qsmid0 = "$&x"
let x = m_qshi - 2*m_q0hi
set qshi0 = "$&x"
let x = m_qwlo - 2*m_q0lo
set qwlo0 = "$&x"
let x = m_qwmid - 2*m_q0mid
set qwmid0 = "$&x"
let x = m_qwhi - 2*m_q0hi
set qwhi0 = "$&x"
set tup0 = "$&m_tup"
set trst0 = "$&m_trst"
set tshort0 = "$&m_tshort"
set twide0 = "$&m_twide"

alter rforce = 1e-3
alter vforce dc=0.8
alter vup_dc dc=$&vr
alter vrst_dc dc=0
op
let x = i(vforce)
set icp0 = "$&x"
alter vup_dc dc=0
alter vrst_dc dc=$&vr
op
let x = -i(vforce)
set irst0 = "$&x"
alter vrst_dc dc=0
alter rforce = 1e15

* ------------------------------------------------------------------------------
* Code 31
* ------------------------------------------------------------------------------

alter vtrim dc=$&vddv
tran 5p 135n 0 200p
foreach name $measures
  let $name = 1e30
end
let dlo  = abs(v(xp_lo.dummy) - v(vc_lo))
let dmid = abs(v(xp_mid.dummy) - v(vc_mid))
let dhi  = abs(v(xp_hi.dummy) - v(vc_hi))
meas tran m_dlo  max dlo  from=5n to=95n
meas tran m_dmid max dmid from=5n to=95n
meas tran m_dhi  max dhi  from=5n to=95n
meas tran m_tup  trig v(up_mid)  val=half rise=1 targ v(up_mid)  val=half fall=1
meas tran m_trst trig v(rst_mid) val=half rise=1 targ v(rst_mid) val=half fall=1
meas tran m_tshort trig v(rst_mid) val=half td=95n rise=1 targ v(rst_mid) val=half td=95n fall=1
meas tran m_twide  trig v(rst_mid) val=half td=115n rise=1 targ v(rst_mid) val=half td=115n fall=1
meas tran m_q0lo  integ i(vc_lo)  from=5n  to=15n
meas tran m_q0mid integ i(vc_mid) from=5n  to=15n
meas tran m_q0hi  integ i(vc_hi)  from=5n  to=15n
meas tran m_qulo  integ i(vc_lo)  from=15n to=35n
meas tran m_qumid integ i(vc_mid) from=15n to=35n
meas tran m_quhi  integ i(vc_hi)  from=15n to=35n
meas tran m_qrlo  integ i(vc_lo)  from=35n to=55n
meas tran m_qrmid integ i(vc_mid) from=35n to=55n
meas tran m_qrhi  integ i(vc_hi)  from=35n to=55n
meas tran m_qslo  integ i(vc_lo)  from=95n to=115n
meas tran m_qsmid integ i(vc_mid) from=95n to=115n
meas tran m_qshi  integ i(vc_hi)  from=95n to=115n
meas tran m_qwlo  integ i(vc_lo)  from=115n to=135n
meas tran m_qwmid integ i(vc_mid) from=115n to=135n
meas tran m_qwhi  integ i(vc_hi)  from=115n to=135n
meas tran m_csmax max v(xp_mid.cs) from=75n to=95n
meas tran m_ivdd  avg i(vdd_mid)  from=55n to=75n
meas tran m_ivreg avg i(vreg_mid) from=55n to=75n
meas tran m_uopen  when v(xp_mid.sw_close)=half fall=1 td=15n
meas tran m_uon    when v(xp_mid.g_ucs)=half    fall=1 td=15n
meas tran m_uoff   when v(xp_mid.g_ucs)=half    rise=1 td=15n
meas tran m_uclose when v(xp_mid.sw_close)=half rise=1 td=15n
meas tran m_ropen  when v(xp_mid.sw_close)=half fall=1 td=35n
meas tran m_ron    when v(xp_mid.g_rcs)=half    rise=1 td=35n
meas tran m_roff   when v(xp_mid.g_rcs)=half    fall=1 td=35n
meas tran m_rclose when v(xp_mid.sw_close)=half rise=1 td=35n
let missing = 0
foreach name $measures
  let missing = missing + ($name gt 1e29)
end
set missing31 = "$&missing"

* Steps inside the windows
let last = length(time) - 1
let prev = last - 1
let step = time[1,$&last] - time[0,$&prev]
let fine = v(pace_fine)
let med = v(pace_med)
let in_fine = (fine[1,$&last] gt 0.999)*(fine[0,$&prev] gt 0.999)
let in_med = (med[1,$&last] gt 0.999)*(med[0,$&prev] gt 0.999)
let x = 1e12*vecmax(step*in_fine)
set step_fine31 = "$&x"
let x = 1e12*vecmax(step*in_med)
set step_med31 = "$&x"

let x = 1e3*max(m_dlo, max(m_dmid, m_dhi))
set dummy31 = "$&x"
let x = -1e3*(m_ivdd + m_ivreg)*vddv
set power31 = "$&x"
let x = m_csmax - vmid
set excursion31 = "$&x"
let x = min(m_uon - m_uopen, m_ron - m_ropen)
set gopen31 = "$&x"
let x = min(m_uclose - m_uoff, m_rclose - m_roff)
set gclose31 = "$&x"
let x = m_qulo - 2*m_q0lo
set qulo31 = "$&x"
let x = m_qumid - 2*m_q0mid
set qumid31 = "$&x"
let x = m_quhi - 2*m_q0hi
set quhi31 = "$&x"
let x = m_qrlo - 2*m_q0lo
set qrlo31 = "$&x"
let x = m_qrmid - 2*m_q0mid
set qrmid31 = "$&x"
let x = m_qrhi - 2*m_q0hi
set qrhi31 = "$&x"
let x = m_qslo - 2*m_q0lo
set qslo31 = "$&x"
let x = m_qsmid - 2*m_q0mid
set qsmid31 = "$&x"
let x = m_qshi - 2*m_q0hi
set qshi31 = "$&x"
let x = m_qwlo - 2*m_q0lo
set qwlo31 = "$&x"
let x = m_qwmid - 2*m_q0mid
set qwmid31 = "$&x"
let x = m_qwhi - 2*m_q0hi
set qwhi31 = "$&x"
set tup31 = "$&m_tup"
set trst31 = "$&m_trst"
set tshort31 = "$&m_tshort"
set twide31 = "$&m_twide"

alter rforce = 1e-3
alter vforce dc=0.8
alter vup_dc dc=$&vr
alter vrst_dc dc=0
op
let x = i(vforce)
set icp31 = "$&x"
alter vup_dc dc=0
alter vrst_dc dc=$&vr
op
let x = -i(vforce)
set irst31 = "$&x"
let top = vhi + $excursion31
alter vforce dc=$&top
alter vup_dc dc=$&vr
alter vrst_dc dc=0
op
let x = i(vforce)
set itop31 = "$&x"
alter vrst_dc dc=0
alter vup_dc dc=0
alter vforce dc=0.8
alter rforce = 1e15

* ------------------------------------------------------------------------------
* Figures: each charge against its current times its width at the pump input
* ------------------------------------------------------------------------------

* A grid coarser than the pacer's withholds every figure, because 10 ps steps
* at the edges move the reset error by about 0.1 point
let missing = $missing0 + $missing31
let step_fine = max($step_fine0, $step_fine31)
let step_med = max($step_med0, $step_med31)
let coarse = (step_fine gt 2.625) + (step_med gt 21)
let failed = missing + coarse
if failed eq 0
  let q_up0  = $icp0*$tup0
  let q_rst0 = $irst0*$trst0
  let q_up31  = $icp31*$tup31
  let q_rst31 = $irst31*$trst31
  let e_up0   = 100*max(abs($qulo0 - q_up0), max(abs($qumid0 - q_up0), abs($quhi0 - q_up0)))/q_up0
  let e_rst0  = 100*max(abs($qrlo0 + q_rst0), max(abs($qrmid0 + q_rst0), abs($qrhi0 + q_rst0)))/q_rst0
  let e_up31  = 100*max(abs($qulo31 - q_up31), max(abs($qumid31 - q_up31), abs($quhi31 - q_up31)))/q_up31
  let e_rst31 = 100*max(abs($qrlo31 + q_rst31), max(abs($qrmid31 + q_rst31), abs($qrhi31 + q_rst31)))/q_rst31

  let charge_error_pct = max(max(e_up0, e_rst0), max(e_up31, e_rst31))
  let dummy_error_mv = max($dummy0, $dummy31)
  let source_current_top_ua = 1e6*$itop31
  let source_current_top_pct = 100*$itop31/$icp31
  let charge_error_up_pct_code0 = e_up0
  let charge_error_rst_pct_code0 = e_rst0
  let charge_error_up_pct_code31 = e_up31
  let charge_error_rst_pct_code31 = e_rst31
  let charge_rst_lo_pct_code0 = 100*(abs($qrlo0)/q_rst0 - 1)
  let charge_rst_lo_pct_code31 = 100*(abs($qrlo31)/q_rst31 - 1)
  let icp_ua_code0 = 1e6*$icp0
  let irst_ua_code0 = 1e6*$irst0
  let icp_ua_code31 = 1e6*$icp31
  let irst_ua_code31 = 1e6*$irst31
  let ratio_code0 = $irst0/$icp0
  let ratio_code31 = $irst31/$icp31
  let cs_excursion_mv = 1e3*$excursion31
  let source_top_v = vhi + $excursion31
  let guard_open_ps = 1e12*min($gopen0, $gopen31)
  let guard_close_ps = 1e12*min($gclose0, $gclose31)
  let power_mw_code0 = $power0
  let power_mw_code31 = $power31
  print charge_error_pct dummy_error_mv source_current_top_ua source_current_top_pct
  print charge_error_up_pct_code0 charge_error_rst_pct_code0 charge_error_up_pct_code31 charge_error_rst_pct_code31
  print charge_rst_lo_pct_code0 charge_rst_lo_pct_code31
  print icp_ua_code0 irst_ua_code0 icp_ua_code31 irst_ua_code31 ratio_code0 ratio_code31
  print cs_excursion_mv source_top_v guard_open_ps guard_close_ps power_mw_code0 power_mw_code31

  * Reset width sweep. The 200 ps point is the row's own reset window, and the
  * signed figures are positive where more charge leaves Cs than Irst*t_rst
  let q_short0  = $irst0*$tshort0
  let q_wide0   = $irst0*$twide0
  let q_short31 = $irst31*$tshort31
  let q_wide31  = $irst31*$twide31
  let e_short0  = 100*max(abs($qslo0 + q_short0), max(abs($qsmid0 + q_short0), abs($qshi0 + q_short0)))/q_short0
  let e_wide0   = 100*max(abs($qwlo0 + q_wide0), max(abs($qwmid0 + q_wide0), abs($qwhi0 + q_wide0)))/q_wide0
  let e_short31 = 100*max(abs($qslo31 + q_short31), max(abs($qsmid31 + q_short31), abs($qshi31 + q_short31)))/q_short31
  let e_wide31  = 100*max(abs($qwlo31 + q_wide31), max(abs($qwmid31 + q_wide31), abs($qwhi31 + q_wide31)))/q_wide31

  let reset_sweep_width_120ps_ps = 1e12*$tshort0
  let reset_sweep_width_200ps_ps = 1e12*$trst0
  let reset_sweep_width_350ps_ps = 1e12*$twide0
  let reset_sweep_error_120ps_pct = max(e_short0, e_short31)
  let reset_sweep_error_200ps_pct = max(e_rst0, e_rst31)
  let reset_sweep_error_350ps_pct = max(e_wide0, e_wide31)
  let reset_sweep_error_pct = max(reset_sweep_error_120ps_pct, max(reset_sweep_error_200ps_pct, reset_sweep_error_350ps_pct))
  let reset_sweep_lo_120ps_pct_code0  = 100*(-$qslo0/q_short0 - 1)
  let reset_sweep_lo_200ps_pct_code0  = 100*(-$qrlo0/q_rst0 - 1)
  let reset_sweep_lo_350ps_pct_code0  = 100*(-$qwlo0/q_wide0 - 1)
  let reset_sweep_hi_120ps_pct_code0  = 100*(-$qshi0/q_short0 - 1)
  let reset_sweep_hi_200ps_pct_code0  = 100*(-$qrhi0/q_rst0 - 1)
  let reset_sweep_hi_350ps_pct_code0  = 100*(-$qwhi0/q_wide0 - 1)
  let reset_sweep_lo_120ps_pct_code31 = 100*(-$qslo31/q_short31 - 1)
  let reset_sweep_lo_200ps_pct_code31 = 100*(-$qrlo31/q_rst31 - 1)
  let reset_sweep_lo_350ps_pct_code31 = 100*(-$qwlo31/q_wide31 - 1)
  print reset_sweep_width_120ps_ps reset_sweep_width_200ps_ps reset_sweep_width_350ps_ps
  print reset_sweep_error_120ps_pct reset_sweep_error_200ps_pct reset_sweep_error_350ps_pct reset_sweep_error_pct
  print reset_sweep_lo_120ps_pct_code0 reset_sweep_lo_200ps_pct_code0 reset_sweep_lo_350ps_pct_code0
  print reset_sweep_hi_120ps_pct_code0 reset_sweep_hi_200ps_pct_code0 reset_sweep_hi_350ps_pct_code0
  print reset_sweep_lo_120ps_pct_code31 reset_sweep_lo_200ps_pct_code31 reset_sweep_lo_350ps_pct_code31
end
if missing gt 0
  echo "Error: $&missing measures of the pump deck found nothing"
end
if coarse gt 0
  echo "Error: pump deck steps of $&step_fine ps in the fine windows and $&step_med ps in the medium ones"
end
.endc

.end
