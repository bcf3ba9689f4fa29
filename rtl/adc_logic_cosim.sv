`timescale 1ns / 1ps

// d_cosim gets one vector each way because vlnggen reorders separate ports.
// The first node of an XSPICE vector drives the leftmost bit.
module adc_logic_cosim (
    input  logic [17:0] inputs,
    output logic [8:0]  outputs
);

  adc_logic logic_core (
      .clk    (inputs[17]),
      .rst_n  (inputs[16]),
      .preset (inputs[15]),
      .s1_h   (inputs[14]),
      .s1_l   (inputs[13]),
      .s2_h   (inputs[12]),
      .s2_l   (inputs[11]),
      .s3_h   (inputs[10]),
      .s3_l   (inputs[9]),
      .s4_h   (inputs[8]),
      .s4_l   (inputs[7]),
      .s5_h   (inputs[6]),
      .s5_l   (inputs[5]),
      .s6_h   (inputs[4]),
      .s6_l   (inputs[3]),
      .f_lo   (inputs[2]),
      .f_mid  (inputs[1]),
      .f_hi   (inputs[0]),
      .d      (outputs[8:1]),
      .dvalid (outputs[0])
  );

endmodule
