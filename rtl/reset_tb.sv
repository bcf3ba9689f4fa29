`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 100.0;
  localparam int  CYCLES = 24;

  logic        clk = 1'b0;
  logic        en = 1'bx;
  logic        ph1;
  logic        ph1e;
  logic        ph2;
  logic        ph2e;
  logic        preset;
  logic        ensync;
  logic        logic_clk;
  logic [11:0] stages;
  logic [2:0]  flash;
  logic [7:0]  d;
  logic        dvalid;
  logic [8:0]  outputs;
  logic        checking = 1'b0;
  integer      seed = 20261;
  integer      unknown = 0;
  integer      checks = 0;

  clkgen_model clocks (
      .clk       (clk),
      .en        (en),
      .ph1       (ph1),
      .ph1e      (ph1e),
      .ph2       (ph2),
      .ph2e      (ph2e),
      .preset    (preset),
      .ensync    (ensync),
      .logic_clk (logic_clk)
  );

  adc_logic dut (
      .clk    (logic_clk),
      .rst_n  (ensync),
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

  // comparator bits change a little before each clock edge, the hardest case for a reset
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

  // power-up with every flop unknown and EN undriven, then EN low in mid-cycle; unknown
  // outputs are counted per bit every 5 ns from just after the reset
  initial begin
    #20.0;
    en = 1'b0;
    #1.0;
    checking = 1'b1;
  end

  always #5.0 begin
    if (checking) begin
      checks = checks + 1;
      for (int bit_index = 0; bit_index < 9; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown = unknown + 1;
    end
  end

  initial begin
    #20.0;

    // first wake, inside the synchroniser's recovery window
    @(posedge clk);
    #(PERIOD - 0.3);
    en = 1'b1;
    repeat (CYCLES) @(posedge clk);

    // power-down in mid-cycle, then a second wake
    #37.0;
    en = 1'b0;
    repeat (2) @(posedge clk);
    #13.0;
    en = 1'b1;
    repeat (CYCLES) @(posedge clk);

    // a 30 ns EN pulse, and one that ends inside the preset
    #61.0;
    en = 1'b0;
    repeat (2) @(posedge clk);
    #80.0;
    en = 1'b1;
    #30.0;
    en = 1'b0;
    repeat (3) @(posedge clk);
    #20.0;
    en = 1'b1;
    #(2.5 * PERIOD);
    en = 1'b0;
    repeat (3) @(posedge clk);
    #5.0;
    en = 1'b1;
    repeat (CYCLES) @(posedge clk);

    if (checks == 0) $fatal(1, "no output was checked");
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
