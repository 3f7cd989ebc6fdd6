// Search logic packed for d_cosim

`timescale 1ns / 1ps

module xo_search_cosim (
    input  logic [11:0] din,
    output logic [14:0] dout
);

  logic [4:0] code;
  logic       hpe, lpe, quench, det_en, det_clk, hold, fault;
  logic       clk_en, clk_run, clk_ok;

  logic       clk, rst_n, hp, start, load, det, clk_stopped;
  logic [4:0] load_code;

  // Unpack in port order, since d_cosim puts the first listed node on the top bit
  assign {clk, rst_n, hp, start, load, load_code, det, clk_stopped} = din;

  xo_search search (.*);

`ifdef HOLD_CODE
  // Start in HOLD at a code with the clocks running, as the wake bench starts the analog nodes
  // from their operating point. The bench then never pulses reset, which would take the logic to
  // the quench state.
  initial begin
    search.state   = search.Hold;
    search.count   = '0;
    search.code    = `HOLD_CODE;
    search.valid   = 1'b1;
    search.fault   = 1'b0;
    search.hpe     = 1'b0;
    search.lpe     = 1'b1;
    search.quench  = 1'b0;
    search.det_en  = 1'b0;
    search.det_clk = 1'b0;
    search.hold    = 1'b1;
    search.clk_en  = 1'b1;
    search.clk_run = 1'b1;
    search.clk_ok  = 1'b1;
    search.settle  = search.SETTLE_CYCLES;
    search.stopped_meta = 1'b0;
    search.stopped_seen = 1'b0;
  end
`endif

  assign dout = {code, hpe, lpe, quench, det_en, det_clk, hold, fault, clk_en, clk_run, clk_ok};

endmodule
