`timescale 1ns / 1ps

// Successive-approximation trim of the output offset, run once after reset.
// Reset holds the mid code 100000. Once the released reset has passed a two-flop
// synchroniser we wait 16 clocks for the analog chain, then try each bit from the
// MSB down: set it, wait three clocks, strobe the comparator for one clock and keep
// the bit if dec is high one clock after the strobe has ended. After the LSB, done
// rises and code and strobe freeze, 48 clocks after the reset was released.
module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic [5:0] code,
  output logic       strobe,
  output logic       done
);

  localparam logic [1:0] WAIT = 2'd0, SEARCH = 2'd1, FINISHED = 2'd2;

  // reset synchroniser
  logic [1:0] sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run_n = sync[1];

  // search
  logic [1:0] state;
  logic [3:0] wait_count;
  logic [2:0] bit_index;
  logic [2:0] phase;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      state      <= WAIT;
      wait_count <= 4'd0;
      bit_index  <= 3'd5;
      phase      <= 3'd0;
      code       <= 6'b100000;
      strobe     <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          wait_count <= wait_count + 4'd1;
          if (wait_count == 4'd15) state <= SEARCH;
        end

        SEARCH: begin
          phase  <= (phase == 3'd4) ? 3'd0 : phase + 3'd1;
          strobe <= (phase == 3'd2);

          // We take dec two clocks after the strobe rose. The loop through the
          // strobe buffer, the comparator and the dec buffer takes about 2.7 ns at
          // the slow corner, more than one period.
          if (phase == 3'd4) begin
            code[bit_index] <= dec;
            if (bit_index == 3'd0) begin
              state <= FINISHED;
              done  <= 1'b1;
            end else begin
              code[bit_index - 3'd1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        default: ;
      endcase
    end

endmodule
