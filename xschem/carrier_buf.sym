v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -120 -60 120 60 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=lo_p dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=lo_n dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=lop dir=out}
B 5 137.5 17.5 142.5 22.5 {name=lon dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=ready dir=in}
B 5 137.5 37.5 142.5 42.5 {name=prp dir=out}
B 5 137.5 47.5 142.5 52.5 {name=prn dir=out}
L 7 -140 -20 -120 -20 {}
T {lo_p} -115 -26 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
T {lo_n} -115 14 0 0 0.2 0.2 {}
L 7 120 -20 140 -20 {}
T {lop} 115 -26 0 1 0.2 0.2 {}
L 7 120 20 140 20 {}
T {lon} 115 14 0 1 0.2 0.2 {}
L 7 0 -80 0 -60 {}
T {vdd} 4 -56 0 0 0.2 0.2 {}
L 7 0 60 0 80 {}
T {vss} 4 42 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
T {ready} -115 34 0 0 0.2 0.2 {}
L 7 120 40 140 40 {}
T {prp} 115 34 0 1 0.2 0.2 {}
L 7 120 50 140 50 {}
T {prn} 115 44 0 1 0.2 0.2 {}
T {carrier_buf} -60 -10 0 0 0.3 0.3 {}
T {@name} 130 -70 0 0 0.2 0.2 {}
