// The ports of a top module are reordered when it is verilated, so d_cosim
// sees one input vector and two output vectors. The shim that ngspice's
// vlnggen compiles in handles at most 32 bits a vector, hence two outputs.
// d_cosim connects the first node of each port list to the most significant
// bit of its vector, so the nodes are listed from the highest bit down:
//
//   inputs    [4] clk, [3] reset_n, [2] speed, [1] cmp1, [0] cmp2
//   result    [10:1] dout[9:0], [0] valid
//   controls  [29] track1, [28] sample1, [27] preamp_en, [26] latch1,
//             [25:22] up1[3:0], [21:18] dn1[3:0], [17] opamp_reset,
//             [16] amplify, [15] track2, [14] sample2, [13] clk2,
//             [12:7] up2[5:0], [6:1] dn2[5:0], [0] speed_bias
//
// The compiled model lists the narrower output first, so the d_cosim output
// list is result and then controls. The cosim target checks that the
// compiled port order is still this one.
module adc_control_cosim (
    input  logic [4:0]  inputs,
    output logic [10:0] result,
    output logic [29:0] controls
);

  adc_control control (
      .clk        (inputs[4]),
      .reset_n    (inputs[3]),
      .speed      (inputs[2]),
      .cmp1       (inputs[1]),
      .cmp2       (inputs[0]),
      .track1     (controls[29]),
      .sample1    (controls[28]),
      .preamp_en  (controls[27]),
      .latch1     (controls[26]),
      .up1        (controls[25:22]),
      .dn1        (controls[21:18]),
      .opamp_reset(controls[17]),
      .amplify    (controls[16]),
      .track2     (controls[15]),
      .sample2    (controls[14]),
      .clk2       (controls[13]),
      .up2        (controls[12:7]),
      .dn2        (controls[6:1]),
      .speed_bias (controls[0]),
      .dout       (result[10:1]),
      .valid      (result[0])
  );

endmodule
