whole converter converting a full-scale ramp of 16 levels

.include ../spice/control.spice
.include ../spice/stage1.spice
.include ../spice/converter.spice

* tick is the clock period, 16 ticks a conversion; conversion 0 starts at t0
.param tick = {25n - 18.75n * speed}
.param t0 = {5 * tick}

* levels 64k + 4 (5k mod 16) + 2.5 LSB below full scale: a rising ramp whose residues scatter
* over the whole stage-2 range, so that a dead or mis-scaled stage 2 leaves the fit line
.csparam tick_value = {tick}
.csparam t0_value = {t0}
.csparam half_vdd = {vdd / 2}
.csparam max_step = {tick / 5}

.param lsb = {1.2 / 1024}
.param l0 = {(2.5 - 512) * lsb} l1 = {(86.5 - 512) * lsb} l2 = {(170.5 - 512) * lsb} l3 = {(254.5 - 512) * lsb}
.param l4 = {(274.5 - 512) * lsb} l5 = {(358.5 - 512) * lsb} l6 = {(442.5 - 512) * lsb} l7 = {(462.5 - 512) * lsb}
.param l8 = {(546.5 - 512) * lsb} l9 = {(630.5 - 512) * lsb} l10 = {(650.5 - 512) * lsb} l11 = {(734.5 - 512) * lsb}
.param l12 = {(818.5 - 512) * lsb} l13 = {(838.5 - 512) * lsb} l14 = {(922.5 - 512) * lsb} l15 = {(1006.5 - 512) * lsb}

* The CMFB node has only capacitors by design and starts at its settled value of the corner, told
* apart by the supply. The other switched-capacitor nodes are held by the drivers in reset.
.ic v(xconverter.xstage1.xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)}

* Trapezoidal integration takes a quarter fewer time points than gear on this circuit.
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
rspeed speed_source speed_pin 50

* input steps at tick 10, clear of the track phase, and repeats every 16 conversions
vlevel level 0 pwl(
+ 0 {l0} {t0+10*tick} {l0} {t0+10*tick+0.2n} {l1} {t0+26*tick} {l1} {t0+26*tick+0.2n} {l2}
+ {t0+42*tick} {l2} {t0+42*tick+0.2n} {l3} {t0+58*tick} {l3} {t0+58*tick+0.2n} {l4}
+ {t0+74*tick} {l4} {t0+74*tick+0.2n} {l5} {t0+90*tick} {l5} {t0+90*tick+0.2n} {l6}
+ {t0+106*tick} {l6} {t0+106*tick+0.2n} {l7} {t0+122*tick} {l7} {t0+122*tick+0.2n} {l8}
+ {t0+138*tick} {l8} {t0+138*tick+0.2n} {l9} {t0+154*tick} {l9} {t0+154*tick+0.2n} {l10}
+ {t0+170*tick} {l10} {t0+170*tick+0.2n} {l11} {t0+186*tick} {l11} {t0+186*tick+0.2n} {l12}
+ {t0+202*tick} {l12} {t0+202*tick+0.2n} {l13} {t0+218*tick} {l13} {t0+218*tick+0.2n} {l14}
+ {t0+234*tick} {l14} {t0+234*tick+0.2n} {l15} {t0+250*tick} {l15} {t0+250*tick+0.2n} {l0} {t0+266*tick} {l0}
+ ) r={t0 + 10 * tick}
vinput_cm input_cm 0 0.6
einp inp_source input_cm level 0 0.5
einn inn_source input_cm level 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

xconverter vinp vinn clk reset_n speed_pin d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vrefp vrefn vcm vdd_ip 0 converter

.control
set num_threads=1
save v(vdd_ip) i(vsupply) v(level) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xconverter.track1)
let stop = t0_value + (33 * 16 + 13) * tick_value
tran 0.5n $&stop 0 $&max_step

* the inputs and reads below assume that conversion 0 starts at t0
let track_expected = t0_value + 4 * tick_value
let search_from = 4.5 * tick_value
meas tran track_fall when v(xconverter.track1)=$&half_vdd fall=1 td=$&search_from
let track_offset = abs(track_fall - track_expected)
if track_offset > 2 * tick_value
  echo "first conversion starts $&track_offset s away from t0"
  quit 1
end

* codes of conversion n are read at tick 12 of conversion n + 1
echo "conversion level dout valid" > codes.txt
let n = 0
repeat 33
  let t_read = t0_value + (16 * (n + 1) + 12) * tick_value
  let t_input = t0_value + (16 * n + 2) * tick_value
  meas tran level_now find v(level) at=$&t_input
  meas tran valid_now find v(valid) at=$&t_read
  let code = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran bit_now find v($bit) at=$&t_read
    if bit_now gt half_vdd
      let code = code + weight
    end
    let weight = weight / 2
  end
  let valid_bit = valid_now gt half_vdd
  echo "$&n $&level_now $&code $&valid_bit" >> codes.txt
  let n = n + 1
end

* supply power over the 16 conversions after the blanking
let power = v(vdd_ip) * (-i(vsupply))
let power_from = t0_value + 16 * 16 * tick_value
let power_to = t0_value + 32 * 16 * tick_value
meas tran power_average avg power from=$&power_from to=$&power_to
let supply_power_mw = power_average * 1e3
print supply_power_mw
.endc
.end
