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
Cpreset  vpreset  0 50f
Xreg     vdd 0 en vref ib_reg en en vreg kc_regulator

* Iload draws in the operating point what the oscillating ring, dividers,
* detector and buffer draw beyond their own operating-point current, and drops
* at the first step. The regulator, its compensation and the rail then start
* where the oscillating load holds them, rather than recovering from a load
* step over a microsecond. Vload meters every vreg load.
Iload    vreg     0 pwl(0 0 1p 0)
Vload    vreg     vreg_load 0

* ------------------------------------------------------------------------------
* Ring with the prescaler, counter and detector as its loads
* ------------------------------------------------------------------------------

* vctrl is an ideal source set from vpreset, because vpreset is a 95 kOhm node
* that the ring's input would pull through its gate capacitance
Vctrl    vctrl    0 0.8
Vband0   band0    0 0
Vband1   band1    0 0
Vband2   band2    0 0
Vband3   band3    0 0
Vband4   band4    0 0
Xring    vreg_load 0 vctrl band0 band1 band2 band3 band4 outp outn ib_ring 0 kc_ring
Xpre     vreg_load 0 outp outn prescaled kc_prescaler
Vnsel0   nsel0    0 0
Vnsel1   nsel1    0 0
Xcount   vreg_load vdd 0 prescaled nsel0 nsel1 div div_vdd kc_counter
Clogic   div_vdd  0 5f

* The reference comes from off chip as in the loop bench, 50 MHz through 200 Ohm
* with 80 ps edges. The detector is out of preset, and its outputs carry the
* pump's input gates, 19.5 um on up and 23 um on rst at 1.1 fF/um (.ac at tt).
Vref     ref_src  0 pulse(0 {vdd} 2n 80p 80p 9.92n 20n)
Rref     ref_src  ref 200
Xpfd     vreg_load 0 ref div ib_pfd up rst 0 kc_pfd
Cup      up       0 21f
Crst     rst      0 25f

* ------------------------------------------------------------------------------
* Settled start of the band capacitors
* ------------------------------------------------------------------------------

* An open band switch leaves the lower plate of its capacitor on the switch's
* leakage alone. The operating point puts every plate at 0 V, so the plates on
* the ring nodes that are high at the kick dip about 0.7 V below vss, and they
* are still climbing after 1.5 us at slow_cold and at fast_hot. Until Vsettle
* drops, each plate sees a junction law to vss, which places its lowest point a
* few thermal voltages below vss, as the switch's own leakage does in steady
* operation. The law's current is 0.2 uA times 2^k for bit k, in step with its
* capacitor, so that its reverse current moves no plate by more than about
* 25 mV a cycle at 800 MHz.
.func plate_clamp(x, k) {0.2u*2^k*v(settle)*(exp(min(-x/(8.617e-5*(temper + 273.15)), 6)) - 1)}
Vsettle  settle   0 pwl(0 1 1n 1 1.1n 0)
Bplate_p10 0 xring.cp10 I = {plate_clamp(v(xring.cp10), 0)}
Bplate_p11 0 xring.cp11 I = {plate_clamp(v(xring.cp11), 1)}
Bplate_p12 0 xring.cp12 I = {plate_clamp(v(xring.cp12), 2)}
Bplate_p13 0 xring.cp13 I = {plate_clamp(v(xring.cp13), 3)}
Bplate_p14 0 xring.cp14 I = {plate_clamp(v(xring.cp14), 4)}
Bplate_p20 0 xring.cp20 I = {plate_clamp(v(xring.cp20), 0)}
Bplate_p21 0 xring.cp21 I = {plate_clamp(v(xring.cp21), 1)}
Bplate_p22 0 xring.cp22 I = {plate_clamp(v(xring.cp22), 2)}
Bplate_p23 0 xring.cp23 I = {plate_clamp(v(xring.cp23), 3)}
Bplate_p24 0 xring.cp24 I = {plate_clamp(v(xring.cp24), 4)}
Bplate_p30 0 xring.cp30 I = {plate_clamp(v(xring.cp30), 0)}
Bplate_p31 0 xring.cp31 I = {plate_clamp(v(xring.cp31), 1)}
Bplate_p32 0 xring.cp32 I = {plate_clamp(v(xring.cp32), 2)}
Bplate_p33 0 xring.cp33 I = {plate_clamp(v(xring.cp33), 3)}
Bplate_p34 0 xring.cp34 I = {plate_clamp(v(xring.cp34), 4)}
Bplate_n10 0 xring.cn10 I = {plate_clamp(v(xring.cn10), 0)}
Bplate_n11 0 xring.cn11 I = {plate_clamp(v(xring.cn11), 1)}
Bplate_n12 0 xring.cn12 I = {plate_clamp(v(xring.cn12), 2)}
Bplate_n13 0 xring.cn13 I = {plate_clamp(v(xring.cn13), 3)}
Bplate_n14 0 xring.cn14 I = {plate_clamp(v(xring.cn14), 4)}
Bplate_n20 0 xring.cn20 I = {plate_clamp(v(xring.cn20), 0)}
Bplate_n21 0 xring.cn21 I = {plate_clamp(v(xring.cn21), 1)}
Bplate_n22 0 xring.cn22 I = {plate_clamp(v(xring.cn22), 2)}
Bplate_n23 0 xring.cn23 I = {plate_clamp(v(xring.cn23), 3)}
Bplate_n24 0 xring.cn24 I = {plate_clamp(v(xring.cn24), 4)}
Bplate_n30 0 xring.cn30 I = {plate_clamp(v(xring.cn30), 0)}
Bplate_n31 0 xring.cn31 I = {plate_clamp(v(xring.cn31), 1)}
Bplate_n32 0 xring.cn32 I = {plate_clamp(v(xring.cn32), 2)}
Bplate_n33 0 xring.cn33 I = {plate_clamp(v(xring.cn33), 3)}
Bplate_n34 0 xring.cn34 I = {plate_clamp(v(xring.cn34), 4)}

