whole converter on the full-scale ramp, supply power of each block

.include ../spice/control.spice
.include ../spice/stage1.spice
.include ../spice/converter.spice

* input, timing, start values and integration as in converter_ramp, so that the total is its figure
.param tick = {25n - 18.75n * speed}
.param t0 = {5 * tick}
.csparam tick_value = {tick}
.csparam t0_value = {t0}
.csparam half_vdd = {vdd / 2}
.csparam max_step = {tick / 5}

.param lsb = {1.2 / 1024}
.param l0 = {(2.5 - 512) * lsb} l1 = {(86.5 - 512) * lsb} l2 = {(170.5 - 512) * lsb} l3 = {(254.5 - 512) * lsb}
.param l4 = {(274.5 - 512) * lsb} l5 = {(358.5 - 512) * lsb} l6 = {(442.5 - 512) * lsb} l7 = {(462.5 - 512) * lsb}
.param l8 = {(546.5 - 512) * lsb} l9 = {(630.5 - 512) * lsb} l10 = {(650.5 - 512) * lsb} l11 = {(734.5 - 512) * lsb}
.param l12 = {(818.5 - 512) * lsb} l13 = {(838.5 - 512) * lsb} l14 = {(922.5 - 512) * lsb} l15 = {(1006.5 - 512) * lsb}

.ic v(xconverter.xstage1.xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)}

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

* input steps at tick 10 and repeats every 16 conversions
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

* supply terminals of every block, from the flattened netlist
* The listing is read by a shell command, which keeps the case of the project root that the
* sign-off tool writes in place of $ROOT; ngspice lowers the case of a command in backquotes.
listing expand > flattened.txt
shell env PYTHONPATH=$ROOT python3 -m measure.power_split vectors flattened.txt terminals.txt
set terminals = ( `cat terminals.txt` )
if $#terminals < 100
  echo "the supply terminals could not be listed"
  quit 1
end

* The window is the same 16 conversions as converter_ramp's, from the start of conversion 16, and
* both its ends fall on the same instant of conversions with the same input and codes, so that
* the charge stored on the supply terminals is the same at both. Samples before the window are
* not kept and the run stops a tick after it, which leaves the time steps as they are.
let power_from = t0_value + 16 * 16 * tick_value
let power_to = t0_value + 32 * 16 * tick_value
let keep_from = power_from - tick_value
let stop = power_to + tick_value
save v(vdd_ip) i(vsupply) v(vrefp_s) i(vrefp_source) v(vrefn_s) i(vrefn_source) v(vcm_s) i(vcm_source)
+ v(xconverter.track1) $terminals
tran 0.5n $&stop $&keep_from $&max_step

* the window assumes that conversion 16 starts where converter_ramp puts it
let track_expected = power_from + 4 * tick_value
let search_from = power_from + 0.5 * tick_value
meas tran track_fall when v(xconverter.track1)=$&half_vdd fall=1 td=$&search_from
let track_offset = abs(track_fall - track_expected)
if track_offset > 2 * tick_value
  echo "conversion 16 starts $&track_offset s away from its place"
  quit 1
end

* supply power over the window, as converter_ramp takes it
let power = v(vdd_ip) * (-i(vsupply))
meas tran power_average avg power from=$&power_from to=$&power_to
let supply_power_mw = power_average * 1e3
print supply_power_mw

echo "$&power_from $&power_to $&power_average" > window.txt
write supply.raw
.endc
.end
