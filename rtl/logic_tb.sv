`timescale 1ns / 1ps

module logic_tb;

  localparam real    PERIOD = 100.0;
  localparam integer LATENCY_EDGES = 4;
  localparam real    OUTPUT_WAIT = 10.0;
  localparam real    DECISION_MIN = 1.0;
  localparam real    DECISION_SPAN = 9.0;
  localparam integer RECORDS = 65536;
  localparam integer RANDOM_CYCLES = 20000;
  localparam integer REPORTED = 20;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  real        vin = 0.0;
  integer     seed = 4242;

  // clkgen stand-in
  logic       ph1;
  logic       ph1e;
  logic       ph2;
  logic       ph2e;
  logic       preset;
  logic       ensync;
  logic       logic_clk;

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

  // model of the six stages and the flash
  real        model_vin = 0.0;
  integer     forced_stage = 0;
  integer     forced_digit = 0;
  logic [1:6] model_high;
  logic [1:6] model_low;
  logic [2:0] model_flash;
  integer     model_code;
  real        model_residue1;
  integer     model_digit1;

  pipeline model (
      .vin          (model_vin),
      .forced_stage (forced_stage),
      .forced_digit (forced_digit),
      .high         (model_high),
      .low          (model_low),
      .flash_bits   (model_flash),
      .code         (model_code),
      .residue1     (model_residue1),
      .digit1       (model_digit1)
  );

  // comparator outputs as the logic sees them
  logic [1:6] stage_high = '0;
  logic [1:6] stage_low = '0;
  logic [2:0] flash_bits = '0;
  logic [7:0] d;
  logic       dvalid;

  adc_logic dut (
      .clk    (logic_clk),
      .rst_n  (ensync),
      .preset (preset),
      .s1_h   (stage_high[1]),
      .s1_l   (stage_low[1]),
      .s2_h   (stage_high[2]),
      .s2_l   (stage_low[2]),
      .s3_h   (stage_high[3]),
      .s3_l   (stage_low[3]),
      .s4_h   (stage_high[4]),
      .s4_l   (stage_low[4]),
      .s5_h   (stage_high[5]),
      .s5_l   (stage_low[5]),
      .s6_h   (stage_high[6]),
      .s6_l   (stage_low[6]),
      .f_lo   (flash_bits[0]),
      .f_mid  (flash_bits[1]),
      .f_hi   (flash_bits[2]),
      .d      (d),
      .dvalid (dvalid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // sample records
  logic [1:6] record_high [0:RECORDS-1];
  logic [1:6] record_low [0:RECORDS-1];
  logic [2:0] record_flash [0:RECORDS-1];
  integer     record_code [0:RECORDS-1];
  realtime    record_time [0:RECORDS-1];
  integer     samples = 0;
  integer     holding [1:6];
  integer     crossing_rate = 0;

  // counts
  integer     rising_edges = 0;
  integer     due_edge [0:15];
  integer     due_sample [0:15];
  integer     codes_checked = 0;
  integer     wrong_codes = 0;
  integer     unmarked_codes = 0;
  integer     marked_invalid_codes = 0;
  integer     dvalid_in_reset = 0;
  integer     unknown_codes = 0;
  integer     coverage_holes = 0;
  integer     reported = 0;
  integer     states [0:3] = '{0, 0, 0, 0};
  integer     wakes = 0;
  integer     planned_wakes = 0;
  integer     wake_first_sample = -1;
  realtime    en_rise_time = 0.0;
  real        latency_min = 1.0e9;
  real        latency_max = 0.0;
  real        wake_max = 0.0;

  initial begin
    for (int k = 1; k <= 6; k++) holding[k] = -1;
    for (int slot = 0; slot < 16; slot++) due_edge[slot] = -1;
  end

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * real'($unsigned($random(seed)) >> 8) / 16777216.0;
  endfunction

  function automatic real decision_delay();
    return uniform(DECISION_MIN, DECISION_MIN + DECISION_SPAN);
  endfunction

  // model parameters; spread 0 gives the nominal stages
  task automatic set_parameters(input real spread);
    model.set("vref", 0.5);
    model.set("full_cap_ratio", 1.0 + spread * uniform(-0.005, 0.005));
    model.set("full_gain_error0", 0.002 + spread * uniform(-0.002, 0.008));
    model.set("full_gain_error2", 0.01 + spread * uniform(-0.01, 0.04));
    model.set("full_offset", spread * uniform(-1.0e-3, 1.0e-3));
    model.set("full_tau", 4.0e-9 + spread * uniform(-2.0e-9, 4.0e-9));
    model.set("full_slew", 2.0e8 + spread * uniform(-1.0e8, 3.0e8));
    model.set("full_t_amp", 45.0e-9);
    model.set("full_threshold_high", 0.125 + spread * uniform(-0.06, 0.06));
    model.set("full_threshold_low", -0.125 + spread * uniform(-0.06, 0.06));
    model.set("full_noise", 0.3e-3);
    model.set("scaled_cap_ratio", 1.0 + spread * uniform(-0.01, 0.01));
    model.set("scaled_gain_error0", 0.004 + spread * uniform(-0.004, 0.01));
    model.set("scaled_gain_error2", 0.02 + spread * uniform(-0.02, 0.05));
    model.set("scaled_offset", spread * uniform(-2.0e-3, 2.0e-3));
    model.set("scaled_tau", 5.0e-9 + spread * uniform(-2.0e-9, 4.0e-9));
    model.set("scaled_slew", 1.0e8 + spread * uniform(-0.5e8, 2.0e8));
    model.set("scaled_t_amp", 45.0e-9);
    model.set("scaled_threshold_high", 0.125 + spread * uniform(-0.06, 0.06));
    model.set("scaled_threshold_low", -0.125 + spread * uniform(-0.06, 0.06));
    model.set("scaled_noise", 0.5e-3);
    model.set("flash_threshold_low", -0.25 + spread * uniform(-0.03, 0.03));
    model.set("flash_threshold_mid", spread * uniform(-0.03, 0.03));
    model.set("flash_threshold_high", 0.25 + spread * uniform(-0.03, 0.03));
  endtask

  // input, changed a quarter period after each rising edge, well away from the sampling edge
  integer input_mode = 0;
  integer ramp_step = 0;

  always @(posedge clk) begin
    #(PERIOD / 4);
    if (input_mode == 1) begin
      // code centres of 0 to 255, then overrange at both ends
      if (ramp_step < 256) vin = (ramp_step + 0.5) / 256.0 - 0.5;
      else vin = ramp_step % 2 ? 0.5 + 0.02 * (ramp_step - 255) : -0.5 - 0.02 * (ramp_step - 255);
      ramp_step = (ramp_step + 1) % 266;
    end else vin = uniform(-0.55, 0.55);
  end

  // stages
  // Stage one samples at the fall of ph1e and each later stage takes the sample of the one
  // before at the fall of its own early phase. The comparators decide as the late phase
  // falls and the flash as ph1e falls, each after its own decision time. A stage that holds
  // no sample of this wake decides at random.
  task automatic take_sample();
    integer index;
    integer crossed_stage;
    integer due;
    samples++;
    index = samples % RECORDS;
    record_time[index] = $realtime;
    model_vin = vin;
    crossed_stage = 0;
    if ($unsigned($random(seed)) % 1000 < crossing_rate) crossed_stage = 1 + $unsigned($random(seed)) % 6;
    forced_stage = crossed_stage;
    forced_digit = 0;
    model.draw_noise();
    #0.01;
    record_high[index] = model_high;
    record_low[index] = model_low;
    record_flash[index] = model_flash;
    record_code[index] = model_code;

    // h high with l low, which the decode turns into the middle reference
    if (crossed_stage != 0) begin
      record_high[index][crossed_stage] = 1'b1;
      record_low[index][crossed_stage] = 1'b0;
    end

    holding[1] = samples;
    if (wake_first_sample < 0) wake_first_sample = samples;
    due = rising_edges + LATENCY_EDGES;
    due_edge[due % 16] = due;
    due_sample[due % 16] = samples;
  endtask

  task automatic decide(input integer stage_number);
    logic high;
    logic low;
    integer held;
    held = holding[stage_number];
    if (held >= 0) begin
      high = record_high[held % RECORDS][stage_number];
      low = record_low[held % RECORDS][stage_number];
      states[{high, low}]++;
    end else begin
      high = $random(seed);
      low = $random(seed);
    end
    stage_high[stage_number] <= #(decision_delay()) high;
    stage_low[stage_number] <= #(decision_delay()) low;
  endtask

  task automatic decide_flash();
    logic [2:0] bits;
    bits = holding[6] >= 0 ? record_flash[holding[6] % RECORDS] : 3'($random(seed));
    flash_bits[0] <= #(decision_delay()) bits[0];
    flash_bits[1] <= #(decision_delay()) bits[1];
    flash_bits[2] <= #(decision_delay()) bits[2];
  endtask

  always @(negedge ph1e) begin
    decide_flash();
    holding[5] = holding[4];
    holding[3] = holding[2];
    if (ensync === 1'b1 && preset === 1'b0) take_sample();
    else holding[1] = -1;
  end

  always @(negedge ph2e) begin
    holding[6] = holding[5];
    holding[4] = holding[3];
    holding[2] = holding[1];
  end

  always @(negedge ph1) begin
    decide(1);
    decide(3);
    decide(5);
  end

  always @(negedge ph2) begin
    decide(2);
    decide(4);
    decide(6);
  end

  // the preset ties every stage to VCM and power-down drops every sample in flight
  always @(posedge preset or negedge ensync) begin
    for (int k = 1; k <= 6; k++) holding[k] = -1;
    for (int slot = 0; slot < 16; slot++) due_edge[slot] = -1;
    wake_first_sample = -1;
  end

  // output checks
  // The code of a sample is due at the fourth rising edge of the logic clock after its
  // sampling edge; DVALID must mark exactly those codes and no other.
  task automatic report(input string what, input integer sample, input integer expected);
    if (reported < REPORTED)
      $display("logic_tb: %s at %0t ns: d %0d dvalid %b, sample %0d, expected code %0d",
               what, $realtime, d, dvalid, sample, expected);
    reported++;
  endtask

  task automatic check_output(input integer edge_number, input realtime edge_time);
    integer slot;
    integer expected;
    integer index;
    real latency;
    slot = edge_number % 16;
    expected = due_edge[slot] == edge_number ? due_sample[slot] : -1;
    index = expected % RECORDS;
    if ($isunknown(d) || $isunknown(dvalid)) begin
      unknown_codes++;
      report("unknown output", expected, -1);
    end else if (expected < 0) begin
      if (dvalid) begin
        marked_invalid_codes++;
        report("DVALID on a code of no sample after the preset", expected, -1);
      end
    end else if (!dvalid) begin
      unmarked_codes++;
      report("DVALID low on a due code", expected, record_code[index]);
    end else begin
      codes_checked++;
      if (d != record_code[index]) begin
        wrong_codes++;
        report("wrong code", expected, record_code[index]);
      end
      if (expected == wake_first_sample) begin
        wakes++;
        latency = (edge_time - record_time[index]) / PERIOD;
        if (latency < latency_min) latency_min = latency;
        if (latency > latency_max) latency_max = latency;
        if ((edge_time - en_rise_time) / 1000.0 > wake_max) wake_max = (edge_time - en_rise_time) / 1000.0;
      end
    end
  endtask

  task automatic check_later(input integer edge_number, input realtime edge_time);
    #(OUTPUT_WAIT);
    if (ensync === 1'b1) check_output(edge_number, edge_time);
  endtask

  always @(posedge logic_clk) begin
    rising_edges++;
    fork
      check_later(rising_edges, $realtime);
    join_none
  end

  always @(posedge clk) begin
    #(OUTPUT_WAIT);
    if (ensync === 1'b0 && dvalid !== 1'b0) begin
      dvalid_in_reset++;
      report("DVALID in power-down", -1, -1);
    end
  end

  // EN, placed at a phase after a rising edge of CLK
  task automatic enable_at(input real phase, input real width, input integer cycles);
    @(posedge clk);
    #(phase);
    en = 1'b1;
    en_rise_time = $realtime;
    if (width == 0.0 && cycles >= 12) planned_wakes++;
    if (width > 0.0) begin
      #(width);
      en = 1'b0;
    end
    repeat (cycles) @(posedge clk);
  endtask

  task automatic disable_at(input real phase, input integer cycles);
    @(posedge clk);
    #(phase);
    en = 1'b0;
    repeat (cycles) @(posedge clk);
  endtask

  real pulse_widths [0:14] = '{1.0, 5.0, 30.0, 60.0, 99.0, 101.0, 150.0, 199.0, 201.0, 250.0,
                                299.0, 301.0, 450.0, 650.0, 1000.0};

  initial begin
    set_parameters(0.0);
    repeat (3) @(posedge clk);

    // every code centre and overrange, with h high and l low forced into some samples
    crossing_rate = 100;
    input_mode = 1;
    enable_at(10.0, 0.0, 2 * 266 + 12);
    disable_at(20.0, 2);
    input_mode = 0;

    // EN rising edge over a whole CLK period in 0.25 ns steps, then in 10 ps steps across
    // the synchroniser's recovery window, with the falling edge at a spread of phases
    set_parameters(1.0);
    crossing_rate = 20;
    for (int step = 0; step < 400; step++) begin
      enable_at(step * 0.25, 0.0, 16);
      disable_at((step * 7.31) - PERIOD * $floor(step * 7.31 / PERIOD), 1 + step % 3);
    end
    for (int step = 0; step < 200; step++) begin
      enable_at(PERIOD - 1.5 + step * 0.01 - (step >= 150 ? PERIOD : 0.0), 0.0, 16);
      disable_at((step * 13.7) - PERIOD * $floor(step * 13.7 / PERIOD), 1 + step % 2);
    end

    // EN pulses shorter and longer than a cycle followed by a wake, then a dip of EN of the
    // same width while converting
    for (int width = 0; width < 15; width++) begin
      for (int phase = 0; phase < 10; phase++) begin
        enable_at(phase * 10.0 + 3.7, pulse_widths[width], 0);
        #(20.0 + (phase * 37) % 250);
        enable_at(phase * 9.3, 0.0, 20);
        @(posedge clk);
        #(phase * 10.0 + 6.1);
        en = 1'b0;
        #(pulse_widths[width]);
        en = 1'b1;
        en_rise_time = $realtime;
        planned_wakes++;
        repeat (20) @(posedge clk);
        disable_at(phase * 7.7, 2);
      end
    end

    // long run of random inputs, with the stage parameters redrawn every 500 cycles
    enable_at(42.0, 0.0, 12);
    for (int block = 0; block < RANDOM_CYCLES / 500; block++) begin
      set_parameters(1.0);
      repeat (500) @(posedge clk);
    end
    disable_at(55.0, 2);

    // every comparator state seen, and EN edges inside the recovery and removal windows
    for (int state = 0; state < 4; state++) if (states[state] == 0) coverage_holes++;
    if (clocks.metastable == 0) coverage_holes++;
    if (wakes < planned_wakes) coverage_holes++;

    $display("planned_wakes = %0d", planned_wakes);
    $display("wakes = %0d", wakes);
    $display("en_edges_in_window = %0d", clocks.metastable);
    $display("codes_checked = %0d", codes_checked);
    $display("states_both_low = %0d", states[0]);
    $display("states_middle = %0d", states[1]);
    $display("states_crossed = %0d", states[2]);
    $display("states_both_high = %0d", states[3]);
    $display("latency_cycles_min = %.3f", latency_min);
    $display("latency_cycles_max = %.3f", latency_max);
    $display("wake_us_max = %.3f", wake_max);
    $display("wrong_codes = %0d", wrong_codes);
    $display("unmarked_codes = %0d", unmarked_codes);
    $display("marked_invalid_codes = %0d", marked_invalid_codes);
    $display("dvalid_in_reset = %0d", dvalid_in_reset);
    $display("unknown_codes = %0d", unknown_codes);
    $display("coverage_holes = %0d", coverage_holes);
    $display("failures = %0d", wrong_codes + unmarked_codes + marked_invalid_codes + dvalid_in_reset
                                + unknown_codes + coverage_holes);
    $finish(0);
  end

endmodule
