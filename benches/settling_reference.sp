stage-1 residue reference at two lengths of amplify: a final value does not move when amplify lasts twice as long

.include ../spice/control.spice
.include ../spice/stage1.spice

* The first run slows the phases as the reference under test does: with every = 1 each half tick
* lasts stretch times as long, as in the settling bench's first reference; with every = 0 only
* the half ticks from the middle of tick 8, where amplify closes, to the middle of tick 15, where
* stage 2 samples. The check run slows only those, twice as much. at(x) is the instant of tick x
* of conversion 0 from its start.
.param every = 0
.param tick = 6.25n
.param stretch = 16
.param slow = {every ? stretch : 1}
.param t0 = {5 * slow * tick}
.param conversion = {(16 * slow + 7 * (stretch - slow)) * tick}
.param edge = 200p
.func at(x) = {tick * (x <= 8.5 ? x * slow : (x <= 15.5 ? 8.5 * slow + (x - 8.5) * stretch : x * slow + 7 * (stretch - slow)))}
.func step(k) = {t0 + k * conversion + at(10)}
.csparam half_vdd = {vdd / 2}
.csparam every_value = {every}

* the levels of stage1_settling: 2 warm-up conversions, at a code centre and at the negative
* overrange input, then each level after one whose residue has the other sign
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
vclock clock_source 0 pwl(0 0 {edge} {vdd} {t0+at(-4.5)} {vdd} {t0+at(-4.5)+edge} 0
+ {t0+at(-4)} 0 {t0+at(-4)+edge} {vdd} {t0+at(-3.5)} {vdd} {t0+at(-3.5)+edge} 0
+ {t0+at(-3)} 0 {t0+at(-3)+edge} {vdd} {t0+at(-2.5)} {vdd} {t0+at(-2.5)+edge} 0
+ {t0+at(-2)} 0 {t0+at(-2)+edge} {vdd} {t0+at(-1.5)} {vdd} {t0+at(-1.5)+edge} 0
+ {t0+at(-1)} 0 {t0+at(-1)+edge} {vdd} {t0+at(-0.5)} {vdd} {t0+at(-0.5)+edge} 0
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
vreset reset_source 0 pwl(0 0 {t0+at(-0.75)} 0 {t0+at(-0.75)+edge} {vdd})
rreset reset_source reset_n 50
* speed high, 10 MS/s, through 50 ohm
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
* stage 2 searches as in the converter, so its array comes to each amplify phase from the last code
xdac2 resp resn top2p top2n up2[5] up2[4] up2[3] up2[2] up2[1] up2[0] dn2[5] dn2[4] dn2[3] dn2[2] dn2[1] dn2[0]
+ track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac
* crossed like stage 1: cmp2 high means the residue is above the stage-2 dac
xcomparator2 top2n top2p clk2 cmp2 cmp2_b vdd_ip 0 stage2_comparator

.control
set num_threads=1
save v(resp) v(resn) v(level) v(sample2)
let tick_value = 6.25n
let stretch_value = 16
let slow_value = 1 + 15 * every_value
let conversion_value = (16 * slow_value + 7 * (stretch_value - slow_value)) * tick_value
let stop = (5 * slow_value * tick_value) + 6 * conversion_value
tran 2n $&stop 0 10n

* the residue of each conversion, read 0.5 ns before sample2 falls in the middle of tick 15
echo "level residue" > first.txt
let residue = v(resp) - v(resn)
let n = 2
repeat 4
  let start = 5 * slow_value * tick_value + n * conversion_value
  let amplify_closes = start + 8.5 * slow_value * tick_value
  let stage2_samples = amplify_closes + 7 * stretch_value * tick_value
  let search_from = amplify_closes + 3.5 * stretch_value * tick_value
  meas tran sampled when v(sample2)=$&half_vdd fall=1 td=$&search_from
  if abs(sampled - stage2_samples) > tick_value / 4
    echo "error: conversion $&n read at $&sampled s, not near $&stage2_samples s"
    quit 1
  end
  let t_input = start + 3.5 * slow_value * tick_value
  let t_read = sampled - 0.5n
  meas tran level_now find v(level) at=$&t_input
  meas tran residue_now find residue at=$&t_read
  echo "$&level_now $&residue_now" >> first.txt
  let n = n + 1
end

* the check: only amplify slowed, 32 times
alterparam every = 0
alterparam stretch = 32
reset
let tick_value = 6.25n
let stretch_value = 32
let conversion_value = (16 + 7 * (stretch_value - 1)) * tick_value
let stop = 5 * tick_value + 6 * conversion_value
tran 2n $&stop 0 10n

echo "level residue" > check.txt
let residue = v(resp) - v(resn)
let n = 2
repeat 4
  let start = 5 * tick_value + n * conversion_value
  let amplify_closes = start + 8.5 * tick_value
  let stage2_samples = amplify_closes + 7 * stretch_value * tick_value
  let search_from = amplify_closes + 3.5 * stretch_value * tick_value
  meas tran sampled when v(sample2)=$&half_vdd fall=1 td=$&search_from
  if abs(sampled - stage2_samples) > tick_value / 4
    echo "error: check conversion $&n read at $&sampled s, not near $&stage2_samples s"
    quit 1
  end
  let t_input = start + 3.5 * tick_value
  let t_read = sampled - 0.5n
  meas tran level_now find v(level) at=$&t_input
  meas tran residue_now find residue at=$&t_read
  echo "$&level_now $&residue_now" >> check.txt
  let n = n + 1
end
.endc
.end
