stage-1 op-amp loop gain in the amplify phase, differential and common mode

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
* The run starts at tick 12 of a conversion, so time 0 and the operating point of the AC
* analyses are the amplify state. Each later conversion starts at 4 + 16 k ticks.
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
* the two-unit group moves to the references at one amplify edge only, a 300 mV residue step;
* step_at puts it after the end of the first transient until the step runs move it to conversion 0
.param step_at = 44.5
vstep_source step_s 0 pulse(0 {vdd} {step_at * tick} 200p 200p {7.5 * tick - 200p} {1000 * tick})
rstep_source step_s step_in 50
xbuffer_step step step_in vdd_ip 0 sg13g2_buf_4
xbuffer_reset reset reset_in vdd_ip 0 sg13g2_buf_4
xbuffer_amplify amplify amplify_in vdd_ip 0 sg13g2_buf_4
xbuffer_track2 track2 track2_in vdd_ip 0 sg13g2_buf_4
xbuffer_sample2 sample2 sample2_in vdd_ip 0 sg13g2_buf_4
xbuffer_track1 track1 track1_in vdd_ip 0 sg13g2_buf_4
xbuffer_sample1 sample1 sample1_in vdd_ip 0 sg13g2_buf_4
xbuffer_preamp preamp_en preamp_in vdd_ip 0 sg13g2_buf_4

* bias, op-amp and its loads, wired as in stage 1; the SAR codes stay at zero, so the residue is zero
xbias speed iopamp ipreamp vdd_ip 0 bias
xopamp gate_p gate_n outp outn amplify reset iopamp vcm vdd_ip 0 stage1_opamp
xdac botp[4] botp[3] botp[2] botp[1] botp[0] botn[4] botn[3] botn[2] botn[1] botn[0] topp topn sump sumn outp outn
+ 0 0 step 0 0 0 0 0 track1 sample1 amplify reset vrefp vrefn vcm vdd_ip 0 stage1_dac
* The comparator's preamp loads the top plates behind the amplify switches; it is on from tick 3
* to the end of tick 15, and its latch stays low, since it decides only in ticks 4 to 7.
xcomparator topn topp preamp_en 0 ipreamp cmp1 cmp1_b vdd_ip 0 stage1_comparator
xstage2 outp outn top2p top2n 0 0 0 0 0 0 0 0 0 0 0 0 track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac

* booster loops: current into the cascode gates, and capacitors that hold the boosters' inputs
* for the open-loop run only
ibooster_a 0 xopamp.gna dc 0 ac 0
ibooster_b 0 xopamp.gnb dc 0 ac 0
cbooster_open_a xopamp.xsa 0 1e-15
cbooster_open_b xopamp.xsb 0 1e-15

* loop break at the op-amp inputs (inn is sump, inp is sumn)
vbreak_n gate_n sump dc 0 ac 0
vbreak_p gate_p sumn dc 0 ac 0
iinject_n 0 sump dc 0 ac 0
iinject_p 0 sumn dc 0 ac 0

* DC paths: each CMFB capacitor and each Cf gets 100 Mohm in series with a source at its voltage.
* The paths hold the operating points and open 1 ns into the transient, so the switched
* capacitors run free from their refresh voltage; 1 Tohm would lose to switch leakage at DC.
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
* the amplify switches' bootstrap capacitor, which holds no charge at an operating point
vhold_boost xdac.amp_boost hold_boost dc {0.85 * vdd}
shold_boost hold_boost xdac.amp_base release 0 hold_switch on

* common-mode loop by Blackman's formula at the CMFB node: holding the tail node at AC ground
* opens the loop, since the controlled tail's current then no longer reaches the outputs
icmfb 0 xopamp.cmfb dc 0 ac 0
ccm_open xopamp.s 0 1e-15

.control
set num_threads=1
* start the CMFB capacitors at their refresh voltage, vcm less the bias level
op
let refresh = v(vcm) - v(iopamp)
alter vhold_cc1 dc = $&refresh
alter vhold_cc2 dc = $&refresh
alter vhold_cs1 dc = $&refresh
alter vhold_cs2 dc = $&refresh

* switching phases, ending at tick 14 of the second conversion
let stop = (4 + 16 + 14) * tick_value
* ngspice caps its time step at the print step, so the step follows the tick
let step = tick_value / 100
save v(outp) v(outn) v(sump) v(sumn) v(gate_p) v(gate_n) i(vbreak_n) i(vbreak_p)
save v(xopamp.gna) v(xopamp.gnb) v(xopamp.cmfb) v(xopamp.c1t) v(xopamp.c1b) v(xopamp.c2t) v(xopamp.c2b)
save v(xdac.amp_boost) v(xdac.amp_base)
tran $&step $&stop
let last = length(time) - 1
let cm_transient = (v(outp)[last] + v(outn)[last]) / 2
set cm_transient = "$&cm_transient"
let held_fp = v(sump)[last] - v(outp)[last]
let held_fn = v(sumn)[last] - v(outn)[last]
let held_cc1 = v(outp)[last] - v(xopamp.cmfb)[last]
let held_cc2 = v(outn)[last] - v(xopamp.cmfb)[last]
let held_cs1 = v(xopamp.c1t)[last] - v(xopamp.c1b)[last]
let held_cs2 = v(xopamp.c2t)[last] - v(xopamp.c2b)[last]
let held_boost = v(xdac.amp_boost)[last] - v(xdac.amp_base)[last]

