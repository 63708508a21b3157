v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {casc_bias: cascode gate bias, pre-charge rail and drain-supply detector} -180 -320 0 0 0.35 0.35 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {opin.sym} -100 -200 0 0 {name=p2 lab=vcas}
C {iopin.sym} 0 -200 0 0 {name=p3 lab=vss}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=vdd_pa}
C {opin.sym} -100 -160 0 0 {name=p5 lab=vpre}
C {opin.sym} 0 -160 0 0 {name=p6 lab=ready}
T {cascode gate} 0 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=10e-6 l=12e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vcas}
T {9.3 ohm, tau near 5 ns, so vcas settles within a few clocks} -240 120 0 0 0.2 0.2 {}
T {rsil because rppd this low is shorter than its heads} -240 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M6 l=2u w=10u ng=1 m=1600 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 130 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l5 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 220 100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {about 380 pF of MOS decoupling in 0.032 mm2: 12 mV of ripple at full code} 300 150 0 0 0.2 0.2 {}
T {and after the 0 to 62 step at fast, against 21 mV with half of it} 300 168 0 0 0.2 0.2 {}
T {2 um long, so the channel still reaches 4.88 GHz} 300 186 0 0 0.2 0.2 {}
T {pre-charge rail} 800 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=R2 w=20e-6 l=54.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l8 sig_type=std_logic lab=vpre}
T {20 ohm feeds the 126 pre-charge PMOS} 600 120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1000 100 0 0 {name=R3 w=10e-6 l=388e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l9 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1000 130 0 0 {name=l10 sig_type=std_logic lab=vss}
T {bleed, about 4 mA, keeps vpre 80 mV under vdd when no cell draws} 900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M1 l=10u w=10u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l13 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 1220 100 0 0 {name=l14 sig_type=std_logic lab=vss}
T {MOS decoupling, about 0.01 mm2 instead of MIM} 1150 180 0 0 0.2 0.2 {}
T {drain-supply detector} 0 360 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 440 0 0 {name=R4 w=0.5e-6 l=10.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 410 0 0 {name=l15 sig_type=std_logic lab=vdd_pa}
C {lab_pin.sym} 0 470 0 0 {name=l16 sig_type=std_logic lab=sense}
C {sg13g2_pr/rhigh.sym} 0 540 0 0 {name=R5 w=0.5e-6 l=23.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 510 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 570 0 0 {name=l18 sig_type=std_logic lab=vss}
T {30 and 70 kohm: sense at 0.7 vdd_pa, so ready rises near 0.85 V} -240 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 540 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 510 0 0 {name=l19 sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 570 0 0 {name=l20 sig_type=std_logic lab=vss}
T {0.6 pF filters the centre-tap ripple} 140 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 470 0 0 {name=l22 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 280 440 0 0 {name=l23 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 440 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 510 0 0 {name=l25 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 320 570 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 540 0 0 {name=l27 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 540 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 440 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 410 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 470 470 0 0 {name=l30 sig_type=std_logic lab=ready}
C {lab_pin.sym} 430 440 0 0 {name=l31 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 470 440 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 540 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 510 0 0 {name=l33 sig_type=std_logic lab=ready}
C {lab_pin.sym} 470 570 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 540 0 0 {name=l35 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 470 540 0 0 {name=l36 sig_type=std_logic lab=vss}
