// Clock gate for simulation

`timescale 1ns / 1ps

module sky130_fd_sc_hd__dlclkp_1 (
    input  logic GATE,
    input  logic CLK,
    output logic GCLK
);

  logic enable;

  // hold the gate while the clock is high
  always_latch begin
    if (!CLK) enable = GATE;
  end

  assign GCLK = enable & CLK;

endmodule
