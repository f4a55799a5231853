.subckt stage1 vinp vinn outp outn track1 sample1 preamp_en latch1 up1[3] up1[2] up1[1] up1[0]
+ dn1[3] dn1[2] dn1[1] dn1[0] reset amplify speed cmp1 vrefp vrefn vcm vdd vss
xinputp vinp botp[4] botp[3] botp[2] botp[1] botp[0] track1 vdd vss input_switch
xinputn vinn botn[4] botn[3] botn[2] botn[1] botn[0] track1 vdd vss input_switch
xdac botp[4] botp[3] botp[2] botp[1] botp[0] botn[4] botn[3] botn[2] botn[1] botn[0] topp topn sump sumn outp outn
+ up1[3] up1[2] up1[1] up1[0] dn1[3] dn1[2] dn1[1] dn1[0] track1 sample1 amplify reset vrefp vrefn vcm vdd vss stage1_dac
* the comparator sees dac minus input, so its inputs are crossed: cmp1 high means the input is above the dac
xcomparator topn topp preamp_en latch1 ipreamp cmp1 cmp1_b vdd vss stage1_comparator
* the op-amp inverts from sump to outp, through Cf inside the array
xopamp sumn sump outp outn amplify reset iopamp vcm vdd vss stage1_opamp
xbias speed iopamp ipreamp vdd vss bias
.ends
