// Self-checking testbench of the sequencer around the ideal converter model.

`timescale 1ns/1ps

module sequencer_tb;

  localparam real HALF_PERIOD   = 1250.0;  // ns, 400 kHz
  localparam int  MAX_ENTRIES   = 8192;
  localparam int  FRAME_CLOCKS  = 8;
  localparam int  WAIT_CLOCKS   = 40;      // watchdog for any awaited event
  localparam int  REPORT_LIMIT  = 40;      // failures printed in full

  // RELEASE TIMING
  // These counts follow from the RTL and must not be copied from a run. The first rising
  // edge after a release sets the first synchroniser flop and the second makes the release
  // visible. Four wait clocks follow, so edge 6 starts frame clock 0 and edge 14 ends clock 7
  // and registers the first code. SAMPLE covers the clocks begun by edges 1 to 7 (second
  // flop, wait, frame clocks 0 and 1) and two clocks in every later frame. A release in the
  // high half of CLK also sees the falling edge ahead of edge 1, so it counts 28 edges of
  // either sense to the first code where a release in the low half counts 27.
  localparam int  CODE_RISES            = 14;
  localparam int  RELEASE_SAMPLE_CLOCKS = 7;
  localparam int  FRAME_SAMPLE_CLOCKS   = 2;

  localparam logic [2:0] MODE_SAMPLE = 3'b100;
  localparam logic [2:0] MODE_FIRST  = 3'b010;
  localparam logic [2:0] MODE_CONV   = 3'b001;
  localparam logic [2:0] MODE_IDLE   = 3'b000;

  logic       clk;
  logic       en;
  logic       rstn;
  logic       hi;
  logic       lo;
  logic       sample;
  logic       first;
  logic       conv;
  logic [9:0] code;
  logic       done;
  logic       ready;
  real        vin;
  wire        powered = en & rstn;

  // DESIGN AND MODEL
  sequencer dut (
    .CLK    (clk),
    .EN     (en),
    .RSTN   (rstn),
    .HI     (hi),
    .LO     (lo),
    .SAMPLE (sample),
    .FIRST  (first),
    .CONV   (conv),
    .CODE   (code),
    .DONE   (done),
    .READY  (ready)
  );

  chacyra_model model (
    .clk    (clk),
    .sample (sample),
    .first  (first),
    .conv   (conv),
    .vin    (vin),
    .hi     (hi),
    .lo     (lo)
  );

  // STIMULUS
  // Each line of the file holds an input voltage and its ideal code.
  real stimulus_vin [MAX_ENTRIES];
  int  stimulus_code [MAX_ENTRIES];
  int  entries;

  task automatic load_stimulus();
    string path;
    string line;
    int    file;
    int    items;
    real   value;
    int    expected;

    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "no +stimulus=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the stimulus file %s", path);
    entries = 0;
    while ($fgets(line, file) > 0) begin
      if (line == "\n")
        continue;
      items = $sscanf(line, "%f %d", value, expected);
      if (items != 2 || expected < 0 || expected > 1023)
        $fatal(1, "unreadable stimulus line %0d: %s", entries + 1, line);
      if (entries == MAX_ENTRIES)
        $fatal(1, "more than %0d stimulus lines", MAX_ENTRIES);
      stimulus_vin[entries]  = value;
      stimulus_code[entries] = expected;
      entries++;
    end
    $fclose(file);
    if (entries == 0)
      $fatal(1, "the stimulus file %s is empty", path);
  endtask

  // CHECK COUNT
  int failures = 0;
  int checks   = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // CLOCK
  // The generator finishes the half period it is in, so a stop holds the level that follows it.
  bit clock_run = 0;

  initial clk = 1'b0;

  always begin
    if (!clock_run)
      wait (clock_run);
    #(HALF_PERIOD) clk = !clk;
  end

  // CONVERSION TRACKING
  // The mode that the model retimes at a rising edge is the one the sequencer launched
  // on the falling edge before, so it is read from the outputs at that edge.
  logic [2:0] mode;
  logic [2:0] previous_mode;
  int  sample_clocks;
  int  sample_length;      // SAMPLE clocks expected in this frame
  int  conv_clocks;
  bit  code_clock;
  bit  ready_expected;
  bit  released_high;      // CLK level at the last release
  int  rises_since_release;
  int  falls_since_release;
  int  releases_timed [2]; // first codes timed, by CLK level at release
  int  current;            // entry on VIN
  int  pending;            // entry sampled and not yet coded
  int  codes_checked;
  int  abandoned;
  int  latency_least;
  int  latency_greatest;
  logic [9:0] held_code;
  longint total_clocks;

  function automatic void apply(input int entry);
    current = entry % entries;
    vin = stimulus_vin[current];
  endfunction

  // The next input goes on a little after the edge that ends the sample of this frame,
  // unless the frame has been abandoned by then.
  task automatic next_input(input int sampled);
    fork
      begin
        #(HALF_PERIOD / 10);
        if (pending == sampled && current == sampled)
          apply(sampled + 1);
      end
    join_none
  endtask

  always @(posedge powered) begin
    previous_mode       = MODE_SAMPLE;
    sample_clocks       = 0;
    sample_length       = RELEASE_SAMPLE_CLOCKS;
    conv_clocks         = 0;
    code_clock          = 0;
    released_high       = clk;
    rises_since_release = 0;
    falls_since_release = 0;
  end

  always @(negedge powered) begin
    if (pending >= 0) begin
      apply(pending);
      pending = -1;
      abandoned++;
    end
    ready_expected = 0;
    code_clock     = 0;
    #1 check(ready === 1'b0 && done === 1'b0, "READY or DONE high after EN or RSTN fell");
    held_code = code;
  end

  always @(posedge clk) begin
    total_clocks++;
    mode = {sample, first, conv};
    code_clock = 0;
    if (!powered)
      check(mode === MODE_SAMPLE, $sformatf("mode %b in power-down", mode));
    else begin
      rises_since_release++;
      case (mode)
        MODE_SAMPLE: begin
          if (previous_mode === MODE_IDLE) begin
            code_clock    = 1;
            sample_clocks = 0;
            sample_length = FRAME_SAMPLE_CLOCKS;
          end
          sample_clocks++;
          check((previous_mode === MODE_SAMPLE || previous_mode === MODE_IDLE)
                && sample_clocks <= sample_length,
                $sformatf("SAMPLE after mode %b, sampling clock %0d of %0d",
                          previous_mode, sample_clocks, sample_length));
        end
        MODE_FIRST: begin
          check(previous_mode === MODE_SAMPLE && sample_clocks == sample_length,
                $sformatf("FIRST after mode %b and %0d sampling clocks, expected %0d",
                          previous_mode, sample_clocks, sample_length));
          if (pending >= 0)
            check(0, "a new sample before the previous code");
          pending     = current;
          conv_clocks = 0;
        end
        MODE_CONV: begin
          conv_clocks++;
          check(previous_mode === MODE_FIRST || (previous_mode === MODE_CONV && conv_clocks <= 4),
                $sformatf("CONV after mode %b, conversion clock %0d", previous_mode, conv_clocks));
          if (previous_mode === MODE_FIRST)
            next_input(pending);
        end
        MODE_IDLE:
          check(previous_mode === MODE_CONV && conv_clocks == 4,
                $sformatf("idle after mode %b and %0d conversion clocks", previous_mode, conv_clocks));
        default:
          check(0, $sformatf("mode %b is no legal mode", mode));
      endcase
    end
    previous_mode = mode;
  end

  always @(negedge clk) begin
    if (!powered) begin
      check(done === 1'b0 && ready === 1'b0, "DONE or READY high in power-down");
      held_code = code;
    end else begin
      check(done === code_clock, $sformatf("DONE is %b, expected %b", done, code_clock));
      if (code_clock) begin
        if (!ready_expected) begin
          ready_expected = 1;
          first_code_timing();
        end
        if (pending < 0)
          check(0, "a code without a sample");
        else begin
          check(code === stimulus_code[pending],
                $sformatf("CODE %0d for VIN %.6f V, expected %0d",
                          code, stimulus_vin[pending], stimulus_code[pending]));
          codes_checked++;
          pending = -1;
        end
        held_code = code;
      end else
        check(code === held_code && !$isunknown(code),
              $sformatf("CODE moved to %0d without DONE", code));
      check(ready === ready_expected, $sformatf("READY is %b, expected %b", ready, ready_expected));
      falls_since_release++;
    end
  end

  // Called at the falling edge after the code's rising edge, before that falling edge is counted.
  task automatic first_code_timing();
    int    edges;
    int    expected;
    string level;

    edges = rises_since_release + falls_since_release;
    if (released_high) begin
      expected = 2 * CODE_RISES;
      level    = "high";
    end else begin
      expected = 2 * CODE_RISES - 1;
      level    = "low";
    end
    latency_least    = rises_since_release < latency_least ? rises_since_release : latency_least;
    latency_greatest = rises_since_release > latency_greatest ? rises_since_release : latency_greatest;
    releases_timed[released_high]++;
    check(rises_since_release == CODE_RISES,
          $sformatf("first code on rising edge %0d after the release, expected %0d",
                    rises_since_release, CODE_RISES));
    check(edges == expected,
          $sformatf("first code %0d CLK edges after a release with CLK %s, expected %0d",
                    edges, level, expected));
  endtask

  // SCENARIO STEPS
  task automatic stop_clock_in_phase(input int phase);
    wait_phase((phase + 15) % 16);
    clock_run = 0;
    @(clk);
  endtask

  task automatic start_clock();
    clock_run = 1;
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Phase 4 is the high half of the clock in FIRST, so every phase is found from that clock.
  task automatic wait_phase(input int phase);
    int count;

    count = 0;
    do begin
      @(posedge clk);
      count++;
    end while (!(first === 1'b1 && sample === 1'b0 && conv === 1'b0) && count < WAIT_CLOCKS);
    if (count == WAIT_CLOCKS)
      check(0, $sformatf("no FIRST within %0d clocks", WAIT_CLOCKS));
    repeat ((phase / 2 - 2 + FRAME_CLOCKS) % FRAME_CLOCKS) @(posedge clk);
    if (phase % 2)
      @(negedge clk);
  endtask

  task automatic wait_codes(input int count);
    int target;
    int clocks;

    target = codes_checked + count;
    clocks = 0;
    while (codes_checked < target && clocks < WAIT_CLOCKS * count) begin
      @(posedge clk);
      clocks++;
    end
    if (codes_checked < target)
      check(0, $sformatf("%0d codes missing after %0d clocks", target - codes_checked, clocks));
  endtask

  // Releases are timed from a rising edge and drops from the start of a frame phase.
  task automatic release_enable(input real delay);
    @(posedge clk);
    #(delay) en = 1'b1;
  endtask

  task automatic release_reset(input real delay);
    @(posedge clk);
    #(delay) rstn = 1'b1;
  endtask

  task automatic drop_enable(input int phase, input real delay);
    wait_phase(phase);
    #(delay) en = 1'b0;
  endtask

  task automatic drop_reset(input int phase, input real delay);
    wait_phase(phase);
    #(delay) rstn = 1'b0;
  endtask

  // RESET TEST
  function automatic int count_unknown();
    logic [14:0] outputs;

    outputs = {sample, first, conv, done, ready, code};
    count_unknown = 0;
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        count_unknown++;
  endfunction

  // SCENARIO
  real release_delays [6] = '{20.0, 640.0, 1230.0, 1270.0, 1880.0, 2480.0};
  real drop_delays [3]    = '{30.0, 610.0, 1220.0};
  int  stopped_phases [8] = '{0, 3, 4, 5, 10, 13, 14, 15};
  int  unknown_before;
  int  unknown_outputs;

  initial begin
    load_stimulus();
    pending        = -1;
    codes_checked  = 0;
    abandoned      = 0;
    latency_least    = 1 << 30;
    latency_greatest = 0;
    releases_timed   = '{0, 0};
    ready_expected = 0;
    total_clocks   = 0;
    apply(0);

    // Every flop starts unknown, with the clock held low until the reset has been applied.
    en   = 1'b1;
    rstn = 1'b1;
    #1000;
    unknown_before = count_unknown();
    en   = 1'b0;
    rstn = 1'b0;
    #1000;
    unknown_outputs = count_unknown();
    $display("%0d of %0d output bits unknown before the reset, %0d after it",
             unknown_before, $bits({sample, first, conv, done, ready, code}), unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);

    // Release by RSTN with EN low, which must not start the converter, then by EN.
    start_clock();
    wait_clocks(3);
    release_reset(700.0);
    wait_clocks(10);
    release_enable(20.0);
    wait_codes(3);

    // EN and RSTN dropped in every phase of a frame
    for (int phase = 0; phase < 16; phase++) begin
      drop_enable(phase, drop_delays[phase % 3]);
      wait_clocks(2 + phase % 5);
      release_enable(release_delays[phase % 6]);
      wait_codes(2);
    end
    for (int phase = 0; phase < 16; phase++) begin
      drop_reset(phase, drop_delays[(phase + 1) % 3]);
      wait_clocks(2 + phase % 4);
      release_reset(release_delays[(phase + 3) % 6]);
      wait_codes(2);
    end

    // Both dropped, released in either order
    drop_enable(7, 400.0);
    #300 rstn = 1'b0;
    wait_clocks(4);
    release_reset(900.0);
    wait_clocks(3);
    release_enable(1230.0);
    wait_codes(2);
    drop_reset(12, 100.0);
    #500 en = 1'b0;
    wait_clocks(4);
    release_enable(1880.0);
    wait_clocks(3);
    release_reset(20.0);
    wait_codes(2);

    // Short drops
    drop_enable(9, 600.0);
    #40 en = 1'b1;
    wait_codes(2);
    drop_reset(3, 600.0);
    #40 rstn = 1'b1;
    wait_codes(2);

    // Clock stopped in either level in every mode
    foreach (stopped_phases[index]) begin
      stop_clock_in_phase(stopped_phases[index]);
      #20000;
      start_clock();
      wait_codes(2);
    end

    // Release while the clock is stopped
    drop_enable(6, 300.0);
    wait_clocks(2);
    @(negedge clk) clock_run = 0;
    @(clk);
    #5000 en = 1'b1;
    #20000;
    start_clock();
    wait_codes(2);
    stop_clock_in_phase(8);
    #5000 rstn = 1'b0;
    #5000 rstn = 1'b1;
    #20000;
    start_clock();
    wait_codes(2);

    // Remaining inputs, until every entry has been coded once
    while (codes_checked < entries && failures <= REPORT_LIMIT)
      wait_codes(1);

    $display("%0d codes checked over %0d entries, %0d conversions abandoned by EN or RSTN, %0d clocks",
             codes_checked, entries, abandoned, total_clocks);
    $display("first codes %0d to %0d rising edges after %0d releases with CLK high and %0d with CLK low",
             latency_least, latency_greatest, releases_timed[1], releases_timed[0]);
    check(releases_timed[1] > 0 && releases_timed[0] > 0, "first codes not timed from both CLK levels");
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
