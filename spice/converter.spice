.subckt converter vinp vinn clk reset_n speed dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0]
+ valid vrefp vrefn vcm vdd vss
xcontrol clk reset_n speed cmp1 cmp2 track1 sample1 preamp_en latch1 up1[3] up1[2] up1[1] up1[0] dn1[3] dn1[2] dn1[1] dn1[0]
+ opamp_reset amplify track2 sample2 clk2 up2[5] up2[4] up2[3] up2[2] up2[1] up2[0] dn2[5] dn2[4] dn2[3] dn2[2] dn2[1] dn2[0]
+ speed_bias dout[9] dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0] valid vdd vss control
xstage1 vinp vinn resp resn track1 sample1 preamp_en latch1 up1[3] up1[2] up1[1] up1[0] dn1[3] dn1[2] dn1[1] dn1[0]
+ opamp_reset amplify speed_bias cmp1 vrefp vrefn vcm vdd vss stage1
xdac2 resp resn top2p top2n up2[5] up2[4] up2[3] up2[2] up2[1] up2[0] dn2[5] dn2[4] dn2[3] dn2[2] dn2[1] dn2[0]
+ track2 sample2 vrefp vrefn vcm vdd vss stage2_dac
* crossed like stage 1: cmp2 high means the residue is above the stage-2 dac
xcomparator2 top2n top2p clk2 cmp2 cmp2_b vdd vss stage2_comparator
.ends
