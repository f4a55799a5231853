stage-1 comparator input offset at its converter timing, found by a bounded binary search

.param tick=6.25n start=1n vd=0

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

* differential input about vcm, each side loaded as a stage-1 top plate
vinp inp_source cm {vd/2}
vinn inn_source cm {-vd/2}
rinp inp_source inp 50
rinn inn_source inn 50
xarrayp inp cm cap_cmim w=18u l=18u m=1 mm_ok=1
xarrayn inn cm cap_cmim w=18u l=18u m=1 mm_ok=1
xwirep inp 0 cparasitic C=50f
xwiren inn 0 cparasitic C=50f

* preamp on one tick before the first latch pulse, as in tick 4 of a conversion
vpreamp preamp_source 0 pulse(0 {vdd} {start-0.1n} 0.2n 0.2n {4.5*tick-0.2n} {16*tick})
rpreamp preamp_source preamp_drive 50
xpreamp_buffer preamp_en preamp_drive vdd 0 sg13g2_buf_4
vlatch latch_source 0 pulse(0 {vdd} {start+tick-0.1n} 0.2n 0.2n {0.5*tick-0.2n} {tick})
rlatch latch_source latch_drive 50
xlatch_buffer latch latch_drive vdd 0 sg13g2_buf_4

xdut inp inn preamp_en latch ipreamp outp outn vdd 0 stage1_comparator
xloadp outp 0 cparasitic C=5f
xloadn outn 0 cparasitic C=5f

* Each step runs from the operating point to 125 ps before the first latch pulse ends
* (start + 1.5 tick), where the logic reads the decision. The mismatch draw stays the
* same across reset. A 50 ps step gives the same offsets as 10 ps at a third of the time.
.control
set num_threads=1
save v(outp) v(outn) v(xdut.set) v(xdut.reset) v(vdd) v(ipreamp)
let low = -0.04
let high = 0.04
let undecided = 0
repeat 12
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 50p 10.25n
  let last = length(time) - 1
  if abs(v(xdut.set)[last] - v(xdut.reset)[last]) < v(vdd)[last] / 2
    let undecided = undecided + 1
  end
  if v(ipreamp)[last] < 0.25
    let undecided = undecided + 1
  end
  if v(outp)[last] > v(outn)[last]
    let high = middle
  else
    let low = middle
  end
end

* no figure when a step found the latch undecided or the bias off
if undecided = 0
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
else
  echo comparator_offset: the latch was undecided or the bias was off in a search step
end
.endc
.end
