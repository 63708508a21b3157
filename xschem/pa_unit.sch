v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_unit: one differential CMCD cell, sides p and n} 0 -520 0 0 0.4 0.4 {}
T {gating NAND, p side} 0 -420 0 0 0.25 0.25 {}
T {driver, p side} 300 -420 0 0 0.25 0.25 {}
T {switch and cascode, p side} 560 -420 0 0 0.25 0.25 {}
T {gating NAND, n side} 0 80 0 0 0.25 0.25 {}
T {driver, n side} 300 80 0 0 0.25 0.25 {}
T {switch and cascode, n side} 560 80 0 0 0.25 0.25 {}
T {lo sits on top of the stack: en is static, so the node under it stays discharged} 0 -130 0 0 0.2 0.2 {}
T {each NAND device is a third of the driver's or less, so its edge cannot kick the switch gate above vdd} 0 -110 0 0 0.2 0.2 {}
T {0.8 um pull-ups balance the two-high stack; 0.6 um held the switch on for 70% of the cycle} 0 -90 0 0 0.2 0.2 {}
T {16 um: R_u 159 ohm at ss 1.14 V -20 C, 131 ohm at tt, without loading the drain} 700 -280 0 0 0.2 0.2 {}
T {60 um at L 0.45 um: 0.3 V overdrive at slow, Vds up to 3.6 V} 700 -360 0 0 0.2 0.2 {}
T {2.4/4.8 um: 50 ps edges into the 40 fF switch gate at tt} 360 -300 0 0 0.2 0.2 {}
T {gate and source wires, estimated} 560 -200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -460 0 0 {name=p1 lab=en}
C {devices/iopin.sym} -200 -440 0 0 {name=p2 lab=lop}
C {devices/iopin.sym} -200 -420 0 0 {name=p3 lab=lon}
C {devices/iopin.sym} -200 -400 0 0 {name=p4 lab=dp}
C {devices/iopin.sym} -200 -380 0 0 {name=p5 lab=dn}
C {devices/iopin.sym} -200 -360 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -200 -340 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -340 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 60 -370 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 60 -310 0 0 {name=l3 lab=nandp}
C {devices/lab_pin.sym} 60 -340 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -340 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 -340 0 0 {name=l5 lab=lop}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 180 -310 0 0 {name=l7 lab=nandp}
C {devices/lab_pin.sym} 180 -340 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -240 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -240 0 0 {name=l9 lab=lop}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l10 lab=nandp}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l11 lab=stackp}
C {devices/lab_pin.sym} 120 -240 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l14 lab=stackp}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -160 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -340 0 0 {name=M5 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l17 lab=nandp}
C {devices/lab_pin.sym} 340 -370 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 340 -310 0 0 {name=l19 lab=gatep}
C {devices/lab_pin.sym} 340 -340 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -240 0 0 {name=M6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l21 lab=nandp}
C {devices/lab_pin.sym} 340 -270 0 0 {name=l22 lab=gatep}
C {devices/lab_pin.sym} 340 -210 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 340 -240 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -340 0 0 {name=M7 l=0.45u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -340 0 0 {name=l25 lab=vcas}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l26 lab=dp}
C {devices/lab_pin.sym} 600 -310 0 0 {name=l27 lab=sourcep}
C {devices/lab_pin.sym} 600 -340 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -260 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l29 lab=gatep}
C {devices/lab_pin.sym} 600 -290 0 0 {name=l30 lab=sourcep}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 -160 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 600 -190 0 0 {name=l33 lab=gatep}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 -160 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 680 -190 0 0 {name=l35 lab=sourcep}
C {devices/lab_pin.sym} 680 -130 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 160 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 160 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 60 130 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 60 190 0 0 {name=l39 lab=nandn}
C {devices/lab_pin.sym} 60 160 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 160 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 160 0 0 {name=l41 lab=lon}
C {devices/lab_pin.sym} 180 130 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 180 190 0 0 {name=l43 lab=nandn}
C {devices/lab_pin.sym} 180 160 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 260 0 0 {name=l45 lab=lon}
C {devices/lab_pin.sym} 120 230 0 0 {name=l46 lab=nandn}
C {devices/lab_pin.sym} 120 290 0 0 {name=l47 lab=stackn}
C {devices/lab_pin.sym} 120 260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 340 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 120 310 0 0 {name=l50 lab=stackn}
C {devices/lab_pin.sym} 120 370 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 120 340 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 160 0 0 {name=M13 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 160 0 0 {name=l53 lab=nandn}
C {devices/lab_pin.sym} 340 130 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 340 190 0 0 {name=l55 lab=gaten}
C {devices/lab_pin.sym} 340 160 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M14 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 260 0 0 {name=l57 lab=nandn}
C {devices/lab_pin.sym} 340 230 0 0 {name=l58 lab=gaten}
C {devices/lab_pin.sym} 340 290 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 340 260 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 160 0 0 {name=M15 l=0.45u w=60u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 160 0 0 {name=l61 lab=vcas}
C {devices/lab_pin.sym} 600 130 0 0 {name=l62 lab=dn}
C {devices/lab_pin.sym} 600 190 0 0 {name=l63 lab=sourcen}
C {devices/lab_pin.sym} 600 160 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 240 0 0 {name=M16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 240 0 0 {name=l65 lab=gaten}
C {devices/lab_pin.sym} 600 210 0 0 {name=l66 lab=sourcen}
C {devices/lab_pin.sym} 600 270 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 600 240 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 340 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 600 310 0 0 {name=l69 lab=gaten}
C {devices/lab_pin.sym} 600 370 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 340 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 680 310 0 0 {name=l71 lab=sourcen}
C {devices/lab_pin.sym} 680 370 0 0 {name=l72 lab=vss}
