* ------------------------------------------------------------------------------
* buffer_standin.sp  Ideal cells with a known duty for the buffer deck
* ------------------------------------------------------------------------------

* The ring's period is p0 + pb*band at vm, and its frequency rises by kv of
* itself per volt of vctrl above vm. The buffer compares inp - inn with offset
* and drives out through conductance gr while rising and gf while falling, so
* into the bench's 200 fF the crossings at vdd/2 come about ln(2)*200f/g late.
* Setting gr or gf to 0 stops the output.
.param p0=0.94n pb=0.072n kv=0.8 vm=0.78 offset=0 gr=4m gf=4m swing=0.5 width=0.15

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
Evreg  vreg vss vdd vss {5/6}
.ends kc_regulator

.subckt kc_prescaler vreg vss inp inn out
Rout   out vss 1meg
.ends kc_prescaler

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rdiode d s 60k
.ends sky130_fd_pr__nfet_01v8

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

.subckt kc_ring vreg vss vctrl band0 band1 band2 band3 band4 outp outn ib_ring
Bcode  code vss V = u(v(band0)-0.9) + 2*u(v(band1)-0.9) + 4*u(v(band2)-0.9) + 8*u(v(band3)-0.9) + 16*u(v(band4)-0.9)
Bghz   ghz  vss V = 1e-9/(p0 + pb*v(code))*(1 + kv*(v(vctrl) - vm))
* phase in cycles, held at 0 in the operating point
Bphase vss phase I = 1e-3*v(ghz)*(time > 0)
Cphase phase vss 1p
Rphase phase vss 1e12
Bp     outp vss V = 0.5 + swing*sin(2*pi*v(phase))
Bn     outn vss V = 0.5 - swing*sin(2*pi*v(phase))
Rp1    p1   vss 1k
Rn1    n1   vss 1k
Rib    ib_ring vss 100k
.ends kc_ring

* ------------------------------------------------------------------------------
* Buffer
* ------------------------------------------------------------------------------

.subckt kc_buffer vreg vdd vss ib_buf inp inn out
* The comparator's transition spans several time steps, because one faster
* than the solver's grid switches at a grid point, not at its crossing
Bcmp   cmp vss V = v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn) - offset)/width))
Bout   vss out I = (v(cmp) - v(out))*(v(cmp) > v(out) ? gr : gf)
Rib    ib_buf vss 60k
Rreg   vreg vss 10k
.ends kc_buffer
