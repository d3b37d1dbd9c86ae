// Cutoff calibration sequencer
`timescale 1ps / 1ps

module cal_sar #(
    parameter int SEARCH_WAIT = 16,
    parameter int LOAD_WAIT   = 13
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic [5:0] code,
    output logic       done,
    output logic       aen,
    output logic       rep_rst,
    output logic       rep_ofs,
    output logic       rep_int,
    output logic       cmp_smp,
    output logic       cmp_clk
);

  typedef enum logic [1:0] {
    WAIT,
    STEP,
    FINISHED
  } state_t;

  // EN low clears every register without a clock edge
  // Release of the clear is asynchronous to clk. Only the synchroniser's first flop has
  // D different from Q at that moment. The code and rep_rst flops read it one period later,
  // as sync_second does, and every other flop holds until sync_second rises.
  logic clear_n;
  assign clear_n = rst_n & en;

  // two-flop synchroniser on EN, with LOAD beside it
  // The mode is taken from LOAD's first flop at the edge where AEN rises, together with the first
  // code, and held until the clear. LOAD changes while EN is high are ignored until the next wake.
  logic sync_first, sync_second;
  logic load_first, load_mode;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      load_first  <= 1'b0;
      load_mode   <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
      load_first  <= load;
      if (sync_first && !sync_second) load_mode <= load_first;
    end
  end

  assign aen = en & sync_second;

  // sequence state and its next values
  state_t     state, state_next;
  logic [3:0] wait_count, wait_count_next;
  logic [2:0] phase, phase_next;
  logic [2:0] bit_index, bit_index_next;
  logic       second_step, second_step_next;
  logic [5:0] code_next;

  // last count of the settling wait in each mode
  localparam logic [3:0] SEARCH_LAST = 4'(SEARCH_WAIT - 1);
  localparam logic [3:0] LOAD_LAST = 4'(LOAD_WAIT - 1);
  logic [3:0] wait_last;
  assign wait_last = load_mode ? LOAD_LAST : SEARCH_LAST;

  always_comb begin
    state_next       = state;
    wait_count_next  = wait_count;
    phase_next       = phase;
    bit_index_next   = bit_index;
    second_step_next = second_step;
    code_next        = code;

    case (state)
      WAIT: begin
        // apply the first trial code with AEN
        // The bias lines then settle at the search's starting code through the wait, rather than
        // stepping from code 0 at the start of the first step. A loaded code is its own first trial.
        if (sync_first && !sync_second) code_next = load_first ? code_in : 6'b100000;

        if (sync_second) begin
          if (wait_count == wait_last) begin
            state_next     = STEP;
            phase_next     = 3'd0;
            bit_index_next = 3'd5;
          end else begin
            wait_count_next = wait_count + 4'd1;
          end
        end
      end

      STEP: begin
        if (phase == 3'd4 && load_mode) begin
          // tracking: too much Gm at CODE_IN gives CODE_IN - 1, otherwise CODE_IN + 1 is tried, and
          // too much Gm there gives CODE_IN; both ends saturate
          if (cmp) begin
            if (code != 6'd0) code_next = code - 6'd1;
            state_next = FINISHED;
          end else if (second_step || code == 6'd63) begin
            state_next = FINISHED;
          end else begin
            code_next        = code + 6'd1;
            second_step_next = 1'b1;
            phase_next       = 3'd0;
          end
        end else if (phase == 3'd4) begin
          // decide the bit under test, then try the next one
          if (cmp) code_next[bit_index] = 1'b0;
          if (bit_index == 3'd0) begin
            state_next = FINISHED;
          end else begin
            bit_index_next            = bit_index - 3'd1;
            code_next[bit_index_next] = 1'b1;
            phase_next                = 3'd0;
          end
        end else begin
          phase_next = phase + 3'd1;
        end
      end

      default: ;
    endcase
  end

  // outputs decoded from the next state and registered
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state       <= WAIT;
      wait_count  <= 4'd0;
      phase       <= 3'd0;
      bit_index   <= 3'd5;
      second_step <= 1'b0;
      code        <= 6'd0;
      done        <= 1'b0;
      // hold C_R at VCM in power-down so that no replica node floats
      rep_rst     <= 1'b1;
      rep_ofs     <= 1'b0;
      rep_int     <= 1'b0;
      cmp_smp     <= 1'b0;
    end else begin
      state       <= state_next;
      wait_count  <= wait_count_next;
      phase       <= phase_next;
      bit_index   <= bit_index_next;
      second_step <= second_step_next;
      code        <= code_next;
      done        <= (state_next == FINISHED);
      rep_rst     <= (state_next == FINISHED) || (state_next == WAIT && sync_first)
                     || (state_next == STEP && phase_next <= 3'd1);
      rep_ofs     <= (state_next == STEP && phase_next == 3'd2);
      rep_int     <= (state_next == STEP && phase_next == 3'd3);
      cmp_smp     <= (state_next == STEP && phase_next == 3'd4);
    end
  end

  // strobe in the second half of p4
  // The falling-edge flop opens the pulse and the rising-edge flop closes it, and only
  // one of them changes at a time, so the AND cannot glitch.
  logic strobe_open, strobe_close;

  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) strobe_open <= 1'b0;
    else strobe_open <= cmp_smp;
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) strobe_close <= 1'b0;
    else strobe_close <= strobe_open;
  end

  assign cmp_clk = strobe_open & ~strobe_close;

endmodule
