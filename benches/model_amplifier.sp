error model: op-amp gain, feedback factor, residue noise and residue steps in the amplify phase

.param tick = {25n - 18.75n * speed}
.csparam tick_value = {tick}

* supply, references and common mode
vsupply supply_source 0 {vdd}
rsupply supply_source vdd_ip 1
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10
vspeed speed_source 0 {vdd * speed}
rspeed speed_source speed 50

* phases through 50 ohm, 200 ps edges and the kit's buffers
* The run starts at tick 12 of a conversion, in amplify, and conversion k starts at 4 + 16 k ticks.
vreset_source reset_s 0 pulse(0 {vdd} {4.5 * tick} 200p 200p {7.5 * tick - 200p} {16 * tick})
vamplify_source amplify_s 0 pulse({vdd} 0 {4 * tick} 200p 200p {8.5 * tick - 200p} {16 * tick})
vtrack2_source track2_s 0 pulse({vdd} 0 {4 * tick} 200p 200p {8 * tick - 200p} {16 * tick})
vsample2_source sample2_s 0 pulse({vdd} 0 {3.5 * tick} 200p 200p {8 * tick - 200p} {16 * tick})
vtrack1_source track1_s 0 pulse(0 {vdd} {4.5 * tick} 200p 200p {3.5 * tick - 200p} {16 * tick})
vsample1_source sample1_s 0 pulse(0 {vdd} {4.5 * tick} 200p 200p {3 * tick - 200p} {16 * tick})
vpreamp_source preamp_s 0 pulse({vdd} 0 {4 * tick} 200p 200p {3 * tick - 200p} {16 * tick})
rreset_source reset_s reset_in 50
ramplify_source amplify_s amplify_in 50
rtrack2_source track2_s track2_in 50
rsample2_source sample2_s sample2_in 50
rtrack1_source track1_s track1_in 50
rsample1_source sample1_s sample1_in 50
rpreamp_source preamp_s preamp_in 50
xbuffer_reset reset reset_in vdd_ip 0 sg13g2_buf_4
xbuffer_amplify amplify amplify_in vdd_ip 0 sg13g2_buf_4
xbuffer_track2 track2 track2_in vdd_ip 0 sg13g2_buf_4
xbuffer_sample2 sample2 sample2_in vdd_ip 0 sg13g2_buf_4
xbuffer_track1 track1 track1_in vdd_ip 0 sg13g2_buf_4
xbuffer_sample1 sample1 sample1_in vdd_ip 0 sg13g2_buf_4
xbuffer_preamp preamp_en preamp_in vdd_ip 0 sg13g2_buf_4

* Residue steps: the 2-unit and 1-unit groups move from vcm to the references at the amplify edge
* of one conversion each (tick 8.5) and back at its end, with the input sampled at zero. A group
* moved up on both sides gives -(units / 4) (vrefp - vrefn) of residue. Conversions 0 and 5 step
* nothing.
.param step_width = {7.5 * tick}
.param period = {16 * tick}
vup1_source up1_s 0 pulse(0 {vdd} {12.5 * tick + 1 * period} 200p 200p {step_width - 200p} {1000 * tick})
vdn1_source dn1_s 0 pulse(0 {vdd} {12.5 * tick + 2 * period} 200p 200p {step_width - 200p} {1000 * tick})
vup0_source up0_s 0 pulse(0 {vdd} {12.5 * tick + 3 * period} 200p 200p {step_width - 200p} {1000 * tick})
vdn0_source dn0_s 0 pulse(0 {vdd} {12.5 * tick + 4 * period} 200p 200p {step_width - 200p} {1000 * tick})
rup1_source up1_s up1_in 50
rdn1_source dn1_s dn1_in 50
rup0_source up0_s up0_in 50
rdn0_source dn0_s dn0_in 50
xbuffer_up1 up1 up1_in vdd_ip 0 sg13g2_buf_4
xbuffer_dn1 dn1 dn1_in vdd_ip 0 sg13g2_buf_4
xbuffer_up0 up0 up0_in vdd_ip 0 sg13g2_buf_4
xbuffer_dn0 dn0 dn0_in vdd_ip 0 sg13g2_buf_4

