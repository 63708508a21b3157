pa_array alone at full code into its transformer and 50 ohm
.include ../spice/pa_network.spice
.include ../spice/pa_array_wires.spice

.param vdd=1.20
.param flo=2.44e9 tlo={1/flo} edge=25p

* supplies through package and bond wire; vcas sits on the supply, vpre 0.1 V under it
vsupply supply 0 {vdd}
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 {vdd}
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n
vsupply_cas supply_cas 0 {vdd}
rfeed_cas supply_cas feed_cas 0.1
lfeed_cas feed_cas vcas 1n
vsupply_pre supply_pre 0 {vdd-0.1}
rfeed_pre supply_pre feed_pre 0.1
lfeed_pre feed_pre vpre 1n

* ground returns, each about four down bonds in parallel, and their pads; the load returns
* beside vss_rf's bonds
rbond vss bond 0.02
lbond bond 0 0.3n
cpad vss 0 2p
rbond_rf vss_rf bond_rf 0.02
lbond_rf bond_rf 0 0.3n
cpad_rf vss_rf 0 2p

* on-chip decoupling as the chip has it: MIM and damped MOS on vdd, MOS on vcas and vpre
xbypass vdd vss cap_cmim w=70u l=70u m=20
xdamp vdd damp vss rsil w=80u l=4.1u
xmosdd vss damp vss vss sg13_lv_nmos w=10u l=5u ng=1 m=3300
xmoscas vss vcas vss vss sg13_lv_nmos w=10u l=2u ng=1 m=1600
xmospre vss vpre vss vss sg13_lv_nmos w=10u l=10u ng=1 m=100

* Carrier and pre-charge lines with real edges. The source resistances stand for the carrier
* buffer's last stages: about 20 ohm on lo and 40 ohm on pr.
vlop lop_source vss pulse(0 {vdd} 0 {edge} {edge} {tlo/2-edge} {tlo})
vlon lon_source vss pulse({vdd} 0 0 {edge} {edge} {tlo/2-edge} {tlo})
vprp prp_source vss pulse(0 {vdd} 0 {edge} {edge} {tlo/2-edge} {tlo})
vprn prn_source vss pulse({vdd} 0 0 {edge} {edge} {tlo/2-edge} {tlo})
rlop lop_source lop 20
rlon lon_source lon 20
rprp prp_source prp 40
rprn prn_source prn 40

* every cell enabled
xarr
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell pa_array
xwires dpcell dp dncell dn vsscell vss lopcell lop loncell lon prpcell prp prncell prn pa_array_wires
xout dp dn vdd_pa rf_out vss vss_rf pa_network
rload rf_out 0 50

* Five carrier cycles settle the tank to within 0.02 dB, and the next ten are measured. The spare
* (xr0c4) is the one cell off, so its cascode carries the whole drain swing.
.control
set num_threads=1
save v(rf_out) v(dpcell) v(dncell) v(xarr.xr0c4.sourcep) v(xarr.xr0c4.sourcen) v(xarr.xr3c3.sourcep) v(xarr.xr3c3.sourcen)
tran 2p 6.1475n 0 5p
let t1 = 6.1475e-9
let t0 = t1 - 10/2.44e9
let w = 2*3.141592653589793*2.44e9
let real_part = v(rf_out)*cos(w*time)
let imaginary_part = v(rf_out)*sin(w*time)
meas tran real_sum integ real_part from=2.0492e-9 to=6.1475e-9
meas tran imaginary_sum integ imaginary_part from=2.0492e-9 to=6.1475e-9
let a = 2*real_sum/(t1-t0)
let b = 2*imaginary_sum/(t1-t0)
let array_pout_dbm = 10*log10((a*a + b*b)/2/50/1e-3)
print array_pout_dbm
let vds_offp = v(dpcell) - v(xarr.xr0c4.sourcep)
let vds_offn = v(dncell) - v(xarr.xr0c4.sourcen)
let vds_onp = v(dpcell) - v(xarr.xr3c3.sourcep)
let vds_onn = v(dncell) - v(xarr.xr3c3.sourcen)
meas tran peak_offp max vds_offp from=2.0492e-9 to=6.1475e-9
meas tran peak_offn max vds_offn from=2.0492e-9 to=6.1475e-9
meas tran peak_onp max vds_onp from=2.0492e-9 to=6.1475e-9
meas tran peak_onn max vds_onn from=2.0492e-9 to=6.1475e-9
let array_hv_vds_max_v = max(max(peak_offp, peak_offn), max(peak_onp, peak_onn))
print array_hv_vds_max_v
.endc
.end
