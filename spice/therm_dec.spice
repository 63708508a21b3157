* therm_dec mixed-signal view: RTL in Icarus behind bridges, kit buffers on every enable

.subckt therm_dec code0 code1 code2 code3 code4 code5 clk rst_n en1 en2 en3
+ en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19
+ en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34
+ en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49
+ en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 vdd
+ vss

* Input bridges
ain [ %vd(clk vss) %vd(rst_n vss) %vd(code5 vss) %vd(code4 vss) %vd(code3 vss)
+ %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) ]
+ [ d_clk d_rst_n d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ] therm_dec_in
.model therm_dec_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p

* RTL in Icarus
* Ports map big-endian within each Verilog port, so code5 comes first and en63 leaves first.
* vvp opens sim_args relative to the folder ngspice runs in, so the path is absolute: signoff
* writes the project folder for $ROOT, and benches that call ngspice themselves do the same.
* Build it from the project root with
* iverilog -g2012 -s therm_dec_cosim -o build/therm_dec.vvp rtl/therm_dec.sv
adec [ d_clk d_rst_n d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 ]
+ [ d_q63 d_q62 d_q61 d_q60 d_q59 d_q58 d_q57 d_q56 d_q55 d_q54 d_q53 d_q52
+ d_q51 d_q50 d_q49 d_q48 d_q47 d_q46 d_q45 d_q44 d_q43 d_q42 d_q41 d_q40
+ d_q39 d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28
+ d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16
+ d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2
+ d_q1 ] therm_dec_rtl
.model therm_dec_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/therm_dec.vvp"]
+ delay=1p

* Flop clock-to-Q
* sg13g2_dfrbp_1 CLK to Q at 18.6 ps slew and 1 fF, from the Liberty of the nearest characterised
* corner, picked by the corner's supply: typical 1.20 V 25 C 189.9 ps rising and 172.3 ps falling,
* slow 1.08 V 125 C 293.4 and 269.9 ps, fast 1.32 V -40 C 127.3 and 118.7 ps. We take off half of
* each bridge ramp and the 2 ps of the bridges above, so the bridge output crosses vdd/2 at the
* Liberty delay after clk does.
aq1 d_q1 d_en1 therm_dec_clk_q
aq2 d_q2 d_en2 therm_dec_clk_q
aq3 d_q3 d_en3 therm_dec_clk_q
aq4 d_q4 d_en4 therm_dec_clk_q
aq5 d_q5 d_en5 therm_dec_clk_q
aq6 d_q6 d_en6 therm_dec_clk_q
aq7 d_q7 d_en7 therm_dec_clk_q
aq8 d_q8 d_en8 therm_dec_clk_q
aq9 d_q9 d_en9 therm_dec_clk_q
aq10 d_q10 d_en10 therm_dec_clk_q
aq11 d_q11 d_en11 therm_dec_clk_q
aq12 d_q12 d_en12 therm_dec_clk_q
aq13 d_q13 d_en13 therm_dec_clk_q
aq14 d_q14 d_en14 therm_dec_clk_q
aq15 d_q15 d_en15 therm_dec_clk_q
aq16 d_q16 d_en16 therm_dec_clk_q
aq17 d_q17 d_en17 therm_dec_clk_q
aq18 d_q18 d_en18 therm_dec_clk_q
aq19 d_q19 d_en19 therm_dec_clk_q
aq20 d_q20 d_en20 therm_dec_clk_q
aq21 d_q21 d_en21 therm_dec_clk_q
aq22 d_q22 d_en22 therm_dec_clk_q
aq23 d_q23 d_en23 therm_dec_clk_q
aq24 d_q24 d_en24 therm_dec_clk_q
aq25 d_q25 d_en25 therm_dec_clk_q
aq26 d_q26 d_en26 therm_dec_clk_q
aq27 d_q27 d_en27 therm_dec_clk_q
aq28 d_q28 d_en28 therm_dec_clk_q
aq29 d_q29 d_en29 therm_dec_clk_q
aq30 d_q30 d_en30 therm_dec_clk_q
aq31 d_q31 d_en31 therm_dec_clk_q
aq32 d_q32 d_en32 therm_dec_clk_q
aq33 d_q33 d_en33 therm_dec_clk_q
aq34 d_q34 d_en34 therm_dec_clk_q
aq35 d_q35 d_en35 therm_dec_clk_q
aq36 d_q36 d_en36 therm_dec_clk_q
aq37 d_q37 d_en37 therm_dec_clk_q
aq38 d_q38 d_en38 therm_dec_clk_q
aq39 d_q39 d_en39 therm_dec_clk_q
aq40 d_q40 d_en40 therm_dec_clk_q
aq41 d_q41 d_en41 therm_dec_clk_q
aq42 d_q42 d_en42 therm_dec_clk_q
aq43 d_q43 d_en43 therm_dec_clk_q
aq44 d_q44 d_en44 therm_dec_clk_q
aq45 d_q45 d_en45 therm_dec_clk_q
aq46 d_q46 d_en46 therm_dec_clk_q
aq47 d_q47 d_en47 therm_dec_clk_q
aq48 d_q48 d_en48 therm_dec_clk_q
aq49 d_q49 d_en49 therm_dec_clk_q
aq50 d_q50 d_en50 therm_dec_clk_q
aq51 d_q51 d_en51 therm_dec_clk_q
aq52 d_q52 d_en52 therm_dec_clk_q
aq53 d_q53 d_en53 therm_dec_clk_q
aq54 d_q54 d_en54 therm_dec_clk_q
aq55 d_q55 d_en55 therm_dec_clk_q
aq56 d_q56 d_en56 therm_dec_clk_q
aq57 d_q57 d_en57 therm_dec_clk_q
aq58 d_q58 d_en58 therm_dec_clk_q
aq59 d_q59 d_en59 therm_dec_clk_q
aq60 d_q60 d_en60 therm_dec_clk_q
aq61 d_q61 d_en61 therm_dec_clk_q
aq62 d_q62 d_en62 therm_dec_clk_q
aq63 d_q63 d_en63 therm_dec_clk_q
.model therm_dec_clk_q d_buffer
+ rise_delay={vdd < 1.17 ? 265.7e-12 : vdd > 1.23 ? 114.0e-12 : 171.4e-12}
+ fall_delay={vdd < 1.17 ? 246.8e-12 : vdd > 1.23 ? 107.5e-12 : 156.8e-12}