* input switches track a zero input, so the array samples no charge of the previous step
vinput_source input_s 0 {vcm}
rinp input_s vinp 50
rinn input_s vinn 50
xinputp vinp botp[4] botp[3] botp[2] botp[1] botp[0] track1 vdd_ip 0 input_switch
xinputn vinn botn[4] botn[3] botn[2] botn[1] botn[0] track1 vdd_ip 0 input_switch

* bias, op-amp, array, the comparator's preamp on the top plates, and the stage-2 array as load
xbias speed iopamp ipreamp vdd_ip 0 bias
xopamp gate_p gate_n outp outn amplify reset iopamp vcm vdd_ip 0 stage1_opamp
xdac botp[4] botp[3] botp[2] botp[1] botp[0] botn[4] botn[3] botn[2] botn[1] botn[0] topp topn sump sumn outp outn
+ 0 0 up1 up0 0 0 dn1 dn0 track1 sample1 amplify reset vrefp vrefn vcm vdd_ip 0 stage1_dac
xcomparator topn topp preamp_en 0 ipreamp cmp1 cmp1_b vdd_ip 0 stage1_comparator
xload outp outn top2p top2n 0 0 0 0 0 0 0 0 0 0 0 0 track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac

* sampled difference across the stage-2 array's fixed group, for the noise analysis
bsampled sampled 0 v = v(xload.botp_fixed) - v(top2p) - v(xload.botn_fixed) + v(top2n)

* loop break at the op-amp inputs (inn is sump, inp is sumn)
vbreak_n gate_n sump dc 0 ac 0
vbreak_p gate_p sumn dc 0 ac 0
iinject_n 0 sump dc 0 ac 0
iinject_p 0 sumn dc 0 ac 0

