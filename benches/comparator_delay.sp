decision time of both comparators from their clock to their output, against the input difference

.param tick = 6.25n start = 1n
.param level = 1m sign = 1
.csparam tick_value = {tick}
.csparam start_value = {start}

* supply, common mode and speed
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vcm cm_source 0 {vcm}
rcm cm_source cm 10
vspeed speed_source 0 {vdd}
rspeed speed_source speed 50

* bias generator, with a diode standing for the op-amp on its other output
xbias speed iopamp ipreamp vdd 0 bias
xopamp_diode iopamp iopamp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* Each comparator first decides a 50 mV input of the other sign, so that its output must flip,
* and then sees the level, set in the half tick before its second clock as the arrays set it.
vdifference difference 0 pwl(0 {-0.05 * sign} {start + 1.5 * tick} {-0.05 * sign}
+ {start + 1.5 * tick + 0.2n} {level * sign})
einp inp_source cm difference 0 0.5
einn inn_source cm difference 0 -0.5
rinp inp_source top1p 50
rinn inn_source top1n 50
rinp2 inp_source top2p 50
rinn2 inn_source top2n 50

* inputs loaded as the stage-1 and stage-2 top plates
xarray1p top1p cm cap_cmim w=18u l=18u m=1 mm_ok=1
xarray1n top1n cm cap_cmim w=18u l=18u m=1 mm_ok=1
xwire1p top1p 0 cparasitic C=50f
xwire1n top1n 0 cparasitic C=50f
xarray2p top2p cm cap_cmim w=14.5u l=14.5u m=1 mm_ok=1
xarray2n top2n cm cap_cmim w=14.5u l=14.5u m=1 mm_ok=1
xwire2p top2p 0 cparasitic C=20f
xwire2n top2n 0 cparasitic C=20f

* clocks as the logic's gates give them, through the kit's buffers: the stage-1 preamp on one
* tick before the first latch pulse, the latch and clk2 pulsing every tick for half a tick
vpreamp preamp_source 0 pulse(0 {vdd} {start - 0.1n} 0.2n 0.2n {4.5 * tick - 0.2n} {16 * tick})
rpreamp preamp_source preamp_drive 50
xpreamp_buffer preamp_en preamp_drive vdd 0 sg13g2_buf_4
vclock clock_source 0 pulse(0 {vdd} {start + tick - 0.1n} 0.2n 0.2n {0.5 * tick - 0.2n} {tick})
rlatch clock_source latch_drive 50
xlatch_buffer latch latch_drive vdd 0 sg13g2_buf_4
rclock2 clock_source clock2_drive 50
xclock2_buffer clk2 clock2_drive vdd 0 sg13g2_buf_4

xstage1 top1n top1p preamp_en latch ipreamp cmp1 cmp1_b vdd 0 stage1_comparator
xstage2 top2n top2p clk2 cmp2 cmp2_b vdd 0 stage2_comparator

* outputs loaded as in the chip: about 10 fF of wire to the logic, the routed port net and the
* sg13g2_buf_1 that the flow puts at each of the logic's inputs
xwire_cmp1 cmp1 0 cparasitic C=13f
xport_cmp1 cmp1_logic cmp1 vdd 0 sg13g2_buf_1
xwire_cmp2 cmp2 0 cparasitic C=14f
xport_cmp2 cmp2_logic cmp2 vdd 0 sg13g2_buf_1
xwire_cmp1_b cmp1_b 0 cparasitic C=5f
xwire_cmp2_b cmp2_b 0 cparasitic C=5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clock_source) v(cmp1) v(cmp2) v(vdd)
let stop = start_value + 2.5 * tick_value
echo "index level sign" > decisions.txt
let index = 0
foreach magnitude 0.1 0.01 0.001 0.0001 0.00001
  foreach polarity 1 -1
    alterparam level = $magnitude
    alterparam sign = $polarity
    reset
    tran 10p $&stop
    wrdata decision_$&index v(clock_source) v(cmp1) v(cmp2) v(vdd)
    echo "$&index $magnitude $polarity" >> decisions.txt
    let index = index + 1
  end
end
.endc
.end
