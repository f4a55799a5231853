voltages across the stage-1 array's devices, its bootstrapped amplify switches among them, in the converter's phases

.include ../spice/control.spice

.param tick = 6.25n
.param t0 = {5 * tick}
.func step(k) = {t0 + (16 * k + 10) * tick}
.csparam tick_value = {tick}

* a warm-up conversion, then overrange inputs of alternating sign, whose residues reach 290 mV
* and leave the top plates furthest from vcm when amplify closes
vlevel level 0 pwl(0 0.0375 {step(0)} 0.0375 {step(0)+0.2n} 0.635 {step(1)} 0.635 {step(1)+0.2n} -0.635
+ {step(2)} -0.635 {step(2)+0.2n} 0.635 {step(3)} 0.635 {step(3)+0.2n} -0.635)

* the CMFB node at its settled value of the corner, as in stage1_settling
.ic v(xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)}

* The supply is ideal, since the goal is the supply's maximum, as in input_switch_stress.
vsupply vdd_ip 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10

* clock, reset and speed through 50 ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {tick / 2 - 200p} {tick})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {4.25 * tick} 0 {4.25 * tick + 200p} {vdd})
rreset reset_source reset_n 50
vspeed speed_source 0 {vdd}
rspeed speed_source speed 50
vcmp2 cmp2 0 0

vinput_cm input_cm 0 0.6
einp inp_source input_cm level 0 0.5
einn inn_source input_cm level 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

* stage 1 as in spice/stage1.spice, its array at the top level for the measurement, loaded by the
* stage-2 array with its SAR switches at vcm
xcontrol clk reset_n speed cmp1 cmp2 track1 sample1 preamp_en latch1 up1_3 up1_2 up1_1 up1_0 dn1_3 dn1_2 dn1_1 dn1_0
+ opamp_reset amplify track2 sample2 clk2 up2_5 up2_4 up2_3 up2_2 up2_1 up2_0 dn2_5 dn2_4 dn2_3 dn2_2 dn2_1 dn2_0
+ speed_bias d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd_ip 0 control
xinputp vinp botp4 botp3 botp2 botp1 botp0 track1 vdd_ip 0 input_switch
xinputn vinn botn4 botn3 botn2 botn1 botn0 track1 vdd_ip 0 input_switch
xdac botp4 botp3 botp2 botp1 botp0 botn4 botn3 botn2 botn1 botn0 topp topn sump sumn outp outn
+ up1_3 up1_2 up1_1 up1_0 dn1_3 dn1_2 dn1_1 dn1_0 track1 sample1 amplify opamp_reset vrefp vrefn vcm vdd_ip 0 stage1_dac
xcomparator topn topp preamp_en latch1 ipreamp cmp1 cmp1_b vdd_ip 0 stage1_comparator
xopamp sumn sump outp outn amplify opamp_reset iopamp vcm vdd_ip 0 stage1_opamp
xbias speed_bias iopamp ipreamp vdd_ip 0 bias
xload outp outn top2p top2n 0 0 0 0 0 0 0 0 0 0 0 0 track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac

.option method=trap

.control
set num_threads=1
* every node of the array; the measurement fails on a device terminal that is not here
save v(botp4) v(botp3) v(botp2) v(botp1) v(botp0) v(botn4) v(botn3) v(botn2) v(botn1) v(botn0)
+ v(topp) v(topn) v(sump) v(sumn) v(outp) v(outn) v(up1_3) v(up1_2) v(up1_1) v(up1_0) v(dn1_3)
+ v(dn1_2) v(dn1_1) v(dn1_0) v(track1) v(sample1) v(amplify) v(opamp_reset) v(vrefp) v(vrefn)
+ v(vcm) v(vdd_ip) v(xdac.amp_base) v(xdac.amp_boost) v(xdac.amp_early) v(xdac.amp_gate)
+ v(xdac.amp_gate_low) v(xdac.amp_hold_early) v(xdac.amp_hold_late) v(xdac.amp_nand_mid)
+ v(xdac.amp_nor_mid) v(xdac.amp_pgate) v(xdac.amplify_b) v(xdac.amplify_late) v(xdac.dn_b0)
+ v(xdac.dn_b1) v(xdac.dn_b2) v(xdac.dn_b3) v(xdac.nor_a0) v(xdac.nor_a1) v(xdac.nor_a2)
+ v(xdac.nor_a3) v(xdac.nor_b0) v(xdac.nor_b1) v(xdac.nor_b2) v(xdac.nor_b3) v(xdac.reset_b)
+ v(xdac.sample_b) v(xdac.track_b) v(xdac.up_b0) v(xdac.up_b1) v(xdac.up_b2) v(xdac.up_b3)
+ v(xdac.vcm_en0) v(xdac.vcm_en1) v(xdac.vcm_en2) v(xdac.vcm_en3) v(xdac.vcm_en_b0)
+ v(xdac.vcm_en_b1) v(xdac.vcm_en_b2) v(xdac.vcm_en_b3)
* ngspice caps its time step at the print step; 50 ps resolves the switching edges
let stop = (5 + 5 * 16) * tick_value
tran 50p $&stop
set wr_vecnames
set wr_singlescale
wrdata stress.txt v(botp4) v(botp3) v(botp2) v(botp1) v(botp0) v(botn4) v(botn3) v(botn2)
+ v(botn1) v(botn0) v(topp) v(topn) v(sump) v(sumn) v(outp) v(outn) v(up1_3) v(up1_2) v(up1_1)
+ v(up1_0) v(dn1_3) v(dn1_2) v(dn1_1) v(dn1_0) v(track1) v(sample1) v(amplify) v(opamp_reset)
+ v(vrefp) v(vrefn) v(vcm) v(vdd_ip) v(xdac.amp_base) v(xdac.amp_boost) v(xdac.amp_early)
+ v(xdac.amp_gate) v(xdac.amp_gate_low) v(xdac.amp_hold_early) v(xdac.amp_hold_late)
+ v(xdac.amp_nand_mid) v(xdac.amp_nor_mid) v(xdac.amp_pgate) v(xdac.amplify_b)
+ v(xdac.amplify_late) v(xdac.dn_b0) v(xdac.dn_b1) v(xdac.dn_b2) v(xdac.dn_b3) v(xdac.nor_a0)
+ v(xdac.nor_a1) v(xdac.nor_a2) v(xdac.nor_a3) v(xdac.nor_b0) v(xdac.nor_b1) v(xdac.nor_b2)
+ v(xdac.nor_b3) v(xdac.reset_b) v(xdac.sample_b) v(xdac.track_b) v(xdac.up_b0) v(xdac.up_b1)
+ v(xdac.up_b2) v(xdac.up_b3) v(xdac.vcm_en0) v(xdac.vcm_en1) v(xdac.vcm_en2) v(xdac.vcm_en3)
+ v(xdac.vcm_en_b0) v(xdac.vcm_en_b1) v(xdac.vcm_en_b2) v(xdac.vcm_en_b3)
.endc
.end
