stage-2 comparator input offset at its converter timing, found by a bounded binary search

.param tick=6.25n start=1n vd=0

* supply and common mode
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 1
vcm cm_source 0 {vcm}
rcm cm_source cm 10

* differential input about vcm, each side loaded as a stage-2 top plate
vinp inp_source cm {vd/2}
vinn inn_source cm {-vd/2}
rinp inp_source inp 50
rinn inn_source inn 50
xarrayp inp cm cap_cmim w=14.5u l=14.5u m=1 mm_ok=1
xarrayn inn cm cap_cmim w=14.5u l=14.5u m=1 mm_ok=1
xwirep inp 0 cparasitic C=20f
xwiren inn 0 cparasitic C=20f

* one clock pulse as in tick 0 of a conversion, through the kit's buffer
vclock clock_source 0 pulse(0 {vdd} {start} 0.2n 0.2n {0.5*tick-0.2n} {tick})
rclock clock_source clock_drive 50
xclock_buffer clk clock_drive vdd 0 sg13g2_buf_4

xdut inp inn clk outp outn vdd 0 stage2_comparator
xloadp outp 0 cparasitic C=5f
xloadn outn 0 cparasitic C=5f

* Each step runs to 125 ps before the first clock pulse ends, where the logic reads the decision.
.control
set num_threads=1
save v(outp) v(outn) v(xdut.set_b) v(xdut.reset_b) v(vdd)
let low = -0.04
let high = 0.04
let undecided = 0
repeat 12
  let middle = (low + high) / 2
  alterparam vd = $&middle
  reset
  tran 20p 4n
  let last = length(time) - 1
  if abs(v(xdut.set_b)[last] - v(xdut.reset_b)[last]) < v(vdd)[last] / 2
    let undecided = undecided + 1
  end
  if abs(v(outp)[last] - v(outn)[last]) < v(vdd)[last] / 2
    let undecided = undecided + 1
  end
  if v(outp)[last] > v(outn)[last]
    let high = middle
  else
    let low = middle
  end
end

* no figure when a step found the latch undecided
if undecided = 0
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
else
  echo stage2_offset: the latch was undecided in a search step
end
.endc
.end
