stage-1 residue of the same input after the stage-2 array held opposite codes, read at the same instant

.include ../spice/control.spice
.include ../spice/stage1.spice

* Every conversion converts the same level, so stage 1 comes to each amplify phase with the same
* history. A bench source drives the logic's cmp2 in place of the stage-2 comparator: all up in
* the searches before conversions 4 and 8, all down before the others, so the array comes to
* conversions 4 and 6, and 8 and 10, from its top and its bottom code. The difference between the
* pairs is the stage-2 array's memory alone; converter_memory holds the converter's.
.param tick = 6.25n
.param t0 = {5 * tick}
.func start(k) = {t0 + 16 * k * tick}
.csparam half_vdd = {vdd / 2}
vlevel level 0 0.295

* decisions changed at a quarter of tick 0 and of tick 8, away from the logic's sampling edges,
* through 50 ohm with 200 ps edges
vdecision decision_source 0 pwl(0 0 {start(4)+0.25*tick} 0 {start(4)+0.25*tick+0.2n} {vdd}
+ {start(4)+8.25*tick} {vdd} {start(4)+8.25*tick+0.2n} 0 {start(8)+0.25*tick} 0
+ {start(8)+0.25*tick+0.2n} {vdd} {start(8)+8.25*tick} {vdd} {start(8)+8.25*tick+0.2n} 0)
rdecision decision_source cmp2 50

* The CMFB node starts at its settled value of the corner, told apart by the supply, and the
* outputs and sum nodes at vcm, as in stage1_settling; four warm-up conversions let the SC-CMFB
* settle the output common mode, as in converter_memory.
.ic v(xstage1.xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)}
+ v(resp)=0.6 v(resn)=0.6 v(xstage1.sump)=0.6 v(xstage1.sumn)=0.6
.option method=trap

* supply, references and common mode
vsupply supply_source 0 {vdd}
rsupply supply_source vdd_ip 1
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10

* clock, reset and speed through 50 ohm with 200 ps edges; speed high, 10 MS/s
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {tick / 2 - 200p} {tick})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {4.25 * tick} 0 {4.25 * tick + 200p} {vdd})
rreset reset_source reset_n 50
vspeed speed_source 0 {vdd}
rspeed speed_source speed 50

vinput_cm input_cm 0 0.6
einp inp_source input_cm level 0 0.5
einn inn_source input_cm level 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

xcontrol clk reset_n speed cmp1 cmp2 track1 sample1 preamp_en latch1 up1[3] up1[2] up1[1] up1[0] dn1[3] dn1[2] dn1[1] dn1[0]
+ opamp_reset amplify track2 sample2 clk2 up2[5] up2[4] up2[3] up2[2] up2[1] up2[0] dn2[5] dn2[4] dn2[3] dn2[2] dn2[1] dn2[0]
+ speed_bias d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vdd_ip 0 control
xstage1 vinp vinn resp resn track1 sample1 preamp_en latch1 up1[3] up1[2] up1[1] up1[0] dn1[3] dn1[2] dn1[1] dn1[0]
+ opamp_reset amplify speed_bias cmp1 vrefp vrefn vcm vdd_ip 0 stage1
xdac2 resp resn top2p top2n up2[5] up2[4] up2[3] up2[2] up2[1] up2[0] dn2[5] dn2[4] dn2[3] dn2[2] dn2[1] dn2[0]
+ track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac
* the stage-2 comparator still loads the array's top plates and kicks them back; its decisions
* go nowhere
xcomparator2 top2n top2p clk2 cmp2_unused cmp2_b vdd_ip 0 stage2_comparator

.control
set num_threads=1
save v(resp) v(resn) v(level) v(sample2)
let tick_value = 6.25n
let stop = (5 + 11 * 16) * tick_value
tran 0.5n $&stop

* residues read 0.5 ns before sample2 falls in the middle of tick 15, as in stage1_settling
echo "level residue" > memory.txt
let residue = v(resp) - v(resn)
foreach n 4 6 8 10
  let start = (5 + 16 * $n) * tick_value
  let stage2_samples = start + 15.5 * tick_value
  let search_from = start + 12 * tick_value
  meas tran sampled when v(sample2)=$&half_vdd fall=1 td=$&search_from
  if abs(sampled - stage2_samples) > tick_value / 4
    echo "error: conversion $n read at $&sampled s, not near $&stage2_samples s"
    quit 1
  end
  let t_input = start + 3.5 * tick_value
  let t_read = sampled - 0.5n
  meas tran level_now find v(level) at=$&t_input
  meas tran residue_now find residue at=$&t_read
  echo "$&level_now $&residue_now" >> memory.txt
end
.endc
.end
