* polar_pa top level
.include pa_array.spice
.include pa_array_wires.spice
.include pa_decap.spice
.include pa_network.spice
.include therm_dec.spice

.subckt polar_pa vdd_pa vdd vss vss_rf lo_p lo_n clk rst_n code0 code1 code2 code3 code4 code5 rf_out

* decoder and enable buffers
xdec code0 code1 code2 code3 code4 code5 clk rst_n
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42
+ en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ vdd vss therm_dec

* carrier and pre-charge lines, bias, array and its wires
xcarrier lo_p lo_n lop lon vdd vss ready prp prn carrier_buf
xbias vdd vcas vss vdd_pa vpre ready casc_bias
xarray
+ en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21
+ en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42
+ en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63
+ lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_array
xwires dpcell dp dncell dn vsscell vss lopcell lop loncell lon prpcell prp prncell prn pa_array_wires

* transformer, its secondary returned on vss_rf
xout dp dn vdd_pa rf_out vss vss_rf pa_network

* vdd decoupling
xdecap vdd vss pa_decap
.ends polar_pa
