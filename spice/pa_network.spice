* pa_network: pa_xfmr as tuned on the drawn array
.include pa_xfmr.spice

* The drains' capacitance is strongly nonlinear (about 10 pF a side below 0.5 V, where the
* cascodes conduct, and 1.6 pF at 3 V), and the drawn buses add 2.1 pF a side, so the small-signal
* fit of pa_xfmr does not hold. l2, c2 and kh were set by transient searches on the array with the
* drawn loads. The half-winding coupling of 0.20 puts the even mode near 4 GHz. c2 went from 6.5
* to 7.0 pF for the back-off efficiency at the fast corner (17.6 to 19.3% on the sweep), which
* the slow corner kept (20.3 to 20.8%).
.subckt pa_network dp dn vdd_pa rf_out vss vss_rf
xxfmr dp dn vdd_pa rf_out vss vss_rf pa_xfmr kh=0.20 c2=7.0p l2=0.35e-9
.ends pa_network
