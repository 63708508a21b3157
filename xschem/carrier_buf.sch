v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {carrier_buf: 2.44 GHz carrier buffer, lo_p to lop and lo_n to lon} -180 -300 0 0 0.35 0.35 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=lo_p}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=lo_n}
C {opin.sym} -100 -200 0 0 {name=p3 lab=lop}
C {opin.sym} -100 -160 0 0 {name=p4 lab=lon}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 -160 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA1
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 0 -20 50 {}
N -20 50 -20 100 {}
N 20 30 20 50 {}
N 20 50 20 70 {}
N -60 50 -20 50 {}
N 20 50 60 50 {}
C {lab_pin.sym} -60 50 0 0 {name=l1 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 60 50 2 0 {name=l2 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 20 -30 3 0 {name=l3 sig_type=std_logic lab=vdd}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 1 0 {name=l5 sig_type=std_logic lab=vss}
N 20 100 40 100 {}
C {lab_pin.sym} 40 100 2 0 {name=l6 sig_type=std_logic lab=vss}
T {smallest stage, about 3 fF on lo_p / lo_n} -60 160 0 0 0.2 0.2 {}
T {p/n 2.2 evens rise and fall delay} -60 178 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 0 0 0 {name=MPA2
l=0.13u
w=13.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 100 0 0 {name=MNA2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 430 0 430 50 {}
N 430 50 430 100 {}
N 470 30 470 50 {}
N 470 50 470 70 {}
N 390 50 430 50 {}
N 470 50 510 50 {}
C {lab_pin.sym} 390 50 0 0 {name=l7 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 510 50 2 0 {name=l8 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 470 -30 3 0 {name=l9 sig_type=std_logic lab=vdd}
N 470 0 490 0 {}
C {lab_pin.sym} 490 0 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 130 1 0 {name=l11 sig_type=std_logic lab=vss}
N 470 100 490 100 {}
C {lab_pin.sym} 490 100 2 0 {name=l12 sig_type=std_logic lab=vss}
T {taper 4 from stage 1} 390 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPA3
l=0.13u
w=66u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNA3
l=0.13u
w=30u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 0 880 50 {}
N 880 50 880 100 {}
N 920 30 920 50 {}
N 920 50 920 70 {}
N 840 50 880 50 {}
N 920 50 960 50 {}
C {lab_pin.sym} 840 50 0 0 {name=l13 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 960 50 2 0 {name=l14 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 920 -30 3 0 {name=l15 sig_type=std_logic lab=vdd}
N 920 0 940 0 {}
C {lab_pin.sym} 940 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 1 0 {name=l17 sig_type=std_logic lab=vss}
N 920 100 940 100 {}
C {lab_pin.sym} 940 100 2 0 {name=l18 sig_type=std_logic lab=vss}
T {taper 4 from stage 2} 840 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 0 0 0 {name=MPA4
l=0.13u
w=264u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 100 0 0 {name=MNA4
l=0.13u
w=120u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1330 0 1330 50 {}
N 1330 50 1330 100 {}
N 1370 30 1370 50 {}
N 1370 50 1370 70 {}
N 1290 50 1330 50 {}
N 1370 50 1410 50 {}
C {lab_pin.sym} 1290 50 0 0 {name=l19 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 1410 50 2 0 {name=l20 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1370 -30 3 0 {name=l21 sig_type=std_logic lab=vdd}
N 1370 0 1390 0 {}
C {lab_pin.sym} 1390 0 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 130 1 0 {name=l23 sig_type=std_logic lab=vss}
N 1370 100 1390 100 {}
C {lab_pin.sym} 1390 100 2 0 {name=l24 sig_type=std_logic lab=vss}
T {taper 4, drives the tree's 1.5 pF and 63 cells per output} 1290 160 0 0 0.2 0.2 {}
T {2.5 times the first cut: the drawn tree kept lop under 0.8 V at ss 85 C} 1290 178 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=MPB1
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MNB1
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 360 -20 410 {}
N -20 410 -20 460 {}
N 20 390 20 410 {}
N 20 410 20 430 {}
N -60 410 -20 410 {}
N 20 410 60 410 {}
C {lab_pin.sym} -60 410 0 0 {name=l25 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 60 410 2 0 {name=l26 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 20 330 3 0 {name=l27 sig_type=std_logic lab=vdd}
N 20 360 40 360 {}
C {lab_pin.sym} 40 360 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 490 1 0 {name=l29 sig_type=std_logic lab=vss}
N 20 460 40 460 {}
C {lab_pin.sym} 40 460 2 0 {name=l30 sig_type=std_logic lab=vss}
T {smallest stage, about 3 fF on lo_p / lo_n} -60 520 0 0 0.2 0.2 {}
T {p/n 2.2 evens rise and fall delay} -60 538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 360 0 0 {name=MPB2
l=0.13u
w=13.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 460 0 0 {name=MNB2
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 430 360 430 410 {}
N 430 410 430 460 {}
N 470 390 470 410 {}
N 470 410 470 430 {}
N 390 410 430 410 {}
N 470 410 510 410 {}
C {lab_pin.sym} 390 410 0 0 {name=l31 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 510 410 2 0 {name=l32 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 470 330 3 0 {name=l33 sig_type=std_logic lab=vdd}
N 470 360 490 360 {}
C {lab_pin.sym} 490 360 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 490 1 0 {name=l35 sig_type=std_logic lab=vss}
N 470 460 490 460 {}
C {lab_pin.sym} 490 460 2 0 {name=l36 sig_type=std_logic lab=vss}
T {taper 4 from stage 1} 390 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 360 0 0 {name=MPB3
l=0.13u
w=66u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=MNB3
l=0.13u
w=30u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 360 880 410 {}
N 880 410 880 460 {}
N 920 390 920 410 {}
N 920 410 920 430 {}
N 840 410 880 410 {}
N 920 410 960 410 {}
C {lab_pin.sym} 840 410 0 0 {name=l37 sig_type=std_logic lab=pb2}
C {lab_pin.sym} 960 410 2 0 {name=l38 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 920 330 3 0 {name=l39 sig_type=std_logic lab=vdd}
N 920 360 940 360 {}
C {lab_pin.sym} 940 360 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 490 1 0 {name=l41 sig_type=std_logic lab=vss}
N 920 460 940 460 {}
C {lab_pin.sym} 940 460 2 0 {name=l42 sig_type=std_logic lab=vss}
T {taper 4 from stage 2} 840 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 360 0 0 {name=MPB4
l=0.13u
w=264u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 460 0 0 {name=MNB4
l=0.13u
w=120u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1330 360 1330 410 {}
N 1330 410 1330 460 {}
N 1370 390 1370 410 {}
N 1370 410 1370 430 {}
N 1290 410 1330 410 {}
N 1370 410 1410 410 {}
C {lab_pin.sym} 1290 410 0 0 {name=l43 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 1410 410 2 0 {name=l44 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1370 330 3 0 {name=l45 sig_type=std_logic lab=vdd}
N 1370 360 1390 360 {}
C {lab_pin.sym} 1390 360 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 490 1 0 {name=l47 sig_type=std_logic lab=vss}
N 1370 460 1390 460 {}
C {lab_pin.sym} 1390 460 2 0 {name=l48 sig_type=std_logic lab=vss}
T {taper 4, drives the tree's 1.5 pF and 63 cells per output} 1290 520 0 0 0.2 0.2 {}
T {2.5 times the first cut: the drawn tree kept lop under 0.8 V at ss 85 C} 1290 538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MPX1
l=0.13u
w=16.5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=MNX1
l=0.13u
w=7.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 760 -20 810 {}
N -20 810 -20 860 {}
N 20 790 20 810 {}
N 20 810 20 830 {}
N -60 810 -20 810 {}
N 20 810 60 810 {}
C {lab_pin.sym} -60 810 0 0 {name=l49 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 60 810 2 0 {name=l50 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 20 730 3 0 {name=l51 sig_type=std_logic lab=vdd}
N 20 760 40 760 {}
C {lab_pin.sym} 40 760 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 890 1 0 {name=l53 sig_type=std_logic lab=vss}
N 20 860 40 860 {}
C {lab_pin.sym} 40 860 2 0 {name=l54 sig_type=std_logic lab=vss}
T {stage 3 keeper, 1/4 of stage 3} -60 920 0 0 0.2 0.2 {}
T {cuts the corner spread of p/n skew} -60 938 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 760 0 0 {name=MPX2
l=0.13u
w=16.5u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 860 0 0 {name=MNX2
l=0.13u
w=7.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 430 760 430 810 {}
N 430 810 430 860 {}
N 470 790 470 810 {}
N 470 810 470 830 {}
N 390 810 430 810 {}
N 470 810 510 810 {}
C {lab_pin.sym} 390 810 0 0 {name=l55 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 510 810 2 0 {name=l56 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 470 730 3 0 {name=l57 sig_type=std_logic lab=vdd}
N 470 760 490 760 {}
C {lab_pin.sym} 490 760 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 890 1 0 {name=l59 sig_type=std_logic lab=vss}
N 470 860 490 860 {}
C {lab_pin.sym} 490 860 2 0 {name=l60 sig_type=std_logic lab=vss}
T {matched to MPX1 / MNX1} 390 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 760 0 0 {name=MPX3
l=0.13u
w=52.8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 860 0 0 {name=MNX3
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 880 760 880 810 {}
N 880 810 880 860 {}
N 920 790 920 810 {}
N 920 810 920 830 {}
N 840 810 880 810 {}
N 920 810 960 810 {}
C {lab_pin.sym} 840 810 0 0 {name=l61 sig_type=std_logic lab=lop}
C {lab_pin.sym} 960 810 2 0 {name=l62 sig_type=std_logic lab=lon}
C {lab_pin.sym} 920 730 3 0 {name=l63 sig_type=std_logic lab=vdd}
N 920 760 940 760 {}
C {lab_pin.sym} 940 760 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 890 1 0 {name=l65 sig_type=std_logic lab=vss}
N 920 860 940 860 {}
C {lab_pin.sym} 940 860 2 0 {name=l66 sig_type=std_logic lab=vss}
T {output keeper, 1/5 of stage 4} 840 920 0 0 0.2 0.2 {}
T {stronger costs edge rate and power} 840 938 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 760 0 0 {name=MPX4
l=0.13u
w=52.8u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 860 0 0 {name=MNX4
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1330 760 1330 810 {}
N 1330 810 1330 860 {}
N 1370 790 1370 810 {}
N 1370 810 1370 830 {}
N 1290 810 1330 810 {}
N 1370 810 1410 810 {}
C {lab_pin.sym} 1290 810 0 0 {name=l67 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1410 810 2 0 {name=l68 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1370 730 3 0 {name=l69 sig_type=std_logic lab=vdd}
N 1370 760 1390 760 {}
C {lab_pin.sym} 1390 760 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 890 1 0 {name=l71 sig_type=std_logic lab=vss}
N 1370 860 1390 860 {}
C {lab_pin.sym} 1390 860 2 0 {name=l72 sig_type=std_logic lab=vss}
T {matched to MPX3 / MNX3} 1290 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1120 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1090 3 0 {name=l73 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 0 1150 1 0 {name=l74 sig_type=std_logic lab=vss}
T {stage 4 gate strap} 60 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 1120 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 1090 3 0 {name=l75 sig_type=std_logic lab=pb3}
C {lab_pin.sym} 450 1150 1 0 {name=l76 sig_type=std_logic lab=vss}
T {stage 4 gate strap} 510 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1120 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1090 3 0 {name=l77 sig_type=std_logic lab=lop}
C {lab_pin.sym} 900 1150 1 0 {name=l78 sig_type=std_logic lab=vss}
T {output strap, the tree wire is in pa_array} 960 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1120 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 1090 3 0 {name=l79 sig_type=std_logic lab=lon}
C {lab_pin.sym} 1350 1150 1 0 {name=l80 sig_type=std_logic lab=vss}
T {output strap, the tree wire is in pa_array} 1410 1110 0 0 0.2 0.2 {}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=ready}
C {opin.sym} -100 -120 0 0 {name=p8 lab=prp}
C {opin.sym} -100 -80 0 0 {name=p9 lab=prn}
T {pre-charge lines: prp follows lop and prn follows lon, both held high until ready} -60 1260 0 0 0.25 0.25 {}
T {held high, the cells' pre-charge PMOS stay off while the drain supply is down} -60 1284 0 0 0.2 0.2 {}
T {same taper and stage count as lop, so the two lines track over corners} -60 1302 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1400 0 0 {name=MPRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1370 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 1430 0 0 {name=l102 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1330 1400 0 0 {name=l103 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1370 1400 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1500 0 0 {name=MNRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1470 0 0 {name=l105 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1370 1530 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1500 0 0 {name=l107 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1370 1500 0 0 {name=l108 sig_type=std_logic lab=vss}
T {NOR of lo_p and readyb} -60 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=MPRp1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1650 0 0 {name=l110 sig_type=std_logic lab=rpstack}
C {lab_pin.sym} -20 1620 0 0 {name=l111 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 20 1620 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MPRp2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l113 sig_type=std_logic lab=rpstack}
C {lab_pin.sym} 20 1730 0 0 {name=l114 sig_type=std_logic lab=rp1}
C {lab_pin.sym} -20 1700 0 0 {name=l115 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 20 1700 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1800 0 0 {name=MNRp1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1770 0 0 {name=l117 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 140 1830 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1800 0 0 {name=l119 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 140 1800 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1800 0 0 {name=MNRp2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=l121 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 260 1830 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l123 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 260 1800 0 0 {name=l124 sig_type=std_logic lab=vss}
T {taper 4} 390 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1700 0 0 {name=MPRp3 l=0.13u w=13.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1670 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 1730 0 0 {name=l126 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 430 1700 0 0 {name=l127 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 470 1700 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 1800 0 0 {name=MNRp3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 1770 0 0 {name=l129 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 470 1830 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 1800 0 0 {name=l131 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 470 1800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {taper 4} 840 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1700 0 0 {name=MPRp4 l=0.13u w=66u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1670 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1730 0 0 {name=l134 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 880 1700 0 0 {name=l135 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 920 1700 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MNRp4 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l137 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 920 1830 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1800 0 0 {name=l139 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 920 1800 0 0 {name=l140 sig_type=std_logic lab=vss}
T {half of the lop stage: 63 delay copies and the tree} 1290 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 1700 0 0 {name=MPRp5 l=0.13u w=132u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1670 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 1730 0 0 {name=l142 sig_type=std_logic lab=prp}
C {lab_pin.sym} 1330 1700 0 0 {name=l143 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1370 1700 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1800 0 0 {name=MNRp5 l=0.13u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1770 0 0 {name=l145 sig_type=std_logic lab=prp}
C {lab_pin.sym} 1370 1830 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 1800 0 0 {name=l147 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1370 1800 0 0 {name=l148 sig_type=std_logic lab=vss}
T {NOR of lo_n and readyb} -60 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=MPRn1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2050 0 0 {name=l150 sig_type=std_logic lab=rnstack}
C {lab_pin.sym} -20 2020 0 0 {name=l151 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 20 2020 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPRn2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l153 sig_type=std_logic lab=rnstack}
C {lab_pin.sym} 20 2130 0 0 {name=l154 sig_type=std_logic lab=rn1}
C {lab_pin.sym} -20 2100 0 0 {name=l155 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 20 2100 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2200 0 0 {name=MNRn1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2170 0 0 {name=l157 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 140 2230 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 2200 0 0 {name=l159 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 140 2200 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2200 0 0 {name=MNRn2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2170 0 0 {name=l161 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 260 2230 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2200 0 0 {name=l163 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 260 2200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {taper 4} 390 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2100 0 0 {name=MPRn3 l=0.13u w=13.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2070 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 2130 0 0 {name=l166 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 430 2100 0 0 {name=l167 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 470 2100 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2200 0 0 {name=MNRn3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 2170 0 0 {name=l169 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 470 2230 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 2200 0 0 {name=l171 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 470 2200 0 0 {name=l172 sig_type=std_logic lab=vss}
T {taper 4} 840 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MPRn4 l=0.13u w=66u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2130 0 0 {name=l174 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 880 2100 0 0 {name=l175 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 920 2100 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MNRn4 l=0.13u w=30u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 0 {name=l177 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 920 2230 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 2200 0 0 {name=l179 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 920 2200 0 0 {name=l180 sig_type=std_logic lab=vss}
T {half of the lop stage: 63 delay copies and the tree} 1290 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 2100 0 0 {name=MPRn5 l=0.13u w=132u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 2070 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1370 2130 0 0 {name=l182 sig_type=std_logic lab=prn}
C {lab_pin.sym} 1330 2100 0 0 {name=l183 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1370 2100 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2200 0 0 {name=MNRn5 l=0.13u w=60u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 2170 0 0 {name=l185 sig_type=std_logic lab=prn}
C {lab_pin.sym} 1370 2230 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 2200 0 0 {name=l187 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 1370 2200 0 0 {name=l188 sig_type=std_logic lab=vss}
