* Kohlinkclock buffer bench
* ------------------------------------------------------------------------------
* buffer.sp  Output duty from the ring at 600 and 800 MHz
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply, bias and rail
* ------------------------------------------------------------------------------

Vdd      vdd      0 {vdd}
Ven      en       0 {vdd}
Vpsel0   psel0    0 0
Vpsel1   psel1    0 0
Xbias    vdd 0 en vref icp_ref ib_reg ib_pfd ib_buf_src psel0 psel1 vpreset ib_ring kc_bias
Xdicp    icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpfd    ib_pfd  ib_pfd  0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpreset  vpreset  0 50f
Xreg     vdd 0 en vref ib_reg en en vreg kc_regulator

* ------------------------------------------------------------------------------
* Ring with the prescaler as its second load
* ------------------------------------------------------------------------------

* vctrl is an ideal source set from vpreset, because vpreset is a 95 kOhm node
* that the ring's input would pull through its gate capacitance
Vctrl    vctrl    0 0.8
Vband0   band0    0 0
Vband1   band1    0 0
Vband2   band2    0 0
Vband3   band3    0 0
Vband4   band4    0 0
Xring    vreg 0 vctrl band0 band1 band2 band3 band4 outp outn ib_ring kc_ring
Xpre     vreg 0 outp outn prescaled kc_prescaler
Cpre     prescaled 0 25f

* ------------------------------------------------------------------------------
* Buffer into the link's 200 fF
* ------------------------------------------------------------------------------

Vbuf_dd  vdd      vdd_buf 0
Vbuf_reg vreg     vreg_buf 0
Vbuf_ib  ib_buf_src ib_buf 0
Xbuf     vreg_buf vdd_buf 0 ib_buf outp outn clk_out kc_buffer
Cclk     clk_out  0 200f

* Start from a kick
.ic v(xring.p1)=0 v(xring.n1)=1
.option method=trap klu

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Control window centre and levels
* ------------------------------------------------------------------------------

op
let x = v(vpreset)
set vmid = "$&x"
let x = @vdd[dc]
set vddv = "$&x"
destroy all

* ------------------------------------------------------------------------------
* Band line at vmid
* ------------------------------------------------------------------------------

* The ring period is close to linear in the band code, so two runs at vmid
* place both targets within half a band step
alter vctrl dc=$vmid
alter vband0 dc=0
alter vband1 dc=$vddv
alter vband2 dc=0
alter vband3 dc=0
alter vband4 dc=0
tran 12p 14n 0 12p
let vdiff = v(outp) - v(outn)
let ta = -1
let tb = -1
meas tran ta when vdiff=0 rise=1 td=6n
meas tran tb when vdiff=0 rise=4 td=6n
if ta < 0 or tb < 0
  echo "Error: ring does not oscillate in band 2"
end
let x = (tb - ta)/3
set period_low = "$&x"
destroy all

alter vband2 dc=$vddv
alter vband3 dc=$vddv
tran 20p 24n 0 20p
let vdiff = v(outp) - v(outn)
let ta = -1
let tb = -1
meas tran ta when vdiff=0 rise=1 td=10n
meas tran tb when vdiff=0 rise=4 td=10n
if ta < 0 or tb < 0
  echo "Error: ring does not oscillate in band 14"
end
let x = (tb - ta)/3
set period_high = "$&x"
destroy all

* ------------------------------------------------------------------------------
* Each output frequency: band, control voltage, then the duty run
* ------------------------------------------------------------------------------

foreach target 600e6 800e6
  let tag = $target/1e6
  let x = ($period_high - $period_low)/12
  let band = floor((1/$target - $period_low)/x + 2.5)
  let band = max(0, min(31, band))
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4) - 2*floor(band/8)
  let bit3 = floor(band/8) - 2*floor(band/16)
  let bit4 = floor(band/16)
  let x = bit0*$vddv
  alter vband0 dc=$&x
  let x = bit1*$vddv
  alter vband1 dc=$&x
  let x = bit2*$vddv
  alter vband2 dc=$&x
  let x = bit3*$vddv
  alter vband3 dc=$&x
  let x = bit4*$vddv
  alter vband4 dc=$&x
  set band = "$&band"
  set tag = "$&tag"

