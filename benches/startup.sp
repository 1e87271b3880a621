* Kohlinkclock start-up bench
* ------------------------------------------------------------------------------
* startup.sp  Ring frequency in the calibration's count windows after enable
* ------------------------------------------------------------------------------

* The documented power-up: vdd is on, en rises with the preset held and psel
* 00, the regulator soft-starts with ss stepping every 128 reference cycles of
* 20 ns, and the calibration counts the ring in the windows that the
* datasheet's sequence table gives (section 5.1), with the check count taken.
* The band is the one nearest 800 MHz at vmid (N = 16) with the bias settled,
* and it stays fixed.
*
* A transient over the 38.7 us of every ring cycle would take hours, so the
* bench runs in two parts. The slow nodes that set the ring's frequency are
* vreg, vctrl and the ring's two filtered bias nodes nref and pcas. The
* trajectory run takes them from enable through the whole sequence with the
* ring held at its balance point, where its mirror current flows through the
* stages without switching. The means of the four nodes over each count window
* then set a short oscillating run, which starts nref and pcas at those levels.
* The settled reference is the same short run from the operating point, at the
* window's psel. The ring's loads are those of the ring bench: the prescaler
* with 25 fF on its output, and the buffer into the link's 200 fF.

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* en and preset rise at ten, ss steps at 128, 256 and 384 cycles, and the gain
* counts start at 1292 (psel0) and 1614 cycles (psel1)
.param ten=20n
.param tss1={ten+2.56u} tss2={ten+5.12u} tss3={ten+7.68u}
.param tlow={ten+25.84u} thigh={ten+32.28u} tend={ten+38.72u}
Vdd      vdd      0 {vdd}
Ven      en       0 pwl(0 0 {ten} 0 {ten+80p} {vdd})
Vss0     ss0      0 pwl(0 0 {tss1} 0 {tss1+80p} {vdd} {tss2} {vdd} {tss2+80p} 0 {tss3} 0 {tss3+80p} {vdd})
Vss1     ss1      0 pwl(0 0 {tss2} 0 {tss2+80p} {vdd})
Vpsel0   psel0    0 pwl(0 0 {tlow} 0 {tlow+80p} {vdd} {thigh} {vdd} {thigh+80p} 0)
Vpsel1   psel1    0 pwl(0 0 {thigh} 0 {thigh+80p} {vdd})
Vpreset  preset   0 pwl(0 0 {ten} 0 {ten+80p} {vdd})

* ------------------------------------------------------------------------------
* Bias and rail
* ------------------------------------------------------------------------------

Xbias    vdd 0 en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset ib_ring kc_bias
Xdicp    icp_ref icp_ref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpfd    ib_pfd ib_pfd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpreset  vpreset  0 50f
Xreg     vdd 0 en vref ib_reg ss0 ss1 vreg kc_regulator

* Vrail carries the rail's offset from its settled value into the short runs
Vrail    vreg     vreg_ring 0

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------

* vctrl follows vpreset as the preset switch holds it, plus Voff
Evctrl   vctrl    voff vpreset 0 1
Voff     voff     0 0

* Band code on bandcode, decoded into its five bit lines
Vband    bandcode 0 0
Bband0   band0    0 V = {vdd}*(floor(v(bandcode)) - 2*floor(v(bandcode)/2))
Bband1   band1    0 V = {vdd}*(floor(v(bandcode)/2) - 2*floor(v(bandcode)/4))
Bband2   band2    0 V = {vdd}*(floor(v(bandcode)/4) - 2*floor(v(bandcode)/8))
Bband3   band3    0 V = {vdd}*(floor(v(bandcode)/8) - 2*floor(v(bandcode)/16))
Bband4   band4    0 V = {vdd}*floor(v(bandcode)/16)
Xring    vreg_ring 0 vctrl band0 band1 band2 band3 band4 outp outn ib_ring preset kc_ring
Rpsup    vreg_ring vreg_pre 1e12
Xpre     vreg_pre 0 outp outn prescaled kc_prescaler
Cpre     prescaled 0 25f
Xbuf     vreg_ring vdd 0 ib_buf outp outn clk_out kc_buffer
Cclk     clk_out  0 200f

* Balance ties, 1 Ohm in the trajectory run and open in the short runs. With
* every stage's input tied to its output and each pair to its twin, the six
* nodes are one and cannot oscillate in either mode. The tied stages alone
* would hold vring near 1.1 V, above the running ring's level, so in the
* trajectory run Evring holds vring through 1 Ohm at the running ring's mean
* in proportion to vreg.
Rtie1    xring.p1   xring.n1   1
Rtie2    xring.p2   xring.n2   1
Rtie3    outp       outn       1
Rtie4    outp       xring.p1   1
Rtie5    xring.p1   xring.p2   1
Evring   fvring   0 vreg 0 0.5
Rfvring  xring.vring fvring 1e12