* ------------------------------------------------------------------------------
* Buffer into the link's 200 fF
* ------------------------------------------------------------------------------

Vbuf_dd  vdd      vdd_buf 0
Vbuf_reg vreg_load vreg_buf 0
Vbuf_ib  ib_buf_src ib_buf 0
Xbuf     vreg_buf vdd_buf 0 ib_buf outp outn clk_out kc_buffer
Cclk     clk_out  0 200f

* Start from a kick, with the counter at state 0 and the detector reset. The
* dynamic nodes of both hold no DC level, and left to the operating point they
* cost it three times the iterations.
.ic v(xring.p1)=0 v(xring.n1)=1
.ic v(xcount.qb0)={vdd*5/6} v(xcount.qb1)={vdd*5/6} v(xcount.qb2)={vdd*5/6} v(xcount.qb3)={vdd*5/6}
.ic v(xpfd.u_y)={vdd*5/6} v(xpfd.d_y)={vdd*5/6}
.option method=trap klu

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Control window centre and levels
* ------------------------------------------------------------------------------

* A transient's initial solution, because a plain operating point finds no
* level for the counter's dynamic nodes without five times the iterations
tran 1p 1p 0 1p
let x = v(vpreset)[0]
set vmid = "$&x"
let x = @vdd[dc]
set vddv = "$&x"
destroy all

* ------------------------------------------------------------------------------
* Band line at vmid
* ------------------------------------------------------------------------------

* The ring period is close to linear in the band code, so two runs at vmid
* place both targets within half a band step. Each run holds the plates until
* 2 ns before its first reading. Both start at the operating point's rail load,
* and the first gives the load's rise per hertz of ring frequency (kload).
alter vctrl dc=$vmid
alter vband0 dc=0
alter vband1 dc=$vddv
alter vband2 dc=0
alter vband3 dc=0
alter vband4 dc=0
alter @vsettle[pwl] = [ 0 1 4e-9 1 4.1e-9 0 ]
tran 24p 14n 0 24p
let vdiff = v(outp) - v(outn)
let ta = -1
let tb = -1
meas tran ta when vdiff=0 rise=1 td=6n
meas tran tb when vdiff=0 rise=4 td=6n
set kload = 0
if ta < 0 or tb < 0
  echo "Error: ring does not oscillate in band 2"
else
  let iavg = 0
  meas tran iavg avg i(vload) from=6n to=14n
  let x = (iavg - i(vload)[0])*(tb - ta)/3
  set kload = "$&x"
end
let x = (tb - ta)/3
set period_low = "$&x"
destroy all

