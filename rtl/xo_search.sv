// Winxo search and mode sequencer

`timescale 1ns / 1ps

module xo_search #(
    parameter int QUENCH_CYCLES      = 1024,
    parameter int DWELL_CYCLES       = 5632,
    parameter int MODE_QUENCH_CYCLES = 320,
    parameter int HPM_START_CYCLES   = 4096,
    parameter int STROBE_CYCLES      = 32,
    parameter int SETTLE_CYCLES      = 16,
    parameter int STOP_CYCLES        = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hp,
    input  logic       start,
    input  logic       load,
    input  logic [4:0] load_code,
    input  logic       det,
    input  logic       clk_stopped,
    output logic [4:0] code,
    output logic       hpe,
    output logic       lpe,
    output logic       quench,
    output logic       det_en,
    output logic       det_clk,
    output logic       hold,
    output logic       fault,
    output logic       clk_en,
    output logic       clk_run,
    output logic       clk_ok
);

  localparam int MaxCycles = larger(larger(larger(QUENCH_CYCLES, DWELL_CYCLES),
                                           larger(MODE_QUENCH_CYCLES, HPM_START_CYCLES)),
                                    larger(STROBE_CYCLES, STOP_CYCLES));
  localparam int CountBits = $clog2(MaxCycles + 1);
  localparam int SettleBits = $clog2(SETTLE_CYCLES + 1);
  localparam logic [4:0] FullCode = 5'd31;

  typedef enum logic [3:0] {
    Init,
    HighPower,
    ModeQuench,
    StepQuench,
    Dwell,
    Strobe,
    Decide,
    Hold,
    ClockStop
  } state_t;

  state_t                state, state_next;
  logic [CountBits-1:0]  count, count_next;
  logic [4:0]            code_next;
  logic                  valid, valid_next;
  logic                  fault_next;
  logic                  clk_en_next, clk_run_next;
  logic [SettleBits-1:0] settle, settle_next;
  logic                  stopped_meta, stopped_seen;
  logic                  waiting_next;

  function automatic int larger(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  // The search stops the crystal, so the clocks stop first
  function automatic state_t search_entry(input logic clocks_on);
    if (clocks_on) return ClockStop;
    return StepQuench;
  endfunction

  // Next state
  always_comb begin
    state_next = state;
    count_next = '0;
    code_next  = code;
    valid_next = valid;
    fault_next = fault;
    clk_en_next = clk_en;

    if (load) begin
      // Firmware override takes the code and holds it in the mode that HP selects. Where the bank
      // is connected, it may carry a full HPM swing, so the whole mode quench runs before HOLD.
      code_next  = load_code;
      valid_next = 1'b1;
      fault_next = 1'b0;
      if (hp) state_next = HighPower;
      else if (state == Init || state == HighPower || state == ModeQuench) state_next = ModeQuench;
      else state_next = Hold;
    end else if (hp) begin
      // HP wins at once, and a search that it cuts short runs again on the next LPM entry
      if (start) valid_next = 1'b0;
      state_next = HighPower;
    end else if (start && state != Init && state != HighPower && state != ModeQuench &&
                 state != ClockStop) begin
      valid_next = 1'b0;
      fault_next = 1'b0;
      code_next  = FullCode;
      state_next = search_entry(clk_en);
    end else begin
      if (start) valid_next = 1'b0;

      case (state)
        // Damp the HPM swing with the bank still connected before LPM takes over
        Init, HighPower: state_next = ModeQuench;

        // Wait for the crystal in HOLD, strobing the detector, and let the clocks run at the first
        // DET = 1
        Hold: begin
          if (!clk_en && !fault) begin
            if (count == CountBits'(STROBE_CYCLES - 1)) clk_en_next = det;
            else count_next = count + 1'b1;
          end
        end

        // Wait for the divider to end its period, or for a dead crystal's time-out
        ClockStop: begin
          if (stopped_seen || count == CountBits'(STOP_CYCLES - 1)) begin
            clk_en_next = 1'b0;
            code_next   = FullCode;
            state_next  = StepQuench;
          end else begin
            count_next = count + 1'b1;
          end
        end

        ModeQuench: begin
          if (count == CountBits'(MODE_QUENCH_CYCLES - 1)) begin
            if (valid_next) begin
              state_next = Hold;
            end else begin
              fault_next = 1'b0;
              code_next  = FullCode;
              state_next = search_entry(clk_en);
            end
          end else begin
            count_next = count + 1'b1;
          end
        end

        StepQuench: begin
          if (count == CountBits'(QUENCH_CYCLES - 1)) state_next = Dwell;
          else count_next = count + 1'b1;
        end

        Dwell: begin
          if (count == CountBits'(DWELL_CYCLES - 1)) state_next = Strobe;
          else count_next = count + 1'b1;
        end

        Strobe: state_next = Decide;

        Decide: begin
          if (det && code != 5'd0) begin
            code_next  = code - 1'b1;
            state_next = StepQuench;
          end else if (det || code == FullCode) begin
            // Stuck detector at code 0, or no start-up at full code
            code_next  = FullCode;
            fault_next = 1'b1;
            valid_next = 1'b1;
            state_next = Hold;
          end else begin
            code_next  = (code >= 5'd29) ? FullCode : code + 5'd2;
            valid_next = 1'b1;
            state_next = Hold;
          end
        end

        default: state_next = Init;
      endcase
    end

    // HPM has no detector bias, so its clocks start after the slowest start-up
    if (state == HighPower && state_next == HighPower && !clk_en) begin
      if (count == CountBits'(HPM_START_CYCLES - 1)) clk_en_next = !fault_next;
      else count_next = count + 1'b1;
    end

    // The divider runs once the slicer has settled, and stops before the slicer does
    settle_next  = !clk_en_next ? '0 :
                   (settle == SettleBits'(SETTLE_CYCLES)) ? settle : settle + 1'b1;
    clk_run_next = (settle_next == SettleBits'(SETTLE_CYCLES)) && (state_next != ClockStop);
    waiting_next = (state_next == Hold) && !clk_en_next && !fault_next;
  end

  // Registers, outputs decoded from the next state so that none can glitch. Reset is the
  // quench state, because it can arrive while HPM runs.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= Init;
      count   <= '0;
      code    <= FullCode;
      valid   <= 1'b0;
      fault   <= 1'b0;
      hpe     <= 1'b1;
      lpe     <= 1'b0;
      quench  <= 1'b1;
      det_en  <= 1'b0;
      det_clk <= 1'b0;
      hold    <= 1'b0;
      clk_en  <= 1'b0;
      clk_run <= 1'b0;
      clk_ok  <= 1'b0;
      settle  <= '0;
      stopped_meta <= 1'b1;
      stopped_seen <= 1'b1;
    end else begin
      state   <= state_next;
      count   <= count_next;
      code    <= code_next;
      valid   <= valid_next;
      fault   <= fault_next;
      hpe     <= (state_next == HighPower) || (state_next == ModeQuench);
      quench  <= (state_next == ModeQuench) || (state_next == StepQuench);
      lpe     <= (state_next == Dwell) || (state_next == Strobe) ||
                 (state_next == Decide) || (state_next == Hold) || (state_next == ClockStop);
      det_en  <= (state_next == StepQuench) || (state_next == Dwell) ||
                 (state_next == Strobe) || (state_next == Decide) || waiting_next;
      det_clk <= (state_next == Strobe) ||
                 (waiting_next && count_next == CountBits'(STROBE_CYCLES - 2));
      hold    <= (state_next == Hold);
      clk_en  <= clk_en_next;
      clk_run <= clk_run_next;
      clk_ok  <= clk_run_next && !stopped_seen;
      settle  <= settle_next;
      stopped_meta <= clk_stopped;
      stopped_seen <= stopped_meta;
    end
  end

endmodule
