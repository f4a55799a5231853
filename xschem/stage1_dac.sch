v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 units of 31 fF per side in groups 8, 4, 2, 1 and one fixed unit; Cf of 4 units; every unit its own instance for mismatch} -600 -700 0 0 0.2 0.2 {}
T {group of 8, p side} 40 290 0 0 0.2 0.2 {}
T {fixed unit} 840 290 0 0 0.2 0.2 {}
T {group of 8, n side} 1140 290 0 0 0.2 0.2 {}
T {Cf, gain 4} 2240 290 0 0 0.2 0.2 {}
T {3.9 pF, 10 ohm source gives 40 ps} 2740 290 0 0 0.2 0.2 {}
T {2 pF on vcm} 3140 290 0 0 0.2 0.2 {}
T {wire load} 3440 290 0 0 0.2 0.2 {}
T {drives 32 um of switch gates} 360 890 0 0 0.2 0.2 {}
T {group of 8: vcm enable = nor(track, up, dn)} 60 1590 0 0 0.2 0.2 {}
T {0.5 um of PMOS a unit: 375 ohm on 8 units} 1560 1590 0 0 0.2 0.2 {}
T {vcm gate 2 um a unit: both devices are near threshold at 0.6 V in ss_cold, 0.85 ns on 8 units} 2060 1590 0 0 0.2 0.2 {}
T {group of 4: vcm enable = nor(track, up, dn)} 60 2090 0 0 0.2 0.2 {}
T {group of 2: vcm enable = nor(track, up, dn)} 60 2590 0 0 0.2 0.2 {}
T {group of 1: vcm enable = nor(track, up, dn)} 60 3090 0 0 0.2 0.2 {}
T {fixed unit at vcm after tracking} 60 3590 0 0 0.2 0.2 {}
T {top-plate reset, sets the sampling instant; 3.4 kohm at ss_cold, ten time constants in the track phase} 60 4090 0 0 0.2 0.2 {}
T {amplify switch, 3.4 kohm at ss_cold against 27 kohm for 2 um; wider loads the sum node} 560 4090 0 0 0.2 0.2 {}
T {clears Cf and closes the op-amp in unity feedback} 60 4590 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=botp[4:0]}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=botn[4:0]}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=topp}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=topn}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=sump}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=sumn}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=outp}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=outn}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=up[3:0]}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=dn[3:0]}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=track}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=sample}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=amplify}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=reset}
C {iopin.sym} -600 20 0 0 {name=p15 lab=vrefp}
C {iopin.sym} -600 50 0 0 {name=p16 lab=vrefn}
C {iopin.sym} -600 80 0 0 {name=p17 lab=vcm}
C {iopin.sym} -600 110 0 0 {name=p18 lab=vdd}
C {iopin.sym} -600 140 0 0 {name=p19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1[7:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=topp}
C {lab_pin.sym} 0 330 0 0 {name=l21 sig_type=std_logic lab=botp[4]}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C2[3:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 200 270 0 0 {name=l22 sig_type=std_logic lab=topp}
C {lab_pin.sym} 200 330 0 0 {name=l23 sig_type=std_logic lab=botp[3]}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C3[1:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 400 270 0 0 {name=l24 sig_type=std_logic lab=topp}
C {lab_pin.sym} 400 330 0 0 {name=l25 sig_type=std_logic lab=botp[2]}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C4 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 600 270 0 0 {name=l26 sig_type=std_logic lab=topp}
C {lab_pin.sym} 600 330 0 0 {name=l27 sig_type=std_logic lab=botp[1]}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C5 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 800 270 0 0 {name=l28 sig_type=std_logic lab=topp}
C {lab_pin.sym} 800 330 0 0 {name=l29 sig_type=std_logic lab=botp[0]}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=C6[7:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1100 270 0 0 {name=l30 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1100 330 0 0 {name=l31 sig_type=std_logic lab=botn[4]}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=C7[3:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1300 270 0 0 {name=l32 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1300 330 0 0 {name=l33 sig_type=std_logic lab=botn[3]}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C8[1:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1500 270 0 0 {name=l34 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1500 330 0 0 {name=l35 sig_type=std_logic lab=botn[2]}
C {sg13g2_pr/cap_cmim.sym} 1700 300 0 0 {name=C9 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1700 270 0 0 {name=l36 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1700 330 0 0 {name=l37 sig_type=std_logic lab=botn[1]}
C {sg13g2_pr/cap_cmim.sym} 1900 300 0 0 {name=C10 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1900 270 0 0 {name=l38 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1900 330 0 0 {name=l39 sig_type=std_logic lab=botn[0]}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=C11[3:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 2200 270 0 0 {name=l40 sig_type=std_logic lab=sump}
C {lab_pin.sym} 2200 330 0 0 {name=l41 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=C12[3:0] model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 2400 270 0 0 {name=l42 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2400 330 0 0 {name=l43 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2700 300 0 0 {name=C13 model=cap_cmim w=51u l=51u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 2700 270 0 0 {name=l44 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2700 330 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 300 0 0 {name=C14 model=cap_cmim w=51u l=51u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 2900 270 0 0 {name=l46 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2900 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 300 0 0 {name=C15 model=cap_cmim w=36u l=36u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 3100 270 0 0 {name=l48 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3100 330 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 300 0 0 {name=C16 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3400 270 0 0 {name=l50 sig_type=std_logic lab=topp}
C {lab_pin.sym} 3400 330 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3550 300 0 0 {name=C17 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3550 270 0 0 {name=l52 sig_type=std_logic lab=topn}
C {lab_pin.sym} 3550 330 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3700 300 0 0 {name=C18 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3700 270 0 0 {name=l54 sig_type=std_logic lab=sump}
C {lab_pin.sym} 3700 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3850 300 0 0 {name=C19 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3850 270 0 0 {name=l56 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 3850 330 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4000 300 0 0 {name=C20 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4000 270 0 0 {name=l58 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4000 330 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4150 300 0 0 {name=C21 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 4150 270 0 0 {name=l60 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4150 330 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 300 0 0 {name=C22 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4300 270 0 0 {name=l62 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 4300 330 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4450 300 0 0 {name=C23 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4450 270 0 0 {name=l64 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 4450 330 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4600 300 0 0 {name=C24 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 4600 270 0 0 {name=l66 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4600 330 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M100 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l68 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 870 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 930 0 0 {name=l70 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 900 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M101 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l72 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 1230 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=M102 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l76 sig_type=std_logic lab=sample}
C {lab_pin.sym} 320 870 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 930 0 0 {name=l78 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 320 900 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M103 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1200 0 0 {name=l80 sig_type=std_logic lab=sample}
C {lab_pin.sym} 320 1170 0 0 {name=l81 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 320 1230 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1200 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M104 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l84 sig_type=std_logic lab=amplify}
C {lab_pin.sym} 620 870 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 930 0 0 {name=l86 sig_type=std_logic lab=amplify_b}
C {lab_pin.sym} 620 900 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M105 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l88 sig_type=std_logic lab=amplify}
C {lab_pin.sym} 620 1170 0 0 {name=l89 sig_type=std_logic lab=amplify_b}
C {lab_pin.sym} 620 1230 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M106 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l92 sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 870 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 930 0 0 {name=l94 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 920 900 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M107 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1200 0 0 {name=l96 sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 1170 0 0 {name=l97 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 920 1230 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M200 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l100 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 1570 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l102 sig_type=std_logic lab=nor_a3}
C {lab_pin.sym} 20 1600 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M201 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=l104 sig_type=std_logic lab=up[3]}
C {lab_pin.sym} 20 1670 0 0 {name=l105 sig_type=std_logic lab=nor_a3}
C {lab_pin.sym} 20 1730 0 0 {name=l106 sig_type=std_logic lab=nor_b3}
C {lab_pin.sym} 20 1700 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M202 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l108 sig_type=std_logic lab=dn[3]}
C {lab_pin.sym} 20 1770 0 0 {name=l109 sig_type=std_logic lab=nor_b3}
C {lab_pin.sym} 20 1830 0 0 {name=l110 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 20 1800 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=M203 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1700 0 0 {name=l112 sig_type=std_logic lab=track}
C {lab_pin.sym} 320 1670 0 0 {name=l113 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 320 1730 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1700 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1700 0 0 {name=M204 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1700 0 0 {name=l116 sig_type=std_logic lab=up[3]}
C {lab_pin.sym} 520 1670 0 0 {name=l117 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 520 1730 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1700 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=M205 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1700 0 0 {name=l120 sig_type=std_logic lab=dn[3]}
C {lab_pin.sym} 720 1670 0 0 {name=l121 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 720 1730 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1700 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1600 0 0 {name=M206 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1600 0 0 {name=l124 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 920 1570 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1630 0 0 {name=l126 sig_type=std_logic lab=vcm_en_b3}
C {lab_pin.sym} 920 1600 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M207 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1800 0 0 {name=l128 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 920 1770 0 0 {name=l129 sig_type=std_logic lab=vcm_en_b3}
C {lab_pin.sym} 920 1830 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l131 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=M208 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1600 0 0 {name=l132 sig_type=std_logic lab=up[3]}
C {lab_pin.sym} 1120 1570 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1630 0 0 {name=l134 sig_type=std_logic lab=up_b3}
C {lab_pin.sym} 1120 1600 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=M209 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1800 0 0 {name=l136 sig_type=std_logic lab=up[3]}
C {lab_pin.sym} 1120 1770 0 0 {name=l137 sig_type=std_logic lab=up_b3}
C {lab_pin.sym} 1120 1830 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1800 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=M210 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1600 0 0 {name=l140 sig_type=std_logic lab=dn[3]}
C {lab_pin.sym} 1320 1570 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1630 0 0 {name=l142 sig_type=std_logic lab=dn_b3}
C {lab_pin.sym} 1320 1600 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=M211 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1800 0 0 {name=l144 sig_type=std_logic lab=dn[3]}
C {lab_pin.sym} 1320 1770 0 0 {name=l145 sig_type=std_logic lab=dn_b3}
C {lab_pin.sym} 1320 1830 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1800 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=M212 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1600 0 0 {name=l148 sig_type=std_logic lab=up_b3}
C {lab_pin.sym} 1520 1570 0 0 {name=l149 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1520 1630 0 0 {name=l150 sig_type=std_logic lab=botp[4]}
C {lab_pin.sym} 1520 1600 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1600 0 0 {name=M213 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 1600 0 0 {name=l152 sig_type=std_logic lab=dn[3]}
C {lab_pin.sym} 1770 1570 0 0 {name=l153 sig_type=std_logic lab=botp[4]}
C {lab_pin.sym} 1770 1630 0 0 {name=l154 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1770 1600 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=M214 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1600 0 0 {name=l156 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 2020 1570 0 0 {name=l157 sig_type=std_logic lab=botp[4]}
C {lab_pin.sym} 2020 1630 0 0 {name=l158 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 1600 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 1600 0 0 {name=M215 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 1600 0 0 {name=l160 sig_type=std_logic lab=vcm_en_b3}
C {lab_pin.sym} 2270 1570 0 0 {name=l161 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2270 1630 0 0 {name=l162 sig_type=std_logic lab=botp[4]}
C {lab_pin.sym} 2270 1600 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1600 0 0 {name=M216 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 1600 0 0 {name=l164 sig_type=std_logic lab=up[3]}
C {lab_pin.sym} 2520 1570 0 0 {name=l165 sig_type=std_logic lab=botn[4]}
C {lab_pin.sym} 2520 1630 0 0 {name=l166 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2520 1600 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 1600 0 0 {name=M217 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 1600 0 0 {name=l168 sig_type=std_logic lab=dn_b3}
C {lab_pin.sym} 2770 1570 0 0 {name=l169 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2770 1630 0 0 {name=l170 sig_type=std_logic lab=botn[4]}
C {lab_pin.sym} 2770 1600 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=M218 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1600 0 0 {name=l172 sig_type=std_logic lab=vcm_en3}
C {lab_pin.sym} 3020 1570 0 0 {name=l173 sig_type=std_logic lab=botn[4]}
C {lab_pin.sym} 3020 1630 0 0 {name=l174 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3020 1600 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 1600 0 0 {name=M219 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3230 1600 0 0 {name=l176 sig_type=std_logic lab=vcm_en_b3}
C {lab_pin.sym} 3270 1570 0 0 {name=l177 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3270 1630 0 0 {name=l178 sig_type=std_logic lab=botn[4]}
C {lab_pin.sym} 3270 1600 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M220 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l180 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 2070 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2130 0 0 {name=l182 sig_type=std_logic lab=nor_a2}
C {lab_pin.sym} 20 2100 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M221 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2200 0 0 {name=l184 sig_type=std_logic lab=up[2]}
C {lab_pin.sym} 20 2170 0 0 {name=l185 sig_type=std_logic lab=nor_a2}
C {lab_pin.sym} 20 2230 0 0 {name=l186 sig_type=std_logic lab=nor_b2}
C {lab_pin.sym} 20 2200 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=M222 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l188 sig_type=std_logic lab=dn[2]}
C {lab_pin.sym} 20 2270 0 0 {name=l189 sig_type=std_logic lab=nor_b2}
C {lab_pin.sym} 20 2330 0 0 {name=l190 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 20 2300 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=M223 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l192 sig_type=std_logic lab=track}
C {lab_pin.sym} 320 2170 0 0 {name=l193 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 320 2230 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2200 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2200 0 0 {name=M224 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2200 0 0 {name=l196 sig_type=std_logic lab=up[2]}
C {lab_pin.sym} 520 2170 0 0 {name=l197 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 520 2230 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2200 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2200 0 0 {name=M225 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2200 0 0 {name=l200 sig_type=std_logic lab=dn[2]}
C {lab_pin.sym} 720 2170 0 0 {name=l201 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 720 2230 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2200 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=M226 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2100 0 0 {name=l204 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 920 2070 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2130 0 0 {name=l206 sig_type=std_logic lab=vcm_en_b2}
C {lab_pin.sym} 920 2100 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2300 0 0 {name=M227 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2300 0 0 {name=l208 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 920 2270 0 0 {name=l209 sig_type=std_logic lab=vcm_en_b2}
C {lab_pin.sym} 920 2330 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2300 0 0 {name=l211 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2100 0 0 {name=M228 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2100 0 0 {name=l212 sig_type=std_logic lab=up[2]}
C {lab_pin.sym} 1120 2070 0 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2130 0 0 {name=l214 sig_type=std_logic lab=up_b2}
C {lab_pin.sym} 1120 2100 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2300 0 0 {name=M229 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2300 0 0 {name=l216 sig_type=std_logic lab=up[2]}
C {lab_pin.sym} 1120 2270 0 0 {name=l217 sig_type=std_logic lab=up_b2}
C {lab_pin.sym} 1120 2330 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2300 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2100 0 0 {name=M230 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2100 0 0 {name=l220 sig_type=std_logic lab=dn[2]}
C {lab_pin.sym} 1320 2070 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2130 0 0 {name=l222 sig_type=std_logic lab=dn_b2}
C {lab_pin.sym} 1320 2100 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2300 0 0 {name=M231 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2300 0 0 {name=l224 sig_type=std_logic lab=dn[2]}
C {lab_pin.sym} 1320 2270 0 0 {name=l225 sig_type=std_logic lab=dn_b2}
C {lab_pin.sym} 1320 2330 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2300 0 0 {name=l227 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=M232 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2100 0 0 {name=l228 sig_type=std_logic lab=up_b2}
C {lab_pin.sym} 1520 2070 0 0 {name=l229 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1520 2130 0 0 {name=l230 sig_type=std_logic lab=botp[3]}
C {lab_pin.sym} 1520 2100 0 0 {name=l231 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2100 0 0 {name=M233 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 2100 0 0 {name=l232 sig_type=std_logic lab=dn[2]}
C {lab_pin.sym} 1770 2070 0 0 {name=l233 sig_type=std_logic lab=botp[3]}
C {lab_pin.sym} 1770 2130 0 0 {name=l234 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1770 2100 0 0 {name=l235 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M234 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l236 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 2020 2070 0 0 {name=l237 sig_type=std_logic lab=botp[3]}
C {lab_pin.sym} 2020 2130 0 0 {name=l238 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 2100 0 0 {name=l239 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2100 0 0 {name=M235 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 2100 0 0 {name=l240 sig_type=std_logic lab=vcm_en_b2}
C {lab_pin.sym} 2270 2070 0 0 {name=l241 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2270 2130 0 0 {name=l242 sig_type=std_logic lab=botp[3]}
C {lab_pin.sym} 2270 2100 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2100 0 0 {name=M236 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2100 0 0 {name=l244 sig_type=std_logic lab=up[2]}
C {lab_pin.sym} 2520 2070 0 0 {name=l245 sig_type=std_logic lab=botn[3]}
C {lab_pin.sym} 2520 2130 0 0 {name=l246 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2520 2100 0 0 {name=l247 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2100 0 0 {name=M237 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 2100 0 0 {name=l248 sig_type=std_logic lab=dn_b2}
C {lab_pin.sym} 2770 2070 0 0 {name=l249 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2770 2130 0 0 {name=l250 sig_type=std_logic lab=botn[3]}
C {lab_pin.sym} 2770 2100 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2100 0 0 {name=M238 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 2100 0 0 {name=l252 sig_type=std_logic lab=vcm_en2}
C {lab_pin.sym} 3020 2070 0 0 {name=l253 sig_type=std_logic lab=botn[3]}
C {lab_pin.sym} 3020 2130 0 0 {name=l254 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3020 2100 0 0 {name=l255 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 2100 0 0 {name=M239 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3230 2100 0 0 {name=l256 sig_type=std_logic lab=vcm_en_b2}
C {lab_pin.sym} 3270 2070 0 0 {name=l257 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3270 2130 0 0 {name=l258 sig_type=std_logic lab=botn[3]}
C {lab_pin.sym} 3270 2100 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M240 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l260 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 2570 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2630 0 0 {name=l262 sig_type=std_logic lab=nor_a1}
C {lab_pin.sym} 20 2600 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M241 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l264 sig_type=std_logic lab=up[1]}
C {lab_pin.sym} 20 2670 0 0 {name=l265 sig_type=std_logic lab=nor_a1}
C {lab_pin.sym} 20 2730 0 0 {name=l266 sig_type=std_logic lab=nor_b1}
C {lab_pin.sym} 20 2700 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M242 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l268 sig_type=std_logic lab=dn[1]}
C {lab_pin.sym} 20 2770 0 0 {name=l269 sig_type=std_logic lab=nor_b1}
C {lab_pin.sym} 20 2830 0 0 {name=l270 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 20 2800 0 0 {name=l271 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=M243 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2700 0 0 {name=l272 sig_type=std_logic lab=track}
C {lab_pin.sym} 320 2670 0 0 {name=l273 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 320 2730 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2700 0 0 {name=l275 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2700 0 0 {name=M244 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 2700 0 0 {name=l276 sig_type=std_logic lab=up[1]}
C {lab_pin.sym} 520 2670 0 0 {name=l277 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 520 2730 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2700 0 0 {name=l279 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2700 0 0 {name=M245 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2700 0 0 {name=l280 sig_type=std_logic lab=dn[1]}
C {lab_pin.sym} 720 2670 0 0 {name=l281 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 720 2730 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2700 0 0 {name=l283 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=M246 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2600 0 0 {name=l284 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 920 2570 0 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 2630 0 0 {name=l286 sig_type=std_logic lab=vcm_en_b1}
C {lab_pin.sym} 920 2600 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=M247 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2800 0 0 {name=l288 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 920 2770 0 0 {name=l289 sig_type=std_logic lab=vcm_en_b1}
C {lab_pin.sym} 920 2830 0 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2800 0 0 {name=l291 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2600 0 0 {name=M248 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 2600 0 0 {name=l292 sig_type=std_logic lab=up[1]}
C {lab_pin.sym} 1120 2570 0 0 {name=l293 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 2630 0 0 {name=l294 sig_type=std_logic lab=up_b1}
C {lab_pin.sym} 1120 2600 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2800 0 0 {name=M249 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2800 0 0 {name=l296 sig_type=std_logic lab=up[1]}
C {lab_pin.sym} 1120 2770 0 0 {name=l297 sig_type=std_logic lab=up_b1}
C {lab_pin.sym} 1120 2830 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2800 0 0 {name=l299 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2600 0 0 {name=M250 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2600 0 0 {name=l300 sig_type=std_logic lab=dn[1]}
C {lab_pin.sym} 1320 2570 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2630 0 0 {name=l302 sig_type=std_logic lab=dn_b1}
C {lab_pin.sym} 1320 2600 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2800 0 0 {name=M251 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2800 0 0 {name=l304 sig_type=std_logic lab=dn[1]}
C {lab_pin.sym} 1320 2770 0 0 {name=l305 sig_type=std_logic lab=dn_b1}
C {lab_pin.sym} 1320 2830 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 2800 0 0 {name=l307 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2600 0 0 {name=M252 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2600 0 0 {name=l308 sig_type=std_logic lab=up_b1}
C {lab_pin.sym} 1520 2570 0 0 {name=l309 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1520 2630 0 0 {name=l310 sig_type=std_logic lab=botp[2]}
C {lab_pin.sym} 1520 2600 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2600 0 0 {name=M253 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 2600 0 0 {name=l312 sig_type=std_logic lab=dn[1]}
C {lab_pin.sym} 1770 2570 0 0 {name=l313 sig_type=std_logic lab=botp[2]}
C {lab_pin.sym} 1770 2630 0 0 {name=l314 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1770 2600 0 0 {name=l315 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2600 0 0 {name=M254 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 2600 0 0 {name=l316 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 2020 2570 0 0 {name=l317 sig_type=std_logic lab=botp[2]}
C {lab_pin.sym} 2020 2630 0 0 {name=l318 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 2600 0 0 {name=l319 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 2600 0 0 {name=M255 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 2600 0 0 {name=l320 sig_type=std_logic lab=vcm_en_b1}
C {lab_pin.sym} 2270 2570 0 0 {name=l321 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2270 2630 0 0 {name=l322 sig_type=std_logic lab=botp[2]}
C {lab_pin.sym} 2270 2600 0 0 {name=l323 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2600 0 0 {name=M256 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 2600 0 0 {name=l324 sig_type=std_logic lab=up[1]}
C {lab_pin.sym} 2520 2570 0 0 {name=l325 sig_type=std_logic lab=botn[2]}
C {lab_pin.sym} 2520 2630 0 0 {name=l326 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2520 2600 0 0 {name=l327 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 2600 0 0 {name=M257 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 2600 0 0 {name=l328 sig_type=std_logic lab=dn_b1}
C {lab_pin.sym} 2770 2570 0 0 {name=l329 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2770 2630 0 0 {name=l330 sig_type=std_logic lab=botn[2]}
C {lab_pin.sym} 2770 2600 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2600 0 0 {name=M258 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 2600 0 0 {name=l332 sig_type=std_logic lab=vcm_en1}
C {lab_pin.sym} 3020 2570 0 0 {name=l333 sig_type=std_logic lab=botn[2]}
C {lab_pin.sym} 3020 2630 0 0 {name=l334 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3020 2600 0 0 {name=l335 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 2600 0 0 {name=M259 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3230 2600 0 0 {name=l336 sig_type=std_logic lab=vcm_en_b1}
C {lab_pin.sym} 3270 2570 0 0 {name=l337 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3270 2630 0 0 {name=l338 sig_type=std_logic lab=botn[2]}
C {lab_pin.sym} 3270 2600 0 0 {name=l339 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=M260 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3100 0 0 {name=l340 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 3070 0 0 {name=l341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3130 0 0 {name=l342 sig_type=std_logic lab=nor_a0}
C {lab_pin.sym} 20 3100 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=M261 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3200 0 0 {name=l344 sig_type=std_logic lab=up[0]}
C {lab_pin.sym} 20 3170 0 0 {name=l345 sig_type=std_logic lab=nor_a0}
C {lab_pin.sym} 20 3230 0 0 {name=l346 sig_type=std_logic lab=nor_b0}
C {lab_pin.sym} 20 3200 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=M262 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l348 sig_type=std_logic lab=dn[0]}
C {lab_pin.sym} 20 3270 0 0 {name=l349 sig_type=std_logic lab=nor_b0}
C {lab_pin.sym} 20 3330 0 0 {name=l350 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 20 3300 0 0 {name=l351 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3200 0 0 {name=M263 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3200 0 0 {name=l352 sig_type=std_logic lab=track}
C {lab_pin.sym} 320 3170 0 0 {name=l353 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 320 3230 0 0 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 3200 0 0 {name=l355 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3200 0 0 {name=M264 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3200 0 0 {name=l356 sig_type=std_logic lab=up[0]}
C {lab_pin.sym} 520 3170 0 0 {name=l357 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 520 3230 0 0 {name=l358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 3200 0 0 {name=l359 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3200 0 0 {name=M265 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3200 0 0 {name=l360 sig_type=std_logic lab=dn[0]}
C {lab_pin.sym} 720 3170 0 0 {name=l361 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 720 3230 0 0 {name=l362 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 3200 0 0 {name=l363 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3100 0 0 {name=M266 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 3100 0 0 {name=l364 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 920 3070 0 0 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3130 0 0 {name=l366 sig_type=std_logic lab=vcm_en_b0}
C {lab_pin.sym} 920 3100 0 0 {name=l367 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3300 0 0 {name=M267 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 3300 0 0 {name=l368 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 920 3270 0 0 {name=l369 sig_type=std_logic lab=vcm_en_b0}
C {lab_pin.sym} 920 3330 0 0 {name=l370 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 3300 0 0 {name=l371 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3100 0 0 {name=M268 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 3100 0 0 {name=l372 sig_type=std_logic lab=up[0]}
C {lab_pin.sym} 1120 3070 0 0 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 3130 0 0 {name=l374 sig_type=std_logic lab=up_b0}
C {lab_pin.sym} 1120 3100 0 0 {name=l375 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3300 0 0 {name=M269 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 3300 0 0 {name=l376 sig_type=std_logic lab=up[0]}
C {lab_pin.sym} 1120 3270 0 0 {name=l377 sig_type=std_logic lab=up_b0}
C {lab_pin.sym} 1120 3330 0 0 {name=l378 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 3300 0 0 {name=l379 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3100 0 0 {name=M270 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3100 0 0 {name=l380 sig_type=std_logic lab=dn[0]}
C {lab_pin.sym} 1320 3070 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 3130 0 0 {name=l382 sig_type=std_logic lab=dn_b0}
C {lab_pin.sym} 1320 3100 0 0 {name=l383 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3300 0 0 {name=M271 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3300 0 0 {name=l384 sig_type=std_logic lab=dn[0]}
C {lab_pin.sym} 1320 3270 0 0 {name=l385 sig_type=std_logic lab=dn_b0}
C {lab_pin.sym} 1320 3330 0 0 {name=l386 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 3300 0 0 {name=l387 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3100 0 0 {name=M272 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 3100 0 0 {name=l388 sig_type=std_logic lab=up_b0}
C {lab_pin.sym} 1520 3070 0 0 {name=l389 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1520 3130 0 0 {name=l390 sig_type=std_logic lab=botp[1]}
C {lab_pin.sym} 1520 3100 0 0 {name=l391 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 3100 0 0 {name=M273 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 3100 0 0 {name=l392 sig_type=std_logic lab=dn[0]}
C {lab_pin.sym} 1770 3070 0 0 {name=l393 sig_type=std_logic lab=botp[1]}
C {lab_pin.sym} 1770 3130 0 0 {name=l394 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1770 3100 0 0 {name=l395 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3100 0 0 {name=M274 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 3100 0 0 {name=l396 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 2020 3070 0 0 {name=l397 sig_type=std_logic lab=botp[1]}
C {lab_pin.sym} 2020 3130 0 0 {name=l398 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 3100 0 0 {name=l399 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 3100 0 0 {name=M275 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 3100 0 0 {name=l400 sig_type=std_logic lab=vcm_en_b0}
C {lab_pin.sym} 2270 3070 0 0 {name=l401 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2270 3130 0 0 {name=l402 sig_type=std_logic lab=botp[1]}
C {lab_pin.sym} 2270 3100 0 0 {name=l403 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 3100 0 0 {name=M276 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 3100 0 0 {name=l404 sig_type=std_logic lab=up[0]}
C {lab_pin.sym} 2520 3070 0 0 {name=l405 sig_type=std_logic lab=botn[1]}
C {lab_pin.sym} 2520 3130 0 0 {name=l406 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 2520 3100 0 0 {name=l407 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 3100 0 0 {name=M277 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2730 3100 0 0 {name=l408 sig_type=std_logic lab=dn_b0}
C {lab_pin.sym} 2770 3070 0 0 {name=l409 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 2770 3130 0 0 {name=l410 sig_type=std_logic lab=botn[1]}
C {lab_pin.sym} 2770 3100 0 0 {name=l411 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 3100 0 0 {name=M278 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 3100 0 0 {name=l412 sig_type=std_logic lab=vcm_en0}
C {lab_pin.sym} 3020 3070 0 0 {name=l413 sig_type=std_logic lab=botn[1]}
C {lab_pin.sym} 3020 3130 0 0 {name=l414 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3020 3100 0 0 {name=l415 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 3100 0 0 {name=M279 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3230 3100 0 0 {name=l416 sig_type=std_logic lab=vcm_en_b0}
C {lab_pin.sym} 3270 3070 0 0 {name=l417 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3270 3130 0 0 {name=l418 sig_type=std_logic lab=botn[1]}
C {lab_pin.sym} 3270 3100 0 0 {name=l419 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=M280 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3600 0 0 {name=l420 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 3570 0 0 {name=l421 sig_type=std_logic lab=botp[0]}
C {lab_pin.sym} 20 3630 0 0 {name=l422 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 3600 0 0 {name=l423 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 3600 0 0 {name=M281 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 3600 0 0 {name=l424 sig_type=std_logic lab=track}
C {lab_pin.sym} 270 3570 0 0 {name=l425 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 270 3630 0 0 {name=l426 sig_type=std_logic lab=botp[0]}
C {lab_pin.sym} 270 3600 0 0 {name=l427 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3600 0 0 {name=M282 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3600 0 0 {name=l428 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 520 3570 0 0 {name=l429 sig_type=std_logic lab=botn[0]}
C {lab_pin.sym} 520 3630 0 0 {name=l430 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 3600 0 0 {name=l431 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 3600 0 0 {name=M283 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 3600 0 0 {name=l432 sig_type=std_logic lab=track}
C {lab_pin.sym} 770 3570 0 0 {name=l433 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 770 3630 0 0 {name=l434 sig_type=std_logic lab=botn[0]}
C {lab_pin.sym} 770 3600 0 0 {name=l435 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4100 0 0 {name=M284 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4100 0 0 {name=l436 sig_type=std_logic lab=sample}
C {lab_pin.sym} 20 4070 0 0 {name=l437 sig_type=std_logic lab=topp}
C {lab_pin.sym} 20 4130 0 0 {name=l438 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 4100 0 0 {name=l439 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 4100 0 0 {name=M285 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 4100 0 0 {name=l440 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 270 4070 0 0 {name=l441 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 270 4130 0 0 {name=l442 sig_type=std_logic lab=topp}
C {lab_pin.sym} 270 4100 0 0 {name=l443 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4100 0 0 {name=M286 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4100 0 0 {name=l444 sig_type=std_logic lab=amplify}
C {lab_pin.sym} 520 4070 0 0 {name=l445 sig_type=std_logic lab=topp}
C {lab_pin.sym} 520 4130 0 0 {name=l446 sig_type=std_logic lab=sump}
C {lab_pin.sym} 520 4100 0 0 {name=l447 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 4100 0 0 {name=M287 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 4100 0 0 {name=l448 sig_type=std_logic lab=amplify_b}
C {lab_pin.sym} 770 4070 0 0 {name=l449 sig_type=std_logic lab=sump}
C {lab_pin.sym} 770 4130 0 0 {name=l450 sig_type=std_logic lab=topp}
C {lab_pin.sym} 770 4100 0 0 {name=l451 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 4100 0 0 {name=M288 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4100 0 0 {name=l452 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1020 4070 0 0 {name=l453 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1020 4130 0 0 {name=l454 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1020 4100 0 0 {name=l455 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 4100 0 0 {name=M289 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 4100 0 0 {name=l456 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 1270 4070 0 0 {name=l457 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1270 4130 0 0 {name=l458 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1270 4100 0 0 {name=l459 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4100 0 0 {name=M290 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 4100 0 0 {name=l460 sig_type=std_logic lab=amplify}
C {lab_pin.sym} 1520 4070 0 0 {name=l461 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1520 4130 0 0 {name=l462 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1520 4100 0 0 {name=l463 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 4100 0 0 {name=M291 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1730 4100 0 0 {name=l464 sig_type=std_logic lab=amplify_b}
C {lab_pin.sym} 1770 4070 0 0 {name=l465 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1770 4130 0 0 {name=l466 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1770 4100 0 0 {name=l467 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4600 0 0 {name=M292 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4600 0 0 {name=l468 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 4570 0 0 {name=l469 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 4630 0 0 {name=l470 sig_type=std_logic lab=sump}
C {lab_pin.sym} 20 4600 0 0 {name=l471 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 4600 0 0 {name=M293 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 4600 0 0 {name=l472 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 270 4570 0 0 {name=l473 sig_type=std_logic lab=sump}
C {lab_pin.sym} 270 4630 0 0 {name=l474 sig_type=std_logic lab=outp}
C {lab_pin.sym} 270 4600 0 0 {name=l475 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4600 0 0 {name=M294 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 4600 0 0 {name=l476 sig_type=std_logic lab=reset}
C {lab_pin.sym} 520 4570 0 0 {name=l477 sig_type=std_logic lab=outn}
C {lab_pin.sym} 520 4630 0 0 {name=l478 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 520 4600 0 0 {name=l479 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 4600 0 0 {name=M295 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 4600 0 0 {name=l480 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 770 4570 0 0 {name=l481 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 770 4630 0 0 {name=l482 sig_type=std_logic lab=outn}
C {lab_pin.sym} 770 4600 0 0 {name=l483 sig_type=std_logic lab=vdd}
