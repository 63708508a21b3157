* pa_decap: vdd decoupling of the core

* 147 pF of MIM carries the carrier-rate current, and 2 nF of thin-oxide MOS capacitance behind
* 0.4 ohm of rsil holds the ring after a full-scale code step to about 30 mV through the package's
* 1 nH. The resistor sits near sqrt(L/C) so the ring dies within a clock. MOS capacitors because
* 2 nF of MIM would take 1.3 mm2.
.subckt pa_decap vdd vss
xbypass vdd vss cap_cmim w=70u l=70u m=20
xdamp vdd damp vss rsil w=80u l=4.1u
xmos vss damp vss vss sg13_lv_nmos w=10u l=5u ng=1 m=3300
.ends pa_decap
