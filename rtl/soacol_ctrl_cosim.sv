// Soacol controller, co-simulation wrapper

`timescale 1ns/1ps

// Pack the ports into one input and one output vector, the shape that d_cosim maps
module soacol_ctrl_cosim (
  input  logic [2:0]  ins,
  output logic [10:0] outs
);

  soacol_ctrl controller (
    .clk    (ins[0]),
    .rst_n  (ins[1]),
    .comp   (ins[2]),
    .cal    (outs[0]),
    .preset (outs[1]),
    .strobe (outs[2]),
    .trim   (outs[7:3]),
    .done   (outs[8]),
    .run    (outs[9]),
    .arm    (outs[10])
  );

endmodule
