// Winxo logic packed for d_cosim

`timescale 1ns / 1ps

module xo_logic_cosim (
    input  logic [11:0] din,
    output logic [15:0] dout
);

  logic [4:0] code;
  logic       hpe, lpe, quench, det_en, det_clk, hold, fault;
  logic       clk_en, clk_ok, mc, clk32k;

  logic       clk, rst_n, hp, start, load, det, clk_pre;
  logic [4:0] load_code;

  // Unpack in port order, since d_cosim puts the first listed node on the top bit
  assign {clk, rst_n, hp, start, load, load_code, det, clk_pre} = din;

  xo_logic logic_top (.*);

`ifdef HOLD_CODE
  // Start in HOLD at a code with the slicer on and the divider starting, or in HPM so when
  // HPM_START is also defined, as the benches start the analog nodes from their operating point.
  // The bench then never pulses reset, which would take the logic to the quench state.
  initial begin
    // Reset everything, then set the search logic's registers, so that the divider starts from its
    // reset count on the first PRE edges
    force logic_top.rst_n = 1'b0;
    #1 release logic_top.rst_n;
`ifdef HPM_START
    logic_top.search.state = logic_top.search.HighPower;
`else
    logic_top.search.state = logic_top.search.Hold;
`endif
    logic_top.search.count   = '0;
    logic_top.search.code    = `HOLD_CODE;
    logic_top.search.valid   = 1'b1;
    logic_top.search.fault   = 1'b0;
`ifdef HPM_START
    logic_top.search.hpe     = 1'b1;
    logic_top.search.lpe     = 1'b0;
    logic_top.search.hold    = 1'b0;
`else
    logic_top.search.hpe     = 1'b0;
    logic_top.search.lpe     = 1'b1;
    logic_top.search.hold    = 1'b1;
`endif
    logic_top.search.quench  = 1'b0;
    logic_top.search.det_en  = 1'b0;
    logic_top.search.det_clk = 1'b0;
    logic_top.search.clk_en  = 1'b1;
    logic_top.search.clk_run = 1'b1;
    logic_top.search.settle  = logic_top.search.SETTLE_CYCLES;
    logic_top.search.clk_ok  = 1'b0;
    logic_top.search.stopped_meta = 1'b1;
    logic_top.search.stopped_seen = 1'b1;
  end
`endif

  assign dout = {code, hpe, lpe, quench, det_en, det_clk, hold, fault, clk_en, clk_ok, mc, clk32k};

endmodule
