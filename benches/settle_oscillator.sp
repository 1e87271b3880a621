* ------------------------------------------------------------------------------
* settle_oscillator.sp  Phase-integrator oscillator and dividers for the settling run
* ------------------------------------------------------------------------------

* For the settling run alone, never a cell. Every value is fitted at the corner by
* benches/settle.py from ring and divider runs on transistors.
*
* lead is the divided clock's phase lead in ns over a fixed grid at fref, so it
* stays within a nanosecond of zero near lock and reltol keeps it to a few tens
* of femtoseconds. It integrates the ring's frequency error from N fref:
*   d(lead)/dt = (f(vctrl) / (N fref) - 1) * 1e9 ns/s, a current onto 1 nF.
* The ring's edges that the counter takes fall at origin + k / fref - lead. The
* divided clock rises delay after each, with the counter's 10 to 90 % time set
* by gain, and stays high while the shifted sine is above chigh.

.subckt settle_oscillator vreg vss vctrl div
+ fref=50e6 modulus=16 vcentre=0.8 foffset=0 fslope=600e6 fcurve=0
+ origin=0 delay=0.5e-9 chigh=0 gain=140 rsource=200
+ cinput=30f iload=1e-3 islope=0 vload=0.8

* ------------------------------------------------------------------------------
* Loads of the ring and dividers
* ------------------------------------------------------------------------------

Cinput  vctrl   vss  {cinput}
Bload   vreg    vss  i = {iload} + {islope} * (v(vctrl) - {vload})

* ------------------------------------------------------------------------------
* Phase integrator
* ------------------------------------------------------------------------------

Blead   vss     lead i = ({foffset} + {fslope} * (v(vctrl) - {vcentre})
+                        + {fcurve} * (v(vctrl) - {vcentre}) * (v(vctrl) - {vcentre})) / ({modulus} * {fref})
Clead   lead    vss  1n

* ------------------------------------------------------------------------------
* Divided clock at the counter's level, edge and source impedance
* ------------------------------------------------------------------------------

Bdiv    div_src vss  v = v(vreg) * (1 + tanh({gain} * (sin(6.283185307179586 * ({fref} * (time - {delay} - {origin})
+                        + {fref} * 1e-9 * v(lead)) + asin({chigh})) - {chigh}))) / 2
Rdiv    div_src div  {rsource}

.ends settle_oscillator

* ------------------------------------------------------------------------------
* The same loads with the clock held low, for the operating point before release
* ------------------------------------------------------------------------------

.subckt settle_oscillator_held vreg vss vctrl div
+ cinput=30f iload=1e-3 islope=0 vload=0.8 rsource=200

Cinput  vctrl   vss  {cinput}
Bload   vreg    vss  i = {iload} + {islope} * (v(vctrl) - {vload})
Rdiv    div     vss  {rsource}

.ends settle_oscillator_held
