* ------------------------------------------------------------------------------
* bias_standin.sp  Ideal bias cell with known outputs for the bias deck
* ------------------------------------------------------------------------------

* Every output current is its value at 1.8 V scaled with vdd, and is zero while
* en is low. vref is vdd/2 behind an RC of tau whatever en is, and vpreset is
* vmid plus or minus step times vdd by psel. The consumer diodes become resistors.
.param tau=1u vmid=0.78 step=0.083 ratio=0.5 load=1m

.subckt kc_bias vdd vss en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset ib_ring
Bon    on   vss V = u(v(en) - 0.9)*v(vdd)/1.8
Bicp   vdd icp_ref I = 6u*v(on)
Breg   vdd ib_reg  I = 10u*v(on)
Bpfd   vdd ib_pfd  I = 10u*v(on)
Bbuf   vdd ib_buf  I = 20u*v(on)
Bring  vdd ib_ring I = 3.5u*v(on)
Bload  vdd vss     I = load*v(on)
Bdiv   vdiv vss V = ratio*v(vdd)
Rvref  vdiv vref 1meg
Cvref  vref vss {tau/1meg}
Bpre   vpreset vss V = (vmid + step*v(vdd)*(u(v(psel1) - 0.9) - u(v(psel0) - 0.9)))*u(v(en) - 0.9)*v(vdd)/1.8
.ends kc_bias

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rdiode d s 60k
.ends sky130_fd_pr__nfet_01v8
