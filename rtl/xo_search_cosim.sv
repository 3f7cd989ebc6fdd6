// Search logic packed for d_cosim

`timescale 1ns / 1ps

module xo_search_cosim (
    input  logic [10:0] din,
    output logic [11:0] dout
);

  logic [4:0] code;
  logic       hpe, lpe, quench, det_en, det_clk, hold, fault;

  logic       clk, rst_n, hp, start, load, det;
  logic [4:0] load_code;

  // Unpack in port order, since d_cosim puts the first listed node on the top bit
  assign {clk, rst_n, hp, start, load, load_code, det} = din;

  xo_search search (.*);

  assign dout = {code, hpe, lpe, quench, det_en, det_clk, hold, fault};

endmodule
