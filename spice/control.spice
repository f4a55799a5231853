.subckt control clk reset_n speed cmp1 cmp2 track1 sample1 preamp_en latch1 up1[3] up1[2] up1[1]
+ up1[0] dn1[3] dn1[2] dn1[1] dn1[0] opamp_reset amplify track2 sample2 clk2 up2[5] up2[4]
+ up2[3] up2[2] up2[1] up2[0] dn2[5] dn2[4] dn2[3] dn2[2] dn2[1] dn2[0] speed_bias dout[9]
+ dout[8] dout[7] dout[6] dout[5] dout[4] dout[3] dout[2] dout[1] dout[0] valid vdd vss

* input bridges, thresholds at half the nominal supply at every corner
ainputs [clk reset_n speed cmp1 cmp2] [logic_clk logic_reset_n logic_speed logic_cmp1
+ logic_cmp2] input_bridge
.model input_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* logic
* The outputs follow the compiled port order: result, then controls, each from its
* highest bit. ngspice does not expand $ROOT; the sign-off tool replaces it with the
* project root, and a deck run by hand needs the path written out. The compiled model
* sees no edge on a reset_n that starts low, so the outputs take their idle levels at the
* first clock cycle with reset_n low and are all low before it.
alogic [logic_clk logic_reset_n logic_speed logic_cmp1 logic_cmp2] [logic_dout_9 logic_dout_8
+ logic_dout_7 logic_dout_6 logic_dout_5 logic_dout_4 logic_dout_3 logic_dout_2 logic_dout_1
+ logic_dout_0 logic_valid logic_track1 logic_sample1 logic_preamp_en logic_latch1 logic_up1_3
+ logic_up1_2 logic_up1_1 logic_up1_0 logic_dn1_3 logic_dn1_2 logic_dn1_1 logic_dn1_0
+ logic_opamp_reset logic_amplify logic_track2 logic_sample2 logic_clk2 logic_up2_5 logic_up2_4
+ logic_up2_3 logic_up2_2 logic_up2_1 logic_up2_0 logic_dn2_5 logic_dn2_4 logic_dn2_3
+ logic_dn2_2 logic_dn2_1 logic_dn2_0 logic_speed_bias] adc_control_logic
.model adc_control_logic d_cosim simulation="$ROOT/build/cosim/adc_control.so" delay=10p

* output bridges
acontrols [logic_track1 logic_sample1 logic_preamp_en logic_latch1 logic_up1_3 logic_up1_2
+ logic_up1_1 logic_up1_0 logic_dn1_3 logic_dn1_2 logic_dn1_1 logic_dn1_0 logic_opamp_reset
+ logic_amplify logic_track2 logic_sample2 logic_clk2 logic_up2_5 logic_up2_4 logic_up2_3
+ logic_up2_2 logic_up2_1 logic_up2_0 logic_dn2_5 logic_dn2_4 logic_dn2_3 logic_dn2_2
+ logic_dn2_1 logic_dn2_0 logic_speed_bias] [drive_track1 drive_sample1 drive_preamp_en
+ drive_latch1 drive_up1_3 drive_up1_2 drive_up1_1 drive_up1_0 drive_dn1_3 drive_dn1_2
+ drive_dn1_1 drive_dn1_0 drive_opamp_reset drive_amplify drive_track2 drive_sample2 drive_clk2
+ drive_up2_5 drive_up2_4 drive_up2_3 drive_up2_2 drive_up2_1 drive_up2_0 drive_dn2_5
+ drive_dn2_4 drive_dn2_3 drive_dn2_2 drive_dn2_1 drive_dn2_0 drive_speed_bias] output_bridge
aresult [logic_dout_9 logic_dout_8 logic_dout_7 logic_dout_6 logic_dout_5 logic_dout_4
+ logic_dout_3 logic_dout_2 logic_dout_1 logic_dout_0 logic_valid] [bridge_dout_9 bridge_dout_8
+ bridge_dout_7 bridge_dout_6 bridge_dout_5 bridge_dout_4 bridge_dout_3 bridge_dout_2
+ bridge_dout_1 bridge_dout_0 bridge_valid] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