* Initial levels of the filtered bias nodes. While hold is high, in a short
* run's operating point alone, 1 S pins each node to its source, and the node
* then keeps its level on its own capacitance, as its filter's time constant
* is hundreds of times the run.
Vhold    hold     0 pwl(0 0 1 0)
Vfnref   fnref    0 0
Bhnref   xring.nref 0 I = v(hold)*(v(xring.nref) - v(fnref))
Vfpcas   fpcas    0 0
Bhpcas   xring.pcas 0 I = v(hold)*(v(xring.pcas) - v(fpcas))

* Kick for the short runs, 20 fC into n1 at the start
Ikick    0        xring.n1 pulse(0 200u 0 10p 10p 100p 1)

.option method=trap klu

.control
set num_threads=1

* Every vector that outlives a run is made before the first, in the constant plot
let x = @vdd[dc]
set vddv = "$&x"
let ten = 20e-9
let missing = 0
let wstart = vector(8)
let wstop = vector(8)
let nref_w = vector(8)
let pcas_w = vector(8)
let vpre_w = vector(8)
let vreg_w = vector(8)
let period = vector(2)
let fset = vector(3)
let nref_s = vector(3)
let pcas_s = vector(3)
let vpre_s = vector(3)
let vreg_s = vector(3)
let vring_s = vector(3)
let fwin = vector(8)
let err = vector(8)
let bpick = vector(2)
let fpick = vector(2)
let k = 0
let j = 0
let p = 0
let w = 0
let psel = 0
let run = 0
let band = 0
let f = -1
let tries = 0
let stop = 40e-9
let vreg_end = 0

* Count windows from en: five band trials of 130 cycles whose last 64 count,
* the check count, and the 256-cycle gain counts at psel0 and psel1
while k < 5
  let wstart[k] = ten + 11.56e-6 + k*2.6e-6
  let wstop[k] = wstart[k] + 1.28e-6
  let k = k + 1
end
let wstart[5] = ten + 24.56e-6
let wstop[5] = ten + 25.84e-6
let wstart[6] = ten + 27.16e-6
let wstop[6] = ten + 32.28e-6
let wstart[7] = ten + 33.60e-6
let wstop[7] = ten + 38.72e-6

* ------------------------------------------------------------------------------
* Short runs with the bias settled: band and settled frequencies
* ------------------------------------------------------------------------------

* Ties open, prescaler on the rail, sequence sources at their final levels
alter rtie1 = 1e12
alter rtie2 = 1e12
alter rtie3 = 1e12
alter rtie4 = 1e12
alter rtie5 = 1e12
alter rpsup = 1e-3
alter @ven[pwl] = [ 0 $vddv 1 $vddv ]
alter @vpreset[pwl] = [ 0 $vddv 1 $vddv ]
alter @vss0[pwl] = [ 0 $vddv 1 $vddv ]
alter @vss1[pwl] = [ 0 $vddv 1 $vddv ]
alter @vpsel0[pwl] = [ 0 0 1 0 ]
alter @vpsel1[pwl] = [ 0 0 1 0 ]
save outp outn v(xring.nref) v(xring.pcas) v(vpreset) v(vreg) v(xring.vring)

* Band line at vmid from bands 2 and 14, as the ring's period is close to
* linear in the band code
let j = 0
foreach code 2 14
  alter vband dc=$code
  tran 25p 20n 0 25p
  let vdiff = v(outp) - v(outn)
  let ta = -1
  let tb = -1
  meas tran ta when vdiff=0 rise=1 td=10n
  meas tran tb when vdiff=0 rise=4 td=10n
  if ta < 0 or tb < 0
    echo "Error: ring does not oscillate in band $code"
    let missing = missing + 1
  end
  let period[j] = (tb - ta)/3
  let j = j + 1
  destroy all
end
let x = (period[1] - period[0])/12
let band = floor((1/800e6 - period[0])/x + 2.5)
let bpick[0] = (band gt 0)*band - (band gt 31)*(band - 31)

