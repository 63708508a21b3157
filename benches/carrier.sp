polar_pa carrier_buf driving the drawn carrier and pre-charge lines into the cells at code 32
.include ../spice/pa_array_wires.spice
.include ../spice/pa_decap.spice
.include ../spice/pa_network.spice
.include ../build/carrier/carrier_lines.spice

.param flo=2.44e9 tlo={1/flo} edge=25p

* supplies through package and bond wire, vss and vss_rf through their own down bonds
vsupply supply 0 {vdd}
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 {vdd}
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n
rbond vss bond 0.02
lbond bond 0 0.3n
cpad vss 0 2p
rbond_rf vss_rf bond_rf 0.02
lbond_rf bond_rf 0 0.3n
cpad_rf vss_rf 0 2p

* carrier, 50 ohm sources
vlo_p lo_p_source 0 pulse(0 {vdd} 0 {edge} {edge} {tlo/2-edge} {tlo})
vlo_n lo_n_source 0 pulse({vdd} 0 0 {edge} {edge} {tlo/2-edge} {tlo})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

* carrier buffer, bias, the drawn trees' resistance and the lines' extracted capacitance
xcarrier lo_p lo_n lop lon vdd vss ready prp prn carrier_buf
xbias vdd vcas vss vdd_pa vpre ready casc_bias
xwires dpcell dp dncell dn vsscell vss lopcell lop loncell lon prpcell prp prncell prn pa_array_wires
xlines lopcell loncell prpcell prncell dpcell dncell vdd vcas vpre vsscell carrier_lines

* Code 32: two enabled cells on their own, so that each has its own mismatch draw and its switch
* gates can be probed, 30 more enabled and 32 disabled as grouped instances. A group's cparasitic
* stays one cell's worth, because signoff supplies the cell netlist and its lines carry no m=1.
* Those sit on the cell's inner nodes, not on the lines.
xcella vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_unit
xcellb vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_unit
xon vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_unit m=30
xoff vsscell lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_unit m=32

* tuned network, load and decoupling
xout dp dn vdd_pa rf_out vss vss_rf pa_network
rload rf_out 0 50
xdecap vdd vss pa_decap

.control
set num_threads=1
save v(vdd) v(vsscell) v(lopcell) v(loncell) v(prpcell) v(prncell)
save v(xcella.gatep) v(xcella.gaten) v(xcellb.gatep) v(xcellb.gaten)
tran 2p 20n 0 5p
set filetype=binary
write carrier.raw
.endc
.end
