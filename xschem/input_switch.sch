v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bootstrapped sampling switch of one side; gate node near vin + 1.07 V while track is high} -600 -460 0 0 0.2 0.2 {}
T {200 fF, eight times the gate node's load} 340 -160 0 0 0.2 0.2 {}
T {charges the top to vdd in hold, well on boost} 660 -310 0 0 0.2 0.2 {}
T {bottom to vss in hold} 660 -10 0 0 0.2 0.2 {}
T {joins boost to the gate in track} 960 -310 0 0 0.2 0.2 {}
T {lifts the capacitor bottom to vin} 960 -10 0 0 0.2 0.2 {}
T {protects M8 from vin + vdd} 1260 -310 0 0 0.2 0.2 {}
T {gate wiring to the five switches} 1540 -160 0 0 0.2 0.2 {}
T {group of 8 units, tracking time constant near 40 ps} 1860 -160 0 0 0.2 0.2 {}
T {group of 4} 2160 -160 0 0 0.2 0.2 {}
T {group of 2} 2460 -160 0 0 0.2 0.2 {}
T {group of 1} 2760 -160 0 0 0.2 0.2 {}
T {fixed unit} 3060 -160 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=vin}
C {opin.sym} -600 -370 0 0 {name=p2 lab=bot[4:0]}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=track}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 -330 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l8 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 -300 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {lab_pin.sym} 300 -180 0 0 {name=l14 sig_type=std_logic lab=boost}
C {lab_pin.sym} 300 -120 0 0 {name=l15 sig_type=std_logic lab=base}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l16 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l18 sig_type=std_logic lab=boost}
C {lab_pin.sym} 620 -300 0 0 {name=l19 sig_type=std_logic lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=base}
C {lab_pin.sym} 620 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l24 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 920 -330 0 0 {name=l25 sig_type=std_logic lab=boost}
C {lab_pin.sym} 920 -270 0 0 {name=l26 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -300 0 0 {name=l27 sig_type=std_logic lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l28 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -30 0 0 {name=l29 sig_type=std_logic lab=base}
C {lab_pin.sym} 920 30 0 0 {name=l30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 920 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -330 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 -270 0 0 {name=l34 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 1220 -300 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l36 sig_type=std_logic lab=track_b}
C {lab_pin.sym} 1220 -30 0 0 {name=l37 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 1220 30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -150 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 0 {name=l40 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 -120 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l42 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1820 -180 0 0 {name=l43 sig_type=std_logic lab=bot[4]}
C {lab_pin.sym} 1820 -120 0 0 {name=l44 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1820 -150 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -150 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2120 -180 0 0 {name=l47 sig_type=std_logic lab=bot[3]}
C {lab_pin.sym} 2120 -120 0 0 {name=l48 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 -150 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -150 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l50 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2420 -180 0 0 {name=l51 sig_type=std_logic lab=bot[2]}
C {lab_pin.sym} 2420 -120 0 0 {name=l52 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2420 -150 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -150 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -150 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2720 -180 0 0 {name=l55 sig_type=std_logic lab=bot[1]}
C {lab_pin.sym} 2720 -120 0 0 {name=l56 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2720 -150 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -150 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 -150 0 0 {name=l58 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3020 -180 0 0 {name=l59 sig_type=std_logic lab=bot[0]}
C {lab_pin.sym} 3020 -120 0 0 {name=l60 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3020 -150 0 0 {name=l61 sig_type=std_logic lab=vss}
