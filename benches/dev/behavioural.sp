* ------------------------------------------------------------------------------
* behavioural.sp  Ideal stand-ins for closing the loop in development
* ------------------------------------------------------------------------------
* These models are for the development loop only. They are never part of a
* signed-off bench, which uses the transistor cells alone.

.param beh_vmid  = 0.8
.param beh_kvco  = 500e6
.param beh_fmax  = 1.35e9
.param beh_fstep = 30e6
.param beh_trst  = 200p
.param beh_guard = 60p
.param beh_modulus = 8

* ------------------------------------------------------------------------------
* Bias and regulator
* ------------------------------------------------------------------------------

.subckt kc_bias_beh vdd vss en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset
Bvref   vref    vss  v = v(vdd)/2
Iicp    vdd     icp_ref  6u
Iireg   vdd     ib_reg   10u
Iipfd   vdd     ib_pfd   10u
Iibuf   vdd     ib_buf   20u
Bpre    vpreset vss  v = beh_vmid + (v(psel1) > 0.9 ? 0.15 : 0) - (v(psel0) > 0.9 ? 0.15 : 0)
.ends

.subckt kc_regulator_beh vdd vss en vref ib_reg ss0 ss1 vreg
Bsrc    src     vss  v = v(vref)*5/3
Rout    src     vreg 1
Cout    vreg    vss  400p
Rib     ib_reg  vss  50k
.ends

* ------------------------------------------------------------------------------
* PFD: two flip-flops and a delayed reset
* ------------------------------------------------------------------------------

* The clear is set at once and released through a latch open while ref is low

.subckt kc_pfd_beh vreg vss ref div ib_pfd up rst clear
Rib     ib_pfd  vss  50k
aadc    [ref div clear] [dref ddiv dclear] adc_pfd
apull   one pull_one
aup     one dref nul_s1 dreset dup nul_q1 dff_pfd
adn     one ddiv nul_s2 dreset ddn nul_q2 dff_pfd
aand    [dup ddn] dboth and_pfd
adelay  dboth drst_late delay_pfd
aref_lo dref dref_b inv_pfd
ahold   dclear dref_b dclear nul_r dhold nul_qh latch_pfd
aclear  [drst_late dhold] dreset or_pfd
adac    [dup dboth] [up rst] dac_pfd
.model adc_pfd   adc_bridge(in_low=0.74 in_high=0.76 rise_delay=1e-12 fall_delay=1e-12)
.model pull_one  d_pullup(load=1e-15)
.model dff_pfd   d_dff(clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and_pfd   d_and(rise_delay=1e-12 fall_delay=1e-12)
.model or_pfd    d_or(rise_delay=1e-12 fall_delay=1e-12)
.model inv_pfd   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model latch_pfd d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+                         rise_delay=1e-12 fall_delay=1e-12)
.model delay_pfd d_buffer(rise_delay={beh_trst} fall_delay=1e-12)
.model dac_pfd   dac_bridge(out_low=0 out_high=1.5 t_rise=20e-12 t_fall=20e-12)
.ends

* ------------------------------------------------------------------------------
* Pump: ideal steered currents, gated sample switch
* ------------------------------------------------------------------------------

