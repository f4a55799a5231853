stage-1 op-amp and bias in a capacitor feedback network: loop gain and residue step

.param tick = {25n - 18.75n * speed}
.csparam tick_value = {tick}

* supply and common mode
vsupply supply_source 0 {vdd}
rsupply supply_source vdd_ip 1
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10
vspeed speed_source 0 {vdd * speed}
rspeed speed_source speed 50

* phases through 50 ohm, 200 ps edges and the kit's buffers
* Time 0 is tick 12 of a conversion, in amplify. Conversion k starts at 4 + 16 k ticks: reset
* from its tick 0.5 to the end of tick 7, amplify from the middle of tick 8. The amplify phase of
* conversion 2 is held for 40 ticks, so the residue settles fully after its step.
vreset_source reset_s 0 pwl(0 0 {4.5*tick} 0 {4.5*tick+0.2n} {vdd} {12*tick} {vdd} {12*tick+0.2n} 0
+ {20.5*tick} 0 {20.5*tick+0.2n} {vdd} {28*tick} {vdd} {28*tick+0.2n} 0
+ {36.5*tick} 0 {36.5*tick+0.2n} {vdd} {44*tick} {vdd} {44*tick+0.2n} 0)
vreset_b_source reset_b_s 0 pwl(0 {vdd} {4.5*tick} {vdd} {4.5*tick+0.2n} 0 {12*tick} 0 {12*tick+0.2n} {vdd}
+ {20.5*tick} {vdd} {20.5*tick+0.2n} 0 {28*tick} 0 {28*tick+0.2n} {vdd}
+ {36.5*tick} {vdd} {36.5*tick+0.2n} 0 {44*tick} 0 {44*tick+0.2n} {vdd})
vamplify_source amplify_s 0 pwl(0 {vdd} {4*tick} {vdd} {4*tick+0.2n} 0 {12.5*tick} 0 {12.5*tick+0.2n} {vdd}
+ {20*tick} {vdd} {20*tick+0.2n} 0 {28.5*tick} 0 {28.5*tick+0.2n} {vdd}
+ {36*tick} {vdd} {36*tick+0.2n} 0 {44.5*tick} 0 {44.5*tick+0.2n} {vdd})
rreset_source reset_s reset_in 50
rreset_b_source reset_b_s reset_b_in 50
ramplify_source amplify_s amplify_in 50
xbuffer_reset reset reset_in vdd_ip 0 sg13g2_buf_4
xbuffer_reset_b reset_b reset_b_in vdd_ip 0 sg13g2_buf_4
xbuffer_amplify amplify amplify_in vdd_ip 0 sg13g2_buf_4

* bottom plates: 37.5 mV a side at the amplify edge of conversion 2, a 300 mV residue
vbottom_p bottom_ps vcm_s pwl(0 0 {44.5*tick} 0 {44.5*tick+0.2n} -0.0375)
vbottom_n bottom_ns vcm_s pwl(0 0 {44.5*tick} 0 {44.5*tick+0.2n} 0.0375)
rbottom_p bottom_ps bottomp 50
rbottom_n bottom_ns bottomn 50

* bias and op-amp
xbias speed iopamp ipreamp vdd_ip 0 bias
* the preamp's input diode, as in the stage-1 comparator
xpreamp_diode ipreamp ipreamp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xopamp gate_p gate_n outp outn amplify reset iopamp vcm vdd_ip 0 stage1_opamp

* feedback network of a side: the 16-unit array, Cf and the sum node's load
* The sum-node load (switches, wiring and comparator input, 207 fF) and the output load (stage-2
* array, its switches and wiring, 480 fF) are those of the stage-1 and stage-2 arrays and the
* stage-1 comparator in the amplify state at tt, read from an AC run of those cells.
xsample_p sump bottomp cap_cmim w=4.5u l=4.5u m=16
xsample_n sumn bottomn cap_cmim w=4.5u l=4.5u m=16
xfeedback_p sump outp cap_cmim w=4.5u l=4.5u m=4
xfeedback_n sumn outn cap_cmim w=4.5u l=4.5u m=4
xsum_load_p sump 0 cparasitic C=207f
xsum_load_n sumn 0 cparasitic C=207f
xout_load_p outp 0 cparasitic C=480f
xout_load_n outn 0 cparasitic C=480f

