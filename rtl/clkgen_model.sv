`timescale 1ns / 1ps

module clkgen_model #(
    parameter real    RECOVERY = 0.7,
    parameter real    REMOVAL = 0.2,
    parameter real    RESOLVE = 5.0,
    parameter real    FLOP_DELAY = 0.4,
    parameter real    BUFFER_DELAY = 0.1,
    parameter real    GATE_DELAY = 0.25,
    parameter real    LOGIC_CLOCK_DELAY = 0.24,
    parameter real    PRESET_DELAY = 0.4,
    parameter real    LEAD = 1.0,
    parameter real    NONOVERLAP = 2.5,
    parameter integer SEED = 7
) (
    input  logic clk,
    input  logic en,
    output logic ph1,
    output logic ph1e,
    output logic ph2,
    output logic ph2e,
    output logic preset,
    output logic ensync,
    output logic logic_clk
);

  logic    sync1;
  logic    enable;
  logic    gate;
  logic    gclk;
  logic    wake1;
  logic    wake2;
  logic    run;
  logic    ph1_request;
  logic    ph2_request;
  logic    ph1_delayed;
  logic    ph2_delayed;
  logic    ph1_done;
  logic    ph2_done;
  realtime en_rise = -1.0e9;
  realtime clk_rise = -1.0e9;
  integer  seed = SEED;
  integer  metastable = 0;

  // enable synchroniser, cleared at once by en low
  // An EN edge inside the first flop's recovery or removal window is caught at that
  // edge or at the next one, at random, and resolves up to RESOLVE late.
  task automatic resolve();
    fork
      begin
        #(FLOP_DELAY + ($random(seed) & 1023) * RESOLVE / 1024.0);
        if (en) sync1 = 1'b1;
      end
    join_none
  endtask

  always @(posedge clk) clk_rise = $realtime;

  always @(posedge en) begin
    en_rise = $realtime;
    if ($realtime - clk_rise < REMOVAL) begin
      metastable++;
      if ($random(seed) & 1) resolve();
    end
  end

  always @(posedge clk or negedge en) begin
    if (!en) begin
      sync1  <= #(FLOP_DELAY) 1'b0;
      enable <= #(FLOP_DELAY) 1'b0;
    end else begin
      enable <= #(FLOP_DELAY) sync1;
      if ($realtime - en_rise >= RECOVERY) sync1 <= #(FLOP_DELAY) 1'b1;
      else begin
        metastable++;
        if ($random(seed) & 1) resolve();
      end
    end
  end

  // clock gate, a latch open while clk is low
  always @* if (!clk) gate = enable;
  assign #(GATE_DELAY) gclk = clk & gate;
  assign #(LOGIC_CLOCK_DELAY) logic_clk = gclk;
  assign #(BUFFER_DELAY) ensync = enable;

  // wake sequencer, preset for three gated clock cycles
  // The preset falls a flop and four gates after the gclk edge that sets run, later than
  // logic_clk, which is one buffer after gclk. The logic holds preset at the falling edge.
  always @(posedge gclk or negedge enable) begin
    if (!enable) {run, wake2, wake1} <= #(FLOP_DELAY) 3'b000;
    else {run, wake2, wake1} <= #(FLOP_DELAY) {wake2, wake1, 1'b1};
  end

  assign #(PRESET_DELAY) preset = enable & ~run;

  // two phases, each waiting for the other to be low; the late phase falls LEAD after the early one
  assign ph1_request = gclk & run & ph2_done;
  assign ph2_request = ~gclk & run & ph1_done;
  assign #(GATE_DELAY) ph1e = ph1_request;
  assign #(GATE_DELAY) ph2e = ph2_request;
  assign #(GATE_DELAY + LEAD) ph1_delayed = ph1_request;
  assign #(GATE_DELAY + LEAD) ph2_delayed = ph2_request;
  assign ph1 = ph1e | ph1_delayed;
  assign ph2 = ph2e | ph2_delayed;
  assign #(NONOVERLAP) ph1_done = ~ph1;
  assign #(NONOVERLAP) ph2_done = ~ph2;

endmodule
