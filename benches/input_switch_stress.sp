input switches and stage-1 array over full-scale input steps: largest voltage across two terminals of any switch device

.param tick = 6.25n
.param period = {16 * tick}
.param t0 = {period}
.csparam tick_value = {tick}

* supply, references and common mode
* The supply is ideal here, because the limit is the supply's maximum, and a source resistance
* lets the node stand above the source whenever the booster returns charge to it.
vsupply vdd_ip 0 {vdd}
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10

* one conversion at zero, then differential steps over the full scale, alternating in sign so
* that the bottom plates swing the furthest; each step a 5 ns ramp from tick 10, while the switches are open
vlevel level 0 pwl(0 0 {t0+10*tick} 0 {t0+10*tick+5n} 0.6 {t0+26*tick} 0.6 {t0+26*tick+5n} -0.6
+ {t0+42*tick} -0.6 {t0+42*tick+5n} 0.45 {t0+58*tick} 0.45 {t0+58*tick+5n} -0.45
+ {t0+74*tick} -0.45 {t0+74*tick+5n} 0.3 {t0+90*tick} 0.3 {t0+90*tick+5n} -0.3
+ {t0+106*tick} -0.3 {t0+106*tick+5n} 0.15 {t0+122*tick} 0.15 {t0+122*tick+5n} -0.15)
vinput_cm input_cm 0 0.6
einp inp_source input_cm level 0 0.5
einn inn_source input_cm level 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

* phases of each conversion through 50 ohm, 200 ps edges and the kit's buffers: track from the
* middle of tick 0 to the end of tick 3, top plates at vcm until the middle of tick 3
vtrack_source track_s 0 pulse(0 {vdd} {0.5 * tick} 200p 200p {3.5 * tick - 200p} {period})
vsample_source sample_s 0 pulse(0 {vdd} {0.5 * tick} 200p 200p {3 * tick - 200p} {period})
rtrack_source track_s track_in 50
rsample_source sample_s sample_in 50
xbuffer_track track track_in vdd_ip 0 sg13g2_buf_4
xbuffer_sample sample sample_in vdd_ip 0 sg13g2_buf_4

* input switches and the array; the SAR codes stay at zero, so the bottom plates return to vcm
* in hold, as they do before every track phase of the converter
xinputp vinp botp4 botp3 botp2 botp1 botp0 track vdd_ip 0 input_switch
xinputn vinn botn4 botn3 botn2 botn1 botn0 track vdd_ip 0 input_switch
xdac botp4 botp3 botp2 botp1 botp0 botn4 botn3 botn2 botn1 botn0 topp topn sump sumn outp outn
+ 0 0 0 0 0 0 0 0 track sample 0 0 vrefp vrefn vcm vdd_ip 0 stage1_dac

.control
set num_threads=1
* every node of both switches; the measurement fails on a device terminal that is not here
save v(vinp) v(vinn) v(track) v(vdd_ip) v(botp4) v(botp3) v(botp2) v(botp1) v(botp0)
+ v(botn4) v(botn3) v(botn2) v(botn1) v(botn0)
+ v(xinputp.gate) v(xinputp.boost) v(xinputp.base) v(xinputp.pgate) v(xinputp.gate_low) v(xinputp.track_b) v(xinputp.track_late) v(xinputp.hold_late) v(xinputp.track_early) v(xinputp.hold_early) v(xinputp.nor_mid) v(xinputp.nand_mid)
+ v(xinputn.gate) v(xinputn.boost) v(xinputn.base) v(xinputn.pgate) v(xinputn.gate_low) v(xinputn.track_b) v(xinputn.track_late) v(xinputn.hold_late) v(xinputn.track_early) v(xinputn.hold_early) v(xinputn.nor_mid) v(xinputn.nand_mid)
* ngspice caps its time step at the print step; 20 ps resolves the switching edges
let stop = 10 * 16 * tick_value
tran 20p $&stop
set wr_vecnames
set wr_singlescale
wrdata stress.txt v(vinp) v(vinn) v(track) v(vdd_ip) v(botp4) v(botp3) v(botp2) v(botp1) v(botp0)
+ v(botn4) v(botn3) v(botn2) v(botn1) v(botn0)
+ v(xinputp.gate) v(xinputp.boost) v(xinputp.base) v(xinputp.pgate) v(xinputp.gate_low) v(xinputp.track_b) v(xinputp.track_late) v(xinputp.hold_late) v(xinputp.track_early) v(xinputp.hold_early) v(xinputp.nor_mid) v(xinputp.nand_mid)
+ v(xinputn.gate) v(xinputn.boost) v(xinputn.base) v(xinputn.pgate) v(xinputn.gate_low) v(xinputn.track_b) v(xinputn.track_late) v(xinputn.hold_late) v(xinputn.track_early) v(xinputn.hold_early) v(xinputn.nor_mid) v(xinputn.nand_mid)
.endc
.end
