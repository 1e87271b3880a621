* ------------------------------------------------------------------------------
* pump_standin.sp  Ideal pump with known charges for the pump deck
* ------------------------------------------------------------------------------

* Icp = 0.75 uA·(code + 12) and Irst = 10·Icp flow onto cs while up or rst is
* above half of vreg, and cs reaches vctrl through 1 kOhm while neither is. Parameters:
* up_gain scales the UP current, tilt adds a share per volt of vctrl away from
* pivot, rst_gain scales the reset current, rst_share adds a share to it where
* vctrl is above rst_above, rst_extra sinks a further current for about 105 ps
* after each reset pulse, scaled by ((code + 12)/12)^extra_power, offset sets
* dummy minus vctrl, and load draws from vdd.
.param up_gain=1 rst_gain=1 tilt=0 pivot=0.8 rst_share=0 rst_above=2 rst_extra=0 extra_power=0
.param offset=0 load=1k

.subckt kc_pump vdd vreg vss up rst icp_ref trim0 trim1 trim2 trim3 trim4 pump_en preset vpreset vctrl
Bcode code vss V = u(v(trim0)-0.9) + 2*u(v(trim1)-0.9) + 4*u(v(trim2)-0.9) + 8*u(v(trim3)-0.9) + 16*u(v(trim4)-0.9)
Bup   vss cs I = up_gain*(1 + tilt*(v(vctrl)-pivot))*0.75e-6*(v(code)+12)*u(v(up)-v(vreg)/2)
Brst  cs vss I = rst_gain*(1 + rst_share*u(v(vctrl)-rst_above))*7.5e-6*(v(code)+12)*u(v(rst)-v(vreg)/2)
Btail vss tail I = 1e-3*(1 - u(v(rst)-v(vreg)/2)) - 0.1*v(tail)*u(v(rst)-v(vreg)/2)
Ctail tail vss 1p
Rtail tail vss 1k
Bext  cs vss I = rst_extra*pwr((v(code)+12)/12, extra_power)*(1 - u(v(rst)-v(vreg)/2))*u(0.1-v(tail))
Bsw2  cs vctrl I = 1e-3*(v(cs)-v(vctrl))*v(sw_close)/v(vreg)
Cs    cs vss 0.5p
Edm   dummy_b vss vctrl vss 1
Vdm   dummy dummy_b {offset}
Rdm   dummy vss 1meg
Bsw   sw_close vss V = v(vreg)*(1 - u(v(up)-v(vreg)/2))*(1 - u(v(rst)-v(vreg)/2))
Rud   up up_d 1k
Cud   up_d vss 0.1p
Rrd   rst rst_d 1k
Crd   rst_d vss 0.1p
Bucs  g_ucs vss V = v(vreg) - v(up_d)
Brcs  g_rcs vss V = v(rst_d)
Rload vdd vss {load}
Ricp  icp_ref vss 1meg
.ends kc_pump
