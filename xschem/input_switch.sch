v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped sampling switch of one side. Track, at tt: gate = boost = vin + 0.98 V, base = pgate = vin, gate_low = vdd. Hold: gate = base = vss, boost = pgate = vdd.} -600 -560 0 0 0.2 0.2 {}
T {Every device sees at most vdd across any two terminals: the boosted NMOS sit in an isolated p-well on base, base falls before gate at the start of hold, and gate_low waits at vdd.} -600 -530 0 0 0.2 0.2 {}
T {Phases from track and its copy track_late, 0.4 ns later: track_early (or) and hold_early (nand) follow the first edge of a phase, hold_late (nor) and track_late the second. Into track, pgate falls at once and base leaves vss 0.4 ns later; into hold, base falls at once, taking gate down through C1, and M5 opens and gate discharges 0.4 ns later.} -600 -500 0 0 0.2 0.2 {}
T {fixed unit} 60 2060 0 0 0.2 0.2 {}
T {group of 1} 2860 1560 0 0 0.2 0.2 {}
T {group of 2} 2460 1560 0 0 0.2 0.2 {}
T {group of 4} 2060 1560 0 0 0.2 0.2 {}
T {group of 8 units, tracking time constant near 40 ps; body on base, so no body effect} 1660 1560 0 0 0.2 0.2 {}
T {gate wiring to the five switches} 1260 1560 0 0 0.2 0.2 {}
T {junction of the isolated p-well on base, holding every NMOS whose gate is boosted, to its deep n-well on vdd: about 40 fF for an 8 um square box, as a wire load because the kit's isolbox model stops the operating point of the stage-1 benches} 860 1560 0 0 0.2 0.2 {}
T {holds gate_low at vdd in track} 460 1560 0 0 0.2 0.2 {}
T {discharges gate 0.4 ns into hold, once base has taken it down to about vdd} 60 1560 0 0 0.2 0.2 {}
T {protects M8: gate_low sits at vdd in track} 2860 1060 0 0 0.2 0.2 {}
T {lifts base to vin in track} 2460 1060 0 0 0.2 0.2 {}
T {holds pgate at base, which M15 cannot pass above vdd less a threshold} 2060 1060 0 0 0.2 0.2 {}
T {pulls pgate to base at the start of track; on track itself, whose buffer holds it against base lifting the channel} 1660 1060 0 0 0.2 0.2 {}
T {pgate to vdd in hold, 0.4 ns late, after base has pulled boost down} 1260 1060 0 0 0.2 0.2 {}
T {joins boost to gate in track, its gate at base: vdd across it at most} 860 1060 0 0 0.2 0.2 {}
T {base to vss; held on 0.4 ns into track so that base stays at vss while gate charges} 460 1060 0 0 0.2 0.2 {}
T {charges C1 to vdd in hold; off in track with its gate on boost} 60 1060 0 0 0.2 0.2 {}
T {200 fF, about 4.5 times the gate node: 82% of vdd across the switches in track} 2860 560 0 0 0.2 0.2 {}
T {track_late side at the output, so nand_mid never floats at vss} 2060 560 0 0 0.2 0.2 {}
T {2 um holds hold_early at vdd against the track edge} 1660 560 0 0 0.2 0.2 {}
T {hold_early = nand(track, track_late): hold begins early} 1260 560 0 0 0.2 0.2 {}
T {track_early = or(track, track_late): track begins early; 3 um holds it at vdd while base lifts M14 and M15} 460 560 0 0 0.2 0.2 {}
T {track side at the output, so nor_mid never floats at vdd} 2460 60 0 0 0.2 0.2 {}
T {hold_late = nor(track, track_late): hold begins late} 2060 60 0 0 0.2 0.2 {}
T {25 fF delay load} 1660 60 0 0 0.2 0.2 {}
T {weak inverter into C3: track_late follows track by about 0.4 ns at tt} 860 60 0 0 0.2 0.2 {}
T {track_b: drives nothing but the slow inverter} 60 60 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vin}
C {opin.sym} -600 -370 0 0 {name=p2 lab=bot[4:0]}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=track}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=track}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 820 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C3 model=cap_cmim w=4u l=4u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=track}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 2020 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l23 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 2420 -30 0 0 {name=l24 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 2420 30 0 0 {name=l25 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 2420 0 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l27 sig_type=std_logic lab=track}
C {lab_pin.sym} 2820 -30 0 0 {name=l28 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l31 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 20 470 0 0 {name=l32 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 20 530 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l35 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 420 470 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l37 sig_type=std_logic lab=track_early}
C {lab_pin.sym} 420 500 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l39 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 820 470 0 0 {name=l40 sig_type=std_logic lab=track_early}
C {lab_pin.sym} 820 530 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l43 sig_type=std_logic lab=track}
C {lab_pin.sym} 1220 470 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 530 0 0 {name=l45 sig_type=std_logic lab=hold_early}
C {lab_pin.sym} 1220 500 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l47 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1620 470 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 530 0 0 {name=l49 sig_type=std_logic lab=hold_early}
C {lab_pin.sym} 1620 500 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l51 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 2020 470 0 0 {name=l52 sig_type=std_logic lab=hold_early}
C {lab_pin.sym} 2020 530 0 0 {name=l53 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 2020 500 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=l55 sig_type=std_logic lab=track}
C {lab_pin.sym} 2420 470 0 0 {name=l56 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 2420 530 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 500 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2800 500 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 2800 470 0 0 {name=l59 sig_type=std_logic lab=boost}
C {lab_pin.sym} 2800 530 0 0 {name=l60 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l61 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 970 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l63 sig_type=std_logic lab=boost}
C {lab_pin.sym} 20 1000 0 0 {name=l64 sig_type=std_logic lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l65 sig_type=std_logic lab=hold_early}
C {lab_pin.sym} 420 970 0 0 {name=l66 sig_type=std_logic lab=base}
C {lab_pin.sym} 420 1030 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l69 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 970 0 0 {name=l70 sig_type=std_logic lab=boost}
C {lab_pin.sym} 820 1030 0 0 {name=l71 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 1000 0 0 {name=l72 sig_type=std_logic lab=boost}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l73 sig_type=std_logic lab=track_early}
C {lab_pin.sym} 1220 970 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1030 0 0 {name=l75 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 1000 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l77 sig_type=std_logic lab=track}
C {lab_pin.sym} 1620 970 0 0 {name=l78 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 1030 0 0 {name=l79 sig_type=std_logic lab=base}
C {lab_pin.sym} 1620 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l81 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 970 0 0 {name=l82 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2020 1030 0 0 {name=l83 sig_type=std_logic lab=base}
C {lab_pin.sym} 2020 1000 0 0 {name=l84 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1000 0 0 {name=l85 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2420 970 0 0 {name=l86 sig_type=std_logic lab=base}
C {lab_pin.sym} 2420 1030 0 0 {name=l87 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2420 1000 0 0 {name=l88 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1000 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 970 0 0 {name=l90 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2820 1030 0 0 {name=l91 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 2820 1000 0 0 {name=l92 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l93 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 20 1470 0 0 {name=l94 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 20 1530 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l97 sig_type=std_logic lab=hold_late}
C {lab_pin.sym} 420 1470 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1530 0 0 {name=l99 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 420 1500 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C4 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l101 sig_type=std_logic lab=base}
C {lab_pin.sym} 800 1530 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l103 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 1530 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l105 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1620 1470 0 0 {name=l106 sig_type=std_logic lab=bot[4]}
C {lab_pin.sym} 1620 1530 0 0 {name=l107 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1620 1500 0 0 {name=l108 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l109 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 1470 0 0 {name=l110 sig_type=std_logic lab=bot[3]}
C {lab_pin.sym} 2020 1530 0 0 {name=l111 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2020 1500 0 0 {name=l112 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 1500 0 0 {name=l113 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2420 1470 0 0 {name=l114 sig_type=std_logic lab=bot[2]}
C {lab_pin.sym} 2420 1530 0 0 {name=l115 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2420 1500 0 0 {name=l116 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1500 0 0 {name=l117 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2820 1470 0 0 {name=l118 sig_type=std_logic lab=bot[1]}
C {lab_pin.sym} 2820 1530 0 0 {name=l119 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2820 1500 0 0 {name=l120 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l121 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 1970 0 0 {name=l122 sig_type=std_logic lab=bot[0]}
C {lab_pin.sym} 20 2030 0 0 {name=l123 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 2000 0 0 {name=l124 sig_type=std_logic lab=base}
