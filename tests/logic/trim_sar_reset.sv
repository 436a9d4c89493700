`timescale 1ns / 1ps

// Reset test of trim_sar: no output bit may be unknown once reset is asserted
module trim_sar_reset;

  localparam real PERIOD = 2.0;
  localparam integer CASES = 4;
  localparam integer RESET_CLOCKS = 4;
  localparam integer RUN_CLOCKS = 60;

  // Each case has its own instance, so that every one powers up with unknown flops.
  //   0: reset asserted with the clock stopped low, clock started while reset is held
  //   1: reset asserted with the clock running
  //   2: reset asserted while the clock input is still unknown
  //   3: as 1, then reset asserted again after done, with dec unknown
  logic [CASES-1:0]   clk = 'x;
  logic [CASES-1:0]   rst_n = 'x;
  logic [CASES-1:0]   dec = 'x;
  logic [6*CASES-1:0] code;
  logic [CASES-1:0]   strobe;
  logic [CASES-1:0]   done;
  logic [CASES-1:0]   running = '0;

  for (genvar k = 0; k < CASES; k++) begin : dut
    trim_sar sar (
      .clk    (clk[k]),
      .rst_n  (rst_n[k]),
      .dec    (dec[k]),
      .code   (code[6*k +: 6]),
      .strobe (strobe[k]),
      .done   (done[k])
    );

    always #(PERIOD / 2) if (running[k]) clk[k] = ~clk[k];
  end

  integer unknown_outputs = 0;

  task automatic check(input integer k, input string when);
    logic [7:0] outputs;
    integer     unknown;
    outputs = {done[k], strobe[k], code[6*k +: 6]};
    unknown = 0;
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("FAIL case %0d, %0s: code %b, strobe %b, done %b", k, when,
               code[6*k +: 6], strobe[k], done[k]);
    end
  endtask

  task automatic start_clock(input integer k);
    clk[k] = 1'b0;
    running[k] = 1'b1;
  endtask

  task automatic hold_reset(input integer k);
    repeat (RESET_CLOCKS) begin
      @(posedge clk[k]);
      #(PERIOD / 4);
      check(k, "clocked while reset was held");
    end
  endtask

  // Release between clock edges with a known dec that changes every clock, and follow
  // the whole search past done.
  task automatic release_and_run(input integer k);
    @(negedge clk[k]);
    dec[k] = 1'b0;
    rst_n[k] = 1'b1;
    for (int clock = 1; clock <= RUN_CLOCKS; clock++) begin
      @(posedge clk[k]);
      #(PERIOD / 4);
      check(k, $sformatf("clock %0d after release", clock));
      dec[k] = ^{clock, k};
    end
  endtask

  task automatic stopped_clock;
    clk[0] = 1'b0;
    #(3.0);
    rst_n[0] = 1'b0;
    #(2.0);
    check(0, "reset asserted, clock stopped");
    #(20.0);
    check(0, "reset held, clock stopped");
    start_clock(0);
    hold_reset(0);
    release_and_run(0);
  endtask

  task automatic running_clock(input integer k);
    start_clock(k);
    #(7.3);
    rst_n[k] = 1'b0;
    #(0.2);
    check(k, "reset asserted, clock running");
    hold_reset(k);
    release_and_run(k);
  endtask

  task automatic unknown_clock;
    #(4.0);
    rst_n[2] = 1'b0;
    #(2.0);
    check(2, "reset asserted, clock unknown");
    #(4.0);
    start_clock(2);
    hold_reset(2);
    release_and_run(2);
  endtask

  task automatic reset_after_done;
    running_clock(3);
    @(negedge clk[3]);
    rst_n[3] = 1'b0;
    dec[3] = 1'bx;
    #(0.2);
    check(3, "reset asserted after done, dec unknown");
    hold_reset(3);
    release_and_run(3);
  endtask

  initial begin
    fork
      stopped_clock();
      running_clock(1);
      unknown_clock();
      reset_after_done();
    join

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
