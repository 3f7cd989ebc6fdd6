// Crystal envelope and amplitude detector

`timescale 1ns / 1ps

module crystal_detector #(
    parameter real SCALE  = 64.0,
    parameter real PERIOD = 1e-6
) (
    input  logic       clk,
    input  logic [4:0] code,
    input  logic       hpe,
    input  logic       lpe,
    input  logic       quench,
    input  logic       det_en,
    input  logic       det_clk,
    input  logic       hold,
    output logic       det
);

  // XI levels that the gm holds in each mode, and the free decay rate Rm / 2 Lm of the crystal
  localparam real LpmLevel = 0.24;
  localparam real HpmLevel = 0.27;
  localparam real FreeRate = -42.5 / (2.0 * 50.74e-3);

  // Detector modes
  localparam int Normal = 0;
  localparam int StuckHigh = 1;
  localparam int StuckLow = 2;

  // Table, written by the testbench
  real       growth      [0:31];
  real       start_level [0:31];
  real       trip = 0.035;
  real       quench_rate = -1e5;
  int        mode = Normal;

  real       envelope = 0.0;
  logic      driven_before = 1'b0;
  logic      after_strobe = 1'b0;

  function automatic real larger(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real smaller(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  // Advance the envelope over the cycle that ends at this edge. The outputs read here are still
  // those of that cycle. Quench, dwell and HOLD cycles stand for SCALE cycles of the full-length
  // search, while the search's strobe cycle and the one after it stay one cycle long.
  always @(posedge clk) begin
    real  span;
    logic driven;

    span   = ((det_clk || after_strobe) && !hold) ? PERIOD : SCALE * PERIOD;
    driven = (lpe || hpe) && !quench;

    // Release from a quench, or start-up from rest
    if (driven && !driven_before) envelope = larger(envelope, start_level[code]);

    if (quench) envelope = envelope * $exp(quench_rate * span);
    else if (hpe) envelope = HpmLevel;
    else if (lpe) envelope = smaller(envelope * $exp(growth[code] * span), LpmLevel);
    else envelope = envelope * $exp(FreeRate * span);

    driven_before = driven;
    after_strobe  = det_clk;
  end

  // Latch on the strobe and hold between strobes
  always @(posedge det_clk) begin
    case (mode)
      StuckHigh: det <= 1'b1;
      StuckLow:  det <= 1'b0;
      default:   det <= det_en && (envelope >= trip);
    endcase
  end

  // Start again from rest
  task automatic power_up();
    envelope      = 0.0;
    driven_before = 1'b0;
    after_strobe  = 1'b0;
    det           = 1'b0;
  endtask

endmodule
