* ------------------------------------------------------------------------------
* buffer_standin.sp  Ideal cells with a known duty for the buffer deck
* ------------------------------------------------------------------------------

* The ring's period is p0 + pb*band at vm, and its frequency rises by kv of
* itself per volt of vctrl above vm. The buffer compares inp - inn with offset
* and drives out through conductance gr while rising and gf while falling, so
* into the bench's 200 fF the crossings at vdd/2 come about ln(2)*200f/g late.
* Setting gr or gf to 0 stops the output.
* The rail sits rreg behind its set point with 200 pF on it. Once running, the
* ring draws ia per GHz of its frequency from it, and every volt that the rail
* sags adds kreg to the buffer's offset. Each band plate of bit k follows its
* ring node through cplate times 2^k with only rplate to vss. The plates of
* stage 1 hang on outp and outn, because the kick drives p1 and n1 through the
* resistors alone.
.param p0=0.94n pb=0.072n kv=0.8 vm=0.78 offset=0 gr=4m gf=4m swing=0.5 width=0.15
.param rreg=0.1 ia=0 kreg=0 cplate=10f rplate=1e12

* ------------------------------------------------------------------------------
* Bias, rail and prescaler
* ------------------------------------------------------------------------------

.subckt kc_bias vdd vss en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset ib_ring
Evref  vref    vss vdd vss 0.5
Vpre   vpreset vss {vm}
Iicp   vdd icp_ref 6u
Ireg   vdd ib_reg  10u
Ipfd   vdd ib_pfd  10u
Ibuf   vdd ib_buf  20u
Iring  vdd ib_ring 3.5u
.ends kc_bias

.subckt kc_regulator vdd vss en vref ib_reg ss0 ss1 vreg
Rib    ib_reg vss 60k
Evreg  vset vss vdd vss {5/6}
Rreg   vset vreg {rreg}
Creg   vreg vss 200p
.ends kc_regulator

.subckt kc_prescaler vreg vss inp inn out
Rout   out vss 1meg
.ends kc_prescaler

* ------------------------------------------------------------------------------
* Counter and detector
* ------------------------------------------------------------------------------

* The dynamic nodes that the bench starts at a logic level are here as loads
.subckt kc_counter vreg vdd vss in nsel0 nsel1 div div_vdd
Rdiv   div vss 1meg
Rlogic div_vdd vss 1meg
Rqb0   qb0 vss 1meg
Rqb1   qb1 vss 1meg
Rqb2   qb2 vss 1meg
Rqb3   qb3 vss 1meg
.ends kc_counter

.subckt kc_pfd vreg vss ref div ib_pfd up rst clear
Rib    ib_pfd vss 60k
Rup    up vss 1meg
Rrst   rst vss 1meg
Ru_y   u_y vss 1meg
Rd_y   d_y vss 1meg
.ends kc_pfd

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rdiode d s 60k
.ends sky130_fd_pr__nfet_01v8

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt kc_ring vreg vss vctrl band0 band1 band2 band3 band4 outp outn ib_ring preset
Bcode  code vss V = u(v(band0)-0.9) + 2*u(v(band1)-0.9) + 4*u(v(band2)-0.9) + 8*u(v(band3)-0.9) + 16*u(v(band4)-0.9)
Bghz   ghz  vss V = 1e-9/(p0 + pb*v(code))*(1 + kv*(v(vctrl) - vm))
* phase in cycles, held at 0 in the operating point
Bphase vss phase I = 1e-3*v(ghz)*(time > 0)
Cphase phase vss 1p
Rphase phase vss 1e12
Bp     outp vss V = 0.5 + swing*sin(2*pi*v(phase))
Bn     outn vss V = 0.5 - swing*sin(2*pi*v(phase))
Bp2    p2   vss V = 0.5 - swing*sin(2*pi*v(phase))
Bn2    n2   vss V = 0.5 + swing*sin(2*pi*v(phase))
Rp1    p1   vss 1k
Rn1    n1   vss 1k
Rib    ib_ring vss 100k
Bload  vreg vss I = ia*v(ghz)*(time > 0)

* Band plates
Xcp10  outp cp10 vss band_plate k=0
Xcp11  outp cp11 vss band_plate k=1
Xcp12  outp cp12 vss band_plate k=2
Xcp13  outp cp13 vss band_plate k=3
Xcp14  outp cp14 vss band_plate k=4
Xcp20  p2   cp20 vss band_plate k=0
Xcp21  p2   cp21 vss band_plate k=1
Xcp22  p2   cp22 vss band_plate k=2
Xcp23  p2   cp23 vss band_plate k=3
Xcp24  p2   cp24 vss band_plate k=4
Xcp30  outp cp30 vss band_plate k=0
Xcp31  outp cp31 vss band_plate k=1
Xcp32  outp cp32 vss band_plate k=2
Xcp33  outp cp33 vss band_plate k=3
Xcp34  outp cp34 vss band_plate k=4
Xcn10  outn cn10 vss band_plate k=0
Xcn11  outn cn11 vss band_plate k=1
Xcn12  outn cn12 vss band_plate k=2
Xcn13  outn cn13 vss band_plate k=3
Xcn14  outn cn14 vss band_plate k=4
Xcn20  n2   cn20 vss band_plate k=0
Xcn21  n2   cn21 vss band_plate k=1
Xcn22  n2   cn22 vss band_plate k=2
Xcn23  n2   cn23 vss band_plate k=3
Xcn24  n2   cn24 vss band_plate k=4
Xcn30  outn cn30 vss band_plate k=0
Xcn31  outn cn31 vss band_plate k=1
Xcn32  outn cn32 vss band_plate k=2
Xcn33  outn cn33 vss band_plate k=3
Xcn34  outn cn34 vss band_plate k=4
.ends kc_ring

.subckt band_plate node plate vss k=0
Cplate node plate {cplate*2^k}
Rplate plate vss {rplate}
.ends band_plate

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------

.subckt kc_buffer vreg vdd vss ib_buf inp inn out
* The comparator's transition spans several time steps, because one faster
* than the solver's grid switches at a grid point, not at its crossing
Bcmp   cmp vss V = v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn) - offset - kreg*(v(vdd)*5/6 - v(vreg)))/width))
Bout   vss out I = (v(cmp) - v(out))*(v(cmp) > v(out) ? gr : gf)
Rib    ib_buf vss 60k
Rreg   vreg vss 10k
.ends kc_buffer
