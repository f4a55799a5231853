stage-1 residue settling against its final value, from the same conversions with only the amplify phase slowed sixteen times

.include ../spice/control.spice
.include ../spice/stage1.spice

* tick is the clock period at speed. Each half tick from the middle of tick 8, where amplify
* closes, to the middle of tick 15, where stage 2 samples, lasts stretch times as long; the
* reference run sets stretch to 16, and every other phase, the top plates' float before amplify
* among them, runs as at speed. at(x) is the instant of tick x of conversion 0 from its start.
.param tick = 6.25n
.param stretch = 1
.param t0 = {5 * tick}
.param conversion = {(16 + 7 * (stretch - 1)) * tick}
.param edge = 200p
.func at(x) = {tick * (x <= 8.5 ? x : (x <= 15.5 ? 8.5 + (x - 8.5) * stretch : x + 7 * (stretch - 1)))}
.func step(k) = {t0 + k * conversion + at(10)}
.csparam half_vdd = {vdd / 2}

* 2 warm-up conversions, at a code centre and at the negative overrange input; then each level
* after one whose residue has the other sign: overrange inputs whose residues reach 290 mV, then
* levels 5 mV inside a threshold, whose residues reach 130 mV. Each level steps in at tick 10 of
* the conversion before.
vlevel level 0 pwl(0 0.0375 {step(0)} 0.0375 {step(0)+0.2n} -0.635 {step(1)} -0.635 {step(1)+0.2n} 0.635
+ {step(2)} 0.635 {step(2)+0.2n} -0.635 {step(3)} -0.635 {step(3)+0.2n} -0.08 {step(4)} -0.08 {step(4)+0.2n} 0.08)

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

* clock through 50 ohm with 200 ps edges: five ticks before conversion 0, then conversion 0,
* which repeats
vclock clock_source 0 pwl(0 0 {edge} {vdd} {0.5*tick} {vdd} {0.5*tick+edge} 0
+ {1*tick} 0 {1*tick+edge} {vdd} {1.5*tick} {vdd} {1.5*tick+edge} 0
+ {2*tick} 0 {2*tick+edge} {vdd} {2.5*tick} {vdd} {2.5*tick+edge} 0
+ {3*tick} 0 {3*tick+edge} {vdd} {3.5*tick} {vdd} {3.5*tick+edge} 0
+ {4*tick} 0 {4*tick+edge} {vdd} {4.5*tick} {vdd} {4.5*tick+edge} 0
+ {t0} 0 {t0+edge} {vdd} {t0+at(0.5)} {vdd} {t0+at(0.5)+edge} 0
+ {t0+at(1)} 0 {t0+at(1)+edge} {vdd} {t0+at(1.5)} {vdd} {t0+at(1.5)+edge} 0
+ {t0+at(2)} 0 {t0+at(2)+edge} {vdd} {t0+at(2.5)} {vdd} {t0+at(2.5)+edge} 0
+ {t0+at(3)} 0 {t0+at(3)+edge} {vdd} {t0+at(3.5)} {vdd} {t0+at(3.5)+edge} 0
+ {t0+at(4)} 0 {t0+at(4)+edge} {vdd} {t0+at(4.5)} {vdd} {t0+at(4.5)+edge} 0
+ {t0+at(5)} 0 {t0+at(5)+edge} {vdd} {t0+at(5.5)} {vdd} {t0+at(5.5)+edge} 0
+ {t0+at(6)} 0 {t0+at(6)+edge} {vdd} {t0+at(6.5)} {vdd} {t0+at(6.5)+edge} 0
+ {t0+at(7)} 0 {t0+at(7)+edge} {vdd} {t0+at(7.5)} {vdd} {t0+at(7.5)+edge} 0
+ {t0+at(8)} 0 {t0+at(8)+edge} {vdd} {t0+at(8.5)} {vdd} {t0+at(8.5)+edge} 0
+ {t0+at(9)} 0 {t0+at(9)+edge} {vdd} {t0+at(9.5)} {vdd} {t0+at(9.5)+edge} 0
+ {t0+at(10)} 0 {t0+at(10)+edge} {vdd} {t0+at(10.5)} {vdd} {t0+at(10.5)+edge} 0
+ {t0+at(11)} 0 {t0+at(11)+edge} {vdd} {t0+at(11.5)} {vdd} {t0+at(11.5)+edge} 0
+ {t0+at(12)} 0 {t0+at(12)+edge} {vdd} {t0+at(12.5)} {vdd} {t0+at(12.5)+edge} 0
+ {t0+at(13)} 0 {t0+at(13)+edge} {vdd} {t0+at(13.5)} {vdd} {t0+at(13.5)+edge} 0
+ {t0+at(14)} 0 {t0+at(14)+edge} {vdd} {t0+at(14.5)} {vdd} {t0+at(14.5)+edge} 0
+ {t0+at(15)} 0 {t0+at(15)+edge} {vdd} {t0+at(15.5)} {vdd} {t0+at(15.5)+edge} 0
+ {t0+conversion} 0) r={t0}
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {4.25 * tick} 0 {4.25 * tick + edge} {vdd})
rreset reset_source reset_n 50
vspeed speed_source 0 {vdd * speed}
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
* stage 2 searches as in the converter, so its array comes to each amplify phase from the last code
xdac2 resp resn top2p top2n up2[5] up2[4] up2[3] up2[2] up2[1] up2[0] dn2[5] dn2[4] dn2[3] dn2[2] dn2[1] dn2[0]
+ track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac
* crossed like stage 1: cmp2 high means the residue is above the stage-2 dac
xcomparator2 top2n top2p clk2 cmp2 cmp2_b vdd_ip 0 stage2_comparator