alter vband2 dc=$vddv
alter vband3 dc=$vddv
alter @vsettle[pwl] = [ 0 1 8e-9 1 8.1e-9 0 ]
tran 40p 24n 0 40p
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

* Counter modulus for N = target / 50 MHz, which the prescaler halves
  let modulus = floor($target/1e8 + 0.5)
  let x = (modulus eq 7)*$vddv
  alter vnsel0 dc=$&x
  let x = (modulus eq 8)*$vddv
  alter vnsel1 dc=$&x

* Control voltage: steps on a gain of 0.8 of f per volt from the first two
* readings, then secant steps between measured readings, each held inside vmid +-
* 0.25 V. The first reading is no run but the band line's period at vmid for the
* chosen band, which sits within about 1 % of a run there. Where it is over 2 %
* off, the next run is a short one, because the fixed gain's step may then miss,
* and where it is within the target, the first duty run is at vmid. Every other
* run is a whole duty run, whose ring frequency over its 8 cycles is the search's
* reading, so the run that meets the target gives the figures and no further run
* repeats it. A short run within the target is followed by one duty run at its
* vctrl, and after four readings that miss, a duty run at the last step gives the
* figures. Every run starts with kload times the target on Iload and holds the
* plates for its first 4 cycles. Each duty run measures kload afresh over its last
* 11 cycles, and the short runs, whose 3.5 cycles hold too little of the counter's
* and detector's cycle, leave it.
  set vnow = $vmid
  set vlast = 0
  set flast = 0
  let pass = 0
  let long_run = 0
  let take_next = 0
  let done = 0
  while done eq 0 and pass < 6
    alter vctrl dc=$vnow
    let x = $kload*$target
    set iload_now = "$&x"
    alter @iload[pwl] = [ 0 $iload_now 1e-12 0 ]
    let x = 4/$target
    let y = 4.1/$target
    alter @vsettle[pwl] = [ 0 1 $&x 1 $&y 0 ]
    if pass eq 0
      let ta = -1
      let tb = -1
      let fnow = 1/($period_low + ($band - 2)*($period_high - $period_low)/12)
    else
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
    end
    if long_run and ta > 0 and tb > ta
      let iavg = 0
      meas tran iavg avg i(vload) from=$settle to=$stop
      let x = (iavg - i(vload)[0])/fnow
      set kload = "$&x"
    end
    let hit = abs(fnow/$target - 1) lt 0.005
    if long_run and (hit or take_next or pass ge 4)
      let done = 1
    else
      let long_run = 1
      if hit and pass gt 0
        let take_next = 1
      else
        if pass eq 0 and abs(fnow/$target - 1) gt 0.02
          let long_run = 0
        end
        let x = $vnow
        if hit eq 0 and pass le 1
          let x = $vnow + ($target - fnow)/(0.8*$target)
        end
        if hit eq 0 and pass gt 1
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

* The open plate of the highest bit on p2, a node that is high at the kick,
* must follow p2 and sit near vss at its lowest point
  let plate_bit = -1
  let k = 0
  while k <= 4
    if floor($band/2^k) - 2*floor($band/2^(k+1)) eq 0
      let plate_bit = k
    end
    let k = k + 1
  end
  if plate_bit ge 0
    set plate = "xring.cp2$&plate_bit"
    let plate_pp = 0
    let node_pp = 0
    let plate_low = 0
    meas tran plate_pp pp v($plate) from=$&r1 to=$&rise_last
    meas tran node_pp pp v(xring.p2) from=$&r1 to=$&rise_last
    meas tran plate_low min v($plate) from=$&r1 to=$&rise_last
    if plate_pp lt 0.5*node_pp or node_pp eq 0
      echo "Error: band plate $plate does not follow its ring node at $tag MHz"
      let missing = missing + 1
    end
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
    let load_{$tag}_ua = 1e6*$iload_now
    let load_run_{$tag}_ua = 1e6*$kload*fnow
    print duty_pct duty_{$tag}_pct ring_{$tag}_mhz band_{$tag} vctrl_{$tag}_v
    print rise_{$tag}_ps fall_{$tag}_ps power_{$tag}_mw load_{$tag}_ua load_run_{$tag}_ua
    if plate_bit ge 0
      let plate_{$tag}_mv = 1e3*plate_low
      print plate_{$tag}_mv
    end
  end
  destroy all
end

.endc

.end
