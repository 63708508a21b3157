v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {casc_bias: cascode gate bias, vdd through rsil into a MIM bank} -180 -320 0 0 0.35 0.35 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {opin.sym} -100 -200 0 0 {name=p2 lab=vcas}
C {iopin.sym} 0 -200 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1
w=10e-6
l=12e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 30 0 70 {lab=vcas}
N 0 70 200 70 {lab=vcas}
C {lab_pin.sym} -60 70 0 0 {name=l2 sig_type=std_logic lab=vcas}
N -60 70 0 70 {lab=vcas}
T {9.3 ohm, tau near 5 ns, so vcas settles within a few clocks} -240 120 0 0 0.2 0.2 {}
T {rsil because rppd this low is shorter than its heads} -240 138 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C1
model=cap_cmim
w=74e-6
l=74e-6
m=64
spiceprefix=X
}
C {lab_pin.sym} 200 130 1 0 {name=l3 sig_type=std_logic lab=vss}
T {64 x 74 um x 74 um, about 527 pF} 300 150 0 0 0.2 0.2 {}
T {sets the divider against 126 cascode Cgd (about 2 pF)} 300 168 0 0 0.2 0.2 {}
T {74 um keeps each plate under the 5625 um2 kit limit} 300 186 0 0 0.2 0.2 {}
