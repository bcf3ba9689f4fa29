`timescale 1ns / 1ps

module adc_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       preset,
    input  logic       s1_h,
    input  logic       s1_l,
    input  logic       s2_h,
    input  logic       s2_l,
    input  logic       s3_h,
    input  logic       s3_l,
    input  logic       s4_h,
    input  logic       s4_l,
    input  logic       s5_h,
    input  logic       s5_l,
    input  logic       s6_h,
    input  logic       s6_l,
    input  logic       f_lo,
    input  logic       f_mid,
    input  logic       f_hi,
    output logic [7:0] d,
    output logic       dvalid
);

  // h without l cannot come from a working stage, so it reads as the middle digit
  function automatic logic [1:0] digit(input logic high, input logic low);
    return {high & low, high ^ low};
  endfunction

  // odd stages, valid bit and output on the rising edge
  logic [2:0][1:0] stage1;
  logic [1:0][1:0] stage3;
  logic [1:0] stage5;
  logic       armed;
  logic       preset_held;
  logic [2:0] valid;

  // even stages on the falling edge
  logic [2:0][1:0] stage2;
  logic [1:0][1:0] stage4;
  logic [1:0] stage6;

  logic [1:0] flash;
  logic [7:0] code;

  // stage 1 of a sample decides at the falling edge that ends its ph1, and
  // each later stage half a cycle after the one before, so the odd stages are
  // caught at the next rising edge and the even ones at the next falling edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1 <= '0;
      stage3 <= '0;
      stage5 <= '0;
    end else begin
      stage1[0] <= digit(s1_h, s1_l);
      stage1[1] <= stage1[0];
      stage1[2] <= stage1[1];
      stage3[0] <= digit(s3_h, s3_l);
      stage3[1] <= stage3[0];
      stage5    <= digit(s5_h, s5_l);
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2 <= '0;
      stage4 <= '0;
      stage6 <= '0;
    end else begin
      stage2[0] <= digit(s2_h, s2_l);
      stage2[1] <= stage2[0];
      stage2[2] <= stage2[1];
      stage4[0] <= digit(s4_h, s4_l);
      stage4[1] <= stage4[0];
      stage6    <= digit(s6_h, s6_l);
    end
  end

  // valid bit
  // Preset falls about 0.8 ns after the clock edge that ends it, and a late logic
  // clock would read it low one cycle early, so it is held at the falling edge,
  // half a cycle from every edge that moves it.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) preset_held <= 1'b0;
    else preset_held <= preset;
  end

  // the first sample after the preset is taken at the falling edge after the
  // preset falls, and its stage 1 bits are caught at the next rising edge,
  // the first one that reads preset low
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed <= 1'b0;
      valid <= '0;
    end else begin
      armed <= armed | preset_held;
      valid <= {valid[1:0], armed & ~preset_held};
    end
  end

  // correction
  // the flash latches hold from the falling edge before until the one after,
  // so they are read directly here
  assign flash = 2'(f_lo) + 2'(f_mid) + 2'(f_hi);
  assign code  = {stage1[2], 6'b0} + {1'b0, stage2[2], 5'b0} + {2'b0, stage3[1], 4'b0}
               + {3'b0, stage4[1], 3'b0} + {4'b0, stage5, 2'b0} + {5'b0, stage6, 1'b0}
               + {6'b0, flash};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      d      <= '0;
      dvalid <= 1'b0;
    end else begin
      d      <= code;
      dvalid <= valid[2];
    end
  end

endmodule
