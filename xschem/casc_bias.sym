v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vcas dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd_pa dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vpre dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ready dir=out}
L 7 0 -60 0 -40 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
L 7 80 0 100 0 {}
T {vcas} 75 -6 0 1 0.2 0.2 {}
L 7 0 40 0 60 {}
T {vss} 4 22 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
T {vdd_pa} -75 -6 0 0 0.2 0.2 {}
L 7 80 20 100 20 {}
T {vpre} 75 14 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
T {ready} 75 -26 0 1 0.2 0.2 {}
T {casc_bias} -60 -10 0 0 0.3 0.3 {}
T {@name} 130 -70 0 0 0.2 0.2 {}
