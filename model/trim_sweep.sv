`timescale 1ps / 1fs

// Offset after trim against the untrimmed offset, with trim_sar on the model. The added offset
// steps across the DAC's whole reach and 10 mV past both ends. Each search starts from reset;
// the untrimmed offset is OUTP - OUTN at code 100000 just before the reset is released, and the
// trimmed one is read 20 ns after DONE. Prints "trim UNTRIMMED_MV TRIMMED_MV CODE".
module trim_sweep;

  parameter PARAMETERS = "model.params";
  parameter real STEP_PS = 5.0;
  parameter int POINTS = 121;
  parameter real MARGIN = 10e-3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] code;
  logic strobe, done, dec;
  real extra_offset = 0.0;
  real vout;

  always #1000 clk = ~clk;

  trim_sar sar (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code), .strobe(strobe), .done(done));

  tia_model #(.PARAMETERS(PARAMETERS), .STEP_PS(STEP_PS)) chain (
    .iph          (0.0),
    .extra_offset (extra_offset),
    .code         (code),
    .strobe       (strobe),
    .vout         (vout),
    .dec          (dec)
  );

  initial begin
    real low, high, untrimmed;
    int clocks;

    #1;
    // the added offset that puts the balance point at code 000000 and at code 111111
    low = -chain.dac_zero;
    high = -chain.dac_zero;
    for (int k = 0; k < 6; k++) high = high - chain.dac_bit[k];
    if (low > high) begin
      untrimmed = low;
      low = high;
      high = untrimmed;
    end

    for (int point = 0; point < POINTS; point++) begin
      extra_offset = low - MARGIN + (high - low + 2.0 * MARGIN) * point / (POINTS - 1);
      rst_n = 1'b0;
      #20000;
      untrimmed = vout;
      @(negedge clk) rst_n = 1'b1;
      clocks = 0;
      while (!done && clocks < 200) begin
        @(posedge clk);
        clocks++;
      end
      if (!done) $fatal(1, "trim_sweep: no DONE after %0d clocks", clocks);
      #20000;
      $display("trim %.4f %.4f %b", 1e3 * untrimmed, 1e3 * vout, code);
    end
    $finish;
  end

endmodule
