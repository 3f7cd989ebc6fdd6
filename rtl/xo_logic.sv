// Winxo logic top

`timescale 1ns / 1ps

module xo_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hp,
    input  logic       start,
    input  logic       load,
    input  logic [4:0] load_code,
    input  logic       det,
    input  logic       clk_pre,
    output logic [4:0] code,
    output logic       hpe,
    output logic       lpe,
    output logic       quench,
    output logic       det_en,
    output logic       det_clk,
    output logic       hold,
    output logic       fault,
    output logic       clk_en,
    output logic       clk_ok,
    output logic       mc,
    output logic       clk32k
);

  logic clk_run;
  logic clk_stopped;

  xo_search search (
      .clk        (clk),
      .rst_n      (rst_n),
      .hp         (hp),
      .start      (start),
      .load       (load),
      .load_code  (load_code),
      .det        (det),
      .clk_stopped(clk_stopped),
      .code       (code),
      .hpe        (hpe),
      .lpe        (lpe),
      .quench     (quench),
      .det_en     (det_en),
      .det_clk    (det_clk),
      .hold       (hold),
      .fault      (fault),
      .clk_en     (clk_en),
      .clk_run    (clk_run),
      .clk_ok     (clk_ok)
  );

  xo_divider divider (
      .clk_pre(clk_pre),
      .rst_n  (rst_n),
      .run    (clk_run),
      .mc     (mc),
      .clk32k (clk32k),
      .stopped(clk_stopped)
  );

endmodule