* Cf clear switches as in the stage-1 array
xclear_pn outp reset sump 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xclear_pp outp reset_b sump vdd_ip sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclear_nn outn reset sumn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xclear_np outn reset_b sumn vdd_ip sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* loop break at the op-amp inputs (inn is sump, inp is sumn)
vbreak_n gate_n sump dc 0 ac 0
vbreak_p gate_p sumn dc 0 ac 0
iinject_n 0 sump dc 0 ac 0
iinject_p 0 sumn dc 0 ac 0

* booster loops: current into the cascode gates, and capacitors that hold the boosters' inputs
* for the open-loop run only
ibooster_a 0 xopamp.gna dc 0 ac 0
ibooster_b 0 xopamp.gnb dc 0 ac 0
cbooster_open_a xopamp.xsa 0 1e-15
cbooster_open_b xopamp.xsb 0 1e-15

* DC paths for the AC analysis: each Cf and CMFB capacitor gets 100 Mohm in series with a source
* at its voltage; they open 1 ns into the transient
vrelease release 0 pwl(0 1 1n 0)
* Each hold starts closed: a switch otherwise enters the operating point after a transient in
* its last, open state, and ngspice then fell back to a transient operating point with the sum
* nodes floating at 0.46 V (schematic op-amp, ss_cold, speed 0).
.model hold_switch sw vt=0.5 vh=0.1 ron=100meg roff=1e13
vhold_fp sump hold_fp dc 0
shold_fp hold_fp outp release 0 hold_switch on
vhold_fn sumn hold_fn dc 0
shold_fn hold_fn outn release 0 hold_switch on
vhold_cc1 outp hold_cc1 dc 0.1
shold_cc1 hold_cc1 xopamp.cmfb release 0 hold_switch on
vhold_cc2 outn hold_cc2 dc 0.1
shold_cc2 hold_cc2 xopamp.cmfb release 0 hold_switch on
vhold_cs1 xopamp.c1t hold_cs1 dc 0.1
shold_cs1 hold_cs1 xopamp.c1b release 0 hold_switch on
vhold_cs2 xopamp.c2t hold_cs2 dc 0.1
shold_cs2 hold_cs2 xopamp.c2b release 0 hold_switch on

.control
set num_threads=1
* start the CMFB capacitors at their refresh voltage, vcm less the bias level
op
let refresh = v(vcm) - v(iopamp)
alter vhold_cc1 dc = $&refresh
alter vhold_cc2 dc = $&refresh
alter vhold_cs1 dc = $&refresh
alter vhold_cs2 dc = $&refresh

* two conversions at zero residue, then the step
let stop = 84.5 * tick_value
let step = tick_value / 50
save v(xopamp.gna) v(xopamp.gnb) v(outp) v(outn) v(sump) v(sumn) v(gate_p) v(gate_n) i(vbreak_n) i(vbreak_p) i(vsupply)
save v(xopamp.cmfb) v(xopamp.c1t) v(xopamp.c1b) v(xopamp.c2t) v(xopamp.c2b)
tran $&step $&stop

* residue at the end of amplify, 7 ticks after the step, against its settled value
let residue = v(outp) - v(outn)
let t_step = 44.5 * tick_value
let t_end = t_step + 7 * tick_value
let t_final = 84 * tick_value
meas tran residue_before find residue at=$&t_step
meas tran residue_end find residue at=$&t_end
meas tran residue_final find residue at=$&t_final
let step_error_mv = 1000 * abs(residue_end - residue_final)
let residue_mv = 1000 * (residue_final - residue_before)
print step_error_mv residue_mv

* supply current over conversion 1, both cells
let t_from = 20 * tick_value
let t_to = 36 * tick_value
meas tran supply_current avg i(vsupply) from=$&t_from to=$&t_to
let supply_ua = -1e6 * supply_current
print supply_ua

