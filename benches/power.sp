polar_pa settled DC power at code 63, supply pins held at vdd
.include ../spice/polar_pa.spice

.option xtrtol=7

.param vdd=1.20
.param flo=2.44e9 tlo={1/flo} tclk={8/flo} edge=25p

* The pins are held at vdd, as by a supply sensed at the pins, so the package's 1 nH has no part
* in the figure and the rails settle within a few ns of the step.
vsupply supply 0 {vdd}
rfeed supply vdd 1m
vsupply_pa supply_pa 0 {vdd}
rfeed_pa supply_pa vdd_pa 1m

* ground returns
rbond vss bond 0.02
lbond bond 0 0.3n
cpad vss 0 2p
rbond_rf vss_rf bond_rf 0.02
lbond_rf bond_rf 0 0.3n
cpad_rf vss_rf 0 2p

* carrier and clock, 50 ohm sources
vlo_p lo_p_source 0 pulse(0 {vdd} 0 {edge} {edge} {tlo/2-edge} {tlo})
vlo_n lo_n_source 0 pulse({vdd} 0 0 {edge} {edge} {tlo/2-edge} {tlo})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p {tclk/2-50p} {tclk})
rclk clk_source clk 50

* reset, then code 63 from the first clock on; the enables rise at the second clock edge
vrst rst_source 0 pwl(0 0 {tclk/4} 0 {tclk/4+50p} {vdd})
rrst rst_source rst_n 50
vcode code_source 0 pwl(0 0 {tclk/2} 0 {tclk/2+50p} {vdd})
rcode0 code_source code0 50
rcode1 code_source code1 50
rcode2 code_source code2 50
rcode3 code_source code3 50
rcode4 code_source code4 50
rcode5 code_source code5 50

xpa vdd_pa vdd vss vss_rf lo_p lo_n clk rst_n code0 code1 code2 code3 code4 code5 rf_out polar_pa
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(lo_p) v(vdd) v(vdd_pa) v(supply) v(supply_pa) i(vsupply) i(vsupply_pa) v(xpa.en1) v(xpa.en63) v(xpa.vpre) v(xpa.vcas)
tran 2p 29.6n 0 5p
set filetype=binary
write power.raw
.endc
.end
