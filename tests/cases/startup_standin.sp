* ------------------------------------------------------------------------------
* startup_standin.sp  Ideal cells with known settling for the start-up deck
* ------------------------------------------------------------------------------

* The ring's period is p0 + pb*band at vm, and its frequency rises by kv of
* itself per volt of vctrl above vm, by kpcas per volt of pcas above pcas1 and
* by knref per volt of nref above nref1. pcas and nref each follow their own
* driver through an RC of tpcas and tnref, and the driver steps from pcas0 to
* pcas1 (nref0 to nref1) as preset rises. vpreset follows vm + steph*psel1 -
* stepl*psel0, with psel as a fraction of vdd, through an RC of tpre. vreg is
* rail times en. Setting swing to 0 stops the outputs.
.param p0=0.2775n pb=0.15n kv=0.8 vm=0.78 swing=0.5 rail={5/6}
.param stepl=0.15 steph=0.15 tpre=1n
.param pcas0=0 pcas1=0.9 tpcas=1n kpcas=0.5
.param nref0=0 nref1=0.6 tnref=1n knref=0.3

* ------------------------------------------------------------------------------
* Bias, rail, prescaler and buffer
* ------------------------------------------------------------------------------

.subckt kc_bias vdd vss en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset ib_ring
Evref  vref    vss vdd vss 0.5
Iicp   vdd icp_ref 6u
Ireg   vdd ib_reg  10u
Ipfd   vdd ib_pfd  10u
Ibuf   vdd ib_buf  20u
Iring  vdd ib_ring 3.5u
Bpre   drive   vss V = vm + (steph*v(psel1) - stepl*v(psel0))/v(vdd)
Rpre   drive   vpreset 1k
Cpre   vpreset vss {tpre/1k}
.ends kc_bias

.subckt kc_regulator vdd vss en vref ib_reg ss0 ss1 vreg
Rib    ib_reg vss 60k
Bvreg  vreg   vss V = rail*v(en)
.ends kc_regulator

.subckt kc_prescaler vreg vss inp inn out
Rout   out vss 1meg
.ends kc_prescaler

.subckt kc_buffer vreg vdd vss ib_buf inp inn out
Rib    ib_buf vss 60k
Rout   out    vss 1meg
.ends kc_buffer

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rdiode d s 60k
.ends sky130_fd_pr__nfet_01v8

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt kc_ring vreg vss vctrl band0 band1 band2 band3 band4 outp outn ib_ring preset
Bcode  code vss V = u(v(band0)-0.9) + 2*u(v(band1)-0.9) + 4*u(v(band2)-0.9) + 8*u(v(band3)-0.9) + 16*u(v(band4)-0.9)
Bghz   ghz  vss V = 1e-9/(p0 + pb*v(code))*(1 + kv*(v(vctrl) - vm))*(1 + kpcas*(v(pcas) - pcas1) + knref*(v(nref) - nref1))

* Filtered bias nodes
Bpcasd pcasd vss V = pcas0 + (pcas1 - pcas0)*v(preset)/vdd
Rpcas  pcasd pcas 1meg
Cpcas  pcas  vss {tpcas/1meg}
Bnrefd nrefd vss V = nref0 + (nref1 - nref0)*v(preset)/vdd
Rnref  nrefd nref 1meg
Cnref  nref  vss {tnref/1meg}

* The phase stops while the deck's ties pull p1 to n1, so the trajectory run
* has no cycles to follow
Ip1    vss p1 1m
Rp1    p1   vss 1k
Rn1    n1   vss 1k
Rp2    p2   vss 1k
Rn2    n2   vss 1k
Bgate  gate vss V = v(p1) - v(n1) > 0.5

* phase in cycles, held at 0 in the operating point
Bphase vss phase I = 1e-3*v(ghz)*v(gate)*(time > 0)
Cphase phase vss 1p
Rphase phase vss 1e12
Bp     outp vss V = 0.5 + swing*sin(2*pi*v(phase))
Bn     outn vss V = 0.5 - swing*sin(2*pi*v(phase))

* vring sits at half of vreg
Bvring vss vring I = 0.5e-3*v(vreg)
Rvring vring vss 1k
Rib    ib_ring vss 100k
.ends kc_ring
