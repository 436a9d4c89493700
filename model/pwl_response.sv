`timescale 1ps / 1fs

// The model's OUTP - OUTN for a photocurrent given as a piecewise-linear waveform
module pwl_response;

  parameter PARAMETERS = "model.params";
  parameter WAVEFORM = "photocurrent.pwl";
  parameter real STEP_PS = 0.1;
  parameter real SAMPLE_PS = 0.5;
  parameter real STOP_PS = 1000.0;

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

  real corner_ps [$];
  real corner_a [$];

  // "TIME_PS CURRENT_A" a line, times rising
  task automatic read_waveform;
    integer file, count;
    real time_ps, current;
    file = $fopen(WAVEFORM, "r");
    if (file == 0) $fatal(1, "pwl_response: cannot open %s", WAVEFORM);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f\n", time_ps, current);
      if (count != 2) $fatal(1, "pwl_response: unreadable line in %s", WAVEFORM);
      if (corner_ps.size() > 0 && time_ps <= corner_ps[$])
        $fatal(1, "pwl_response: times do not rise in %s", WAVEFORM);
      corner_ps.push_back(time_ps);
      corner_a.push_back(current);
    end
    $fclose(file);
    if (corner_ps.size() < 2) $fatal(1, "pwl_response: fewer than two points in %s", WAVEFORM);
  endtask

  initial begin
    real now, next_sample;
    int segment;

    read_waveform;

    // The input changes and the samples are read half a step off the model's own updates.
    now = 0.0;
    next_sample = 0.0;
    segment = 0;
    #(STEP_PS / 2.0);
    while (now <= STOP_PS) begin
      while (segment < corner_ps.size() - 1 && now >= corner_ps[segment + 1]) segment++;
      if (now < corner_ps[0]) iph = corner_a[0];
      else if (segment == corner_ps.size() - 1) iph = corner_a[segment];
      else iph = corner_a[segment] + (corner_a[segment + 1] - corner_a[segment])
                 * (now - corner_ps[segment]) / (corner_ps[segment + 1] - corner_ps[segment]);
      if (now >= next_sample - STEP_PS / 2.0) begin
        $display("sample %.4f %.9e", now, vout);
        next_sample = next_sample + SAMPLE_PS;
      end
      #(STEP_PS);
      now = now + STEP_PS;
    end
    $finish;
  end

endmodule
