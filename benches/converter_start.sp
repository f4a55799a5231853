whole converter started from its operating point at a DC input, three conversions

.include ../spice/control.spice
.include ../spice/stage1.spice
.include ../spice/converter.spice

.param tick = {25n - 18.75n * speed}
.param t0 = {5 * tick}
.csparam tick_value = {tick}
.csparam t0_value = {t0}
.csparam half_vdd = {vdd / 2}
.csparam max_step = {tick / 5}

* the input in volts, differential, swept by the configuration
.param level = 0

* While reset_n is low the drivers hold both arrays' top plates at vcm and the op-amp in its
* reset, so the operating point needs no initial condition but the CMFB node's. That node has
* only capacitors by design and starts at its settled value of the corner, told apart by the
* supply, as it would after earlier conversions; it does not depend on the input.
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

* input, held from the operating point on
vlevel level 0 {level}
vinput_cm input_cm 0 0.6
einp inp_source input_cm level 0 0.5
einn inn_source input_cm level 0 -0.5
rinp inp_source vinp 50
rinn inn_source vinn 50

xconverter vinp vinn clk reset_n speed_pin d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid vrefp vrefn vcm vdd_ip 0 converter

.control
set num_threads=1
save v(level) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
let stop = t0_value + (3 * 16 + 13) * tick_value
tran 0.5n $&stop 0 $&max_step

* codes of conversion n are read at tick 12 of conversion n + 1
echo "conversion level dout" > codes.txt
let n = 0
repeat 3
  let t_read = t0_value + (16 * (n + 1) + 12) * tick_value
  meas tran level_now find v(level) at=$&t_read
  let code = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran bit_now find v($bit) at=$&t_read
    if bit_now gt half_vdd
      let code = code + weight
    end
    let weight = weight / 2
  end
  echo "$&n $&level_now $&code" >> codes.txt
  let n = n + 1
end
.endc
.end
