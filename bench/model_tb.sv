// Converter model driven by the sequencer RTL, converting a list of inputs or a ramp or sine.

`timescale 1ns/1ps

module model_tb;

  localparam real HALF_PERIOD = 1250.0;
  localparam int  MAX_INPUTS = 64;
  localparam int  LIST = 0, RAMP = 1, SINE = 2;

  logic       clk = 1'b0;
  logic       en;
  logic       rstn;
  logic       sample, first, conv, hi, lo, done, ready;
  logic [9:0] code;
  real        vin = 0.9;

  sequencer sequencer (
    .CLK (clk), .EN (en), .RSTN (rstn), .HI (hi), .LO (lo),
    .SAMPLE (sample), .FIRST (first), .CONV (conv),
    .CODE (code), .DONE (done), .READY (ready)
  );

  chacyra_model model (
    .clk (clk), .sample (sample), .first (first), .conv (conv), .vin (vin), .hi (hi), .lo (lo)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // STIMULUS
  string shape, codes_name, inputs_name;
  int    kind, conversions, cycles, sampled, collected, codes_file;
  real   low, high, centre, amplitude;
  real   inputs [MAX_INPUTS];

  function automatic real input_for(int index);
    if (kind == RAMP) return low + (high - low) * index / conversions;
    if (kind == SINE) return centre + amplitude * $sin(6.283185307179586 * cycles * index / conversions);
    return inputs[index];
  endfunction

  task automatic read_inputs();
    int file;
    real value;
    file = $fopen(inputs_name, "r");
    if (file == 0) $fatal(1, "model_tb: cannot open %0s", inputs_name);
    conversions = 0;
    while ($fscanf(file, "%f", value) == 1) begin
      if (conversions == MAX_INPUTS) $fatal(1, "model_tb: more than %0d inputs", MAX_INPUTS);
      inputs[conversions++] = value;
    end
    $fclose(file);
    if (conversions == 0) $fatal(1, "model_tb: no inputs in %0s", inputs_name);
  endtask

  initial begin
    if (!$value$plusargs("shape=%s", shape)) $fatal(1, "model_tb: +shape is missing");
    if (!$value$plusargs("codes=%s", codes_name)) $fatal(1, "model_tb: +codes is missing");
    if (shape == "ramp") begin
      kind = RAMP;
      if (!$value$plusargs("conversions=%d", conversions) || !$value$plusargs("low=%f", low)
          || !$value$plusargs("high=%f", high))
        $fatal(1, "model_tb: a ramp needs +conversions, +low and +high");
    end else if (shape == "sine") begin
      kind = SINE;
      if (!$value$plusargs("conversions=%d", conversions) || !$value$plusargs("cycles=%d", cycles)
          || !$value$plusargs("centre=%f", centre) || !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "model_tb: a sine needs +conversions, +cycles, +centre and +amplitude");
    end else if (shape == "list") begin
      kind = LIST;
      if (!$value$plusargs("inputs=%s", inputs_name)) $fatal(1, "model_tb: a list needs +inputs");
      read_inputs();
    end else
      $fatal(1, "model_tb: unknown shape %0s", shape);
    codes_file = $fopen(codes_name, "w");
    if (codes_file == 0) $fatal(1, "model_tb: cannot write %0s", codes_name);

    // An unknown-to-low edge on EN and RSTN clears the sequencer.
    sampled = 0;
    collected = 0;
    #10 en = 1'b0;
    rstn = 1'b0;
    #(4 * HALF_PERIOD) en = 1'b1;
    rstn = 1'b1;
  end

  // The model samples VIN on the rising edge after FIRST is launched, so the next input is
  // applied on the falling edge that launches it.
  always @(posedge first) begin
    if (sampled < conversions) vin = input_for(sampled);
    sampled++;
  end

  always @(posedge clk)
    if (done) begin
      if ($isunknown(code)) $fatal(1, "model_tb: unknown code after %0d conversions", collected);
      $fdisplay(codes_file, "%0d", code);
      collected++;
      if (collected == conversions) begin
        $fclose(codes_file);
        $finish;
      end
    end

endmodule
