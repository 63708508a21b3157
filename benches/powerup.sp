polar_pa power-up with vdd first: code 63 out of reset while vdd_pa is still off, then vdd_pa
.include ../spice/polar_pa.spice

* trtol 7 in place of the 1 that the decoder's XSPICE devices set, as in the full bench
.option xtrtol=7

.param vdd=1.20
.param flo=2.44e9 tlo={1/flo} tclk={8/flo} edge=25p
.param ramp=2n vdd_on=0.5n vdd_pa_on=10.5n

* supplies through package and bond wire, vdd_pa 10 ns after vdd
vsupply supply 0 pwl(0 0 {vdd_on} 0 {vdd_on+ramp} {vdd})
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 pwl(0 0 {vdd_pa_on} 0 {vdd_pa_on+ramp} {vdd})
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n

* carrier, clock, reset and code
* Their drivers sit on vdd, so each source is a unit waveform scaled by the vdd supply. The
* carrier runs from the start, and reset lifts once vdd is up, so every cell is enabled and
* switching for about 4 ns before vdd_pa starts.
vlo_p lo_p_unit 0 pulse(0 1 0 {edge} {edge} {tlo/2-edge} {tlo})
vlo_n lo_n_unit 0 pulse(1 0 0 {edge} {edge} {tlo/2-edge} {tlo})
vclk clk_unit 0 pulse(0 1 0 50p 50p {tclk/2-50p} {tclk})
vrst rst_unit 0 pwl(0 0 {0.85*tclk} 0 {0.85*tclk+50p} 1)
blo_p lo_p_source 0 v=v(supply)*v(lo_p_unit)
blo_n lo_n_source 0 v=v(supply)*v(lo_n_unit)
bclk clk_source 0 v=v(supply)*v(clk_unit)
brst rst_source 0 v=v(supply)*v(rst_unit)
bcode code_source 0 v=v(supply)
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50
rclk clk_source clk 50
rrst rst_source rst_n 50
rcode0 code_source code0 50
rcode1 code_source code1 50
rcode2 code_source code2 50
rcode3 code_source code3 50
rcode4 code_source code4 50
rcode5 code_source code5 50

xpa vdd_pa vdd 0 lo_p lo_n clk rst_n code0 code1 code2 code3 code4 code5 rf_out polar_pa
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(lo_p) v(supply) v(vdd) v(vdd_pa) i(vsupply_pa) v(xpa.ready) v(xpa.prp) v(xpa.prn) v(xpa.en1) v(xpa.en63)
save v(xpa.vpre) v(xpa.vcas) v(xpa.dp) v(xpa.xarray.xr0c0_sourcep) v(xpa.xarray.xr0c0_pregp) v(xpa.xarray.xr0c0_pregn)
tran 2p 29.508n 0 5p
set filetype=binary
write powerup.raw

* while vdd_pa is down
* The logic is not defined while vdd itself ramps, so ready is taken from 3 ns, once vdd is up.
* The lift, the back current and the pre-charge PMOS's source-gate voltage cover the ramp too.
meas tran vdd_pa_lift_v max v(vdd_pa) from=0 to=10.5n
meas tran vdd_pa_back_a max i(vsupply_pa) from=0 to=10.5n
let vdd_pa_back_ma = 1e3*vdd_pa_back_a
print vdd_pa_back_ma
meas tran ready_low_v max v(xpa.ready) from=3n to=10.5n
let vsgp = v(xpa.vpre)-v(xpa.xarray.xr0c0_pregp)
let vsgn = v(xpa.vpre)-v(xpa.xarray.xr0c0_pregn)
meas tran precharge_vsgp_v max vsgp from=0 to=10.5n
meas tran precharge_vsgn_v max vsgn from=0 to=10.5n
meas tran en63_high_v min v(xpa.en63) from=7n to=10.5n

* The 2 ns vdd ramp rings in the package inductance and the vdd decoupling.
meas tran vdd_peak_v max v(vdd)

* detector
let half = 0.5*v(supply)[length(v(supply))-1]
meas tran ready_rise_s when v(xpa.ready)=$&half rise=1
let ready_rise_ns = 1e9*ready_rise_s
print ready_rise_ns

* full-code output over the last half clock
let phase = 2*pi*2.44e9*time
let inphase = v(rf_out)*cos(phase)
let quadrature = v(rf_out)*sin(phase)
meas tran out_i integ inphase from=27.869n to=29.508n
meas tran out_q integ quadrature from=27.869n to=29.508n
let amplitude = 2*sqrt(out_i^2+out_q^2)/1.639e-9
let pout_dbm = 10*log10(amplitude^2/100/1e-3)
print pout_dbm
.endc
.end
