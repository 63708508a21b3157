v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_unit: one differential CMCD cell, sides p and n} 0 -620 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -560 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -200 -540 0 0 {name=p2 lab=lop}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=lon}
C {devices/iopin.sym} -200 -500 0 0 {name=p4 lab=prp}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=prn}
C {devices/iopin.sym} -200 -460 0 0 {name=p6 lab=dp}
C {devices/iopin.sym} -200 -440 0 0 {name=p7 lab=dn}
C {devices/iopin.sym} -200 -420 0 0 {name=p8 lab=vcas}
C {devices/iopin.sym} -200 -400 0 0 {name=p9 lab=vpre}
C {devices/iopin.sym} -200 -380 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p11 lab=vss}
T {gating NAND, p side} 0 -520 0 0 0.25 0.25 {}
T {lo sits on top of the stack: en is static, so the node under it stays discharged} 0 -200 0 0 0.2 0.2 {}
T {4 um: the drawn lo lines and the NAND wire need it at ss 85 C, and the gate kick stays under 1.32 V} 0 -182 0 0 0.2 0.2 {}
T {12/6 um: gate edges near 45 ps into the 20 um switch at ss 85 C} 300 -280 0 0 0.2 0.2 {}
T {60 um at L 0.45 um: 0.3 V overdrive at slow, Vds up to 3.6 V} 700 -460 0 0 0.2 0.2 {}
T {24 um lowers R_u at ss 85 C without loading the drain} 700 -340 0 0 0.2 0.2 {}
T {2 um lifts the source toward vpre while the drain is high} 820 -280 0 0 0.2 0.2 {}
T {the two inverters copy the NAND and driver delay on their own carrier line} 820 -262 0 0 0.2 0.2 {}
T {0.5 um pull-up slows the rising edge into the second inverter, whose Miller kick} 820 -244 0 0 0.2 0.2 {}
T {otherwise lifts pregp 60 mV above vdd, and it lets the drain rise before the lift} 820 -226 0 0 0.2 0.2 {}
T {6.5 um holds the load on vdd while disabled, and its junction keeps the floating node} 1220 -340 0 0 0.2 0.2 {}
T {within 1.32 V of vdd while enabled} 1220 -322 0 0 0.2 0.2 {}
T {24 fF on lo in disabled cells only: a later carrier at low codes cancels the drains' lead} 1220 -304 0 0 0.2 0.2 {}
T {gate, source and NAND wires, as extracted from the drawn cell} 560 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -440 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -470 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 60 -410 0 0 {name=l2 lab=nandp}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 60 -440 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -440 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -470 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -410 0 0 {name=l6 lab=nandp}
C {devices/lab_pin.sym} 140 -440 0 0 {name=l7 lab=lop}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l9 lab=nandp}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l10 lab=stackp}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l11 lab=lop}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -260 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l13 lab=stackp}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 120 -260 0 0 {name=l16 lab=vss}
T {driver, p side} 300 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -440 0 0 {name=M5 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -470 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 340 -410 0 0 {name=l18 lab=gatep}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l19 lab=nandp}
C {devices/lab_pin.sym} 340 -440 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -340 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l21 lab=gatep}
C {devices/lab_pin.sym} 340 -310 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l23 lab=nandp}
C {devices/lab_pin.sym} 340 -340 0 0 {name=l24 lab=vss}
T {switch and cascode, p side} 560 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -440 0 0 {name=M7 l=0.45u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l25 lab=dp}
C {devices/lab_pin.sym} 600 -410 0 0 {name=l26 lab=sourcep}
C {devices/lab_pin.sym} 560 -440 0 0 {name=l27 lab=vcas}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -360 0 0 {name=M8 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l29 lab=sourcep}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 560 -360 0 0 {name=l31 lab=gatep}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l32 lab=vss}
T {pre-charge, p side} 820 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -440 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -470 0 0 {name=l33 lab=vpre}
C {devices/lab_pin.sym} 860 -410 0 0 {name=l34 lab=sourcep}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l35 lab=pregp}
C {devices/lab_pin.sym} 860 -440 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -440 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 980 -410 0 0 {name=l38 lab=prebp}
C {devices/lab_pin.sym} 940 -440 0 0 {name=l39 lab=prp}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -340 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -370 0 0 {name=l41 lab=prebp}
C {devices/lab_pin.sym} 980 -310 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l43 lab=prp}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -440 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1100 -410 0 0 {name=l46 lab=pregp}
C {devices/lab_pin.sym} 1060 -440 0 0 {name=l47 lab=prebp}
C {devices/lab_pin.sym} 1100 -440 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -340 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l49 lab=pregp}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1060 -340 0 0 {name=l51 lab=prebp}
C {devices/lab_pin.sym} 1100 -340 0 0 {name=l52 lab=vss}
T {carrier load, p side} 1220 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -440 0 0 {name=M14 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -470 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1260 -410 0 0 {name=l54 lab=loadp}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l55 lab=en}
C {devices/lab_pin.sym} 1260 -440 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1360 -420 0 0 {name=C1 model=cap_cmim w=3.75e-6 l=3.75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=l57 lab=lop}
C {devices/lab_pin.sym} 1360 -390 0 0 {name=l58 lab=loadp}
C {sg13g2_pr/cap_cpara.sym} 560 -200 0 0 {name=C2 model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l59 lab=gatep}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 -200 0 0 {name=C3 model=cparasitic C=31f spiceprefix=X}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l61 lab=sourcep}
C {devices/lab_pin.sym} 640 -170 0 0 {name=l62 lab=vss}
T {gating NAND, n side} 0 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 360 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 330 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 60 390 0 0 {name=l64 lab=nandn}
C {devices/lab_pin.sym} 20 360 0 0 {name=l65 lab=en}
C {devices/lab_pin.sym} 60 360 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 360 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 330 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 180 390 0 0 {name=l68 lab=nandn}
C {devices/lab_pin.sym} 140 360 0 0 {name=l69 lab=lon}
C {devices/lab_pin.sym} 180 360 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 430 0 0 {name=l71 lab=nandn}
C {devices/lab_pin.sym} 120 490 0 0 {name=l72 lab=stackn}
C {devices/lab_pin.sym} 80 460 0 0 {name=l73 lab=lon}
C {devices/lab_pin.sym} 120 460 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l75 lab=stackn}
C {devices/lab_pin.sym} 120 570 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 80 540 0 0 {name=l77 lab=en}
C {devices/lab_pin.sym} 120 540 0 0 {name=l78 lab=vss}
T {driver, n side} 300 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 360 0 0 {name=M19 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 330 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 340 390 0 0 {name=l80 lab=gaten}
C {devices/lab_pin.sym} 300 360 0 0 {name=l81 lab=nandn}
C {devices/lab_pin.sym} 340 360 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 460 0 0 {name=M20 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 0 {name=l83 lab=gaten}
C {devices/lab_pin.sym} 340 490 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 300 460 0 0 {name=l85 lab=nandn}
C {devices/lab_pin.sym} 340 460 0 0 {name=l86 lab=vss}
T {switch and cascode, n side} 560 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 360 0 0 {name=M21 l=0.45u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 330 0 0 {name=l87 lab=dn}
C {devices/lab_pin.sym} 600 390 0 0 {name=l88 lab=sourcen}
C {devices/lab_pin.sym} 560 360 0 0 {name=l89 lab=vcas}
C {devices/lab_pin.sym} 600 360 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 440 0 0 {name=M22 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 410 0 0 {name=l91 lab=sourcen}
C {devices/lab_pin.sym} 600 470 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 560 440 0 0 {name=l93 lab=gaten}
C {devices/lab_pin.sym} 600 440 0 0 {name=l94 lab=vss}
T {pre-charge, n side} 820 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 360 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 330 0 0 {name=l95 lab=vpre}
C {devices/lab_pin.sym} 860 390 0 0 {name=l96 lab=sourcen}
C {devices/lab_pin.sym} 820 360 0 0 {name=l97 lab=pregn}
C {devices/lab_pin.sym} 860 360 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 360 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 330 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 980 390 0 0 {name=l100 lab=prebn}
C {devices/lab_pin.sym} 940 360 0 0 {name=l101 lab=prn}
C {devices/lab_pin.sym} 980 360 0 0 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 460 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 430 0 0 {name=l103 lab=prebn}
C {devices/lab_pin.sym} 980 490 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 940 460 0 0 {name=l105 lab=prn}
C {devices/lab_pin.sym} 980 460 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 360 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l108 lab=pregn}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l109 lab=prebn}
C {devices/lab_pin.sym} 1100 360 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 460 0 0 {name=M27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l111 lab=pregn}
C {devices/lab_pin.sym} 1100 490 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l113 lab=prebn}
C {devices/lab_pin.sym} 1100 460 0 0 {name=l114 lab=vss}
T {carrier load, n side} 1220 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 360 0 0 {name=M28 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1260 390 0 0 {name=l116 lab=loadn}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l117 lab=en}
C {devices/lab_pin.sym} 1260 360 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1360 380 0 0 {name=C4 model=cap_cmim w=3.75e-6 l=3.75e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 350 0 0 {name=l119 lab=lon}
C {devices/lab_pin.sym} 1360 410 0 0 {name=l120 lab=loadn}
C {sg13g2_pr/cap_cpara.sym} 560 600 0 0 {name=C5 model=cparasitic C=17f spiceprefix=X}
C {devices/lab_pin.sym} 560 570 0 0 {name=l121 lab=gaten}
C {devices/lab_pin.sym} 560 630 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 600 0 0 {name=C6 model=cparasitic C=31f spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 0 {name=l123 lab=sourcen}
C {devices/lab_pin.sym} 640 630 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 -200 0 0 {name=C7 model=cparasitic C=11f spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l125 lab=nandp}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 600 0 0 {name=C8 model=cparasitic C=11f spiceprefix=X}
C {devices/lab_pin.sym} 720 570 0 0 {name=l127 lab=nandn}
C {devices/lab_pin.sym} 720 630 0 0 {name=l128 lab=vss}