* Output bridges
* Linear ramps with the Liberty 20-80 % Q transitions at 1 fF of the same corner (20 ps rising and
* 16 ps falling at typical, 31 and 25 ps slow, 14 and 11 ps fast).
aout [ d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11
+ d_en12 d_en13 d_en14 d_en15 d_en16 d_en17 d_en18 d_en19 d_en20 d_en21 d_en22
+ d_en23 d_en24 d_en25 d_en26 d_en27 d_en28 d_en29 d_en30 d_en31 d_en32 d_en33
+ d_en34 d_en35 d_en36 d_en37 d_en38 d_en39 d_en40 d_en41 d_en42 d_en43 d_en44
+ d_en45 d_en46 d_en47 d_en48 d_en49 d_en50 d_en51 d_en52 d_en53 d_en54 d_en55
+ d_en56 d_en57 d_en58 d_en59 d_en60 d_en61 d_en62 d_en63 ]
+ [ %vd(q1 vss) %vd(q2 vss) %vd(q3 vss) %vd(q4 vss) %vd(q5 vss) %vd(q6 vss)
+ %vd(q7 vss) %vd(q8 vss) %vd(q9 vss) %vd(q10 vss) %vd(q11 vss) %vd(q12 vss)
+ %vd(q13 vss) %vd(q14 vss) %vd(q15 vss) %vd(q16 vss) %vd(q17 vss)
+ %vd(q18 vss) %vd(q19 vss) %vd(q20 vss) %vd(q21 vss) %vd(q22 vss)
+ %vd(q23 vss) %vd(q24 vss) %vd(q25 vss) %vd(q26 vss) %vd(q27 vss)
+ %vd(q28 vss) %vd(q29 vss) %vd(q30 vss) %vd(q31 vss) %vd(q32 vss)
+ %vd(q33 vss) %vd(q34 vss) %vd(q35 vss) %vd(q36 vss) %vd(q37 vss)
+ %vd(q38 vss) %vd(q39 vss) %vd(q40 vss) %vd(q41 vss) %vd(q42 vss)
+ %vd(q43 vss) %vd(q44 vss) %vd(q45 vss) %vd(q46 vss) %vd(q47 vss)
+ %vd(q48 vss) %vd(q49 vss) %vd(q50 vss) %vd(q51 vss) %vd(q52 vss)
+ %vd(q53 vss) %vd(q54 vss) %vd(q55 vss) %vd(q56 vss) %vd(q57 vss)
+ %vd(q58 vss) %vd(q59 vss) %vd(q60 vss) %vd(q61 vss) %vd(q62 vss)
+ %vd(q63 vss) ] therm_dec_out
.model therm_dec_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={vdd < 1.17 ? 51e-12 : vdd > 1.23 ? 23e-12 : 33e-12}
+ t_fall={vdd < 1.17 ? 42e-12 : vdd > 1.23 ? 18e-12 : 27e-12}

