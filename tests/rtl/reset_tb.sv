`timescale 1ps / 1ps

// Every output bit is checked for x and z at both clock edges of every cycle
// from reset release, twice: after power-up and after a reset asserted in the
// middle of the amplify phase. While reset_n is low the outputs must sit at
// their idle levels, with the comparator inputs unknown.
module reset_tb;

  localparam int HALF_PERIOD = 3125;
  localparam int CYCLES_AFTER_POWER_UP = 64;
  localparam int CYCLES_AFTER_RESET = 48;
  localparam int RESET_CYCLES = 6;

  logic       clk = 1'b0;
  logic       reset_n = 1'b1;
  logic       speed = 1'b1;
  logic       cmp1 = 1'bx;
  logic       cmp2 = 1'bx;
  logic       track1, sample1, preamp_en, latch1, opamp_reset, amplify;
  logic       track2, sample2, clk2, speed_bias, valid;
  logic [3:0] up1, dn1;
  logic [5:0] up2, dn2;
  logic [9:0] dout;

  adc_control dut (.*);

  // track1, sample1, opamp_reset and sample2 high, everything else low
  localparam logic [40:0] IDLE = {4'b1100, 8'd0, 5'b10010, 12'd0, 1'b0, 10'd0, 1'b0};

  logic [40:0] outputs;
  assign outputs = {track1, sample1, preamp_en, latch1, up1, dn1, opamp_reset, amplify, track2, sample2, clk2,
                    up2, dn2, speed_bias, dout, valid};

  int unknown_bits = 0;
  int checked_cycles = 0;
  int idle_errors = 0;
  int start_errors = 0;
  int lfsr = 32'h5eed1234;

  always #(HALF_PERIOD) clk = !clk;

  task automatic check_known(input string where);
    int count = 0;
    for (int bit_index = 0; bit_index < 41; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count++;
    if (count > 0) $display("FAIL %0d unknown output bits %s at %0t ps: %b", count, where, $realtime, outputs);
    unknown_bits += count;
  endtask

  task automatic check_idle(input string where);
    if (outputs !== IDLE) begin
      idle_errors++;
      $display("FAIL outputs not idle %s at %0t ps: %b", where, $realtime, outputs);
    end
  endtask

  // defined comparator decisions while running, changed after each rising edge
  task automatic run_cycles(input int cycles);
    repeat (cycles) begin
      @(posedge clk);
      #(HALF_PERIOD / 2);
      check_known("after the rising edge");
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      cmp1 = lfsr[5];
      cmp2 = lfsr[11];
      @(negedge clk);
      #(HALF_PERIOD / 2);
      check_known("after the falling edge");
      checked_cycles++;
    end
  endtask

  // the first conversion starts at the first rising edge after release
  task automatic release_and_check_start;
    int rising = -1;
    @(posedge clk);
    #(HALF_PERIOD / 2) reset_n = 1'b1;
    cmp1 = 1'b0;
    cmp2 = 1'b0;
    fork
      run_cycles(5);
      begin
        while (track1 !== 1'b0 && rising < 40) begin
          @(posedge clk);
          rising++;
          #1;
        end
      end
    join
    if (rising != 4) begin
      start_errors++;
      $display("FAIL track1 fell at rising edge %0d after release, counted from 0; edge 4 expected", rising);
    end
  endtask

  task automatic hold_reset;
    repeat (RESET_CYCLES) begin
      @(posedge clk);
      #1 check_idle("after a rising edge in reset");
      @(negedge clk);
      #1 check_idle("after a falling edge in reset");
    end
  endtask

  initial begin
    // power-up: reset from the start, comparators unknown
    #1 reset_n = 1'b0;
    #1 check_idle("at power-up");
    hold_reset();
    release_and_check_start();
    run_cycles(CYCLES_AFTER_POWER_UP - 5);

    // reset in the middle of amplify, a quarter tick after a rising edge
    wait (amplify === 1'b1);
    @(posedge clk);
    #(HALF_PERIOD / 2) reset_n = 1'b0;
    cmp1 = 1'bx;
    cmp2 = 1'bx;
    #1 check_idle("right after reset was asserted");
    hold_reset();
    release_and_check_start();
    run_cycles(CYCLES_AFTER_RESET - 5);

    $display("unknown_bits = %0d", unknown_bits);
    $display("checked_cycles = %0d", checked_cycles);
    if (unknown_bits == 0 && idle_errors == 0 && start_errors == 0 && checked_cycles >= 32)
      $display("PASS reset_tb: %0d cycles after reset checked, no unknown bit, idle levels held", checked_cycles);
    else begin
      $display("FAIL reset_tb: %0d unknown bits, %0d idle errors, %0d start errors", unknown_bits, idle_errors,
               start_errors);
      $fatal(1);
    end
    $finish;
  end

endmodule