* holds from the end of conversion 1, at zero residue
let t_hold = 35.5 * tick_value
meas tran out_p find v(outp) at=$&t_hold
meas tran out_n find v(outn) at=$&t_hold
meas tran sum_p find v(sump) at=$&t_hold
meas tran sum_n find v(sumn) at=$&t_hold
* input offset: the loop holds the op-amp's input (sumn less sump) at minus its offset
let input_offset_mv = 1000 * (sum_p - sum_n)
print input_offset_mv
meas tran cmfb find v(xopamp.cmfb) at=$&t_hold
meas tran c1t find v(xopamp.c1t) at=$&t_hold
meas tran c1b find v(xopamp.c1b) at=$&t_hold
meas tran c2t find v(xopamp.c2t) at=$&t_hold
meas tran c2b find v(xopamp.c2b) at=$&t_hold
let cm_transient = (out_p + out_n) / 2
set cm_transient = "$&cm_transient"
let held_fp = sum_p - out_p
let held_fn = sum_n - out_n
let held_cc1 = out_p - cmfb
let held_cc2 = out_n - cmfb
let held_cs1 = c1t - c1b
let held_cs2 = c2t - c2b
alter vhold_fp dc = $&held_fp
alter vhold_fn dc = $&held_fn
alter vhold_cc1 dc = $&held_cc1
alter vhold_cc2 dc = $&held_cc2
alter vhold_cs1 dc = $&held_cs1
alter vhold_cs2 dc = $&held_cs2
* time 0 of the phase and step sources is the amplify state at zero residue
op
let cm_op = (v(outp) + v(outn)) / 2
let cm_difference = abs(cm_op - $cm_transient)
echo "cm_transient_v = $cm_transient"
echo "cm_op_v = $&cm_op"
if cm_difference > 0.01
  echo "error: the operating point's output common mode is $&cm_op V against $cm_transient V in the transient"
  quit 1
end

* differential loop by Tian's method: voltage injection, then current injection
alter vbreak_n ac = 0.5
alter vbreak_p ac = -0.5
ac dec 20 10 3g
let gate_difference = v(gate_n) - v(gate_p)
let return_voltage = -(v(sump) - v(sumn)) / gate_difference
let opamp_gain = (v(outp) - v(outn)) / (v(gate_p) - v(gate_n))
set voltage_run = $curplot
alter vbreak_n ac = 0
alter vbreak_p ac = 0
alter iinject_n ac = 0.5
alter iinject_p ac = -0.5
ac dec 20 10 3g
let forward = -(i(vbreak_n) - i(vbreak_p)) / 2
let return_current = (1 - forward) / forward
let loop = ({$voltage_run}.return_voltage * return_current - 1) / ({$voltage_run}.return_voltage + return_current + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
let gain_db = db({$voltage_run}.opamp_gain)
meas ac dc_gain_db find gain_db at=10
meas ac crossover when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let phase_margin_deg = 180 + crossover_phase
let crossover_mhz = crossover / 1e6
print phase_margin_deg crossover_mhz

* booster loops by Blackman's formula, as in the loop bench
alter iinject_n ac = 0
alter iinject_p ac = 0
alter ibooster_a ac = 0.5
alter ibooster_b ac = -0.5
alter cbooster_open_a c = 1
alter cbooster_open_b c = 1
ac dec 20 1meg 10g
let impedance_open = v(xopamp.gna) - v(xopamp.gnb)
set open_run = $curplot
alter cbooster_open_a c = 1e-15
alter cbooster_open_b c = 1e-15
ac dec 20 1meg 10g
let impedance_closed = v(xopamp.gna) - v(xopamp.gnb)
let booster_loop = {$open_run}.impedance_open / impedance_closed - 1
let booster_loop_db = db(booster_loop)
let booster_loop_phase = 180 * cph(booster_loop) / pi
meas ac booster_crossover when booster_loop_db=0
meas ac booster_crossover_phase find booster_loop_phase when booster_loop_db=0
let booster_phase_margin_deg = 180 + booster_crossover_phase
let booster_crossover_mhz = booster_crossover / 1e6
print booster_phase_margin_deg booster_crossover_mhz
.endc
.end