.control
set num_threads=1
save v(resp) v(resn) v(level) v(sample2)
* Vectors that the reference run changes are made here, before any analysis, so that they
* stay visible after its own.
let tick_value = 6.25n
let t0_value = 5 * tick_value
let stretch_value = 1
let conversion_value = 16 * tick_value
let stop = t0_value + 6 * conversion_value
tran 0.5n $&stop

* Residues are read 0.5 ns before sample2 falls in the middle of tick 15: the edge itself kicks
* the output by about 1 mV within 0.1 ns of its middle.
echo "level residue" > fast.txt
let residue = v(resp) - v(resn)
let n = 2
repeat 4
  let start = t0_value + n * 16 * tick_value
  let stage2_samples = start + 15.5 * tick_value
  let search_from = start + 12 * tick_value
  meas tran sampled when v(sample2)=$&half_vdd fall=1 td=$&search_from
  * a failed search keeps the last instant, and an edge away from its tick a conversion out of step
  if abs(sampled - stage2_samples) > tick_value / 4
    echo "error: conversion $&n read at $&sampled s, not near $&stage2_samples s"
    quit 1
  end
  let t_input = start + 3.5 * tick_value
  let t_read = sampled - 0.5n
  meas tran level_now find v(level) at=$&t_input
  meas tran residue_now find residue at=$&t_read
  echo "$&level_now $&residue_now" >> fast.txt
  let n = n + 1
end

* The same conversions with amplify sixteen times longer, 700 ns, the op-amp still at full
* current. Each clock edge kicks the output for a few ns, so the residue is also read 0.5 ns
* before each clock edge from 100 ns after amplify closes, and these reads with the last must
* agree: their lowest and highest show whether the reference is final. Steps may reach 10 ns,
* since the residues stand flat for hundreds of ns before each read.
alterparam stretch = 16
reset
let stretch_value = 16
let conversion_value = (16 + 7 * (stretch_value - 1)) * tick_value
let stop = t0_value + 6 * conversion_value
tran 2n $&stop 0 10n

echo "level residue_slow residue_lowest residue_highest" > slow.txt
let residue = v(resp) - v(resn)
let half_tick = stretch_value * tick_value / 2
let n = 2
repeat 4
  let start = t0_value + n * conversion_value
  let amplify_closes = start + 8.5 * tick_value
  let stage2_samples = amplify_closes + 14 * half_tick
  let search_from = amplify_closes + 7 * half_tick
  meas tran sampled when v(sample2)=$&half_vdd fall=1 td=$&search_from
  if abs(sampled - stage2_samples) > tick_value / 4
    echo "error: slowed conversion $&n read at $&sampled s, not near $&stage2_samples s"
    quit 1
  end
  let t_input = start + 3.5 * tick_value
  let t_read = sampled - 0.5n
  meas tran level_now find v(level) at=$&t_input
  meas tran residue_now find residue at=$&t_read
  let residue_lowest = residue_now
  let residue_highest = residue_now
  let edge_number = 2
  repeat 12
    let t_check = amplify_closes + edge_number * half_tick - 0.5n
    meas tran residue_check find residue at=$&t_check
    if residue_check < residue_lowest
      let residue_lowest = residue_check
    end
    if residue_check > residue_highest
      let residue_highest = residue_check
    end
    let edge_number = edge_number + 1
  end
  echo "$&level_now $&residue_now $&residue_lowest $&residue_highest" >> slow.txt
  let n = n + 1
end
.endc
.end
