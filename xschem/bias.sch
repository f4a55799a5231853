v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm core, 5 uA a branch at tt; outputs 10 uA at speed 1, 2.5 uA at speed 0} -600 -460 0 0 0.2 0.2 {}
T {unit diode, overdrive near 0.12 V at 5 uA} 60 -10 0 0 0.2 0.2 {}
T {K = 4 sets gm1 = 1/Rs} 360 -10 0 0 0.2 0.2 {}
T {Rs near 15 kohm, 5 uA a branch at tt} 340 190 0 0 0.2 0.2 {}
T {diode, long to match the mirrors} 360 -310 0 0 0.2 0.2 {}
T {weak pull-up, about 0.3 uA} 660 -310 0 0 0.2 0.2 {}
T {holds kick low once the core runs} 660 -10 0 0 0.2 0.2 {}
T {start-up device, off in operation} 960 -160 0 0 0.2 0.2 {}
T {parks the switched mirrors off} 2160 -310 0 0 0.2 0.2 {}
T {2.5 uA always on} 2460 -310 0 0 0.2 0.2 {}
T {7.5 uA more at speed 1} 2760 -310 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=speed}
C {opin.sym} -600 -370 0 0 {name=p2 lab=iopamp}
C {opin.sym} -600 -340 0 0 {name=p3 lab=ipreamp}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=rsource}
C {lab_pin.sym} 320 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R1 w=0.5u l=27.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l14 sig_type=std_logic lab=rsource}
C {lab_pin.sym} 300 230 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -330 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -270 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -300 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -330 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -300 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -330 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l26 sig_type=std_logic lab=kick}
C {lab_pin.sym} 620 -300 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 -30 0 0 {name=l29 sig_type=std_logic lab=kick}
C {lab_pin.sym} 620 30 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=M7 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l32 sig_type=std_logic lab=kick}
C {lab_pin.sym} 920 -180 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -120 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -150 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l38 sig_type=std_logic lab=speed}
C {lab_pin.sym} 1520 -330 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -270 0 0 {name=l40 sig_type=std_logic lab=speed_b}
C {lab_pin.sym} 1520 -300 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l42 sig_type=std_logic lab=speed}
C {lab_pin.sym} 1520 -30 0 0 {name=l43 sig_type=std_logic lab=speed_b}
C {lab_pin.sym} 1520 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l46 sig_type=std_logic lab=speed}
C {lab_pin.sym} 1820 -30 0 0 {name=l47 sig_type=std_logic lab=pswitched}
C {lab_pin.sym} 1820 30 0 0 {name=l48 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 0 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l50 sig_type=std_logic lab=speed_b}
C {lab_pin.sym} 1820 -330 0 0 {name=l51 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 -270 0 0 {name=l52 sig_type=std_logic lab=pswitched}
C {lab_pin.sym} 1820 -300 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l54 sig_type=std_logic lab=speed}
C {lab_pin.sym} 2120 -330 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -270 0 0 {name=l56 sig_type=std_logic lab=pswitched}
C {lab_pin.sym} 2120 -300 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l58 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 -330 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -270 0 0 {name=l60 sig_type=std_logic lab=iopamp}
C {lab_pin.sym} 2420 -300 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=M14 l=2u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -300 0 0 {name=l62 sig_type=std_logic lab=pswitched}
C {lab_pin.sym} 2720 -330 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -270 0 0 {name=l64 sig_type=std_logic lab=iopamp}
C {lab_pin.sym} 2720 -300 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=M15 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 -300 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3020 -330 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -270 0 0 {name=l68 sig_type=std_logic lab=ipreamp}
C {lab_pin.sym} 3020 -300 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=M16 l=2u w=1u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -300 0 0 {name=l70 sig_type=std_logic lab=pswitched}
C {lab_pin.sym} 3320 -330 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3320 -270 0 0 {name=l72 sig_type=std_logic lab=ipreamp}
C {lab_pin.sym} 3320 -300 0 0 {name=l73 sig_type=std_logic lab=vdd}
