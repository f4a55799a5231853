stage-1 residue of the same input after overrange inputs of opposite signs, the converter as built

.include ../spice/control.spice
.include ../spice/stage1.spice
.include ../spice/converter.spice

* Conversions 4 and 6, and 8 and 10, each convert one level after overrange inputs of opposite
* signs, so stage 1, the op-amp and the stage-2 array come to each pair with opposite histories.
* Each level steps in at tick 10 of the conversion before.
.param tick = 6.25n
.param t0 = {5 * tick}
.func step(k) = {t0 + (16 * k + 10) * tick}
.csparam half_vdd = {vdd / 2}
vlevel level 0 pwl(0 0.0375 {step(2)} 0.0375 {step(2)+0.2n} 0.635 {step(3)} 0.635 {step(3)+0.2n} 0.295
+ {step(4)} 0.295 {step(4)+0.2n} -0.635 {step(5)} -0.635 {step(5)+0.2n} 0.295
+ {step(6)} 0.295 {step(6)+0.2n} 0.635 {step(7)} 0.635 {step(7)+0.2n} -0.295
+ {step(8)} -0.295 {step(8)+0.2n} -0.635 {step(9)} -0.635 {step(9)+0.2n} -0.295)

* The CMFB node starts at its settled value of the corner, told apart by the supply, and the
* outputs and sum nodes at vcm, as in stage1_settling. The SC-CMFB halves what is left of the
* output common mode each conversion, and a residue moves about 0.015 mV for each mV of it, so
* three warm-up conversions at a code centre come before the first overrange input.
.ic v(xconverter.xstage1.xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)}
+ v(xconverter.resp)=0.6 v(xconverter.resn)=0.6 v(xconverter.xstage1.sump)=0.6 v(xconverter.xstage1.sumn)=0.6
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
rspeed speed_source speed_pin 50

vinput_cm input_cm 0 0.6
einp inp_source input_cm level 0 0.5
einn inn_source input_cm level 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

xconverter vinp vinn clk reset_n speed_pin d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vrefp vrefn vcm vdd_ip 0 converter

.control
set num_threads=1
save v(xconverter.resp) v(xconverter.resn) v(level) v(xconverter.sample2)
let tick_value = 6.25n
let stop = (5 + 11 * 16) * tick_value
tran 0.5n $&stop

* residues read 0.5 ns before sample2 falls in the middle of tick 15, as in stage1_settling
echo "level residue" > memory.txt
let residue = v(xconverter.resp) - v(xconverter.resn)
foreach n 4 6 8 10
  let start = (5 + 16 * $n) * tick_value
  let stage2_samples = start + 15.5 * tick_value
  let search_from = start + 12 * tick_value
  meas tran sampled when v(xconverter.sample2)=$&half_vdd fall=1 td=$&search_from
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
