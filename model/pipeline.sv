`timescale 1ns / 1ps

module pipeline (
    input  real        vin,
    input  integer     forced_stage,
    input  integer     forced_digit,
    output logic [1:6] high,
    output logic [1:6] low,
    output logic [2:0] flash_bits,
    output integer     code,
    output real        residue1,
    output integer     digit1
);

  localparam int NAMES = 24;
  localparam real PI = 3.14159265358979;

  integer seed = 1;

  real draw1, draw2, draw3, draw4, draw5, draw6;
  real residue2, residue3, residue4, residue5, residue6;
  integer digit2, digit3, digit4, digit5, digit6;
  logic [1:0] flash_code;

  logic [NAMES-1:0] seen;
  real values [0:NAMES-1];

  // stages 1 and 2 take the full_ parameters, stages 3 to 6 the scaled_ ones
  stage stage1 (
      .vin(vin), .draw(draw1), .force_decision(forced_stage == 1), .forced_digit(forced_digit),
      .high(high[1]), .low(low[1]), .digit(digit1), .residue(residue1)
  );
  stage stage2 (
      .vin(residue1), .draw(draw2), .force_decision(forced_stage == 2), .forced_digit(forced_digit),
      .high(high[2]), .low(low[2]), .digit(digit2), .residue(residue2)
  );
  stage stage3 (
      .vin(residue2), .draw(draw3), .force_decision(forced_stage == 3), .forced_digit(forced_digit),
      .high(high[3]), .low(low[3]), .digit(digit3), .residue(residue3)
  );
  stage stage4 (
      .vin(residue3), .draw(draw4), .force_decision(forced_stage == 4), .forced_digit(forced_digit),
      .high(high[4]), .low(low[4]), .digit(digit4), .residue(residue4)
  );
  stage stage5 (
      .vin(residue4), .draw(draw5), .force_decision(forced_stage == 5), .forced_digit(forced_digit),
      .high(high[5]), .low(low[5]), .digit(digit5), .residue(residue5)
  );
  stage stage6 (
      .vin(residue5), .draw(draw6), .force_decision(forced_stage == 6), .forced_digit(forced_digit),
      .high(high[6]), .low(low[6]), .digit(digit6), .residue(residue6)
  );

  flash flash2 (
      .vin(residue6), .above_low(flash_bits[0]), .above_mid(flash_bits[1]),
      .above_high(flash_bits[2]), .code(flash_code)
  );

  // correction, d = D + 1 weighted by 2^(7-i)
  always @*
    code = ((digit1 + 1) << 6) + ((digit2 + 1) << 5) + ((digit3 + 1) << 4)
         + ((digit4 + 1) << 3) + ((digit5 + 1) << 2) + ((digit6 + 1) << 1) + flash_code;

  // noise
  function automatic real uniform();
    return (real'($unsigned($random(seed)) >> 1) + 1.0) / 2147483649.0;
  endfunction

  function automatic real gaussian();
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * PI * uniform());
  endfunction

  task automatic draw_noise();
    draw1 = gaussian();
    draw2 = gaussian();
    draw3 = gaussian();
    draw4 = gaussian();
    draw5 = gaussian();
    draw6 = gaussian();
  endtask

  // parameters
  function automatic string parameter_name(input integer index);
    string stage_fields [0:9];
    stage_fields = '{"cap_ratio", "gain_error0", "gain_error2", "offset", "tau", "slew", "t_amp",
                     "threshold_high", "threshold_low", "noise"};
    if (index == 0) return "vref";
    if (index <= 10) return {"full_", stage_fields[index - 1]};
    if (index <= 20) return {"scaled_", stage_fields[index - 11]};
    if (index == 21) return "flash_threshold_low";
    if (index == 22) return "flash_threshold_mid";
    return "flash_threshold_high";
  endfunction

  function automatic integer parameter_index(input string name);
    for (int index = 0; index < NAMES; index++)
      if (parameter_name(index) == name) return index;
    return -1;
  endfunction

  task automatic set(input string name, input real value);
    logic known;
    string field;
    known = 1'b1;
    if (name == "vref") begin
      stage1.vref = value;
      stage2.vref = value;
      stage3.vref = value;
      stage4.vref = value;
      stage5.vref = value;
      stage6.vref = value;
    end else if (name == "flash_threshold_low") flash2.threshold_low = value;
    else if (name == "flash_threshold_mid") flash2.threshold_mid = value;
    else if (name == "flash_threshold_high") flash2.threshold_high = value;
    else if (name.substr(0, 4) == "full_") begin
      field = name.substr(5, name.len() - 1);
      stage1.set(field, value, known);
      stage2.set(field, value, known);
    end else if (name.substr(0, 6) == "scaled_") begin
      field = name.substr(7, name.len() - 1);
      stage3.set(field, value, known);
      stage4.set(field, value, known);
      stage5.set(field, value, known);
      stage6.set(field, value, known);
    end else known = 1'b0;
    if (!known) $fatal(1, "model: unknown parameter %s", name);
  endtask

  // a number is [+-]digits[.digits][e[+-]digits], with digits on at least one side of the point
  function automatic logic is_number(input string text);
    integer position;
    integer mantissa_digits;
    integer exponent_digits;
    position = 0;
    mantissa_digits = 0;
    exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      mantissa_digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic string without_comment(input string line);
    for (int position = 0; position < line.len(); position++)
      if (line[position] == "#") return line.substr(0, position - 1);
    return line;
  endfunction

  task automatic load(input string path);
    integer file;
    integer line_number;
    integer fields;
    integer index;
    string line;
    string name;
    string text;
    string extra;
    string missing;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
    seen = '0;
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      line = without_comment(line);
      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "model: %s line %0d: expected 'name value', read '%s'", path, line_number, line);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "model: %s line %0d: unknown parameter %s", path, line_number, name);
      if (seen[index]) $fatal(1, "model: %s line %0d: %s given twice", path, line_number, name);
      if (!is_number(text))
        $fatal(1, "model: %s line %0d: %s is not a number: %s", path, line_number, name, text);
      seen[index] = 1'b1;
      values[index] = text.atoreal();
    end
    $fclose(file);

    missing = "";
    for (index = 0; index < NAMES; index++)
      if (!seen[index]) missing = {missing, " ", parameter_name(index)};
    if (missing != "") $fatal(1, "model: %s lacks%s", path, missing);

    for (index = 0; index < NAMES; index++) set(parameter_name(index), values[index]);
    check();
  endtask

  // values that would make the settling or the noise meaningless
  task automatic check();
    if (!(stage1.vref > 0.0)) $fatal(1, "model: vref must be positive");
    if (!(stage1.tau > 0.0 && stage1.slew > 0.0 && stage1.t_amp > 0.0))
      $fatal(1, "model: full_tau, full_slew and full_t_amp must be positive");
    if (!(stage3.tau > 0.0 && stage3.slew > 0.0 && stage3.t_amp > 0.0))
      $fatal(1, "model: scaled_tau, scaled_slew and scaled_t_amp must be positive");
    if (stage1.noise < 0.0 || stage3.noise < 0.0) $fatal(1, "model: noise must not be negative");
  endtask

endmodule
