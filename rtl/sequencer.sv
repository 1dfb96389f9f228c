// Frame sequencer and redundant signed-digit code assembly of the cyclic converter.

module sequencer (
  input  logic       CLK,
  input  logic       EN,
  input  logic       RSTN,
  input  logic       HI,
  input  logic       LO,
  output logic       SAMPLE,
  output logic       FIRST,
  output logic       CONV,
  output logic [9:0] CODE,
  output logic       DONE,
  output logic       READY
);

  logic       arst_n;
  logic       gclk;
  logic [1:0] sync;
  logic       released;
  logic [1:0] wait_count;
  logic       running;
  logic [2:0] clock_index;
  logic       next_running;
  logic [2:0] next_index;
  logic [4:0] rise_hi, rise_lo;  // d1, d3 ... d9
  logic [4:0] fall_hi, fall_lo;  // d2, d4 ... d10
  logic signed [11:0] digit_sum;
  logic signed [11:0] code_full;

  assign arst_n = EN & RSTN;

  // CLOCK GATE
  sequencer_clock_gate clock_gate (
    .CLK    (CLK),
    .ENABLE (EN),
    .GCLK   (gclk)
  );

  // RELEASE, WAIT AND FRAME COUNT
  assign released = sync[1];

  always_comb begin
    next_running = running;
    next_index   = clock_index;
    if (running)
      next_index = clock_index + 3'd1;
    else if (released && wait_count == 2'd3) begin
      next_running = 1'b1;
      next_index   = 3'd0;
    end
  end

  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      sync        <= 2'b00;
      wait_count  <= 2'd0;
      running     <= 1'b0;
      clock_index <= 3'd0;
    end else begin
      sync        <= {sync[0], 1'b1};
      if (!running && released)
        wait_count <= wait_count + 2'd1;
      running     <= next_running;
      clock_index <= next_index;
    end

  // MODE LAUNCH
  // The mode of the next clock leaves on the falling edge before it, and phasegen
  // retimes it on the rising edge in its own flops.
  always_ff @(negedge gclk or negedge arst_n)
    if (!arst_n) begin
      SAMPLE <= 1'b1;
      FIRST  <= 1'b0;
      CONV   <= 1'b0;
    end else begin
      SAMPLE <= !next_running || next_index <= 3'd1;
      FIRST  <= next_running && next_index == 3'd2;
      CONV   <= next_running && next_index >= 3'd3 && next_index <= 3'd6;
    end

  // DECISION CAPTURE
  // Each decision is registered one edge after its strobe, so the rising edge
  // that starts clock k holds the digit strobed at the falling edge of clock k-1.
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      rise_hi <= '0;
      rise_lo <= '0;
    end else if (running && clock_index >= 3'd2 && clock_index <= 3'd6) begin
      rise_hi[clock_index - 3'd2] <= HI;
      rise_lo[clock_index - 3'd2] <= LO;
    end

  always_ff @(negedge gclk or negedge arst_n)
    if (!arst_n) begin
      fall_hi <= '0;
      fall_lo <= '0;
    end else if (running && clock_index >= 3'd3) begin
      fall_hi[clock_index - 3'd3] <= HI;
      fall_lo[clock_index - 3'd3] <= LO;
    end

  // SIGNED-DIGIT SUM
  always_comb begin
    digit_sum = '0;
    for (int i = 0; i < 5; i++) begin
      // d(2i+1) weighs 2^(9-2i), d(2i+2) weighs 2^(8-2i)
      if (rise_hi[i])       digit_sum = digit_sum + (12'sd1 <<< (9 - 2 * i));
      else if (!rise_lo[i]) digit_sum = digit_sum - (12'sd1 <<< (9 - 2 * i));
      if (fall_hi[i])       digit_sum = digit_sum + (12'sd1 <<< (8 - 2 * i));
      else if (!fall_lo[i]) digit_sum = digit_sum - (12'sd1 <<< (8 - 2 * i));
    end
    code_full = (digit_sum + 12'sd1024) >>> 1;
  end

  // CODE, DONE, READY
  always_ff @(posedge gclk or negedge arst_n)
    if (!arst_n) begin
      CODE  <= 10'd0;
      DONE  <= 1'b0;
      READY <= 1'b0;
    end else if (running && clock_index == 3'd7) begin
      if (code_full < 0)
        CODE <= 10'd0;
      else if (code_full > 12'sd1023)
        CODE <= 10'd1023;
      else
        CODE <= code_full[9:0];
      DONE  <= 1'b1;
      READY <= 1'b1;
    end else
      DONE  <= 1'b0;

endmodule

// Latch-based clock gate, mapped to sky130_fd_sc_hd__dlclkp by synthesis.
module sequencer_clock_gate (
  input  logic CLK,
  input  logic ENABLE,
  output logic GCLK
);

  logic enable_latched;

  always_latch
    if (!CLK)
      enable_latched = ENABLE;

  assign GCLK = CLK & enable_latched;

endmodule
