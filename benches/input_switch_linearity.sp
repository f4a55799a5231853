input switches and stage-1 array sampling a full-scale 1.09 MHz sine, 64 coherent samples at 10 MS/s

.param tick = 6.25n
.param period = {16 * tick}
.csparam tick_value = {tick}
.csparam half_vdd = {vdd / 2}

* 7 cycles in 64 conversions of 16 ticks; the sine starts at the first counted sample
.param samples = 64
.param cycles = 7
.param warm_up = 2
.param frequency = {cycles / (samples * period)}
.param first_sample = {(warm_up * 16 + 3.5) * tick}
.csparam samples_value = {samples}
.csparam warm_up_value = {warm_up}

* supply, references and common mode
vsupply supply_source 0 {vdd}
rsupply supply_source vdd_ip 1
vrefp_source vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 10
vrefn_source vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 10
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 10

* full-scale differential sine, 0.3 to 0.9 V a side, through 50 ohm
vinp_source inp_source 0 sin(0.6 0.3 {frequency} {-first_sample})
vinn_source inn_source 0 sin(0.6 -0.3 {frequency} {-first_sample})
rinp inp_source vinp 50
rinn inn_source vinn 50

* phases of each conversion through 50 ohm, 200 ps edges and the kit's buffers: track from the
* middle of tick 0 to the end of tick 3, top plates at vcm until the middle of tick 3
vtrack_source track_s 0 pulse(0 {vdd} {0.5 * tick} 200p 200p {3.5 * tick - 200p} {period})
vsample_source sample_s 0 pulse(0 {vdd} {0.5 * tick} 200p 200p {3 * tick - 200p} {period})
rtrack_source track_s track_in 50
rsample_source sample_s sample_in 50
xbuffer_track track track_in vdd_ip 0 sg13g2_buf_4
xbuffer_sample sample sample_in vdd_ip 0 sg13g2_buf_4

* input switches and the array; the SAR codes stay at zero, so the bottom plates return to vcm
* in hold, and amplify and the op-amp reset stay low
xinputp vinp botp4 botp3 botp2 botp1 botp0 track vdd_ip 0 input_switch
xinputn vinn botn4 botn3 botn2 botn1 botn0 track vdd_ip 0 input_switch
xdac botp4 botp3 botp2 botp1 botp0 botn4 botn3 botn2 botn1 botn0 topp topn sump sumn outp outn
+ 0 0 0 0 0 0 0 0 track sample 0 0 vrefp vrefn vcm vdd_ip 0 stage1_dac

.control
set num_threads=1
save v(sample) v(topp) v(topn) v(botp4) v(botp3) v(botp2) v(botp1) v(botp0) v(botn4) v(botn3) v(botn2) v(botn1) v(botn0)
let stop = (warm_up_value + samples_value + 1) * 16 * tick_value
tran 0.2n $&stop

* the sampled input is the differential charge on the array where the top plates open, in volts
* of input: units 8, 4, 2, 1 and 1 of 16
let sampled_p = (8 * v(botp4) + 4 * v(botp3) + 2 * v(botp2) + v(botp1) + v(botp0)) / 16 - v(topp)
let sampled_n = (8 * v(botn4) + 4 * v(botn3) + 2 * v(botn2) + v(botn1) + v(botn0)) / 16 - v(topn)
let sampled = sampled_p - sampled_n
echo "sample time value" > samples.txt
let previous = 0
let n = 0
repeat $&samples_value
  let search_from = ((warm_up_value + n) * 16 + 2) * tick_value
  meas tran instant when v(sample)=$&half_vdd fall=1 td=$&search_from
  * a failed search keeps the last instant, so a sample that does not advance stops the run
  if instant < previous + 8 * tick_value
    echo "error: sample $&n at $&instant s does not follow the one at $&previous s"
    quit 1
  end
  meas tran value find sampled at=$&instant
  echo "$&n $&instant $&value" >> samples.txt
  let previous = instant
  let n = n + 1
end
.endc
.end
