whole converter with a DC input while speed falls from 10 to 2.5 MS/s and rises again

.include ../spice/control.spice
.include ../spice/stage1.spice
.include ../spice/converter.spice

* The clock slows before speed falls and speeds up after speed rises, as the ports require.
* fast_end and slow_end fall on a rising edge of both clocks, so the switch-over leaves no runt pulse.
.param fast = 6.25n slow = 25n
.param fast_end = {25 * 16 * fast} slow_end = {fast_end + 24 * 16 * slow}
.param speed_fall = {fast_end + 2 * slow} speed_rise = {slow_end - 4 * slow}
.param stop = {slow_end + 24 * 16 * fast}
.csparam stop_value = {stop}

* 105.5 LSB above mid-scale, the middle of code 617
.param level = {105.5 * 1.2 / 1024}

* the CMFB node at its settled value of the corner, as in converter_ramp
.ic v(xconverter.xstage1.xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)}

* supply, references and common mode
vsupply supply_source 0 {vdd}
rsupply supply_source vdd_ip 1
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10

* fast, slow, fast clock through 50 ohm with 200 ps edges
vfast fast_clock 0 pulse(0 {vdd} 0 200p 200p {fast / 2 - 200p} {fast})
vslow slow_clock 0 pulse(0 {vdd} 0 200p 200p {slow / 2 - 200p} {slow})
bclock clock_source 0 v = (time < fast_end || time > slow_end) ? v(fast_clock) : v(slow_clock)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {4.25 * fast} 0 {4.25 * fast + 200p} {vdd})
rreset reset_source reset_n 50
vspeed speed_source 0 pwl(0 {vdd} {speed_fall} {vdd} {speed_fall + 200p} 0 {speed_rise} 0 {speed_rise + 200p} {vdd})
rspeed speed_source speed_pin 50

vinput_cm input_cm 0 0.6
vinp inp_source input_cm {level / 2}
vinn inn_source input_cm {-level / 2}
rinp inp_source vinp 50
rinn inn_source vinn 50

xconverter vinp vinn clk reset_n speed_pin d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vrefp vrefn vcm vdd_ip 0 converter

.control
set num_threads=1
save v(speed_pin) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xconverter.track1)
tran 0.5n $&stop_value
linearize
set wr_singlescale
set wr_vecnames
wrdata outputs.txt v(xconverter.track1) v(speed_pin) v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
