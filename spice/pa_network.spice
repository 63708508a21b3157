* pa_network: pa_xfmr as tuned on the drawn array
.include pa_xfmr.spice

* The drains' capacitance is strongly nonlinear (about 10 pF a side below 0.5 V, where the
* cascodes conduct, and 1.6 pF at 3 V), and the drawn buses add 1.7 pF a side, so the small-signal
* fit of pa_xfmr does not hold. l2, c2 and kh were set by transient searches on the extracted
* array. The redrawn drains carry 0.45 pF less than the first drawing's, for which c2 was 7.0 pF
* and kh 0.20: on the redrawn array that fit left code 32 7.9 deg behind code 63 at ss and 85 C.
* c2 of 8.0 pF brings the step back near zero, and kh of 0.30 (even mode higher) adds about 0.2 dB
* there. l2 of 0.30 or 0.40 nH with c2 moved for the same resonance gave 0.2 to 0.5 dB less.
.subckt pa_network dp dn vdd_pa rf_out vss vss_rf
xxfmr dp dn vdd_pa rf_out vss vss_rf pa_xfmr kh=0.30 c2=8.0p l2=0.35e-9
.ends pa_network
