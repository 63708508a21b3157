polar_pa carrier_buf driving the array's carrier and pre-charge lines at code 32
.include ../spice/pa_array_wires.spice
.include ../spice/pa_decap.spice
.include ../spice/pa_network.spice

.param flo=2.44e9 tlo={1/flo} edge=25p

* supplies through package and bond wire
vsupply supply 0 {vdd}
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 {vdd}
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n

* carrier, 50 ohm sources
vlo_p lo_p_source 0 pulse(0 {vdd} 0 {edge} {edge} {tlo/2-edge} {tlo})
vlo_n lo_n_source 0 pulse({vdd} 0 0 {edge} {edge} {tlo/2-edge} {tlo})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

* carrier buffer, bias, the drawn wires' resistance and an estimate of their capacitance
xcarrier lo_p lo_n lop lon vdd 0 ready prp prn carrier_buf
xbias vdd vcas 0 vdd_pa vpre ready casc_bias
xwires dpcell dp dncell dn vsscell 0 lopcell lop loncell lon prpcell prp prncell prn pa_array_wires
xloaddp dp 0 cparasitic c=2100f
xloaddn dn 0 cparasitic c=2100f
xloadlop lopcell 0 cparasitic c=1500f
xloadlon loncell 0 cparasitic c=1500f
xloadprp prpcell 0 cparasitic c=1500f
xloadprn prncell 0 cparasitic c=1500f

* the array as 32 enabled and 32 disabled cells
* Each group's cparasitic stays one cell's worth, because signoff supplies the cell netlist and
* its lines carry no m=1. Those sit on the switch gate and source only, not on the lines measured here.
xon vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_unit m=32
xoff 0 lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_unit m=32

* tuned network, load and decoupling
xout dp dn vdd_pa rf_out 0 pa_network
rload rf_out 0 50
xdecap vdd 0 pa_decap

.control
set num_threads=1
save v(vdd) v(lopcell) v(loncell) v(prpcell) v(prncell)
tran 2p 4n 0 5p
set filetype=binary
write carrier.raw
.endc
.end
