* Kohlinkclock divider bench
* ------------------------------------------------------------------------------
* divider.sp  Prescaler and counter edge count, delay and power
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Levels and the stand-in ring
* ------------------------------------------------------------------------------

* The ring is stood in for by two complementary 0.3 to 1.3 V pulses with 60 ps
* edges through 1 kOhm, so the input frequency is exact and sweeps past the
* ring's range. vr0 is the rail before its ramp; at vregv there is no ramp.
.param vregv = {vdd*5/6}
.param per   = 1.25n
.param edge  = 60p
.param nsel0 = 0
.param nsel1 = 1
.param vr0   = {vregv}

Vdd      vdd      0 {vdd}
Vdd_pfd  vdd_pfd  0 {vdd}
Vreg     vreg     0 PWL(0 {vr0} 20n {vr0} 220n {vregv})
Vpre     vreg     vreg_pre 0
Vcnt     vreg     vreg_cnt 0
Vnsel0   sel0     0 {vdd*nsel0}
Vnsel1   sel1     0 {vdd*nsel1}
Vsp      sp       0 PULSE(0.3 1.3 0 {edge} {edge} {per/2-edge} {per})
Vsn      sn       0 PULSE(1.3 0.3 0 {edge} {edge} {per/2-edge} {per})
Rsp      sp       inp 1k
Rsn      sn       inn 1k

* ------------------------------------------------------------------------------
* Prescaler, counter and the detector as the div load, reference held low
* ------------------------------------------------------------------------------

Xpre     vreg_pre 0 inp inn prescaled kc_prescaler
Xcnt     vreg_cnt vdd 0 prescaled sel0 sel1 div div_vdd kc_counter
Iib_pfd  vdd_pfd  ib_pfd 10u
Rref     ref      0 1k
Xpfd     vreg 0 ref div ib_pfd up rst 0 kc_pfd
Clogic   div_vdd  0 5f

.option method=trap

.control
set num_threads=1
let x = @vdd[dc]
set vddv = "$&x"
let x = 5*$vddv/6
set vregv = "$&x"
set ok_points = 1

* ------------------------------------------------------------------------------
* Operating points: N = 12, 14 and 16 at 600, 700 and 800 MHz
* ------------------------------------------------------------------------------

* Moduli 6, 7 and 8 take nsel 00, 10 and 01, and the input runs at m*100 MHz.
* After three div cycles of settling, each of eight div periods must hold 2m
* input periods, and each div edge is timed from the input edge before it.
foreach m 6 7 8
  let x = 1/($m*100e6)
  set per = "$&x"
  let sel0 = $m eq 7
  let sel1 = $m eq 8
  alterparam per = $per
  alterparam nsel0 = $&sel0
  alterparam nsel1 = $&sel1
  reset
  let x = $per/50
  set step = "$&x"
  let x = 12*2*$m*$per
  set stop = "$&x"
  tran $step $stop 0 $step
  let half = $vregv/2
  let vdiff = v(inp) - v(inn)
  let bad = 0
  let missing = 0
  let dmin = 1
  let dmax = -1
  let dsum = 0
  let k = 4
  while k <= 11
    let ra = -1
    let rb = -1
    let ti = -1
    meas tran ra when v(div)=half rise=$&k
    let kn = k + 1
    meas tran rb when v(div)=half rise=$&kn
    if ra < 0 or rb < 0
      let missing = missing + 1
    else
      if abs((rb - ra)/$per - 2*$m) > 0.5
        let bad = bad + 1
      end
      let x = ra - $per
      meas tran ti when vdiff=0 rise=1 td=$&x
      if ti < 0 or ti > ra
        let missing = missing + 1
      end
      let dmin = min(dmin, ra - ti)
      let dmax = max(dmax, ra - ti)
      let dsum = dsum + ra - ti
    end
    let k = k + 1
  end
  let f = 100*$m
  set f = "$&f"
  if missing > 0
    echo "Error: $&missing div or input edges missing at $f MHz"
  else
    if bad > 0
      set ok_points = 0
    end
    let edges_ok_{$f} = bad eq 0
    let div_delay_{$f}_ps = 1e12*dsum/8
    let div_delay_spread_{$f}_ps = 1e12*(dmax - dmin)
    print edges_ok_{$f} div_delay_{$f}_ps div_delay_spread_{$f}_ps
  end

