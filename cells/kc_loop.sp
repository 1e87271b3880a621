* ------------------------------------------------------------------------------
* kc_loop.sp  Kohlinkclock top level, all analog cells
* ------------------------------------------------------------------------------

.subckt kc_loop vdd vss ref en ss0 ss1 psel0 psel1 pump_en preset
+ band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 trim4 nsel0 nsel1
+ clk_out div_vdd

* ------------------------------------------------------------------------------
* Bias and supply
* ------------------------------------------------------------------------------

Xbias      vdd vss en vref icp_ref ib_reg ib_pfd ib_buf psel0 psel1 vpreset ib_ring kc_bias
Xregulator vdd vss en vref ib_reg ss0 ss1 vreg kc_regulator

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------

Xpfd       vreg vss ref div ib_pfd up rst preset kc_pfd
Xpump      vdd vreg vss up rst icp_ref trim0 trim1 trim2 trim3 trim4 pump_en preset vpreset vctrl kc_pump
Xfilter    vctrl vss kc_filter

* ------------------------------------------------------------------------------
* Oscillator, dividers and output
* ------------------------------------------------------------------------------

Xring      vreg vss vctrl band0 band1 band2 band3 band4 outp outn ib_ring preset kc_ring
Xprescaler vreg vss outp outn prescaled kc_prescaler
Xcounter   vreg vdd vss prescaled nsel0 nsel1 div div_vdd kc_counter
Xbuffer    vreg vdd vss ib_buf outp outn clk_out kc_buffer

.ends kc_loop
