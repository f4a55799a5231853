v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ibias diode, 10 uA at speed 1 and 2.5 uA at speed 0} 200 -10 0 0 0.2 0.2 {}
T {tail 16x ibias, 160 uA from 10 uA; 13x at ss_cold, where it has 0.14 V} 1300 -10 0 0 0.2 0.2 {}
T {switch above the mirror, so switching leaves the mirror channel and the ibias node undisturbed} 200 190 0 0 0.2 0.2 {}
T {input pair 8 um2 each, 1.9 mV offset sigma, the largest term; 0.14 V left for the tail at ss_cold} 1300 190 0 0 0.2 0.2 {}
T {diode load, wide for 0.53 V output common mode at ss_cold; L 0.3u trades mismatch against recovery} 1300 390 0 0 0.2 0.2 {}
T {cross-coupled load at 2/3 of the diode cancels part of its conductance, gain 4.1 to 4.7 at every corner and speed} 1300 590 0 0 0.2 0.2 {}
T {route from preamp to latch} 200 990 0 0 0.2 0.2 {}
T {latch tail, on while latch is high} 200 1190 0 0 0.2 0.2 {}
T {latch pair 2 um2 each, 0.9 mV offset sigma at the input after the preamp gain} 1300 1190 0 0 0.2 0.2 {}
T {minimum-size regenerating pair, its offset divided by the preamp gain} 1300 1390 0 0 0.2 0.2 {}
T {cross-coupled PMOS restores a full swing} 1300 1590 0 0 0.2 0.2 {}
T {precharge, all four nodes at vdd within the reset half tick} 1300 1790 0 0 0.2 0.2 {}
T {inverters buffer the latch nodes, so the output latch state never loads them unequally} 1300 2190 0 0 0.2 0.2 {}
T {NOR output latch holds the decision through the reset half} 1300 2590 0 0 0.2 0.2 {}
T {equaliser, on while the preamp is off, 0.75 V at ss_cold: the outputs start every turn-on at one level, so the input pair returns the same gate charge to the top plates whatever the last decision} 200 3590 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=preamp_en}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=latch}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=ibias}
C {opin.sym} -600 -250 0 0 {name=p6 lab=outp}
C {opin.sym} -600 -220 0 0 {name=p7 lab=outn}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2 l=1u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 -30 0 1 {name=l6 sig_type=std_logic lab=tail_drain}
C {lab_pin.sym} 1120 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=preamp_en}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=tail_drain}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 170 0 1 {name=l14 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 1120 230 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1120 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 370 0 1 {name=l18 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M6 l=0.3u w=13.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l21 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 1120 370 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 430 0 1 {name=l23 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 1120 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.3u w=13.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l25 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 20 570 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l27 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 20 600 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M8 l=0.3u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 600 0 0 {name=l29 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 1120 570 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 630 0 1 {name=l31 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 1120 600 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M9 l=0.3u w=9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l33 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 20 770 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l37 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 0 1030 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1000 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l39 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 1100 1030 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l41 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 1170 0 1 {name=l42 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 20 1230 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=M11 l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1200 0 0 {name=l45 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 1120 1170 0 1 {name=l46 sig_type=std_logic lab=latch_srcp}
C {lab_pin.sym} 1120 1230 0 1 {name=l47 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 1120 1200 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M12 l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l49 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 20 1370 0 1 {name=l50 sig_type=std_logic lab=latch_srcn}
C {lab_pin.sym} 20 1430 0 1 {name=l51 sig_type=std_logic lab=latch_tail}
C {lab_pin.sym} 20 1400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1400 0 0 {name=l53 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1120 1370 0 1 {name=l54 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 1430 0 1 {name=l55 sig_type=std_logic lab=latch_srcp}
C {lab_pin.sym} 1120 1400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l57 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 1570 0 1 {name=l58 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 1630 0 1 {name=l59 sig_type=std_logic lab=latch_srcn}
C {lab_pin.sym} 20 1600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1600 0 0 {name=l61 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1120 1570 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1630 0 1 {name=l63 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 1600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l65 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 1770 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l67 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 1800 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1800 0 0 {name=l69 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1120 1770 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1830 0 1 {name=l71 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 1800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l73 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 1970 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l75 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 2000 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2000 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2000 0 0 {name=l77 sig_type=std_logic lab=latch}
C {lab_pin.sym} 1120 1970 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2030 0 1 {name=l79 sig_type=std_logic lab=latch_srcp}
C {lab_pin.sym} 1120 2000 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l81 sig_type=std_logic lab=latch}
C {lab_pin.sym} 20 2170 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l83 sig_type=std_logic lab=latch_srcn}
C {lab_pin.sym} 20 2200 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2200 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2200 0 0 {name=l85 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1120 2170 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2230 0 1 {name=l87 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 2200 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l89 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 2370 0 1 {name=l90 sig_type=std_logic lab=set}
C {lab_pin.sym} 20 2430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2400 0 0 {name=l93 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1120 2370 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2430 0 1 {name=l95 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1120 2400 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l97 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 2570 0 1 {name=l98 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 2630 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2600 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2600 0 0 {name=l101 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1120 2570 0 1 {name=l102 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1120 2630 0 1 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 2600 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2770 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2830 0 1 {name=l107 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 20 2800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2800 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2800 0 0 {name=l109 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1120 2770 0 1 {name=l110 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1120 2830 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2800 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2970 0 1 {name=l114 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 3030 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3000 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 3000 0 0 {name=l117 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 2970 0 1 {name=l118 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 1120 3030 0 1 {name=l119 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 3000 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 3170 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3230 0 1 {name=l123 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 20 3200 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3200 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 3200 0 0 {name=l125 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 3170 0 1 {name=l126 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 3230 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 3200 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3400 0 0 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 3370 0 1 {name=l130 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 3430 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l133 sig_type=std_logic lab=preamp_en}
C {lab_pin.sym} 20 3570 0 1 {name=l134 sig_type=std_logic lab=preamp_outp}
C {lab_pin.sym} 20 3630 0 1 {name=l135 sig_type=std_logic lab=preamp_outn}
C {lab_pin.sym} 20 3600 0 1 {name=l136 sig_type=std_logic lab=vdd}
