stage-1 residue settling against its final value, from the same conversions at a clock sixteen times slower

.include ../spice/control.spice
.include ../spice/stage1.spice

.param tick = 6.25n
.param t0 = {5 * tick}
.csparam half_vdd = {vdd / 2}

* 2 warm-up conversions at a code centre, then overrange inputs whose residues reach 290 mV, then
* levels 5 mV inside a threshold
vlevel level 0 pwl(0 0.0375 {t0+10*tick} 0.0375 {t0+10*tick+0.2n} 0.0375
+ {t0+26*tick} 0.0375 {t0+26*tick+0.2n} 0.635 {t0+42*tick} 0.635 {t0+42*tick+0.2n} -0.635
+ {t0+58*tick} -0.635 {t0+58*tick+0.2n} 0.08 {t0+74*tick} 0.08 {t0+74*tick+0.2n} -0.08
+ {t0+90*tick} -0.08 {t0+90*tick+0.2n} 0.295 {t0+106*tick} 0.295 {t0+106*tick+0.2n} -0.295)

* The CMFB node starts at its settled value of the corner, told apart by the supply, from
* opamp_alone at tt, ss_cold and ff_hot; two warm-up conversions remove what is left.
.ic v(xstage1.xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)}
+ v(resp)=0.6 v(resn)=0.6 v(xstage1.sump)=0.6 v(xstage1.sumn)=0.6

* Trapezoidal integration takes a tenth fewer time points than gear on this circuit.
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

* clock, reset and speed through 50 ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p {tick / 2 - 200p} {tick})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {4.25 * tick} 0 {4.25 * tick + 200p} {vdd})
rreset reset_source reset_n 50
vspeed speed_source 0 {vdd * speed}
rspeed speed_source speed 50
vcmp2 cmp2 0 0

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
* the stage-2 array and its switches load the op-amp; its SAR switches stay at vcm
xload resp resn top2p top2n 0 0 0 0 0 0 0 0 0 0 0 0 track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac

.control
set num_threads=1
save v(resp) v(resn) v(level) v(sample2)
let tick_value = 6.25n
let stop = (5 + 8 * 16) * tick_value
tran 0.5n $&stop

* the residue of conversion n is read 0.5 ns before sample2 next falls after its tick 12: the
* edge itself kicks the output by about 1 mV within 0.1 ns of its middle
echo "level residue" > fast.txt
let residue = v(resp) - v(resn)
let previous = 0
let n = 2
repeat 6
  let search_from = (5 + 16 * n + 12) * tick_value
  meas tran sampled when v(sample2)=$&half_vdd fall=1 td=$&search_from
  * a failed search keeps the last instant, so an instant that does not advance stops the run
  if sampled < previous + 8 * tick_value
    echo "error: conversion $&n read at $&sampled s, not after $&previous s"
    quit 1
  end
  let t_input = sampled - 12 * tick_value
  let t_read = sampled - 0.5n
  meas tran level_now find v(level) at=$&t_input
  meas tran residue_now find residue at=$&t_read
  echo "$&level_now $&residue_now" >> fast.txt
  let previous = sampled
  let n = n + 1
end

* same conversions with the clock slowed sixteen times, the op-amp still at full current: 700 ns
* of amplify, where the residue is also read 350 ns earlier to show that it is final; steps may
* reach 10 ns here, since the residues stand flat for hundreds of ns before each read
alterparam tick = 100n
reset
let tick_value = 100n
let stop = (5 + 8 * 16) * tick_value
tran 2n $&stop 0 10n

echo "level residue_slow residue_half" > slow.txt
let residue = v(resp) - v(resn)
let previous = 0
let n = 2
repeat 6
  let search_from = (5 + 16 * n + 12) * tick_value
  meas tran sampled when v(sample2)=$&half_vdd fall=1 td=$&search_from
  if sampled < previous + 8 * tick_value
    echo "error: slowed conversion $&n read at $&sampled s, not after $&previous s"
    quit 1
  end
  let t_input = sampled - 12 * tick_value
  let t_read = sampled - 0.5n
  let t_half = t_read - 3.5 * tick_value
  meas tran level_now find v(level) at=$&t_input
  meas tran residue_now find residue at=$&t_read
  meas tran residue_half find residue at=$&t_half
  echo "$&level_now $&residue_now $&residue_half" >> slow.txt
  let previous = sampled
  let n = n + 1
end
.endc
.end
