polar_pa full-code sequence: reset, code 0, 62, 63, 32, 0, 63, then 0
.include ../spice/polar_pa.spice

* The decoder's XSPICE devices hold trtol at 1 for the whole run. At tt, 7 took a third less time
* and moved output by 0.005 dB, efficiency by 0.14 points, cascode stress by 6 mV and the 63 to 32
* phase step by 0.05 deg.
.option xtrtol=7

.param vdd=1.20
.param flo=2.44e9 tlo={1/flo} tclk={8/flo} edge=25p

* supplies through package and bond wire
vsupply supply 0 {vdd}
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 {vdd}
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n

* Ground returns, each about four down bonds in parallel with 2 pF of pads and package lead to
* the board. The load returns to the board beside vss_rf's bonds.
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

* reset, then codes 62, 63, 32, 0, 63 and 0 on falling clock edges. Code 63 is held for seven
* clocks, so that the supplies have settled for 16 ns when the full-code window opens.
vrst rst_source 0 pwl(0 0 {tclk/4} 0 {tclk/4+50p} {vdd})
rrst rst_source rst_n 50
vcode0 code0_source 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk+50p} {vdd} {9.5*tclk} {vdd} {9.5*tclk+50p} 0
+ {11.5*tclk} 0 {11.5*tclk+50p} {vdd} {12.5*tclk} {vdd} {12.5*tclk+50p} 0)
vcode1 code1_source 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+50p} {vdd} {9.5*tclk} {vdd} {9.5*tclk+50p} 0
+ {11.5*tclk} 0 {11.5*tclk+50p} {vdd} {12.5*tclk} {vdd} {12.5*tclk+50p} 0)
vcode5 code5_source 0 pwl(0 0 {0.5*tclk} 0 {0.5*tclk+50p} {vdd} {10.5*tclk} {vdd} {10.5*tclk+50p} 0
+ {11.5*tclk} 0 {11.5*tclk+50p} {vdd} {12.5*tclk} {vdd} {12.5*tclk+50p} 0)
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code1_source code2 50
rcode3 code1_source code3 50
rcode4 code1_source code4 50
rcode5 code5_source code5 50

xpa vdd_pa vdd vss vss_rf lo_p lo_n clk rst_n code0 code1 code2 code3 code4 code5 rf_out polar_pa
rload rf_out 0 50

* copies of the pre-charge rail's feed and bleed resistors, which give their conductance at the
* corner, so that the rail current follows from the voltages across the originals
vprobe probe 0 0.1
xfeedcopy probe feedcopy 0 rsil w=20e-6 l=54.6e-6
vfeedcopy feedcopy 0 0
xbleedcopy probe bleedcopy 0 rsil w=10e-6 l=388e-6
vbleedcopy bleedcopy 0 0

* switch threshold at the corner: a copy of the switch, diode-connected at 100 nA a square
ithreshold 0 threshold {100n*24/0.13}
xthreshold threshold threshold 0 0 sg13_lv_nmos w=24u l=0.13u ng=12 m=1

.control
save v(rf_out) v(lo_p) v(supply) v(supply_pa) i(vsupply) i(vsupply_pa) v(clk) v(xpa.lop) v(xpa.dp) v(xpa.dn)
save v(xpa.dpcell) v(xpa.dncell) v(xpa.vsscell) v(xpa.lopcell) v(xpa.loncell) v(xpa.prpcell) v(xpa.prncell)
save v(vdd) v(vdd_pa) v(xpa.vpre) v(xpa.vcas) i(vfeedcopy) i(vbleedcopy) v(threshold)
save v(vss) v(lo_n) v(xpa.xcarrier.pa1) v(xpa.xcarrier.pb1) v(xpa.xcarrier.rp1) v(xpa.xcarrier.rn1) v(xpa.xcarrier.rpstack) v(xpa.xcarrier.rnstack)
foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  save v(xpa.en{$bit})
end
foreach row 0 1 2 3 4 5 6 7
  foreach column 0 1 2 3 4 5 6 7
    foreach side p n
      foreach node gate source nand stack preg preb load
        save v(xpa.xarray.xr{$row}c{$column}_{$node}{$side})
      end
    end
  end
end
tran 2p 50.820n 0 5p
set filetype=binary
write full.raw
.endc
.end
