* polar_pa top level
.include pa_array.spice
.include pa_xfmr.spice
.include therm_dec.spice

.subckt polar_pa vdd_pa vdd vss lo_p lo_n clk rst_n code0 code1 code2 code3 code4 code5 rf_out

* decoder and enable buffers
xdec code0 code1 code2 code3 code4 code5 clk rst_n
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42
+ en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ vdd vss therm_dec

* carrier, cascode bias, array, transformer
xcarrier lo_p lo_n lop lon vdd vss carrier_buf
xbias vdd vcas vss casc_bias
xarray
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42
+ en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ lop lon dp dn vcas vdd vss pa_array
* The drains' capacitance is strongly nonlinear (about 10 pF a side below 0.5 V, where the
* cascodes conduct, and 1.6 pF at 3 V), so the small-signal fit of pa_xfmr does not hold. kh and
* c2 were set by a transient search on the transistor array at tt for the best efficiency at
* about 14.4 dBm: weak half-winding coupling puts the even mode somewhat below 2f0.
xout dp dn vdd_pa rf_out vss pa_xfmr kh=0.12 c2=4.5p

* vdd decoupling, 55 x 7.36 pF of MIM under the buses
* 400 pF holds the vdd ring after the 0 to 62 step to about 25 mV through the package's 1 nH.
* 35 units sit behind 1.5 ohm of rsil, near sqrt(L/C) for 1 nH, so the ring dies within a clock
* or two instead of ringing for 20 ns and moving the output of the codes that follow.
xdecouple vdd vss cap_cmim w=70u l=70u m=20
xdamp vdd damp vss rsil w=80u l=15.86u
xdamped damp vss cap_cmim w=70u l=70u m=35
.ends polar_pa