* DC paths as in the op-amp loop bench: each CMFB capacitor and each Cf gets 100 Mohm in series
* with a source at its voltage, opened 1 ns into a transient
vrelease release 0 pwl(0 1 1n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=100meg roff=1e13
vhold_fp sump hold_fp dc 0
shold_fp hold_fp outp release 0 hold_switch
vhold_fn sumn hold_fn dc 0
shold_fn hold_fn outn release 0 hold_switch
vhold_cc1 outp hold_cc1 dc 0.1
shold_cc1 hold_cc1 xopamp.cmfb release 0 hold_switch
vhold_cc2 outn hold_cc2 dc 0.1
shold_cc2 hold_cc2 xopamp.cmfb release 0 hold_switch
vhold_cs1 xopamp.c1t hold_cs1 dc 0.1
shold_cs1 hold_cs1 xopamp.c1b release 0 hold_switch
vhold_cs2 xopamp.c2t hold_cs2 dc 0.1
shold_cs2 hold_cs2 xopamp.c2b release 0 hold_switch
* The amplify switches' bootstrap capacitor holds no charge at an operating point. Its hold
* starts closed, since a switch enters an operating point after a transient in its last state.
vhold_boost xdac.amp_boost hold_boost dc {0.85 * vdd}
shold_boost hold_boost xdac.amp_base release 0 hold_switch on

* reltol 1e-3 and trapezoidal integration move the step residues by less than 5 uV against
* reltol 1e-4 and gear at tt, and take 40% less time
.option reltol=1e-3 method=trap

.control
set num_threads=1
* start the CMFB capacitors at their refresh voltage, vcm less the bias level
op
let refresh = v(vcm) - v(iopamp)
alter vhold_cc1 dc = $&refresh
alter vhold_cc2 dc = $&refresh
alter vhold_cs1 dc = $&refresh
alter vhold_cs2 dc = $&refresh

* residue steps in conversions 1 to 4 after a warm-up conversion, ending at tick 14 of conversion 5
save v(outp) v(outn) v(sump) v(sumn) v(xopamp.cmfb) v(xopamp.c1t) v(xopamp.c1b) v(xopamp.c2t) v(xopamp.c2b)
save v(xdac.amp_boost) v(xdac.amp_base)
let stop = (4 + 5 * 16 + 14) * tick_value
let step = tick_value / 20
tran $&step $&stop
* a transient that stopped early leaves no residue to read
let last = length(time) - 1
let reached = time[last]
if reached < stop - 1e-12
  echo "error: the transient stopped at $&reached s of $&stop s"
  quit 1
end
let residue = v(outp) - v(outn)
echo "conversion residue" > steps.txt
let k = 0
repeat 5
  * 0.5 ns before the stage-2 sampling edge at tick 15.5, since the edge kicks the output
  let t_read = (4 + 16 * k + 15.5) * tick_value - 0.5n
  meas tran residue_now find residue at=$&t_read
  echo "$&k $&residue_now" >> steps.txt
  let k = k + 1
end

* close both loops at DC with what the transient left on the capacitors
let cm_transient = (v(outp)[last] + v(outn)[last]) / 2
set cm_transient = "$&cm_transient"
let held_fp = v(sump)[last] - v(outp)[last]
let held_fn = v(sumn)[last] - v(outn)[last]
let held_cc1 = v(outp)[last] - v(xopamp.cmfb)[last]
let held_cc2 = v(outn)[last] - v(xopamp.cmfb)[last]
let held_cs1 = v(xopamp.c1t)[last] - v(xopamp.c1b)[last]
let held_cs2 = v(xopamp.c2t)[last] - v(xopamp.c2b)[last]
let held_boost = v(xdac.amp_boost)[last] - v(xdac.amp_base)[last]
alter vhold_fp dc = $&held_fp
alter vhold_fn dc = $&held_fn
alter vhold_cc1 dc = $&held_cc1
alter vhold_cc2 dc = $&held_cc2
alter vhold_cs1 dc = $&held_cs1
alter vhold_cs2 dc = $&held_cs2
alter vhold_boost dc = $&held_boost
save all
op
let cm_op = (v(outp) + v(outn)) / 2
let cm_difference = abs(cm_op - $cm_transient)
if cm_difference > 0.01
  echo "error: the operating point's output common mode is $&cm_op V against $cm_transient V in the transient"
  quit 1
end

* differential loop by Tian's method: voltage injection, then current injection
alter vbreak_n ac = 0.5
alter vbreak_p ac = -0.5
ac dec 10 10 100meg
let opamp_gain = (v(outp) - v(outn)) / (v(gate_p) - v(gate_n))
let return_voltage = -(v(sump) - v(sumn)) / (v(gate_n) - v(gate_p))
set voltage_run = $curplot
alter vbreak_n ac = 0
alter vbreak_p ac = 0
alter iinject_n ac = 0.5
alter iinject_p ac = -0.5
ac dec 10 10 100meg
let forward = -(i(vbreak_n) - i(vbreak_p)) / 2
let return_current = (1 - forward) / forward
let loop = ({$voltage_run}.return_voltage * return_current - 1) / ({$voltage_run}.return_voltage + return_current + 2)
let gain_db = db({$voltage_run}.opamp_gain)
let beta = mag(loop / {$voltage_run}.opamp_gain)
meas ac dc_gain_db find gain_db at=10
meas ac feedback_factor find beta at=1meg
echo "dc_gain_db $&dc_gain_db" > amplifier.txt
echo "feedback_factor $&feedback_factor" >> amplifier.txt
alter iinject_n ac = 0
alter iinject_p ac = 0

* sampled residue noise: op-amp, switches and stage-2 array, from 100 kHz, above the holds' corner
alter vcm_source ac = 1
noise v(sampled) vcm_source dec 10 100k 100g
let noise_v = onoise_total
echo "noise_v $&noise_v" >> amplifier.txt
.endc
.end
