// Sequencer with one input and one output vector, for ngspice d_cosim.

`timescale 1ns/100ps

module sequencer_cosim (
  input  logic [4:0]  inputs,   // CLK EN RSTN HI LO, first listed is the MSB
  output logic [14:0] outputs   // SAMPLE FIRST CONV DONE READY CODE[9:0]
);

  sequencer core (
    .CLK    (inputs[4]),
    .EN     (inputs[3]),
    .RSTN   (inputs[2]),
    .HI     (inputs[1]),
    .LO     (inputs[0]),
    .SAMPLE (outputs[14]),
    .FIRST  (outputs[13]),
    .CONV   (outputs[12]),
    .DONE   (outputs[11]),
    .READY  (outputs[10]),
    .CODE   (outputs[9:0])
  );

endmodule
