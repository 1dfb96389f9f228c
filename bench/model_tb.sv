// Converter model driven by the sequencer RTL, on a list, a ramp or a sine, or in a search for every code transition.

`timescale 1ns/1ps

module model_tb;

  localparam real HALF_PERIOD = 1250.0;
  localparam int  MAX_INPUTS = 64;
  localparam int  CODES = 1024;
  localparam int  LIST = 0, RAMP = 1, SINE = 2, TRANSITIONS = 3;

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

  // TRANSITION SEARCH
  // T(k) is the lowest input at which the code is k or more. Each trial is one conversion whose
  // input follows from the codes before it, and every code that a trial gives narrows the bounds
  // of the transitions after it. A transfer that steps back by less than a code (a stage offset
  // that differs between DAC levels) leaves a short stretch of code k below a return to k - 1.
  // The search approaches each transition from the one before, so it finds the first crossing
  // unless that stretch is narrower than the resolution.
  real resolution;
  real transition [CODES];
  real lowest_at [CODES];              // lowest input that gave each code
  real highest_at [CODES];             // highest input that gave each code
  bit  seen [CODES];
  int  top_seen, trials, result, disorder;
  real below, above;                   // bounds of the transition searched
  bit  bounded;                        // a code at or above it has been seen

  task automatic convert(input real level);
    @(posedge first);
    vin = level;
    do begin
      @(posedge clk or posedge first);
      if (!clk) $fatal(1, "model_tb: no code came out before the next conversion");
    end while (!done);
    if ($isunknown(code)) $fatal(1, "model_tb: unknown code after %0d conversions", trials);
    result = code;
    trials++;
    if (!seen[result] || level < lowest_at[result]) lowest_at[result] = level;
    if (!seen[result] || level > highest_at[result]) highest_at[result] = level;
    seen[result] = 1;
    if (result > top_seen) top_seen = result;
  endtask

  task automatic try_input(input int k, input real level);
    convert(level);
    if (result >= k) begin
      if (!bounded || level < above) above = level;
      bounded = 1;
    end else if (level > below)
      below = level;
  endtask

  // Two predictions of the next transition: the mean code width so far, and the width of the
  // code with the same lower bits one power of two down, which follows the binary weights of
  // the stage errors. The one with the smaller recent error is probed.
  real error_mean, error_pattern;

  function automatic real by_mean(int k, real lsb);
    if (k == 1) return model.vcm - model.vref + 0.75 * lsb;  // ideal T(1)
    if (k == 2) return transition[1] + lsb;
    return transition[k - 1] + (transition[k - 1] - transition[1]) / (k - 2);
  endfunction

  function automatic real by_pattern(int k, real lsb);
    int power;
    power = 1;
    while (2 * power <= k - 1) power *= 2;
    if (k - power < 2) return by_mean(k, lsb);
    return transition[k - 1] + transition[k - power] - transition[k - power - 1];
  endfunction

  task automatic find_transitions();
    real lsb, half, step, probe, predicted, mean_guess, pattern_guess;

    lsb = 2.0 * model.vref / CODES;
    half = 0.4999 * resolution;        // two probes about an exact prediction close the bracket
    top_seen = 0;
    trials = 0;
    error_mean = 0.0;
    error_pattern = 0.0;
    convert(low);
    if (result > 0) $fatal(1, "model_tb: code %0d at +low=%.6f, so T(1) lies below it", result, low);
    below = low;

    for (int k = 1; k < CODES; k++) begin
      // BOUNDS FROM EARLIER TRIALS
      // Code k - 1 seen above a code of k or more lies past a step back, so it bounds nothing.
      bounded = 0;
      for (int c = k; c <= top_seen; c++)
        if (seen[c] && (!bounded || lowest_at[c] < above)) begin
          above = lowest_at[c];
          bounded = 1;
        end
      if (seen[k - 1] && highest_at[k - 1] > below && (!bounded || highest_at[k - 1] < above))
        below = highest_at[k - 1];
      if (bounded && above <= below)
        $fatal(1, "model_tb: the code steps back by more than one near code %0d (%.9f V)", k, above);

      // PREDICTION
      mean_guess = by_mean(k, lsb);
      pattern_guess = by_pattern(k, lsb);
      predicted = error_pattern < error_mean ? pattern_guess : mean_guess;

      // BRACKET
      // Probes half a resolution either side of the prediction, and steps that double away
      // from it while the code does not change.
      if (!bounded || above - below > resolution) begin
        probe = predicted - half;
        if (probe > below && probe < high && (!bounded || probe < above)) begin
          try_input(k, probe);
          for (step = 2.0 * half; result >= k && above - step > below; step *= 2.0)
            try_input(k, above - step);
        end
        probe = predicted + half;
        step = 2.0 * half;
        while (!bounded) begin
          if (below >= high) $fatal(1, "model_tb: code %0d not reached at +high=%.6f", k, high);
          if (probe <= below) probe = below + step;
          if (probe > high) probe = high;
          try_input(k, probe);
          step *= 2.0;
          probe = below + step;
        end
      end

      // BISECTION
      while (above - below > resolution) try_input(k, (below + above) / 2.0);
      transition[k] = (below + above) / 2.0;
      // Two transitions found in one bracket across a step back may come out a fraction of the
      // resolution apart in the wrong order.
      if (k > 1 && transition[k] < transition[k - 1]) transition[k] = transition[k - 1];
      error_mean = 0.8 * error_mean + 0.2 * $abs(mean_guess - transition[k]);
      error_pattern = 0.8 * error_pattern + 0.2 * $abs(pattern_guess - transition[k]);
    end

    disorder = out_of_order();
  endtask

  // Codes seen at a lower input than some lower code, which only a transfer that steps back gives.
  function automatic int out_of_order();
    real highest;
    bit  any;
    out_of_order = 0;
    any = 0;
    for (int c = 0; c < CODES; c++)
      if (seen[c]) begin
        if (any && lowest_at[c] <= highest) out_of_order++;
        if (!any || highest_at[c] > highest) highest = highest_at[c];
        any = 1;
      end
  endfunction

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
    end else if (shape == "transitions") begin
      kind = TRANSITIONS;
      if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high)
          || !$value$plusargs("resolution=%f", resolution))
        $fatal(1, "model_tb: a transition search needs +low, +high and +resolution");
      if (!(resolution > 0.0) || !(high > low))
        $fatal(1, "model_tb: a transition search needs +resolution above 0 and +high above +low");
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

    if (kind == TRANSITIONS) begin
      if (model.noise_sample != 0.0 || model.noise_residue != 0.0)
        $fatal(1, "model_tb: the transition search needs a model without noise");
      find_transitions();
      for (int k = 1; k < CODES; k++) $fdisplay(codes_file, "%0d %.9f", k, transition[k]);
      $fclose(codes_file);
      $display("model_tb: %0d transitions in %0d conversions, %0d codes out of order", CODES - 1, trials, disorder);
      $finish;
    end
  end

  // The model samples VIN on the rising edge after FIRST is launched, so the next input is
  // applied on the falling edge that launches it.
  always @(posedge first) begin
    if (sampled < conversions) vin = input_for(sampled);
    sampled++;
  end

  always @(posedge clk)
    if (done && kind != TRANSITIONS) begin
      if ($isunknown(code)) $fatal(1, "model_tb: unknown code after %0d conversions", collected);
      $fdisplay(codes_file, "%0d", code);
      collected++;
      if (collected == conversions) begin
        $fclose(codes_file);
        $finish;
      end
    end

endmodule
