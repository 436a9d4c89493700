`timescale 1ps / 1fs

// PRBS31 eye of the model: NRZ photocurrent with linear edges, OUTP - OUTN sampled at PHASES
// points a unit interval. For each delay up to three unit intervals we keep the lowest one and
// the highest zero against the bit sent that long before, and report the delay with the widest
// opening. Eye opening is that opening over the mean one less the mean zero.
module prbs31_eye;

  parameter PARAMETERS = "model.params";
  parameter real STEP_PS = 0.5;
  parameter real UI_PS = 40.0;
  parameter real EDGE_PS = 12.0;
  parameter real AMPLITUDE = 100e-6;
  parameter int BITS = 100000;
  parameter int SETTLE_BITS = 500;
  parameter logic [5:0] CODE = 6'b100000;

  localparam int PHASES = 32;
  localparam int DELAYS = 3 * PHASES;

  real iph = 0.0;
  real vout;
  logic dec;

  tia_model #(.PARAMETERS(PARAMETERS), .STEP_PS(STEP_PS)) chain (
    .iph          (iph),
    .extra_offset (0.0),
    .code         (CODE),
    .strobe       (1'b0),
    .vout         (vout),
    .dec          (dec)
  );

  // x^31 + x^28 + 1
  logic [30:0] lfsr = 31'h5a5a5a5a;
  logic [3:0]  sent = '0;

  real lowest_one [0:DELAYS-1], highest_one [0:DELAYS-1];
  real lowest_zero [0:DELAYS-1], highest_zero [0:DELAYS-1];
  real one_sum [0:DELAYS-1], zero_sum [0:DELAYS-1];
  int  one_count [0:DELAYS-1], zero_count [0:DELAYS-1];

  initial begin
    real t_bit, level, previous, opening, best_opening, swing, polarity, largest;
    int best, d;

    for (d = 0; d < DELAYS; d++) begin
      lowest_one[d] = 1e9;
      highest_one[d] = -1e9;
      lowest_zero[d] = 1e9;
      highest_zero[d] = -1e9;
      one_sum[d] = 0.0;
      zero_sum[d] = 0.0;
      one_count[d] = 0;
      zero_count[d] = 0;
    end

    // dark settling, half a step off the model's own updates
    #(STEP_PS / 2.0);
    #(200.0);
    previous = 0.0;

    for (int k = 0; k < BITS; k++) begin
      sent = {sent[2:0], lfsr[30]};
      lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
      level = sent[0] ? AMPLITUDE : 0.0;

      // one unit interval: the edge, then flat; samples every UI/PHASES
      t_bit = 0.0;
      for (int phase = 0; phase < PHASES; phase++) begin
        while (t_bit < (phase + 1) * UI_PS / PHASES) begin
          iph = (t_bit < EDGE_PS) ? previous + (level - previous) * t_bit / EDGE_PS : level;
          #(STEP_PS);
          t_bit = t_bit + STEP_PS;
        end
        if (k >= SETTLE_BITS)
          for (int j = 0; j < 3; j++) begin
            d = j * PHASES + phase;
            if (sent[j]) begin
              if (vout < lowest_one[d]) lowest_one[d] = vout;
              if (vout > highest_one[d]) highest_one[d] = vout;
              one_sum[d] = one_sum[d] + vout;
              one_count[d] = one_count[d] + 1;
            end else begin
              if (vout < lowest_zero[d]) lowest_zero[d] = vout;
              if (vout > highest_zero[d]) highest_zero[d] = vout;
              zero_sum[d] = zero_sum[d] + vout;
              zero_count[d] = zero_count[d] + 1;
            end
          end
      end
      previous = level;
    end

    // polarity from the delay where the mean levels lie furthest apart
    largest = 0.0;
    for (d = 0; d < DELAYS; d++) begin
      swing = one_sum[d] / one_count[d] - zero_sum[d] / zero_count[d];
      if (swing * swing > largest * largest) largest = swing;
    end
    polarity = (largest < 0.0) ? -1.0 : 1.0;

    best = 0;
    best_opening = -1e9;
    for (d = 0; d < DELAYS; d++) begin
      opening = (polarity > 0.0) ? lowest_one[d] - highest_zero[d] : lowest_zero[d] - highest_one[d];
      if (opening > best_opening) begin
        best_opening = opening;
        best = d;
      end
    end
    swing = polarity * (one_sum[best] / one_count[best] - zero_sum[best] / zero_count[best]);
    $display("eye_pct = %g", 100.0 * best_opening / swing);
    $display("swing_mv = %g", 1e3 * swing);
    $display("delay_ps = %g", (best + 1) * UI_PS / PHASES);
    $display("bits = %0d", BITS - SETTLE_BITS);
    $finish;
  end

endmodule