* close both loops at DC with what the transient left on the capacitors
alter vhold_fp dc = $&held_fp
alter vhold_fn dc = $&held_fn
alter vhold_cc1 dc = $&held_cc1
alter vhold_cc2 dc = $&held_cc2
alter vhold_cs1 dc = $&held_cs1
alter vhold_cs2 dc = $&held_cs2
alter vhold_boost dc = $&held_boost
set held_fp_value = "$&held_fp"
set held_fn_value = "$&held_fn"
set held_cc1_value = "$&held_cc1"
set held_cc2_value = "$&held_cc2"
set held_cs1_value = "$&held_cs1"
set held_cs2_value = "$&held_cs2"
set held_boost_value = "$&held_boost"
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
* measure.loop takes the crossover and phase margin from this table, and fails the run when the
* loop crosses unity more than once or stays near it over more than an octave
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_phase

* booster loops by Blackman's formula: the impedance at the cascode gates with the boosters'
* inputs held at AC ground, against the impedance with the loops closed
* Holding the follower outputs also puts the followers' gate capacitance on the cascode sources,
* which moves the booster phase by about one degree near its crossover.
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
alter ibooster_a ac = 0
alter ibooster_b ac = 0

* common-mode loop: the impedance at the CMFB node with the tail node held, against the
* impedance with the loop closed
alter iinject_n ac = 0
alter iinject_p ac = 0
alter icmfb ac = 1
alter ccm_open c = 1
ac dec 20 1k 3g
let cm_impedance_open = v(xopamp.cmfb)
set cm_open_run = $curplot
alter ccm_open c = 1e-15
ac dec 20 1k 3g
let cm_loop = {$cm_open_run}.cm_impedance_open / v(xopamp.cmfb) - 1
let cm_loop_db = db(cm_loop)
let cm_loop_phase = 180 * cph(cm_loop) / pi
meas ac cm_crossover when cm_loop_db=0
meas ac cm_crossover_phase find cm_loop_phase when cm_loop_db=0
let cm_phase_margin_deg = 180 + cm_crossover_phase
let cm_crossover_mhz = cm_crossover / 1e6
print cm_phase_margin_deg cm_crossover_mhz

* residue step of conversion 0 at the end of amplify, against the same step with the clock four
* times slower, and the fast step's waveform for its overshoot; reset restores the netlist's hold
* voltages, so they are set again
set fast_tick = "$&tick_value"
let slow_tick = 4 * tick_value
set slow_tick = "$&slow_tick"
alterparam step_at = 12.5
reset
alter vhold_fp dc = $held_fp_value
alter vhold_fn dc = $held_fn_value
alter vhold_cc1 dc = $held_cc1_value
alter vhold_cc2 dc = $held_cc2_value
alter vhold_cs1 dc = $held_cs1_value
alter vhold_cs2 dc = $held_cs2_value
alter vhold_boost dc = $held_boost_value
let stop = 20 * $fast_tick
let step = $fast_tick / 50
tran $&step $&stop
let residue = v(outp) - v(outn)
let t_end = 19.5 * $fast_tick
meas tran residue_fast find residue at=$&t_end
set residue_fast_value = "$&residue_fast"
let t_start = 12.5 * $fast_tick
set step_window = "$&t_start $&t_end"
wrdata step.txt residue
alterparam tick = $slow_tick
reset
alter vhold_fp dc = $held_fp_value
alter vhold_fn dc = $held_fn_value
alter vhold_cc1 dc = $held_cc1_value
alter vhold_cc2 dc = $held_cc2_value
alter vhold_cs1 dc = $held_cs1_value
alter vhold_cs2 dc = $held_cs2_value
alter vhold_boost dc = $held_boost_value
let stop = 20 * $slow_tick
let step = $slow_tick / 50
tran $&step $&stop
let residue = v(outp) - v(outn)
let t_end = 19.5 * $slow_tick
meas tran residue_slow find residue at=$&t_end
let step_error_mv = 1000 * abs($residue_fast_value - residue_slow)
print step_error_mv
echo "start end settled" > step_window.txt
echo "$step_window $&residue_slow" >> step_window.txt
.endc
.end
