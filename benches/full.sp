polar_pa full-code sequence: reset, code 0, 62, 63, 32, then 0
.include ../spice/polar_pa.spice

.param vdd=1.20
.param flo=2.44e9 tlo={1/flo} tclk={8/flo} edge=25p
.param tend={8*tclk}

* supplies through package and bond wire
vsupply supply 0 {vdd}
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 {vdd}
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n

* carrier and clock, 50 ohm sources
vlo_p lo_p_source 0 pulse(0 {vdd} 0 {edge} {edge} {tlo/2-edge} {tlo})
vlo_n lo_n_source 0 pulse({vdd} 0 0 {edge} {edge} {tlo/2-edge} {tlo})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk clk_source clk 50

* reset, then codes 62, 63, 32 and 0 on falling clock edges
vrst rst_source 0 pwl(0 0 {tclk/4} 0 {tclk/4+50p} {vdd})
rrst rst_source rst_n 50
vcode0 code0_source 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk+50p} {vdd} {4.5*tclk} {vdd} {4.5*tclk+50p} 0)
vcode1 code1_source 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+50p} {vdd} {4.5*tclk} {vdd} {4.5*tclk+50p} 0)
vcode5 code5_source 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+50p} {vdd} {5.5*tclk} {vdd} {5.5*tclk+50p} 0)
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code1_source code2 50
rcode3 code1_source code3 50
rcode4 code1_source code4 50
rcode5 code5_source code5 50

xpa vdd_pa vdd 0 lo_p lo_n clk rst_n code0 code1 code2 code3 code4 code5 rf_out polar_pa
rload rf_out 0 50

.control
save v(rf_out) v(lo_p) v(supply) v(supply_pa) i(vsupply) i(vsupply_pa) v(xpa.en1) v(xpa.en63) v(clk) v(xpa.lop) v(xpa.dp) v(xpa.dn) v(xpa.xarray.dpcell) v(xpa.xarray.dncell) v(xpa.xarray.vsscell) v(vdd) v(vdd_pa)
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    save v(xpa.xarray.xr{$row}c{$column}.gatep) v(xpa.xarray.xr{$row}c{$column}.gaten)
    save v(xpa.xarray.xr{$row}c{$column}.sourcep) v(xpa.xarray.xr{$row}c{$column}.sourcen)
  end
end
tran 2p 26.230n 0 5p
set filetype=binary
write full.raw
.endc
.end
