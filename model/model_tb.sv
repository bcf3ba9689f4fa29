`timescale 1ns / 1ps

module model_tb;

  real        vin = 0.0;
  integer     forced_stage = 0;
  integer     forced_digit = 0;
  logic [1:6] high;
  logic [1:6] low;
  logic [2:0] flash_bits;
  integer     code;
  real        residue1;
  integer     digit1;

  pipeline model (
      .vin          (vin),
      .forced_stage (forced_stage),
      .forced_digit (forced_digit),
      .high         (high),
      .low          (low),
      .flash_bits   (flash_bits),
      .code         (code),
      .residue1     (residue1),
      .digit1       (digit1)
  );

  string  params_path;
  string  inputs_path;
  string  codes_path;
  string  seed_text;
  string  line;
  string  vin_text;
  string  digit_text;
  string  extra;
  integer inputs;
  integer codes;
  integer fields;
  integer line_number = 0;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model_tb: +params=FILE is required");
    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "model_tb: +inputs=FILE is required");
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: +codes=FILE is required");
    if ($value$plusargs("seed=%s", seed_text)) begin
      if (!model.is_number(seed_text) || seed_text.atoreal() != real'(seed_text.atoi()))
        $fatal(1, "model_tb: +seed must be an integer, read '%s'", seed_text);
      model.seed = seed_text.atoi();
    end

    model.load(params_path);

    inputs = $fopen(inputs_path, "r");
    if (inputs == 0) $fatal(1, "model_tb: cannot open inputs file %s", inputs_path);
    codes = $fopen(codes_path, "w");
    if (codes == 0) $fatal(1, "model_tb: cannot write codes file %s", codes_path);

    // one conversion a line, either 'vin' or 'vin digit' with stage one's digit forced
    while ($fgets(line, inputs) != 0) begin
      line_number++;
      fields = $sscanf(line, "%s %s %s", vin_text, digit_text, extra);
      if (fields < 1 || fields > 2 || !model.is_number(vin_text))
        $fatal(1, "model_tb: %s line %0d: expected 'vin' or 'vin digit', read '%s'",
               inputs_path, line_number, line);
      forced_stage = 0;
      if (fields == 2) begin
        if (digit_text == "-1") forced_digit = -1;
        else if (digit_text == "0") forced_digit = 0;
        else if (digit_text == "1") forced_digit = 1;
        else
          $fatal(1, "model_tb: %s line %0d: digit must be -1, 0 or 1, read '%s'",
                 inputs_path, line_number, digit_text);
        forced_stage = 1;
      end
      vin = vin_text.atoreal();
      model.draw_noise();
      #1;
      $fwrite(codes, "%0d %.9e %0d\n", code, residue1, digit1);
    end
    $fclose(inputs);
    $fclose(codes);

    if (line_number == 0) $fatal(1, "model_tb: %s holds no input", inputs_path);
    $finish(0);
  end

endmodule
