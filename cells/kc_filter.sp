* ------------------------------------------------------------------------------
* kc_filter.sp  Second-order passive loop filter
* ------------------------------------------------------------------------------

.subckt kc_filter vctrl vss

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

* C1 is the part of 0.69 pF not already given by Cs and the ring input
XC1        vctrl   vss     sky130_fd_pr__cap_mim_m3_1 w=9 l=9            $ C1, about 0.17 pF
XR         vctrl   zero    vss sky130_fd_pr__res_high_po w=1 l=60.6      $ R, 20 kOhm at tt, drawn at the pump reference units' width so Icp*R tracks
XC2a       zero    vss     sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2     $ C2, one fifth of 17 pF
XC2b       zero    vss     sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2     $ C2, one fifth of 17 pF
XC2c       zero    vss     sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2     $ C2, one fifth of 17 pF
XC2d       zero    vss     sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2     $ C2, one fifth of 17 pF
XC2e       zero    vss     sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2     $ C2, one fifth of 17 pF

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_zero    zero    vss     5f $ wire estimate, long run to C2

.ends kc_filter
