v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, 1 mV decided within 0.9 ns at ss_cold} 200 -10 0 0 0.2 0.2 {}
T {input pair 3 um2 each, 3.8 mV offset sigma with the latch} 1300 -10 0 0 0.2 0.2 {}
T {regenerating pair 0.5 um2 each, its mismatch halved against minimum size} 1300 190 0 0 0.2 0.2 {}
T {cross-coupled PMOS restores a full swing} 1300 390 0 0 0.2 0.2 {}
T {precharge, all four nodes at vdd within the reset half tick} 1300 590 0 0 0.2 0.2 {}
T {inverters buffer the latch nodes, so the output latch state never loads them unequally} 1300 990 0 0 0.2 0.2 {}
T {NOR output latch holds the decision through the reset half} 1300 1390 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=clk}
C {opin.sym} -600 -310 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 -30 0 1 {name=l6 sig_type=std_logic lab=latch_srcp}
C {lab_pin.sym} 1120 30 0 1 {name=l7 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 1120 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.5u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=latch_srcn}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M4 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l13 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1120 170 0 1 {name=l14 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 230 0 1 {name=l15 sig_type=std_logic lab=latch_srcp}
C {lab_pin.sym} 1120 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=latch_srcn}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l21 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1120 370 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 430 0 1 {name=l23 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l25 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 570 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 570 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 630 0 1 {name=l31 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 770 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1120 770 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 830 0 1 {name=l39 sig_type=std_logic lab=latch_srcp}
C {lab_pin.sym} 1120 800 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 970 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l43 sig_type=std_logic lab=latch_srcn}
C {lab_pin.sym} 20 1000 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 0 {name=l45 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 970 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1030 0 1 {name=l47 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 1000 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l49 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 1170 0 1 {name=l50 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 1230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l53 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1120 1170 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1230 0 1 {name=l55 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1120 1200 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l57 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 1370 0 1 {name=l58 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 1430 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1400 0 0 {name=l61 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1120 1370 0 1 {name=l62 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1120 1430 0 1 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 1400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1570 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l67 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 20 1600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1600 0 0 {name=l69 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1120 1570 0 1 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 1630 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1600 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l73 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1770 0 1 {name=l74 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1830 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1800 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1800 0 0 {name=l77 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 1770 0 1 {name=l78 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1120 1830 0 1 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 1800 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1970 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l83 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 20 2000 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2000 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2000 0 0 {name=l85 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 1970 0 1 {name=l86 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 2030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2000 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 2170 0 1 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2230 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l92 sig_type=std_logic lab=vss}
