`timescale 1ns / 1ps

module stage (
    input  real    vin,
    input  real    draw,
    input  logic   force_decision,
    input  integer forced_digit,
    output logic   high,
    output logic   low,
    output integer digit,
    output real    residue
);

  real vref;
  real cap_ratio;
  real gain_error0;
  real gain_error2;
  real offset;
  real tau;
  real slew;
  real t_amp;
  real threshold_high;
  real threshold_low;
  real noise;

  real sampled;
  real ideal;
  real target;

  task automatic set(input string field, input real value, output logic known);
    known = 1'b1;
    if (field == "cap_ratio") cap_ratio = value;
    else if (field == "gain_error0") gain_error0 = value;
    else if (field == "gain_error2") gain_error2 = value;
    else if (field == "offset") offset = value;
    else if (field == "tau") tau = value;
    else if (field == "slew") slew = value;
    else if (field == "t_amp") t_amp = value;
    else if (field == "threshold_high") threshold_high = value;
    else if (field == "threshold_low") threshold_low = value;
    else if (field == "noise") noise = value;
    else known = 1'b0;
  endtask

  // slew-limited while the remaining error exceeds slew * tau, then exponential
  function automatic real settle(input real final_value);
    real knee;
    real magnitude;
    real direction;
    real slewing;
    knee = slew * tau;
    magnitude = final_value < 0.0 ? -final_value : final_value;
    direction = final_value < 0.0 ? -1.0 : 1.0;
    if (magnitude <= knee) return final_value * (1.0 - $exp(-t_amp / tau));
    slewing = (magnitude - knee) / slew;
    if (slewing >= t_amp) return direction * slew * t_amp;
    return final_value - direction * knee * $exp(-(t_amp - slewing) / tau);
  endfunction

  always @* begin
    sampled = vin + noise * draw;

    // comparators, h above the upper threshold and l above the lower one
    high = sampled > threshold_high;
    low  = !(sampled < threshold_low);
    if (force_decision) begin
      digit = forced_digit;
      high  = forced_digit == 1;
      low   = forced_digit != -1;
    end else if (high) digit = 1;
    else if (!low) digit = -1;
    else digit = 0;

    // residue
    ideal   = (1.0 + cap_ratio) * sampled - cap_ratio * digit * vref;
    target  = ideal * (1.0 - gain_error0 - gain_error2 * ideal * ideal) + offset;
    residue = settle(target);
  end

endmodule