* The line places 800 MHz within a band step. A short run in that band and one
* in its neighbour toward 800 MHz give the nearer, as calibration keeps it.
let p = 0
while p < 2
  let x = bpick[p]
  alter vband dc=$&x
  tran 25p 40n 0 25p
  let vdiff = v(outp) - v(outn)
  let t1 = -1
  let t9 = -1
  meas tran t1 when vdiff=0 rise=1 td=20n
  meas tran t9 when vdiff=0 rise=9 td=20n
  if t1 < 0 or t9 < 0
    echo "Error: ring does not oscillate in band pick $&p"
    let missing = missing + 1
  else
    let fpick[p] = 8/(t9 - t1)
  end
  destroy all
  if p eq 0
    let x = bpick[0] + 2*(fpick[0] gt 800e6) - 1
    let bpick[1] = x - (x lt 0)*x - (x gt 31)*(x - 31)
  end
  let p = p + 1
end
let band = bpick[0]
if abs(fpick[1] - 800e6) < abs(fpick[0] - 800e6)
  let band = bpick[1]
end
alter vband dc=$&band

* Settled at psel 00, psel0 and psel1: frequency over 8 cycles after 20 ns,
* the operating point's bias levels, and the mean of vring over the 8 cycles
let run = 0
while run < 3
  let x = (run eq 1)*$vddv
  alter @vpsel0[pwl] = [ 0 $&x 1 $&x ]
  let x = (run eq 2)*$vddv
  alter @vpsel1[pwl] = [ 0 $&x 1 $&x ]
  tran 25p 40n 0 25p
  let vdiff = v(outp) - v(outn)
  let t1 = -1
  let t9 = -1
  meas tran t1 when vdiff=0 rise=1 td=20n
  meas tran t9 when vdiff=0 rise=9 td=20n
  if t1 < 0 or t9 < 0
    echo "Error: settled ring does not oscillate at psel $&run"
    let missing = missing + 1
  else
    let fset[run] = 8/(t9 - t1)
    let m = -1
    meas tran m avg v(xring.vring) from=$&t1 to=$&t9
    let vring_s[run] = m
  end
  let nref_s[run] = v(xring.nref)[0]
  let pcas_s[run] = v(xring.pcas)[0]
  let vpre_s[run] = v(vpreset)[0]
  let vreg_s[run] = v(vreg)[0]
  destroy all
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Trajectory run from enable
* ------------------------------------------------------------------------------

alter rtie1 = 1
alter rtie2 = 1
alter rtie3 = 1
alter rtie4 = 1
alter rtie5 = 1
alter rpsup = 1e12
let x = vring_s[0]/vreg_s[0]
alter @evring[gain] = $&x
alter rfvring = 1
let t0 = ten
let t1 = ten + 80e-12
alter @ven[pwl] = [ 0 0 $&t0 0 $&t1 $vddv ]
alter @vpreset[pwl] = [ 0 0 $&t0 0 $&t1 $vddv ]
let ta = ten + 2.56e-6
let tb = ten + 5.12e-6
let tc = ten + 7.68e-6
let ua = ta + 80e-12
let ub = tb + 80e-12
let uc = tc + 80e-12
alter @vss0[pwl] = [ 0 0 $&ta 0 $&ua $vddv $&tb $vddv $&ub 0 $&tc 0 $&uc $vddv ]
alter @vss1[pwl] = [ 0 0 $&tb 0 $&ub $vddv ]
let ta = ten + 25.84e-6
let tb = ten + 32.28e-6
let ua = ta + 80e-12
let ub = tb + 80e-12
alter @vpsel0[pwl] = [ 0 0 $&ta 0 $&ua $vddv $&tb $vddv $&ub 0 ]
alter @vpsel1[pwl] = [ 0 0 $&tb 0 $&ub $vddv ]
save v(xring.nref) v(xring.pcas) v(vpreset) v(vreg)
tran 1n 38.8u 0 5n
let k = 0
while k < 8
  let ta = wstart[k]
  let tb = wstop[k]
  let m1 = -1
  let m2 = -1
  let m3 = -1
  let m4 = -1
  meas tran m1 avg v(xring.nref) from=$&ta to=$&tb
  meas tran m2 avg v(xring.pcas) from=$&ta to=$&tb
  meas tran m3 avg v(vpreset) from=$&ta to=$&tb
  meas tran m4 avg v(vreg) from=$&ta to=$&tb
  let nref_w[k] = m1
  let pcas_w[k] = m2
  let vpre_w[k] = m3
  let vreg_w[k] = m4
  if m1 le 0 or m2 le 0 or m3 le 0 or m4 le 0
    echo "Error: trajectory run gives no level in window $&k"
    let missing = missing + 1
  end
  let k = k + 1
end
let m4 = -1
meas tran m4 avg v(vreg) from=38.3u to=38.8u
let vreg_end = m4
destroy all

