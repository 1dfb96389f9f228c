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
  real c1 = 1e-12;
  real c2 = 1e-12;
  real c3 = 1e-12;
  real cp = 0.0;
  real offset_odd = 0.0;
  real offset_even = 0.0;
  real offset_first = 0.0;
  real c_bottom = 0.0;               // X to the bottom plate of the capacitor that samples VO
  real c_sample = 0.0;               // capacitance at X that holds the input's charge, C1 + C2 if not given
  real vth_hi = 1.025;
  real vth_lo = 0.775;
  real noise_rms = 0.0;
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
  bit   first_given = 0;

  initial begin
    hi = 1'b0;
    lo = 1'b0;
    gain_vo[0] = 0.9;
    gain_db[0] = 180.0;
    read_parameters();
    if (c_sample == 0.0) c_sample = c1 + c2;
    prepare_gain();
  end

  // PARAMETER FILE
  task automatic read_parameters();
    string file_name, line, name;
    int    file, index, gain_vo_count, gain_db_count;
    real   value;
    bit    thresholds_given;

    void'($value$plusargs("model_seed=%d", seed));
    if (!$value$plusargs("model_params=%s", file_name)) begin
      vth_hi = vcm + vref / 4.0;
      vth_lo = vcm - vref / 4.0;
      return;
    end
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "chacyra_model: cannot open %0s", file_name);

    gain_vo_count = 0;
    gain_db_count = 0;
    thresholds_given = 0;
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      name = "";
      if ($sscanf(line, "%s %f", name, value) != 2) begin
        if (name.len() == 0 || name.substr(0, 0) == "#") continue;
        $fatal(1, "chacyra_model: unreadable line '%0s' in %0s", line, file_name);
      end
      if (name == "vcm") vcm = value;
      else if (name == "vref") vref = value;
      else if (name == "c1") c1 = value;
      else if (name == "c2") c2 = value;
      else if (name == "c3") c3 = value;
      else if (name == "cp") cp = value;
      else if (name == "c_bottom") c_bottom = value;
      else if (name == "c_sample") c_sample = value;
      else if (name == "offset_odd") offset_odd = value;
      else if (name == "offset_even") offset_even = value;
      else if (name == "offset_first") begin
        offset_first = value;
        first_given = 1;
      end else if (name == "vth_hi") begin
        vth_hi = value;
        thresholds_given = 1;
      end else if (name == "vth_lo") vth_lo = value;
      else if (name == "noise_rms") noise_rms = value;
      else if ($sscanf(name, "gain_vo_%d", index) == 1 && index >= 1 && index <= MAX_GAIN_POINTS) begin
        gain_vo[index - 1] = value;
        gain_vo_count++;
      end else if ($sscanf(name, "gain_db_%d", index) == 1 && index >= 1 && index <= MAX_GAIN_POINTS) begin
        gain_db[index - 1] = value;
        gain_db_count++;
      end else
        $fatal(1, "chacyra_model: unknown parameter '%0s' in %0s", name, file_name);
    end
    $fclose(file);

    if (gain_vo_count != gain_db_count)
      $fatal(1, "chacyra_model: %0d gain levels but %0d gains", gain_vo_count, gain_db_count);
    if (gain_vo_count > 0) gain_points = gain_vo_count;
    for (int i = 1; i < gain_points; i++)
      if (gain_vo[i] <= gain_vo[i - 1])
        $fatal(1, "chacyra_model: gain levels must rise with their index");
    if (!first_given) offset_first = offset_odd;
    if (!thresholds_given) begin
      vth_hi = vcm + vref / 4.0;
      vth_lo = vcm - vref / 4.0;
    end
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
  function automatic real balance(real charge, real ct, real vdac, real guess);
    real next;
    next = guess;
    for (int i = 0; i < 2; i++)
      next = ((c1 + ct + cp) * summing_node(next) - ct * vdac - charge) / c1;
    return next;
  endfunction

  // C1 is taken with VO driven, so it holds the coupling from X to the bottom plate of the
  // capacitor that samples VO. That plate sat at the previous DAC level before this edge, which
  // the c_bottom term corrects.
  function automatic real transfer(real residue, real held, real ct, real vdac, real previous_level);
    real x;
    x = summing_node(residue);
    return balance(c1 * (x - residue) + cp * x - ct * held + c_bottom * (residue - previous_level),
                   ct, vdac, residue + ct / c1 * (held - vdac));
  endfunction

  // While sampling, X holds c_sample times the input, which is less than C1 + C2 as C1 is
  // measured, because the couplings from X to VO and to C3 sit at VCM then. P4 shows C1
  // flipped across the amplifier with C2's bottom plate floating at the input.
  function automatic real flip(real input_residue);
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

  function automatic real stage_noise();
    return noise_rms > 0.0 ? noise_rms * gaussian() : 0.0;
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
  always @(posedge clk) begin
    integer digit;
    real level;
    if (sample_q) begin
      if (first) begin
        sampled = vin - vcm + stage_noise();
        vo = flip(sampled);
        held_c3 = vo;
      end else
        vo = vin - vcm;
    end else if (first_q || conv_q) begin
      decide(digit);
      if (conv) begin
        level = digit * vref;
        vo = transfer(vo, held_c3, c3, level, leaving_level) + offset_even + stage_noise();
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
        vo = balance(-c_sample * sampled, c2, level, 2.0 * vo - level) + offset_first + stage_noise();
      else
        vo = transfer(vo, held_c2, c2, level, leaving_level) + offset_odd + stage_noise();
      held_c3 = vo;
      leaving_level = level;
    end
  end

endmodule
