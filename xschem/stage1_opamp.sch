v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail reference, all of ibias (11.8 uA at tt) in 4 fingers; MRI holds its drain at the tail voltage, so the 72 to 4 ratio of MT and MTC holds even in triode} 90 -20 0 0 0.15 0.15 {}
T {one finger of the input pair, copies the tail node onto the drain of MR} 90 180 0 0 0.15 0.15 {}
T {fixed tail 51 fingers, 145 uA at tt; L 0.13 for the highest gate voltage at ff_hot; s at 0.16 V (tt), 0.11 V (ss_cold), 0.22 V (ff_hot)} 90 380 0 0 0.15 0.15 {}
T {CMFB tail 21 fingers, 58 uA at tt at its nominal gate (the ibias level)} 90 580 0 0 0.15 0.15 {}
T {input 101 uA, gm 1.80 mS at tt and 1.47 mS at ss_cold for a 36 MHz loop crossover; L 0.2 for its higher threshold, so Vgs stays 0.38 V at ff_hot and the cascode keeps room at the lowest output; 8 fingers of 4 um} 90 780 0 0 0.15 0.15 {}
T {matched to M1, own instance for the common centroid} 90 980 0 0 0.15 0.15 {}
T {boosted cascode 12 fingers of 4 um, vds 0.27 V at tt; W/L 160 for a low vdsat at the lowest output, 14 um2 of gate for a fast booster} 790 -20 0 0 0.15 0.15 {}
T {boosted cascode 12 fingers of 4 um, as MC1} 790 180 0 0 0.15 0.15 {}
T {cascode 24 x 10 um, vds 0.41 V at tt, gm/gds 100} 790 380 0 0 0.15 0.15 {}
T {cascode 24 x 10 um, vds 0.41 V at tt, gm/gds 100} 790 580 0 0 0.15 0.15 {}
T {load 24 x 20 um, L 1 um; 0.19 V across at tt, 0.14 V at ss_cold, 0.22 V at ff 1.08 V, where 20 um fingers give gm/gds 65 against 41 for 10 um} 790 780 0 0 0.15 0.15 {}
T {load 24 x 20 um, as MPL1} 790 980 0 0 0.15 0.15 {}
T {replica half circuit at one sixth sets the load gate vbp; 6 tail fingers, 16.9 uA at tt} 1490 -20 0 0 0.15 0.15 {}
T {replica input, one finger of M1, gate at vcm} 1490 180 0 0 0.15 0.15 {}
T {replica cascode, 2 fingers of MC1, gate on the booster reference near the cascode gate level} 1490 380 0 0 0.15 0.15 {}
T {replica cascode, 4 fingers} 1490 580 0 0 0.15 0.15 {}
T {replica load, 4 fingers of 20 um, diode connected through MPCR} 1490 780 0 0 0.15 0.15 {}
T {cascode bias diode, 1.6 uA at tt; L 0.75 leaves 0.19 V across the loads at tt, 0.14 V at ss_cold and 0.22 V at ff 1.08 V} 1490 980 0 0 0.15 0.15 {}
T {about 1.6 uA for the cascode bias} 1490 1180 0 0 0.15 0.15 {}
T {shifts the cascode source up into the booster, 4.7 uA at tt} 2190 -20 0 0 0.15 0.15 {}
T {follower current, 3 fingers of MPB, 4.7 uA at tt; keeps the follower pole far above the booster crossover} 2190 180 0 0 0.15 0.15 {}
T {shifts the cascode source up into the booster, 4.7 uA at tt} 2190 380 0 0 0.15 0.15 {}
T {follower current, 3 fingers of MPB, 4.7 uA at tt} 2190 580 0 0 0.15 0.15 {}
T {reference shifter on the tail node; short and narrow so the input pair keeps 0.145 V (ss_cold) to 0.18 V (ff_hot) across it} 2190 780 0 0 0.15 0.15 {}
T {shifter current, as MSAS} 2190 980 0 0 0.15 0.15 {}
T {booster tail 3 fingers, 11 uA at tt; the booster loop crosses at 120 to 135 MHz, well above the main loop and below the cascode pole} 2890 -20 0 0 0.15 0.15 {}
T {booster pair, self-cascoded with MO5A for 29 dB of loop gain at tt, 25 dB at ff 1.08 V} 2890 180 0 0 0.15 0.15 {}
T {self-cascode top, 4 times wider and short, so the follower sees little gate; L 0.4 for booster gain at ff 1.08 V} 2890 380 0 0 0.15 0.15 {}
T {reference side of the booster pair} 2890 580 0 0 0.15 0.15 {}
T {booster mirror, L 0.5 puts its pole well above the booster crossover (64 deg at ss_cold)} 2890 980 0 0 0.15 0.15 {}
T {booster output, as MO3A} 2890 1180 0 0 0.15 0.15 {}
T {booster tail 3 fingers, 11 uA at tt, as MOTA} 3590 -20 0 0 0.15 0.15 {}
T {booster pair, self-cascoded with MO5B, as MO1A} 3590 180 0 0 0.15 0.15 {}
T {self-cascode top, as MO5A} 3590 380 0 0 0.15 0.15 {}
T {reference side of the booster pair} 3590 580 0 0 0.15 0.15 {}
T {booster mirror, L 0.5 puts its pole well above the booster crossover} 3590 980 0 0 0.15 0.15 {}
T {booster output, as MO3B} 3590 1180 0 0 0.15 0.15 {}
T {sense cap 38 fF against about 40 fF of CMFB gate} 4290 -20 0 0 0.15 0.15 {}
T {sense cap 38 fF} 4290 180 0 0 0.15 0.15 {}
T {refresh cap 38 fF, halves the common-mode error each conversion} 4290 380 0 0 0.15 0.15 {}
T {refresh cap 38 fF} 4290 580 0 0 0.15 0.15 {}
T {reset complement, drives the output short} 4290 780 0 0 0.15 0.15 {}
T {amplify complement, drives 25 um of switch gates} 4290 1180 0 0 0.15 0.15 {}
T {Near 0.6 V both devices of a switch sit near threshold at ss_cold. Output side (S1A, S2A) 3/6 um, 8.5 kohm at vcm there. CMFB side (S1C, S2C) 1/4 um, about 25 kohm at the CMFB level: a wider NMOS at vdd leaks gate current into the floating CMFB node at ff_hot, and the 3 um of net PMOS overlap puts the output common mode in amplify near vcm (about 580 mV with equal widths, 625 mV with 0.3/6 um, at ss_cold). Refresh (S1R to S2B) 1.2/2.4 um, closed whenever amplify is low, so that the refresh capacitors have a defined level at the operating point, where the logic holds reset and amplify low; settled long before amplify. In amplify at ss_cold the refresh capacitors follow the outputs with about 3 ns on the output side and 5.5 ns on the CMFB side, and are within 0.1 mV when stage 2 samples, against 3 and 29 mV for 0.3/0.6 um.} 4990 -20 0 0 0.15 0.15 {}
T {outputs shorted in reset so the pair never runs into a rail} 5690 1580 0 0 0.15 0.15 {}
T {reference self-cascode top, as MO5A} 2890 780 0 0 0.15 0.15 {}
T {reference self-cascode top, as MO5B} 3590 780 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=amplify}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=reset}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=vcm}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRI l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MT l=0.13u w=51u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 370 0 1 {name=l10 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTC l=0.13u w=21u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 20 570 0 1 {name=l14 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M1 l=0.2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 770 0 1 {name=l18 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M2 l=0.2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 970 0 1 {name=l22 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MC1 l=0.3u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l25 sig_type=std_logic lab=gna}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 30 0 1 {name=l27 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 720 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MC2 l=0.3u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=l29 sig_type=std_logic lab=gnb}
C {devices/lab_pin.sym} 720 170 0 1 {name=l30 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 230 0 1 {name=l31 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 720 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MPC1 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 400 0 0 {name=l33 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 720 370 0 1 {name=l34 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 720 430 0 1 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 720 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MPC2 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 600 0 0 {name=l37 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 720 570 0 1 {name=l38 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 720 630 0 1 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 720 600 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MPL1 l=1u w=480u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 800 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 770 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 830 0 1 {name=l43 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 720 800 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MPL2 l=1u w=480u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 720 970 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l47 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MTR l=0.13u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l49 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l50 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MIR l=0.2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l53 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l54 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l55 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MCR l=0.3u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l57 sig_type=std_logic lab=xsr}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l59 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPCR l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l61 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l62 sig_type=std_logic lab=yr}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l63 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPLR l=1u w=80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l65 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l67 sig_type=std_logic lab=yr}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=MPB l=0.75u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l69 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l71 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MPBN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l74 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MSA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l77 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l78 sig_type=std_logic lab=xsa}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l80 sig_type=std_logic lab=xsa}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MSAS l=0.75u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l81 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l83 sig_type=std_logic lab=xsa}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=MSB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l85 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l86 sig_type=std_logic lab=xsb}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l88 sig_type=std_logic lab=xsb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MSBS l=0.75u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l89 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l91 sig_type=std_logic lab=xsb}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 800 0 0 {name=MSR l=0.18u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l93 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l94 sig_type=std_logic lab=xsr}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l96 sig_type=std_logic lab=xsr}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=MSRS l=0.75u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l97 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l99 sig_type=std_logic lab=xsr}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MOTA l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l101 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l102 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MO1A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l105 sig_type=std_logic lab=xsa}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l106 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l107 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MO5A l=0.4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l109 sig_type=std_logic lab=xsa}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l110 sig_type=std_logic lab=gna}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l111 sig_type=std_logic lab=ka}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MO2A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l113 sig_type=std_logic lab=xsr}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l114 sig_type=std_logic lab=ja}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l115 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MO6A l=0.4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l117 sig_type=std_logic lab=xsr}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l118 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l119 sig_type=std_logic lab=ja}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1000 0 0 {name=MO3A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l121 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l123 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MO4A l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l125 sig_type=std_logic lab=da}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l127 sig_type=std_logic lab=gna}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MOTB l=0.13u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l129 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l130 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 200 0 0 {name=MO1B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l133 sig_type=std_logic lab=xsb}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l134 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l135 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 400 0 0 {name=MO5B l=0.4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 400 0 0 {name=l137 sig_type=std_logic lab=xsb}
C {devices/lab_pin.sym} 3520 370 0 1 {name=l138 sig_type=std_logic lab=gnb}
C {devices/lab_pin.sym} 3520 430 0 1 {name=l139 sig_type=std_logic lab=kb}
C {devices/lab_pin.sym} 3520 400 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 600 0 0 {name=MO2B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 600 0 0 {name=l141 sig_type=std_logic lab=xsr}
C {devices/lab_pin.sym} 3520 570 0 1 {name=l142 sig_type=std_logic lab=jb}
C {devices/lab_pin.sym} 3520 630 0 1 {name=l143 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 3520 600 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=MO6B l=0.4u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l145 sig_type=std_logic lab=xsr}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l146 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l147 sig_type=std_logic lab=jb}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1000 0 0 {name=MO3B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1000 0 0 {name=l149 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3520 970 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 1030 0 1 {name=l151 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3520 1000 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1200 0 0 {name=MO4B l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3480 1200 0 0 {name=l153 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 3520 1170 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 1230 0 1 {name=l155 sig_type=std_logic lab=gnb}
C {devices/lab_pin.sym} 3520 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=CC1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {devices/lab_pin.sym} 4200 -30 0 1 {name=l157 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4200 30 0 1 {name=l158 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 4200 200 0 0 {name=CC2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {devices/lab_pin.sym} 4200 170 0 1 {name=l159 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4200 230 0 1 {name=l160 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 4200 400 0 0 {name=CS1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {devices/lab_pin.sym} 4200 370 0 1 {name=l161 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 4200 430 0 1 {name=l162 sig_type=std_logic lab=c1t}
C {sg13g2_pr/cap_cmim.sym} 4200 600 0 0 {name=CS2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l m=@m mm_ok=1"}
C {devices/lab_pin.sym} 4200 570 0 1 {name=l163 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 4200 630 0 1 {name=l164 sig_type=std_logic lab=c2t}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 800 0 0 {name=MIRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 800 0 0 {name=l165 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4220 770 0 1 {name=l166 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 4220 830 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 800 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1000 0 0 {name=MIRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1000 0 0 {name=l169 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 4220 970 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 1030 0 1 {name=l171 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 4220 1000 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 1200 0 0 {name=MIAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1200 0 0 {name=l173 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 4220 1170 0 1 {name=l174 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 4220 1230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4220 1200 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1400 0 0 {name=MIAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4180 1400 0 0 {name=l177 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 4220 1370 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4220 1430 0 1 {name=l179 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 4220 1400 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 0 0 0 {name=S1Rn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 0 0 0 {name=l181 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 4920 -30 0 1 {name=l182 sig_type=std_logic lab=c1t}
C {devices/lab_pin.sym} 4920 30 0 1 {name=l183 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4920 0 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 200 0 0 {name=S1Rp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 200 0 0 {name=l185 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 4920 170 0 1 {name=l186 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4920 230 0 1 {name=l187 sig_type=std_logic lab=c1t}
C {devices/lab_pin.sym} 4920 200 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 400 0 0 {name=S1Bn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 400 0 0 {name=l189 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 4920 370 0 1 {name=l190 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 4920 430 0 1 {name=l191 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 4920 400 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 600 0 0 {name=S1Bp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l193 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l194 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 4920 630 0 1 {name=l195 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 4920 600 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 800 0 0 {name=S1An l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 800 0 0 {name=l197 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 4920 770 0 1 {name=l198 sig_type=std_logic lab=c1t}
C {devices/lab_pin.sym} 4920 830 0 1 {name=l199 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4920 800 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1000 0 0 {name=S1Ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 1000 0 0 {name=l201 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 4920 970 0 1 {name=l202 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4920 1030 0 1 {name=l203 sig_type=std_logic lab=c1t}
C {devices/lab_pin.sym} 4920 1000 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 1200 0 0 {name=S1Cn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 1200 0 0 {name=l205 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 4920 1170 0 1 {name=l206 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 4920 1230 0 1 {name=l207 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4920 1200 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1400 0 0 {name=S1Cp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4880 1400 0 0 {name=l209 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 4920 1370 0 1 {name=l210 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 4920 1430 0 1 {name=l211 sig_type=std_logic lab=c1b}
C {devices/lab_pin.sym} 4920 1400 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=S2Rn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l213 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l214 sig_type=std_logic lab=c2t}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l215 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 200 0 0 {name=S2Rp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 200 0 0 {name=l217 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 5620 170 0 1 {name=l218 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 5620 230 0 1 {name=l219 sig_type=std_logic lab=c2t}
C {devices/lab_pin.sym} 5620 200 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 400 0 0 {name=S2Bn l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 400 0 0 {name=l221 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 5620 370 0 1 {name=l222 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 5620 430 0 1 {name=l223 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 5620 400 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 600 0 0 {name=S2Bp l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 600 0 0 {name=l225 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 5620 570 0 1 {name=l226 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 5620 630 0 1 {name=l227 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 5620 600 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 800 0 0 {name=S2An l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 800 0 0 {name=l229 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 5620 770 0 1 {name=l230 sig_type=std_logic lab=c2t}
C {devices/lab_pin.sym} 5620 830 0 1 {name=l231 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5620 800 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1000 0 0 {name=S2Ap l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1000 0 0 {name=l233 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 5620 970 0 1 {name=l234 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5620 1030 0 1 {name=l235 sig_type=std_logic lab=c2t}
C {devices/lab_pin.sym} 5620 1000 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1200 0 0 {name=S2Cn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1200 0 0 {name=l237 sig_type=std_logic lab=amplify}
C {devices/lab_pin.sym} 5620 1170 0 1 {name=l238 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 5620 1230 0 1 {name=l239 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 5620 1200 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1400 0 0 {name=S2Cp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1400 0 0 {name=l241 sig_type=std_logic lab=amplifyb}
C {devices/lab_pin.sym} 5620 1370 0 1 {name=l242 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 5620 1430 0 1 {name=l243 sig_type=std_logic lab=c2b}
C {devices/lab_pin.sym} 5620 1400 0 1 {name=l244 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1600 0 0 {name=SSHn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1600 0 0 {name=l245 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 5620 1570 0 1 {name=l246 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5620 1630 0 1 {name=l247 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5620 1600 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 1800 0 0 {name=SSHp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 5580 1800 0 0 {name=l249 sig_type=std_logic lab=resetb}
C {devices/lab_pin.sym} 5620 1770 0 1 {name=l250 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5620 1830 0 1 {name=l251 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5620 1800 0 1 {name=l252 sig_type=std_logic lab=vdd}