* ------------------------------------------------------------------------------
* Short runs in the eight windows
* ------------------------------------------------------------------------------

* Each run starts nref and pcas at the window's means and offsets vctrl by the
* window's departure from the settled level at its psel. The tied ring loads
* the rail less than the running one, so the rail is offset by its departure
* from the trajectory run's end, and pcas, which follows the rail through
* pcasd, loses the rail's difference there from the settled run. Each run reads
* 8 ring cycles after the first half of its length, and a ring too slow for that
* is run again four times as long, twice at most.
alter rtie1 = 1e12
alter rtie2 = 1e12
alter rtie3 = 1e12
alter rtie4 = 1e12
alter rtie5 = 1e12
alter rpsup = 1e-3
alter rfvring = 1e12
alter @ven[pwl] = [ 0 $vddv 1 $vddv ]
alter @vpreset[pwl] = [ 0 $vddv 1 $vddv ]
alter @vss0[pwl] = [ 0 $vddv 1 $vddv ]
alter @vss1[pwl] = [ 0 $vddv 1 $vddv ]
alter @vhold[pwl] = [ 0 1 1e-12 1 2e-12 0 ]
save outp outn
let w = 0
while w < 8
  let psel = (w eq 6) + 2*(w eq 7)
  let x = (psel eq 1)*$vddv
  alter @vpsel0[pwl] = [ 0 $&x 1 $&x ]
  let x = (psel eq 2)*$vddv
  alter @vpsel1[pwl] = [ 0 $&x 1 $&x ]
  let x = nref_w[w]
  alter vfnref dc=$&x
  let x = pcas_w[w] - vreg_end + vreg_s[psel]
  alter vfpcas dc=$&x
  let x = vreg_end - vreg_w[w]
  alter vrail dc=$&x
  let x = vpre_w[w] - vpre_s[psel]
  alter voff dc=$&x
  let stop = 40e-9
  let f = -1
  let tries = 0
  while f < 0 and tries < 3
    set stopv = "$&stop"
    tran 25p $stopv 0 25p
    let vdiff = v(outp) - v(outn)
    let t1 = -1
    let t9 = -1
    let td = stop/2
    meas tran t1 when vdiff=0 rise=1 td=$&td
    meas tran t9 when vdiff=0 rise=9 td=$&td
    if t1 > 0 and t9 > t1
      let f = 8/(t9 - t1)
    else
      let stop = 4*stop
    end
    let tries = tries + 1
    destroy all
  end
  if f < 0
    echo "Error: ring does not oscillate in window $&w"
    let missing = missing + 1
  end
  let fwin[w] = f
  let w = w + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

if missing > 0
  echo "Error: $&missing start-up readings missing"
else
  let band_error_pct = 0
  let gain_error_pct = 0
  let k = 0
  while k < 8
    let psel = (k eq 6) + 2*(k eq 7)
    let err[k] = 100*(fwin[k]/fset[psel] - 1)
    if k < 6 and abs(err[k]) > band_error_pct
      let band_error_pct = abs(err[k])
    end
    if k ge 6 and abs(err[k]) > gain_error_pct
      let gain_error_pct = abs(err[k])
    end
    let k = k + 1
  end
  let settled_mhz = fset[0]/1e6
  let settled_low_mhz = fset[1]/1e6
  let settled_high_mhz = fset[2]/1e6
  let trial1_pct = err[0]
  let trial2_pct = err[1]
  let trial3_pct = err[2]
  let trial4_pct = err[3]
  let trial5_pct = err[4]
  let check_pct = err[5]
  let gain_low_pct = err[6]
  let gain_high_pct = err[7]
  let trial1_mhz = fwin[0]/1e6
  let check_mhz = fwin[5]/1e6
  let vring_v = vring_s[0]
  let trial1_pcas_mv = 1e3*(pcas_w[0] - pcas_s[0])
  let trial1_nref_mv = 1e3*(nref_w[0] - nref_s[0])
  let trial1_vreg_mv = 1e3*(vreg_w[0] - vreg_s[0])
  let trial1_vctrl_mv = 1e3*(vpre_w[0] - vpre_s[0])
  print band band_error_pct gain_error_pct settled_mhz settled_low_mhz settled_high_mhz
  print trial1_pct trial2_pct trial3_pct trial4_pct trial5_pct check_pct gain_low_pct gain_high_pct
  print trial1_mhz check_mhz vring_v trial1_pcas_mv trial1_nref_mv trial1_vreg_mv trial1_vctrl_mv
end

.endc

.end
