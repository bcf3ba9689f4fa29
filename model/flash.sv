`timescale 1ns / 1ps

module flash (
    input  real        vin,
    output logic       above_low,
    output logic       above_mid,
    output logic       above_high,
    output logic [1:0] code
);

  real threshold_low;
  real threshold_mid;
  real threshold_high;

  always_comb begin
    above_low  = vin > threshold_low;
    above_mid  = vin > threshold_mid;
    above_high = vin > threshold_high;
    code = 2'(above_low) + 2'(above_mid) + 2'(above_high);
  end

endmodule
