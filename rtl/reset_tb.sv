`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 100.0;
  localparam int  CYCLES = 24;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        preset = 1'b0;
  logic [11:0] stages;
  logic [2:0]  flash;
  logic [7:0]  d;
  logic        dvalid;
  logic [8:0]  outputs;
  logic        checking = 1'b0;
  integer      seed = 20261;
  integer      unknown = 0;
  integer      checks = 0;

  adc_logic dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .preset (preset),
      .s1_h   (stages[0]),
      .s1_l   (stages[1]),
      .s2_h   (stages[2]),
      .s2_l   (stages[3]),
      .s3_h   (stages[4]),
      .s3_l   (stages[5]),
      .s4_h   (stages[6]),
      .s4_l   (stages[7]),
      .s5_h   (stages[8]),
      .s5_l   (stages[9]),
      .s6_h   (stages[10]),
      .s6_l   (stages[11]),
      .f_lo   (flash[0]),
      .f_mid  (flash[1]),
      .f_hi   (flash[2]),
      .d      (d),
      .dvalid (dvalid)
  );

  assign outputs = {d, dvalid};

  always #(PERIOD / 2) clk = ~clk;

  // comparator bits change a little before each clock edge, as on the transistors
  initial begin
    stages = $random(seed);
    flash = $random(seed);
    forever begin
      #(PERIOD / 2 - 1.0);
      stages = $random(seed);
      flash = $random(seed);
      #1.0;
    end
  end

  // power-up with unknown flops, then reset in mid-cycle; unknown outputs are
  // counted per bit every 5 ns from just after the reset
  initial begin
    #20.0;
    rst_n = 1'b0;
    #0.1;
    checking = 1'b1;
  end

  always #5.0 begin
    if (checking) begin
      checks = checks + 1;
      for (int bit_index = 0; bit_index < 9; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown = unknown + 1;
    end
  end

  // wake the way clkgen does: ensync and preset rise just after a rising
  // edge, and preset falls three cycles later
  task automatic wake();
    @(posedge clk);
    #2.0;
    rst_n = 1'b1;
    preset = 1'b1;
    repeat (3) @(posedge clk);
    #2.0;
    preset = 1'b0;
  endtask

  // the first release comes at the first rising edge after the reset, before
  // the clock could flush an unreset flop
  initial begin
    #20.0;
    wake();
    repeat (CYCLES) @(posedge clk);

    // power-down in mid-cycle, then a second wake
    #37.0;
    rst_n = 1'b0;
    preset = 1'b0;
    repeat (2) @(posedge clk);
    wake();
    repeat (CYCLES) @(posedge clk);

    // a release without a preset, which clkgen never makes
    #13.0;
    rst_n = 1'b0;
    @(posedge clk);
    #2.0;
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    wake();
    repeat (CYCLES) @(posedge clk);

    if (checks == 0) $fatal(1, "no output was checked");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
