bias generator start-up from a supply ramp and from the zero-current state

* supply ramp from 0 V in 10 us
vramp ramp_source 0 pwl(0 0 10u {vdd} 20u {vdd})
rramp ramp_source ramp_vdd 1
espeed1 speed1 0 ramp_vdd 0 {speed}
vcm1 vcm1_source 0 pwl(0 0 10u {vcm} 20u {vcm})
rvcm1 vcm1_source vcm1 10
xbias1 speed1 iopamp1 ipreamp1 ramp_vdd 0 bias
vmeter1 iopamp1 iopamp1_load 0
xamp1 vcm1 vcm1 outp1 outn1 0 0 iopamp1_load vcm1 ramp_vdd 0 stage1_opamp
xcmp1 vcm1 vcm1 0 0 ipreamp1 cmpp1 cmpn1 ramp_vdd 0 stage1_comparator

* supply up, generator held in its zero-current state until 1 ns
* The clamps are bench fixtures on inner nodes: the operating point at time 0 is then the
* zero-current state with every other node consistent with the supply already up.
vsupply supply_source 0 {vdd}
rsupply supply_source zero_vdd 1
espeed2 speed2 0 zero_vdd 0 {speed}
vcm2 vcm2_source 0 {vcm}
rvcm2 vcm2_source vcm2 10
xbias2 speed2 iopamp2 ipreamp2 zero_vdd 0 bias
vmeter2 iopamp2 iopamp2_load 0
xamp2 vcm2 vcm2 outp2 outn2 0 0 iopamp2_load vcm2 zero_vdd 0 stage1_opamp
xcmp2 vcm2 vcm2 0 0 ipreamp2 cmpp2 cmpn2 zero_vdd 0 stage1_comparator
vhold hold 0 pwl(0 1 1n 0)
sclamp1 xbias2.nbias 0 hold 0 clamp
sclamp2 zero_vdd xbias2.pbias hold 0 clamp
.model clamp sw vt=0.5 vh=0.1 ron=10 roff=1e13

.control
set num_threads=1
* a 5 ns step limit keeps a generator that starts late from leakage from stopping the run
tran 5n 20u 0 5n
let ramp_supply = v(ramp_vdd)
let ramp_ibias = i(vmeter1)
let zero_ibias = i(vmeter2)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.txt ramp_supply ramp_ibias zero_ibias
.endc
.end
