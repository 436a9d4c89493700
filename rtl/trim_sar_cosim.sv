`timescale 1ns / 1ps

// d_cosim view of trim_sar: in = {dec, rst_n, clk}, out = {done, strobe, code}
module trim_sar_cosim (
  input  logic [2:0] in,
  output logic [7:0] out
);

  trim_sar sar (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .dec    (in[2]),
    .code   (out[5:0]),
    .strobe (out[6]),
    .done   (out[7])
  );

endmodule