* drivers
* reset_n forces sample1, opamp_reset and sample2 high at their drivers (nand2b: A_N or not B),
* which are also their reset levels in the logic. Both arrays' top plates then sit at vcm and the
* op-amp in its reset from power-up, before the logic's registers have seen a clock edge, so the
* switched-capacitor nodes have a DC path at the operating point at any input.
xdrive_track1 track1 drive_track1 vdd vss sg13g2_buf_4
xpark_sample1 park_sample1 drive_sample1 reset_n vdd vss sg13g2_nand2b_1
xdrive_sample1 sample1 park_sample1 vdd vss sg13g2_buf_4
xdrive_preamp_en preamp_en drive_preamp_en vdd vss sg13g2_buf_4
xdrive_latch1 latch1 drive_latch1 vdd vss sg13g2_buf_4
xdrive_up1_3 up1[3] drive_up1_3 vdd vss sg13g2_buf_4
xdrive_up1_2 up1[2] drive_up1_2 vdd vss sg13g2_buf_4
xdrive_up1_1 up1[1] drive_up1_1 vdd vss sg13g2_buf_4
xdrive_up1_0 up1[0] drive_up1_0 vdd vss sg13g2_buf_4
xdrive_dn1_3 dn1[3] drive_dn1_3 vdd vss sg13g2_buf_4
xdrive_dn1_2 dn1[2] drive_dn1_2 vdd vss sg13g2_buf_4
xdrive_dn1_1 dn1[1] drive_dn1_1 vdd vss sg13g2_buf_4
xdrive_dn1_0 dn1[0] drive_dn1_0 vdd vss sg13g2_buf_4
xpark_opamp_reset park_opamp_reset drive_opamp_reset reset_n vdd vss sg13g2_nand2b_1
xdrive_opamp_reset opamp_reset park_opamp_reset vdd vss sg13g2_buf_4
xdrive_amplify amplify drive_amplify vdd vss sg13g2_buf_4
xdrive_track2 track2 drive_track2 vdd vss sg13g2_buf_4
xpark_sample2 park_sample2 drive_sample2 reset_n vdd vss sg13g2_nand2b_1
xdrive_sample2 sample2 park_sample2 vdd vss sg13g2_buf_4
xdrive_clk2 clk2 drive_clk2 vdd vss sg13g2_buf_4
xdrive_up2_5 up2[5] drive_up2_5 vdd vss sg13g2_buf_4
xdrive_up2_4 up2[4] drive_up2_4 vdd vss sg13g2_buf_4
xdrive_up2_3 up2[3] drive_up2_3 vdd vss sg13g2_buf_4
xdrive_up2_2 up2[2] drive_up2_2 vdd vss sg13g2_buf_4
xdrive_up2_1 up2[1] drive_up2_1 vdd vss sg13g2_buf_4
xdrive_up2_0 up2[0] drive_up2_0 vdd vss sg13g2_buf_4
xdrive_dn2_5 dn2[5] drive_dn2_5 vdd vss sg13g2_buf_4
xdrive_dn2_4 dn2[4] drive_dn2_4 vdd vss sg13g2_buf_4
xdrive_dn2_3 dn2[3] drive_dn2_3 vdd vss sg13g2_buf_4
xdrive_dn2_2 dn2[2] drive_dn2_2 vdd vss sg13g2_buf_4
xdrive_dn2_1 dn2[1] drive_dn2_1 vdd vss sg13g2_buf_4
xdrive_dn2_0 dn2[0] drive_dn2_0 vdd vss sg13g2_buf_4
xdrive_speed_bias speed_bias drive_speed_bias vdd vss sg13g2_buf_4

* result pins
* XSPICE reads brackets in a node name as a vector, so a short rppd joins each
* bridge to its pin.
xpin_dout_9 bridge_dout_9 dout[9] vss rppd w=0.5u l=0.5u
xpin_dout_8 bridge_dout_8 dout[8] vss rppd w=0.5u l=0.5u
xpin_dout_7 bridge_dout_7 dout[7] vss rppd w=0.5u l=0.5u
xpin_dout_6 bridge_dout_6 dout[6] vss rppd w=0.5u l=0.5u
xpin_dout_5 bridge_dout_5 dout[5] vss rppd w=0.5u l=0.5u
xpin_dout_4 bridge_dout_4 dout[4] vss rppd w=0.5u l=0.5u
xpin_dout_3 bridge_dout_3 dout[3] vss rppd w=0.5u l=0.5u
xpin_dout_2 bridge_dout_2 dout[2] vss rppd w=0.5u l=0.5u
xpin_dout_1 bridge_dout_1 dout[1] vss rppd w=0.5u l=0.5u
xpin_dout_0 bridge_dout_0 dout[0] vss rppd w=0.5u l=0.5u
xpin_valid bridge_valid valid vss rppd w=0.5u l=0.5u

.ends