* Control voltage: one step on a gain of 0.8 of f per volt, then secant steps,
* each held inside vmid +- 0.25 V. The first run at vmid is a short one, and so is
* the second where the first reads over 2 % off, because the fixed gain's step
* may then miss. Every other run is a whole duty run, whose ring frequency over
* its 8 cycles is the search's reading, so the run that meets the target gives
* the figures and no further run repeats it. A short run that meets the target is
* followed by one duty run at its vctrl, and after four readings that miss, a
* duty run at the last step gives the figures.
  set vnow = $vmid
  set vlast = 0
  set flast = 0
  let pass = 0
  let long_run = 0
  let take_next = 0
  let done = 0
  while done eq 0 and pass < 6
    alter vctrl dc=$vnow
    if long_run eq 0
      let x = 1/(50*$target)
      set step = "$&x"
      let x = 9/$target
      set stop = "$&x"
      let x = 5.5/$target
      set settle = "$&x"
      tran $step $stop 0 $step
      let vdiff = v(outp) - v(outn)
      let ta = -1
      let tb = -1
      meas tran ta when vdiff=0 rise=1 td=$settle
      meas tran tb when vdiff=0 rise=3 td=$settle
      if ta < 0 or tb < 0
        echo "Error: ring does not oscillate in band $band"
      end
      let fnow = 2/(tb - ta)
    else

* Duty over 8 whole output cycles after 6 cycles of settling, crossings at
* half of vdd, each crossing checked; three cycles spare for the ring's count
      let x = 1/(100*$target)
      set step = "$&x"
      let x = 17/$target
      set stop = "$&x"
      let x = 6/$target
      set settle = "$&x"
      tran $step $stop 0 $step
      let vdiff = v(outp) - v(outn)
      let ta = -1
      let tb = -1
      meas tran ta when vdiff=0 rise=1 td=$settle
      meas tran tb when vdiff=0 rise=9 td=$settle
      let fnow = 0
      if ta > 0 and tb > ta
        let fnow = 8/(tb - ta)
      end
    end
    let hit = abs(fnow/$target - 1) lt 0.005
    if long_run and (hit or take_next or pass ge 4)
      let done = 1
    else
      let long_run = 1
      if hit
        let take_next = 1
      else
        if pass eq 0
          if abs(fnow/$target - 1) gt 0.02
            let long_run = 0
          end
          let x = $vnow + ($target - fnow)/(0.8*$target)
        else
          let x = $vnow + ($target - fnow)*($vnow - $vlast)/(fnow - $flast)
        end
        let x = max($vmid - 0.25, min($vmid + 0.25, x))
        set vlast = $vnow
        let y = fnow
        set flast = "$&y"
        set vnow = "$&x"
      end
      let pass = pass + 1
      destroy all
    end
  end

* Duty run's crossings
  let half = $vddv/2
  let missing = 0
  if ta < 0 or tb < 0
    let missing = missing + 1
  end
  let r1 = -1
  meas tran r1 when v(clk_out)=half rise=1 td=$settle
  if r1 < 0
    let missing = missing + 1
    let r1 = $settle
  end
  let rise_last = -1
  meas tran rise_last when v(clk_out)=half rise=9 td=$settle
  if rise_last < 0
    let missing = missing + 1
  end
  let high = 0
  let k = 1
  while k <= 8
    let rk = -1
    let fk = -1
    meas tran rk when v(clk_out)=half rise=$&k td=$settle
    meas tran fk when v(clk_out)=half fall=$&k td=$&r1
    if rk < 0 or fk < 0
      let missing = missing + 1
    end
    let high = high + fk - rk
    let k = k + 1
  end

* Edges 20 to 80 %, and buffer power with ib_buf over the duty window
  let low_level = 0.2*$vddv
  let high_level = 0.8*$vddv
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
  meas tran r20 when v(clk_out)=low_level rise=8 td=$&r1
  meas tran r80 when v(clk_out)=high_level rise=1 td=$&r20
  meas tran f80 when v(clk_out)=high_level fall=8 td=$&r1
  meas tran f20 when v(clk_out)=low_level fall=1 td=$&f80
  let tr = r80 - r20
  let tf = f20 - f80
  let isum = i(vbuf_dd) + i(vbuf_reg) + i(vbuf_ib)
  let ibuf = 0
  meas tran ibuf avg isum from=$&r1 to=$&rise_last
  if r20 < 0 or r80 < 0 or f80 < 0 or f20 < 0 or ibuf eq 0
    let missing = missing + 1
  end

* duty_pct is printed at both frequencies, and each value is judged
  if missing > 0
    echo "Error: $&missing buffer or ring crossings missing at $tag MHz"
  else
    let duty_pct = 100*high/(rise_last - r1)
    let duty_{$tag}_pct = duty_pct
    let ring_{$tag}_mhz = 8/(tb - ta)/1e6
    let band_{$tag} = $band
    let vctrl_{$tag}_v = $vnow
    let rise_{$tag}_ps = 1e12*tr
    let fall_{$tag}_ps = 1e12*tf
    let power_{$tag}_mw = 1e3*$vddv*ibuf
    print duty_pct duty_{$tag}_pct ring_{$tag}_mhz band_{$tag} vctrl_{$tag}_v
    print rise_{$tag}_ps fall_{$tag}_ps power_{$tag}_mw
  end
  destroy all
end

.endc

.end