* Enable buffers
* The enables run side by side across the array (about 60 fF between neighbours) and beside the
* carrier lines, so a high enable rides above vdd. With buf_8 the largest thin-oxide voltage in
* the array at fast and -20 C is 1.35 V, against 1.42 V with buf_1.
xbuf1 en1 q1 vdd vss sg13g2_buf_8
xbuf2 en2 q2 vdd vss sg13g2_buf_8
xbuf3 en3 q3 vdd vss sg13g2_buf_8
xbuf4 en4 q4 vdd vss sg13g2_buf_8
xbuf5 en5 q5 vdd vss sg13g2_buf_8
xbuf6 en6 q6 vdd vss sg13g2_buf_8
xbuf7 en7 q7 vdd vss sg13g2_buf_8
xbuf8 en8 q8 vdd vss sg13g2_buf_8
xbuf9 en9 q9 vdd vss sg13g2_buf_8
xbuf10 en10 q10 vdd vss sg13g2_buf_8
xbuf11 en11 q11 vdd vss sg13g2_buf_8
xbuf12 en12 q12 vdd vss sg13g2_buf_8
xbuf13 en13 q13 vdd vss sg13g2_buf_8
xbuf14 en14 q14 vdd vss sg13g2_buf_8
xbuf15 en15 q15 vdd vss sg13g2_buf_8
xbuf16 en16 q16 vdd vss sg13g2_buf_8
xbuf17 en17 q17 vdd vss sg13g2_buf_8
xbuf18 en18 q18 vdd vss sg13g2_buf_8
xbuf19 en19 q19 vdd vss sg13g2_buf_8
xbuf20 en20 q20 vdd vss sg13g2_buf_8
xbuf21 en21 q21 vdd vss sg13g2_buf_8
xbuf22 en22 q22 vdd vss sg13g2_buf_8
xbuf23 en23 q23 vdd vss sg13g2_buf_8
xbuf24 en24 q24 vdd vss sg13g2_buf_8
xbuf25 en25 q25 vdd vss sg13g2_buf_8
xbuf26 en26 q26 vdd vss sg13g2_buf_8
xbuf27 en27 q27 vdd vss sg13g2_buf_8
xbuf28 en28 q28 vdd vss sg13g2_buf_8
xbuf29 en29 q29 vdd vss sg13g2_buf_8
xbuf30 en30 q30 vdd vss sg13g2_buf_8
xbuf31 en31 q31 vdd vss sg13g2_buf_8
xbuf32 en32 q32 vdd vss sg13g2_buf_8
xbuf33 en33 q33 vdd vss sg13g2_buf_8
xbuf34 en34 q34 vdd vss sg13g2_buf_8
xbuf35 en35 q35 vdd vss sg13g2_buf_8
xbuf36 en36 q36 vdd vss sg13g2_buf_8
xbuf37 en37 q37 vdd vss sg13g2_buf_8
xbuf38 en38 q38 vdd vss sg13g2_buf_8
xbuf39 en39 q39 vdd vss sg13g2_buf_8
xbuf40 en40 q40 vdd vss sg13g2_buf_8
xbuf41 en41 q41 vdd vss sg13g2_buf_8
xbuf42 en42 q42 vdd vss sg13g2_buf_8
xbuf43 en43 q43 vdd vss sg13g2_buf_8
xbuf44 en44 q44 vdd vss sg13g2_buf_8
xbuf45 en45 q45 vdd vss sg13g2_buf_8
xbuf46 en46 q46 vdd vss sg13g2_buf_8
xbuf47 en47 q47 vdd vss sg13g2_buf_8
xbuf48 en48 q48 vdd vss sg13g2_buf_8
xbuf49 en49 q49 vdd vss sg13g2_buf_8
xbuf50 en50 q50 vdd vss sg13g2_buf_8
xbuf51 en51 q51 vdd vss sg13g2_buf_8
xbuf52 en52 q52 vdd vss sg13g2_buf_8
xbuf53 en53 q53 vdd vss sg13g2_buf_8
xbuf54 en54 q54 vdd vss sg13g2_buf_8
xbuf55 en55 q55 vdd vss sg13g2_buf_8
xbuf56 en56 q56 vdd vss sg13g2_buf_8
xbuf57 en57 q57 vdd vss sg13g2_buf_8
xbuf58 en58 q58 vdd vss sg13g2_buf_8
xbuf59 en59 q59 vdd vss sg13g2_buf_8
xbuf60 en60 q60 vdd vss sg13g2_buf_8
xbuf61 en61 q61 vdd vss sg13g2_buf_8
xbuf62 en62 q62 vdd vss sg13g2_buf_8
xbuf63 en63 q63 vdd vss sg13g2_buf_8

.ends therm_dec
