* The cells of bench input_switch_stress
.subckt other a b
XM1 a b a a sg13_lv_nmos w=1u l=0.13u
.ends
.subckt input_switch vin bot[1] bot[0] track vdd vss
XM1 track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2 bot[1] gate vin base sg13_lv_nmos
+ w=2u l=0.13u ng=1 m=1
XC1 boost base cap_cmim w=11.5u l=11.5u m=1 mm_ok=1
XC2 gate vss cparasitic C=5f
XD1 base vdd vss isolbox l=8u w=8u
.ends
