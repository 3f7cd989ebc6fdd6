// Logic reset test

`timescale 1ns / 1ps

module xo_logic_reset_tb;

  localparam int Combinations = 64;
  localparam int ResetCycles = 2;
  localparam int CyclesAfter = 4;

  logic        clk = 1'b0;
  logic        clk_pre = 1'b0;
  logic        rst_n;
  logic [15:0] outputs[Combinations];
  logic [15:0] packed_outputs[Combinations];

  always #500 clk = ~clk;
  always #250 clk_pre = ~clk_pre;

  // One logic and one d_cosim wrapper for each level of HP, START, LOAD and DET and four values
  // of LOAD_CODE, each with the product's counts and starting unknown at power-up
  for (genvar combination = 0; combination < Combinations; combination++) begin : levels
    localparam logic [4:0] LoadCode = (combination % 4 == 0) ? 5'd0 :
                                      (combination % 4 == 1) ? 5'd12 :
                                      (combination % 4 == 2) ? 5'b10101 : 5'd31;
    localparam logic Hp = combination[5];
    localparam logic Start = combination[4];
    localparam logic Load = combination[3];
    localparam logic Det = combination[2];

    logic [4:0] code;
    logic hpe, lpe, quench, det_en, det_clk, hold, fault;
    logic clk_en, clk_ok, mc, clk32k;

    xo_logic dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .hp       (Hp),
        .start    (Start),
        .load     (Load),
        .load_code(LoadCode),
        .det      (Det),
        .clk_pre  (clk_pre),
        .code     (code),
        .hpe      (hpe),
        .lpe      (lpe),
        .quench   (quench),
        .det_en   (det_en),
        .det_clk  (det_clk),
        .hold     (hold),
        .fault    (fault),
        .clk_en   (clk_en),
        .clk_ok   (clk_ok),
        .mc       (mc),
        .clk32k   (clk32k)
    );

    xo_logic_cosim wrapper (
        .din ({clk, rst_n, Hp, Start, Load, LoadCode, Det, clk_pre}),
        .dout(packed_outputs[combination])
    );

    assign outputs[combination] = {code, hpe, lpe, quench, det_en, det_clk, hold, fault, clk_en, clk_ok, mc,
                                   clk32k};
  end

  int unknown = 0;
  int checks = 0;

  // Count the bits of a value that are X or Z
  function automatic int unknown_bits(input logic [15:0] value);
    int count;
    count = 0;
    for (int index = 0; index < 16; index++)
    if (value[index] === 1'bx || value[index] === 1'bz) count++;
    return count;
  endfunction

  // Count every unknown output bit of every combination
  task automatic check(input string when);
    int found;
    for (int combination = 0; combination < Combinations; combination++) begin
      found = unknown_bits(outputs[combination]) + unknown_bits(packed_outputs[combination]);
      checks++;
      if (found > 0) begin
        unknown += found;
        $display("  %0d unknown %s, hp %b start %b load %b det %b load_code %0d: outputs %b, packed %b",
                 found, when, combination[5], combination[4], combination[3], combination[2],
                 levels_code(combination), outputs[combination], packed_outputs[combination]);
      end
    end
  endtask

  function automatic int levels_code(input int combination);
    case (combination % 4)
      0: return 0;
      1: return 12;
      2: return 21;
      default: return 31;
    endcase
  endfunction

  initial begin
    $display("logic reset test: %0d combinations of the inputs", Combinations);

    // Power up with every register unknown, then reset before the first clock edge
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 check("as reset asserts");
    repeat (ResetCycles) begin
      @(negedge clk);
      check("in reset");
    end

    // Release between edges and let the clock run
    rst_n = 1'b1;
    repeat (CyclesAfter) begin
      @(negedge clk);
      check("after reset");
    end

    $display("%0d checks of 32 output bits each", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
