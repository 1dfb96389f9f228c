// The RTL clock gate as the kit's latch-based clock-gating cell.

module sequencer_clock_gate (
  input  CLK,
  input  ENABLE,
  output GCLK
);

  sky130_fd_sc_hd__dlclkp_1 _TECHMAP_REPLACE_ (
    .CLK  (CLK),
    .GATE (ENABLE),
    .GCLK (GCLK)
  );

endmodule
