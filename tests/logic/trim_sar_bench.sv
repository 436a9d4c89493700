`timescale 1ns / 1ps

// Self-checking testbench of trim_sar around the real-number model of the chain
module trim_sar_bench;

  parameter PARAMETERS = "model.params";
  parameter integer SEED = 1220;
  parameter integer RANDOM_SEARCHES = 30;
  parameter integer INTERRUPTED_SEARCHES = 6;

  localparam real PERIOD = 2.0;
  localparam real STEP_PS = 10.0;

  // Two synchroniser flops, 16 clocks of wait, three clocks of settling; dec is taken two
  // clocks after the strobe rises, and the next bit's trial code set on that edge.
  localparam integer FIRST_STROBE = 2 + 16 + 3;
  localparam integer SETTLE_CLOCKS = 3;
  localparam integer DECIDE_CLOCKS = 2;
  localparam integer BIT_CLOCKS = SETTLE_CLOCKS + DECIDE_CLOCKS;
  localparam integer BITS = 6;
  localparam logic [5:0] RESET_CODE = 6'b100000;
  localparam integer CLOCK_LIMIT = 96;
  localparam integer RESET_CLOCKS = 3;
  localparam integer FROZEN_CLOCKS = 32;

  // Covers rounding on the chosen offset that lies exactly on a code boundary
  localparam real ROUNDING = 1e-6;

  // Failure kinds, each counted once per search
  localparam integer UNKNOWN = 0, RESET = 1, WAIT = 2, FIRST = 3, WIDTH = 4, SETTLE = 5,
                     TRIAL = 6, KEEP = 7, COUNT = 8, DONE = 9, ENDED = 10, FINAL = 11,
                     FROZEN = 12, KINDS = 13;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       dec;
  logic       dec_flip = 1'b0;
  logic       sar_dec;
  logic [5:0] code;
  logic       strobe;
  logic       done;
  real        iph = 0.0;
  real        extra_offset = 0.0;
  real        vout;

  // The model's latch holds its decision between strobes, so after done the bench
  // flips the SAR's dec input every clock. A code that still followed dec would
  // otherwise go unseen.
  assign sar_dec = dec ^ dec_flip;

  trim_sar sar (
    .clk    (clk),
    .rst_n  (rst_n),
    .dec    (sar_dec),
    .code   (code),
    .strobe (strobe),
    .done   (done)
  );

  tia_model #(.PARAMETERS(PARAMETERS), .STEP_PS(STEP_PS)) chain (
    .iph          (iph),
    .extra_offset (extra_offset),
    .code         (code),
    .strobe       (strobe),
    .vout         (vout),
    .dec          (dec)
  );

  always #(PERIOD / 2) clk = ~clk;

  // DAC and comparator from the parameter file
  real dac_zero;
  real dac_bit [0:BITS-1];
  real cmp_offset;
  real lsb;

  task automatic read_parameters;
    integer fd, items, k;
    logic [8*256-1:0] line;
    logic [8*64-1:0]  name;
    real              value;
    logic [BITS+1:0]  found;

    found = '0;
    fd = $fopen(PARAMETERS, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %0s", PARAMETERS);

    while ($fgets(line, fd)) begin
      items = $sscanf(line, "%s %f", name, value);
      for (k = 0; k < BITS + 2; k++)
        if (items >= 1 && name == parameter_name(k)) begin
          if (items != 2) $fatal(1, "%0s has no number in %0s", parameter_name(k), PARAMETERS);
          if (found[k]) $fatal(1, "%0s is given twice in %0s", parameter_name(k), PARAMETERS);
          found[k] = 1'b1;
          if (k < BITS) dac_bit[k] = value;
          else if (k == BITS) dac_zero = value;
          else cmp_offset = value;
        end
    end
    $fclose(fd);

    for (k = 0; k < BITS + 2; k++)
      if (!found[k]) $fatal(1, "%0s is missing from %0s", parameter_name(k), PARAMETERS);
  endtask

  function automatic logic [8*64-1:0] parameter_name(input integer k);
    case (k)
      0: return "dac_bit0";
      1: return "dac_bit1";
      2: return "dac_bit2";
      3: return "dac_bit3";
      4: return "dac_bit4";
      5: return "dac_bit5";
      6: return "dac_zero";
      default: return "cmp_offset";
    endcase
  endfunction

  // ideal code
  function automatic real dac_output(input integer value);
    real sum;
    sum = dac_zero;
    for (int k = 0; k < BITS; k++)
      if (value[k]) sum += dac_bit[k];
    return sum;
  endfunction

  function automatic real comparator_input(input integer value, input real extra);
    return dac_output(value) + extra + cmp_offset;
  endfunction

  // Real-valued code at which the comparator input crosses zero, linear between
  // neighbouring codes and carried on past both ends by the end steps
  function automatic real crossing(input real extra);
    real above, below;
    integer value;
    for (value = 0; value < 62; value++)
      if (comparator_input(value + 1, extra) <= 0.0) break;
    above = comparator_input(value, extra);
    below = comparator_input(value + 1, extra);
    return value + above / (above - below);
  endfunction

  // The search keeps a bit while the comparator input is positive, so it should end half
  // a code below the crossing, where the input is half a step. We take half a step rather
  // than half the mean LSB, which keeps the check exact on a DAC whose steps are unequal.
  function automatic real ideal_code(input real extra);
    return crossing(extra) - 0.5;
  endfunction

  task automatic check_dac;
    lsb = (dac_output(0) - dac_output(63)) / 63.0;
    if (!(lsb > 0.0)) $fatal(1, "the DAC parameters give no positive LSB");
    for (int value = 0; value < 63; value++)
      if (!(dac_output(value + 1) < dac_output(value)))
        $fatal(1, "the DAC parameters are not monotonic at code %0d", value + 1);
  endtask

  // failure count
  integer failures = 0;
  integer search = 0;
  logic [KINDS-1:0] failed;
  real    search_offset;

  task automatic fail(input integer kind, input string message);
    if (!failed[kind]) begin
      failed[kind] = 1'b1;
      failures++;
      $display("FAIL search %0d, extra offset %+.4f mV: %0s", search, search_offset * 1e3, message);
    end
  endtask

  task automatic check_known(input integer clock);
    if ((^{code, strobe, done}) === 1'bx)
      fail(UNKNOWN, $sformatf("unknown output at clock %0d (code %b, strobe %b, done %b)",
                              clock, code, strobe, done));
  endtask

  task automatic check_reset_state(input string when);
    check_known(0);
    if (code !== RESET_CODE || strobe !== 1'b0 || done !== 1'b0)
      fail(RESET, $sformatf("%0s: code %b, strobe %b, done %b", when, code, strobe, done));
  endtask

  // One search at one extra offset: reset held, then released at a falling clock edge.
  // Clock n is the nth rising edge after the release. Outputs are sampled a quarter
  // period after each rising edge and dec a quarter period before it. A nonzero
  // interrupt_at asserts reset again half a clock after that rising edge.
  task automatic run_search(input real extra, input integer interrupt_at);
    integer     clock, strobes, last_strobe, last_change, trial_bit, done_at;
    logic [5:0] decided, previous_code;
    logic       previous_strobe, dec_before;
    real        ideal, nearest;

    search++;
    search_offset = extra;
    failed = '0;
    dec_flip = 1'b0;

    @(negedge clk);
    rst_n = 1'b0;
    extra_offset = extra;
    #(PERIOD / 8);
    check_reset_state("just after reset was asserted");
    repeat (RESET_CLOCKS) begin
      @(posedge clk);
      #(PERIOD / 4);
      check_reset_state("while reset was held");
    end

    @(negedge clk);
    rst_n = 1'b1;

    strobes = 0;
    last_strobe = 0;
    last_change = 0;
    done_at = 0;
    decided = '0;
    trial_bit = BITS - 1;
    previous_code = RESET_CODE;
    previous_strobe = 1'b0;

    for (clock = 1; clock <= CLOCK_LIMIT && done_at == 0; clock++) begin
      #(PERIOD / 4);
      dec_before = sar_dec;
      @(posedge clk);
      #(PERIOD / 4);
      check_known(clock);

      if (code !== previous_code) last_change = clock;

      if (clock < FIRST_STROBE && (strobe !== 1'b0 || code !== RESET_CODE || done !== 1'b0))
        fail(WAIT, $sformatf("clock %0d inside the wait: code %b, strobe %b, done %b",
                             clock, code, strobe, done));

      if (clock == FIRST_STROBE && strobe !== 1'b1)
        fail(FIRST, $sformatf("no strobe at clock %0d", FIRST_STROBE));

      // a one-clock strobe, and the trial code held until its decision
      if (previous_strobe === 1'b1 && strobe !== 1'b0)
        fail(WIDTH, $sformatf("strobe still high at clock %0d", clock));
      if (strobes > 0 && strobes <= BITS && clock > last_strobe && clock < last_strobe + DECIDE_CLOCKS &&
          code !== (decided | (6'b1 << trial_bit)))
        fail(KEEP, $sformatf("code %b at clock %0d, before the decision of bit %0d", code, clock, trial_bit));

      // decision of the bit under trial, two clocks after its strobe rose
      if (strobes > 0 && clock == last_strobe + DECIDE_CLOCKS && trial_bit >= 0) begin
        if (code[trial_bit] !== dec_before)
          fail(KEEP, $sformatf("bit %0d is %b at clock %0d, dec was %b",
                               trial_bit, code[trial_bit], clock, dec_before));
        decided[trial_bit] = dec_before;
        trial_bit--;
      end

      if (strobe === 1'b1 && previous_strobe !== 1'b1) begin
        strobes++;
        last_strobe = clock;
        if (strobes > BITS)
          fail(COUNT, $sformatf("strobe %0d at clock %0d", strobes, clock));
        else begin
          if (code !== (decided | (6'b1 << trial_bit)))
            fail(TRIAL, $sformatf("code %b at strobe %0d, expected %b", code, strobes,
                                  decided | (6'b1 << trial_bit)));
          if (strobes > 1 && clock - last_change != SETTLE_CLOCKS)
            fail(SETTLE, $sformatf("strobe %0d at clock %0d, %0d clocks after the code changed",
                                   strobes, clock, clock - last_change));
        end
      end

      if (done === 1'b1) begin
        done_at = clock;
        if (strobes != BITS) fail(COUNT, $sformatf("done after %0d strobes", strobes));
        else if (clock != last_strobe + DECIDE_CLOCKS)
          fail(DONE, $sformatf("done at clock %0d, the last strobe at clock %0d", clock, last_strobe));
      end

      previous_code = code;
      previous_strobe = strobe;

      if (interrupt_at == clock) begin
        interrupt(clock);
        return;
      end
    end

    if (done_at == 0) begin
      fail(ENDED, $sformatf("done not high within %0d clocks", CLOCK_LIMIT));
      return;
    end

    // final code
    ideal = ideal_code(extra);
    nearest = ideal < 0.0 ? 0.0 : ideal > 63.0 ? 63.0 : ideal;
    if (code - nearest > 0.5 + ROUNDING || nearest - code > 0.5 + ROUNDING)
      fail(FINAL, $sformatf("final code %0d (%b), ideal %.3f", code, code, ideal));
    $display("search %0d: extra offset %+.4f mV, ideal code %.3f, final code %0d",
             search, extra * 1e3, ideal, code);

    // Swing the offset across the whole range, so that any strobe after done would move dec.
    for (clock = 1; clock <= FROZEN_CLOCKS; clock++) begin
      extra_offset = (clock % 4 < 2) ? reach_low() - 32 * lsb : reach_high() + 32 * lsb;
      dec_flip = ~dec_flip;
      @(posedge clk);
      #(PERIOD / 4);
      check_known(done_at + clock);
      if (code !== previous_code || strobe !== 1'b0 || done !== 1'b1)
        fail(FROZEN, $sformatf("%0d clocks after done: code %b, strobe %b, done %b",
                               clock, code, strobe, done));
      if (interrupt_at == done_at + clock) begin
        interrupt(done_at + clock);
        return;
      end
      @(negedge clk);
    end
  endtask

  task automatic interrupt(input integer clock);
    @(negedge clk);
    rst_n = 1'b0;
    #(PERIOD / 8);
    check_reset_state($sformatf("just after reset was asserted at clock %0d", clock));
    repeat (RESET_CLOCKS) begin
      @(posedge clk);
      #(PERIOD / 4);
      check_reset_state($sformatf("while reset was held from clock %0d", clock));
    end
  endtask

  // Extra offsets that put the ideal code at 0 and at 63
  function automatic real reach_low;
    return -dac_bit[0] / 2 - cmp_offset - dac_output(0);
  endfunction

  function automatic real reach_high;
    return -dac_bit[0] / 2 - cmp_offset - dac_output(63);
  endfunction

  integer seed = SEED;

  function automatic real random_offset;
    real span, unit;
    span = reach_high() - reach_low();
    unit = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return reach_low() - 0.1 * span + 1.2 * span * unit;
  endfunction

  integer interrupts [0:5] = '{1, 10, FIRST_STROBE, FIRST_STROBE + 6, FIRST_STROBE + (BITS - 1) * BIT_CLOCKS, 60};

  initial begin
    read_parameters();
    check_dac();

    // Power-up: reset comes up low after the logic supply, with the latch output unknown.
    #(PERIOD / 2);
    rst_n = 1'b0;

    // chosen offsets: zero, both ends of the reach, on the MSB boundary, on code 17,
    // and 20 LSB past either end
    run_search(0.0, 0);
    run_search(reach_low(), 0);
    run_search(reach_high(), 0);
    run_search(-cmp_offset - dac_output(32), 0);
    run_search((dac_output(17) - dac_output(18)) / 2 - cmp_offset - dac_output(17), 0);
    run_search(reach_low() - 20 * lsb, 0);
    run_search(reach_high() + 20 * lsb, 0);

    for (int k = 0; k < RANDOM_SEARCHES; k++)
      run_search(random_offset(), 0);

    // reset in the synchroniser, in the wait, on the first strobe, between strobes, on
    // the last strobe and after done, each followed by a whole search
    for (int k = 0; k < INTERRUPTED_SEARCHES; k++) begin
      run_search(random_offset(), interrupts[k]);
      run_search(random_offset(), 0);
    end

    $display("%0d searches run", search);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