* Period, delay, rise and power at 800 MHz. div crosses 10 % of vreg between
* its edges, so the rise is timed only within 0.2 ns before edge 4.
  if $m eq 8 and missing eq 0
    let r4 = -1
    let r12 = -1
    let t10 = -1
    let t90 = -1
    meas tran r4 when v(div)=half rise=4
    meas tran r12 when v(div)=half rise=12
    let low_level = 0.1*$vregv
    let high_level = 0.9*$vregv
    let x = r4 - 200e-12
    meas tran t10 when v(div)=low_level rise=1 td=$&x
    meas tran t90 when v(div)=high_level rise=1 td=$&r4
    let ipre = i(vpre)
    let icnt = i(vcnt)
    let idd = -i(vdd)
    let pre_avg = 0
    let cnt_avg = 0
    let dd_avg = 0
    meas tran pre_avg avg ipre from=$&r4 to=$&r12
    meas tran cnt_avg avg icnt from=$&r4 to=$&r12
    meas tran dd_avg avg idd from=$&r4 to=$&r12
    if r4 < 0 or r12 < 0 or t10 < 0 or t10 > r4 or t90 < r4 or pre_avg eq 0 or cnt_avg eq 0
      echo "Error: div period, rise or current not found at 800 MHz"
    else
      let div_period_ns = 1e9*(r12 - r4)/8
      let div_delay_ps = div_delay_800_ps
      let div_rise_ps = 1e12*(t90 - t10)
      let prescaler_ua = 1e6*pre_avg
      let counter_ua = 1e6*(cnt_avg + dd_avg)
      let power_mw = 1e3*$vddv*(pre_avg + cnt_avg + dd_avg)
      print div_period_ns div_delay_ps div_rise_ps prescaler_ua counter_ua power_mw
    end
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Prescaler input sweep at N = 16
* ------------------------------------------------------------------------------

* An input at which the divider loses count is a result, not a bench error, so
* the measures here may find nothing. The counted top is the last frequency
* below the first miss, and every frequency up to 1.8 GHz must count right.
alterparam nsel0 = 0
alterparam nsel1 = 1
set top = 0
set below_first_miss = 1
set sweep_ok = 1
foreach ghz 0.3 0.6 0.9 1.2 1.5 1.8 2.1 2.4
  let x = 1e-9/$ghz
  set per = "$&x"
  alterparam per = $per
  reset
  let x = $per/50
  set step = "$&x"
  let x = 12*16*$per
  set stop = "$&x"
  tran $step $stop 0 $step
  let half = $vregv/2
  let bad = 0
  let k = 4
  while k <= 11
    let sa = -1
    let sb = -1
    meas tran sa when v(div)=half rise=$&k
    let kn = k + 1
    meas tran sb when v(div)=half rise=$&kn
    if sa < 0 or sb < 0
      let bad = bad + 1
    else
      if abs((sb - sa)/$per - 16) > 0.5
        let bad = bad + 1
      end
    end
    let k = k + 1
  end
  if bad eq 0
    if $below_first_miss eq 1
      set top = $ghz
    end
  else
    set below_first_miss = 0
    let x = $ghz le 1.8
    if x
      set sweep_ok = 0
    end
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Rail ramp from 1.2 V, as the regulator's soft start leaves it
* ------------------------------------------------------------------------------

* Every div period after the first three, through the ramp, must hold 16
* input periods
alterparam vr0 = 1.2
set ramp_ok = 1
foreach ghz 0.8 1.8
  let x = 1e-9/$ghz
  set per = "$&x"
  alterparam per = $per
  reset
  let x = $per/50
  set step = "$&x"
  let x = 220e-9 + 5*16*$per
  set stop = "$&x"
  tran $step $stop 0 $step
  let half = $vregv/2
  let stop = $stop
  let bad = 0
  let k = 3
  let more = 1
  while more
    let sa = -1
    let sb = -1
    meas tran sa when v(div)=half rise=$&k
    let kn = k + 1
    meas tran sb when v(div)=half rise=$&kn
    if sa < 0 or sb < 0
      let more = 0
    else
      if abs((sb - sa)/$per - 16) > 0.5
        let bad = bad + 1
      end
    end
    let k = k + 1
  end
  if bad > 0 or k < 12
    set ramp_ok = 0
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let x = $ok_points and $sweep_ok and $ramp_ok
echo "edges_ok = $&x"
echo "ramp_edges_ok = $ramp_ok"
echo "max_input_ghz = $top"
.endc

.end
