stage-1 comparator threshold on the real array through its four decisions, found by bounded binary searches

.include ../spice/control.spice
.include ../spice/stage1.spice

.param tick = 6.25n
.param t0 = {5 * tick}
.param vin = 0
.csparam tick_value = {tick}
.csparam half_vdd = {vdd / 2}

* Conversion 0 converts the opposite sign 5 mV further out, which leaves the opposite code's
* history, and conversion 1 converts vin. The history level is never zero, where the operating
* point failed at tt.
.param history = {vin >= 0 ? -vin - 0.005 : -vin + 0.005}
vlevel level 0 pwl(0 {history} {t0+10*tick} {history} {t0+10*tick+0.2n} {vin})

.ic v(xstage1.xopamp.cmfb)={vdd < 1.1 ? 0.565 : (vdd > 1.3 ? 0.416 : 0.494)} v(resp)=0.6 v(resn)=0.6 v(xstage1.sump)=0.6 v(xstage1.sumn)=0.6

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
vspeed speed_source 0 {vdd}
rspeed speed_source speed 50
vcmp2 cmp2 0 0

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
xload resp resn top2p top2n 0 0 0 0 0 0 0 0 0 0 0 0 track2 sample2 vrefp vrefn vcm vdd_ip 0 stage2_dac

* Each step runs two conversions and reads conversion 1's decisions in the middle of its tick 9,
* after the fourth has switched the array. The first decision's threshold is near 0 and the
* fourth's, after up, down, down, near 75 mV.
.control
set num_threads=1
save v(up1[3]) v(up1[0]) v(dn1[0]) v(level)
let stop = 31 * tick_value
let t_read = 30.5 * tick_value
* every vector that the loops set exists before the first tran, since a vector first made
* after it would belong to that tran's plot and vanish with the next one
let mismatched = 0
let threshold_first = 0
let threshold_fourth = 0
let decision = 1
repeat 2
  let center = 0
  if decision eq 4
    let center = 0.075
  end
  let low = center - 0.02
  let high = center + 0.02
  repeat 8
    let middle = (low + high) / 2
    alterparam vin = $&middle
    reset
    tran 0.5n $&stop
    meas tran up_bit find v(up1[3]) at=$&t_read
    meas tran four_up find v(up1[0]) at=$&t_read
    meas tran four_down find v(dn1[0]) at=$&t_read
    let above = 0
    if decision eq 1
      if up_bit gt half_vdd
        let above = 1
      end
    else
      if four_up gt half_vdd
        let above = 1
      end
      let below = 0
      if four_down gt half_vdd
        let below = 1
      end
      if above eq below
        let mismatched = mismatched + 1
      end
    end
    if above eq 1
      let high = middle
    else
      let low = middle
    end
  end
  if decision eq 1
    let threshold_first = (low + high) / 2 - center
  else
    let threshold_fourth = (low + high) / 2 - center
  end
  let decision = 4
end

* no figure when the fourth decision set both or neither of its switches
if mismatched = 0
  let first_threshold_mv = 1000 * threshold_first
  let fourth_threshold_mv = 1000 * threshold_fourth
  print first_threshold_mv fourth_threshold_mv
else
  echo comparator_in_stage: the fourth decision set both or neither of its switches
end
.endc
.end
