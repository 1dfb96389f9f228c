// Real-number model of the cyclic stage's charge balance and its two comparators.

`timescale 1ns/1ps

module chacyra_model (
  input  logic clk,
  input  logic sample, first, conv,
  input  real  vin,
  output logic hi, lo
);

  localparam int MAX_GAIN_POINTS = 16;
  localparam real DECISION_DELAY = 20.0;

  // PARAMETERS
  real vcm = 0.9;
  real vref = 0.5;
  real c1_odd = 1e-12;                 // feedback in P4, P5 and the odd transfers
  real c1_even = 1e-12;                // feedback in the even transfers
  real c2 = 1e-12;
  real c3 = 1e-12;
  real cp = 0.0;
  real c_bottom = 0.0;                 // X to the bottom plate of the capacitor that samples VO
  real c_sample = 2e-12;               // capacitance at X that holds the input's charge
  real vth_hi = 1.025;
  real vth_lo = 0.775;
  real offset_first [-1:1] = '{0.0, 0.0, 0.0};  // P5, by d1
  real offset_odd [-1:1] = '{0.0, 0.0, 0.0};    // P7 to P13, by the level applied
  real offset_even [-1:1] = '{0.0, 0.0, 0.0};   // P6 to P12, by the level applied
  real noise_sample = 0.0;             // rms noise sampled with the input, from .noise of the sampling configuration
  real noise_residue = 0.0;            // rms noise that each new residue carries, P5 to P13
  real gain_vo [MAX_GAIN_POINTS];
  real gain_db [MAX_GAIN_POINTS];
  int  gain_points = 1;
  int  seed = 1;

  // STATE
  logic sample_q = 1'b1;
  logic first_q = 1'b0;
  logic conv_q = 1'b0;
  real  vo = 0.0;                      // residue, from VCM
  real  held_c2 = 0.0;                 // voltage across C2 and C3 when they left VO
  real  held_c3 = 0.0;
  real  leaving_level = 0.0;           // DAC level of the capacitor that leaves X at the next edge
  real  sampled = 0.0;                 // VIN - VCM at the end of sampling

  initial begin
    hi = 1'b0;
    lo = 1'b0;
    gain_vo[0] = 0.9;
    gain_db[0] = 180.0;
    read_parameters();
    prepare_gain();
  end

  // PARAMETER FILE
  // A file must give every name below and at least one gain point. Without a file the model
  // stays ideal, with equal capacitors, thresholds at VCM +- VREF/4, no offset and no noise.
  localparam int NAMED = 22;
  string names [NAMED] = '{"vcm", "vref", "c1_odd", "c1_even", "c2", "c3", "cp", "c_bottom", "c_sample",
                           "vth_hi", "vth_lo",
                           "offset_first_minus", "offset_first_zero", "offset_first_plus",
                           "offset_odd_minus", "offset_odd_zero", "offset_odd_plus",
                           "offset_even_minus", "offset_even_zero", "offset_even_plus",
                           "noise_sample", "noise_residue"};
  real values [NAMED];
  bit  given [NAMED];

  function automatic int name_index(string name);
    foreach (names[i])
      if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[name_index(name)];
  endfunction

  task automatic read_parameters();
    string file_name, line, name, missing;
    int    file, index;
    real   value;
    bit    vo_given [MAX_GAIN_POINTS];
    bit    db_given [MAX_GAIN_POINTS];

    void'($value$plusargs("model_seed=%d", seed));
    if (!$value$plusargs("model_params=%s", file_name)) begin
      vth_hi = vcm + vref / 4.0;
      vth_lo = vcm - vref / 4.0;
      return;
    end
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "chacyra_model: cannot open %0s", file_name);

    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      name = "";
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        if (name.len() == 0 || name.substr(0, 0) == "#") continue;
        $fatal(1, "chacyra_model: unreadable line '%0s' in %0s", line, file_name);
      end
      index = name_index(name);
      if (index >= 0) begin
        if (given[index]) $fatal(1, "chacyra_model: %0s is given twice in %0s", name, file_name);
        values[index] = value;
        given[index] = 1;
      end else if ($sscanf(name, "gain_vo_%d", index) == 1 && index >= 1 && index <= MAX_GAIN_POINTS) begin
        if (vo_given[index - 1]) $fatal(1, "chacyra_model: %0s is given twice in %0s", name, file_name);
        gain_vo[index - 1] = value;
        vo_given[index - 1] = 1;
      end else if ($sscanf(name, "gain_db_%d", index) == 1 && index >= 1 && index <= MAX_GAIN_POINTS) begin
        if (db_given[index - 1]) $fatal(1, "chacyra_model: %0s is given twice in %0s", name, file_name);
        gain_db[index - 1] = value;
        db_given[index - 1] = 1;
      end else
        $fatal(1, "chacyra_model: unknown parameter '%0s' in %0s", name, file_name);
    end
    $fclose(file);

    // CHECKS
    missing = "";
    foreach (names[i])
      if (!given[i]) missing = {missing, missing.len() > 0 ? ", " : "", names[i]};
    if (!vo_given[0] || !db_given[0]) missing = {missing, missing.len() > 0 ? ", " : "", "gain_vo_1 and gain_db_1"};
    if (missing.len() > 0) $fatal(1, "chacyra_model: %0s lacks %0s", file_name, missing);

    gain_points = 0;
    while (gain_points < MAX_GAIN_POINTS && vo_given[gain_points] && db_given[gain_points]) gain_points++;
    for (int i = 0; i < MAX_GAIN_POINTS; i++)
      if ((vo_given[i] || db_given[i]) && i >= gain_points)
        $fatal(1, "chacyra_model: gain point %0d in %0s has no partner or follows a gap", i + 1, file_name);
    for (int i = 1; i < gain_points; i++)
      if (gain_vo[i] <= gain_vo[i - 1])
        $fatal(1, "chacyra_model: gain levels must rise with their index");
    if (value_of("noise_sample") < 0.0 || value_of("noise_residue") < 0.0)
      $fatal(1, "chacyra_model: negative noise in %0s", file_name);

    // ASSIGNMENT
    vcm = value_of("vcm");
    vref = value_of("vref");
    c1_odd = value_of("c1_odd");
    c1_even = value_of("c1_even");
    c2 = value_of("c2");
    c3 = value_of("c3");
    cp = value_of("cp");
    c_bottom = value_of("c_bottom");
    c_sample = value_of("c_sample");
    vth_hi = value_of("vth_hi");
    vth_lo = value_of("vth_lo");
    offset_first[-1] = value_of("offset_first_minus");
    offset_first[0] = value_of("offset_first_zero");
    offset_first[1] = value_of("offset_first_plus");
    offset_odd[-1] = value_of("offset_odd_minus");
    offset_odd[0] = value_of("offset_odd_zero");
    offset_odd[1] = value_of("offset_odd_plus");
    offset_even[-1] = value_of("offset_even_minus");
    offset_even[0] = value_of("offset_even_zero");
    offset_even[1] = value_of("offset_even_plus");
    noise_sample = value_of("noise_sample");
    noise_residue = value_of("noise_residue");
  endtask

  // GAIN AND SUMMING NODE
  // A is linear in dB between the given output levels and held beyond the end points.
  localparam real DB_TO_NEPER = 0.11512925464970229;  // ln(10) / 20

  real inverse_gain [MAX_GAIN_POINTS];  // 1/A at each level
  real gain_slope [MAX_GAIN_POINTS];    // rise of ln(A) per volt above each level

  task automatic prepare_gain();
    for (int i = 0; i < gain_points; i++) begin
      inverse_gain[i] = $exp(-DB_TO_NEPER * gain_db[i]);
      gain_slope[i] = i + 1 < gain_points
                      ? DB_TO_NEPER * (gain_db[i + 1] - gain_db[i]) / (gain_vo[i + 1] - gain_vo[i]) : 0.0;
    end
  endtask

  // Integral of 1/A over [lower, upper] of the output level, exact for a gain linear in dB.
  function automatic real inverse_gain_integral(real lower, real upper);
    real total, start, stop, left, right;
    int last;
    last = gain_points - 1;
    total = 0.0;
    if (lower < gain_vo[0])
      total += ((upper < gain_vo[0] ? upper : gain_vo[0]) - lower) * inverse_gain[0];
    if (upper > gain_vo[last])
      total += (upper - (lower > gain_vo[last] ? lower : gain_vo[last])) * inverse_gain[last];
    for (int i = 0; i < last; i++) begin
      start = lower > gain_vo[i] ? lower : gain_vo[i];
      stop = upper < gain_vo[i + 1] ? upper : gain_vo[i + 1];
      if (stop <= start) continue;
      left = inverse_gain[i] * $exp(-gain_slope[i] * (start - gain_vo[i]));
      if (gain_slope[i] == 0.0)
        total += (stop - start) * left;
      else begin
        right = inverse_gain[i] * $exp(-gain_slope[i] * (stop - gain_vo[i]));
        total += (left - right) / gain_slope[i];
      end
    end
    return total;
  endfunction

  // X moves by -dvo/A for every step of VO, so with a level-dependent A the summing node is the
  // integral of 1/A from VCM. With a constant A this is the familiar -vo/A.
  function automatic real summing_node(real residue);
    return residue >= 0.0 ? -inverse_gain_integral(vcm, vcm + residue)
                          : inverse_gain_integral(vcm + residue, vcm);
  endfunction

  // CHARGE BALANCE AT X
  // Charge on the X side of C1, Cp and the transferring capacitor Ct stays the same across the
  // edge. With x = -vo/A this is
  //   vo(k+1) [C1 + (C1 + Ct + Cp)/A] = vo(k) [C1 + Ct + (C1 + Cp)/A] - Ct vdac
  // and the new residue is found by two fixed-point steps, since A follows the output level.
  // C1 is the feedback capacitance of the phase that the edge starts, on both sides of the edge.
  function automatic real balance(real c1, real charge, real ct, real vdac, real guess);
    real next;
    next = guess;
    for (int i = 0; i < 2; i++)
      next = ((c1 + ct + cp) * summing_node(next) - ct * vdac - charge) / c1;
    return next;
  endfunction

  // C1 is taken with VO driven, so it holds the coupling from X to the bottom plate of the
  // capacitor that samples VO. That plate sat at the previous DAC level before this edge, which
  // the c_bottom term corrects.
  function automatic real transfer(real c1, real residue, real held, real ct, real vdac, real previous_level);
    real x;
    x = summing_node(residue);
    return balance(c1, c1 * (x - residue) + cp * x - ct * held + c_bottom * (residue - previous_level),
                   ct, vdac, residue + ct / c1 * (held - vdac));
  endfunction

  // While sampling, X holds c_sample times the input, which is less than C1 + C2 as C1 is
  // measured, because the couplings from X to VO and to C3 sit at VCM then. P4 shows C1
  // flipped across the amplifier with C2's bottom plate floating at the input.
  function automatic real flip(real c1, real input_residue);
    real next;
    next = input_residue;
    for (int i = 0; i < 2; i++)
      next = ((c_sample - c2) * input_residue + (c1 + c2 + cp) * summing_node(next)) / c1;
    return next;
  endfunction

  // NOISE
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real noise(real rms);
    return rms > 0.0 ? rms * gaussian() : 0.0;
  endfunction

  // DECISION
  // Both comparators read the ending phase's residue at the edge and their latches change
  // a comparator delay later.
  task automatic decide(output integer digit);
    logic next_hi, next_lo;
    next_hi = vcm + vo > vth_hi;
    next_lo = vcm + vo > vth_lo;
    digit = next_hi ? 1 : (next_lo ? 0 : -1);
    hi <= #(DECISION_DELAY) next_hi;
    lo <= #(DECISION_DELAY) next_lo;
  endtask

  // PHASES
  // The rising edge retimes the mode. FIRST is P4 (high) and P5 (low), and in CONV the rising
  // edges start the even phases, where C3 transfers, and the falling edges the odd ones.
  // No capacitor leaves X at the edge into P5, and C2 has not switched its top plate there.
  // P4 is wired as an odd phase (C3 samples VO), so it takes the odd C1.
  always @(posedge clk) begin
    integer digit;
    real level;
    if (sample_q) begin
      if (first) begin
        sampled = vin - vcm + noise(noise_sample);
        vo = flip(c1_odd, sampled);
        held_c3 = vo;
      end else
        vo = vin - vcm;
    end else if (first_q || conv_q) begin
      decide(digit);
      if (conv) begin
        level = digit * vref;
        vo = transfer(c1_even, vo, held_c3, c3, level, leaving_level) + offset_even[digit] + noise(noise_residue);
        held_c2 = vo;
        leaving_level = level;
      end
    end
    sample_q = sample;
    first_q = first;
    conv_q = conv;
  end

  always @(negedge clk) begin
    integer digit;
    real level;
    if (first_q || conv_q) begin
      decide(digit);
      level = digit * vref;
      if (first_q)
        vo = balance(c1_odd, -c_sample * sampled, c2, level, 2.0 * vo - level)
             + offset_first[digit] + noise(noise_residue);
      else
        vo = transfer(c1_odd, vo, held_c2, c2, level, leaving_level) + offset_odd[digit] + noise(noise_residue);
      held_c3 = vo;
      leaving_level = level;
    end
  end

endmodule
