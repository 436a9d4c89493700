`timescale 1ps / 1fs

// Swept-tone response of the model: one photocurrent tone at a time, read by a lock-in
// over whole cycles once the chain has settled. Prints "tone FREQUENCY_HZ MAGNITUDE_OHM".
// The sweep stops at the first tone more than 3 dB under the one at 1 GHz.
module tone_sweep;

  parameter PARAMETERS = "model.params";
  parameter real STEP_PS = 0.2;
  parameter real AMPLITUDE = 10e-6;
  parameter real SETTLE_PS = 200.0;
  parameter int POINTS_PER_DECADE = 20;
  parameter real LAST_HZ = 200e9;

  localparam real PI = 3.14159265358979323846;

  real iph = 0.0;
  real vout;
  logic dec;

  tia_model #(.PARAMETERS(PARAMETERS), .STEP_PS(STEP_PS)) chain (
    .iph          (iph),
    .extra_offset (0.0),
    .code         (6'b100000),
    .strobe       (1'b0),
    .vout         (vout),
    .dec          (dec)
  );

  real dark;

  // lock-in over whole cycles, the dark level taken off first
  task automatic tone(input real frequency, output real magnitude);
    real omega, t, in_phase, quadrature, window;
    int cycles, steps;
    omega = 2.0 * PI * frequency;
    cycles = $rtoi(100e-12 * frequency) + 2;
    window = cycles / frequency;
    steps = $rtoi(window / (STEP_PS * 1e-12) + 0.5);
    t = 0.0;
    for (int i = 0; i < $rtoi(SETTLE_PS / STEP_PS); i++) begin
      iph = AMPLITUDE * $sin(omega * t);
      #(STEP_PS);
      t = t + STEP_PS * 1e-12;
    end
    in_phase = 0.0;
    quadrature = 0.0;
    for (int i = 0; i < steps; i++) begin
      iph = AMPLITUDE * $sin(omega * t);
      #(STEP_PS);
      in_phase = in_phase + (vout - dark) * $sin(omega * t);
      quadrature = quadrature + (vout - dark) * $cos(omega * t);
      t = t + STEP_PS * 1e-12;
    end
    magnitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / steps / AMPLITUDE;
  endtask

  initial begin
    real reference, magnitude, frequency;

    // half a step off the model's own updates
    #(STEP_PS / 2.0);
    #(SETTLE_PS);
    dark = vout;

    tone(1e9, reference);
    $display("tone %e %e", 1e9, reference);
    frequency = 1e9;
    magnitude = reference;
    while (magnitude > reference / $sqrt(2.0) && frequency < LAST_HZ) begin
      frequency = frequency * 10.0 ** (1.0 / POINTS_PER_DECADE);
      tone(frequency, magnitude);
      $display("tone %e %e", frequency, magnitude);
    end
    $finish;
  end

endmodule