.subckt kc_pump_beh vdd vreg vss up rst icp_ref trim0 trim1 trim2 trim3 trim4 pump_en preset vpreset vctrl
Rref    icp_ref vss  100k
aadc    [up rst] [dup drst] adc_pump
adly1   dup dupd delay_pump
adly2   drst drstd delay_pump
anor    [dup drst dupd drstd] dclosed nor_pump
adac    [dupd drstd dclosed] [upd rstd closed] dac_pump
Bcode   code    vss  v = 12 + (v(trim0) > 0.9 ? 1 : 0) + (v(trim1) > 0.9 ? 2 : 0) + (v(trim2) > 0.9 ? 4 : 0)
+                        + (v(trim3) > 0.9 ? 8 : 0) + (v(trim4) > 0.9 ? 16 : 0)
Bsrc    vss     cs   i = (v(pump_en) > 0.9 ? 1 : 0) * 0.75u * v(code) * v(upd)/1.5
Bsnk    cs      vss  i = (v(pump_en) > 0.9 ? 1 : 0) * 7.5u * v(code) * v(rstd)/1.5
Cs      cs      vss  0.5p
Cdummy  dummy   vss  1f
Ssample cs      vctrl closed vss sw_pump
Spre    vpreset vctrl preset vss sw_preset
.model adc_pump   adc_bridge(in_low=0.74 in_high=0.76 rise_delay=1e-12 fall_delay=1e-12)
.model delay_pump d_buffer(rise_delay={beh_guard} fall_delay={beh_guard})
.model nor_pump   d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model dac_pump   dac_bridge(out_low=0 out_high=1.5 t_rise=20e-12 t_fall=20e-12)
.model sw_pump    sw(vt=0.75 vh=0.05 ron=300 roff=1e12)
.model sw_preset  sw(vt=0.9 vh=0.05 ron=1k roff=1e12)
.ends

.subckt kc_filter_beh vctrl vss
C1      vctrl   vss  0.17p
R       vctrl   zero 20k
C2      zero    vss  17p
.ends

* ------------------------------------------------------------------------------
* Ring: quadrature integrators at the tuned frequency
* ------------------------------------------------------------------------------

.subckt kc_ring_beh vreg vss vctrl band0 band1 band2 band3 band4 outp outn
Bband   band    vss  v = (v(band0) > 0.9 ? 1 : 0) + (v(band1) > 0.9 ? 2 : 0) + (v(band2) > 0.9 ? 4 : 0)
+                        + (v(band3) > 0.9 ? 8 : 0) + (v(band4) > 0.9 ? 16 : 0)
Bfreq   freq    vss  v = (beh_fmax - beh_fstep*v(band) + beh_kvco*(v(vctrl) - beh_vmid))/1e9
Bx      vss     x    i = 1p*(-6.2832e9*v(freq)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
By      vss     y    i = 1p*( 6.2832e9*v(freq)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
Cx      x       vss  1p
Cy      y       vss  1p
Ikick   vss     x    pulse(0 5m 0 10p 10p 100p 1)
Bp      outp    vss  v = 0.8 + 0.5*tanh(4*v(x))
Bn      outn    vss  v = 0.8 - 0.5*tanh(4*v(x))
.ends

* ------------------------------------------------------------------------------
* Dividers and buffer
* ------------------------------------------------------------------------------

.subckt kc_prescaler_beh vreg vss inp inn out
aadc    [inp] [din] adc_pre
adiv    din dout div_pre
adac    [dout] [out] dac_pre
.model adc_pre adc_bridge(in_low=0.79 in_high=0.81 rise_delay=1e-12 fall_delay=1e-12)
.model div_pre d_fdiv(div_factor=2 high_cycles=1 rise_delay=1e-12 fall_delay=1e-12)
.model dac_pre dac_bridge(out_low=0 out_high=1.5 t_rise=30e-12 t_fall=30e-12)
.ends

.subckt kc_counter_beh vreg vdd vss in nsel0 nsel1 div div_vdd
aadc    [in] [din] adc_cnt
adiv    din dout div_cnt
adac    [dout dout] [div div_vdd] dac_cnt
.model adc_cnt adc_bridge(in_low=0.74 in_high=0.76 rise_delay=1e-12 fall_delay=1e-12)
.model div_cnt d_fdiv(div_factor={beh_modulus} high_cycles=2 rise_delay=1e-12 fall_delay=1e-12)
.model dac_cnt dac_bridge(out_low=0 out_high=1.5 t_rise=30e-12 t_fall=30e-12)
.ends

.subckt kc_buffer_beh vreg vdd vss ib_buf inp inn out
Rib     ib_buf  vss  50k
Bout    src     vss  v = v(vdd)*(0.5 + 0.5*tanh(20*(v(inp) - v(inn))))
Rout    src     out  100
.ends
