// Search logic short test

`timescale 1ns / 1ps

module xo_search_tb;

  localparam int Quench = 4;
  localparam int DwellLength = 8;
  localparam int ModeQuench = 3;
  localparam int StepCycles = Quench + DwellLength + 2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       hp = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] load_code = 5'd0;
  logic       det;
  logic [4:0] code;
  logic       hpe, lpe, quench, det_en, det_clk, hold, fault;
  logic       clk_en, clk_run, clk_ok;
  logic       clk_stopped;

  // Detector model: 0 normal, 1 stuck high, 2 stuck low
  int         det_mode = 0;
  int         start_code = 12;
  logic       latched = 1'b0;

  int passed = 0;
  int failed = 0;

  xo_search #(
      .QUENCH_CYCLES(Quench),
      .DWELL_CYCLES(DwellLength),
      .MODE_QUENCH_CYCLES(ModeQuench)
  ) dut (.*);

  always #500 clk = ~clk;

  // Divider that acknowledges a stop at the next edge
  always @(posedge clk or negedge rst_n) clk_stopped <= !rst_n || !clk_run;

  // Latch the crystal's start-up on each strobe, as the StrongARM and SR latch do
  always @(posedge det_clk) begin
    case (det_mode)
      1: latched <= 1'b1;
      2: latched <= 1'b0;
      default: latched <= (code >= start_code[4:0]);
    endcase
  end
  assign det = latched;

  task automatic check(input string name, input logic condition);
    if (condition) begin
      passed++;
      $display("  pass  %s", name);
    end else begin
      failed++;
      $display("  FAIL  %s (code %0d hpe %b lpe %b quench %b det_en %b hold %b fault %b)", name, code,
               hpe, lpe, quench, det_en, hold, fault);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic reset(input logic with_hp);
    rst_n = 1'b0;
    hp = with_hp;
    cycles(2);
    rst_n = 1'b1;
  endtask

  // Wait for HOLD with a cycle limit
  task automatic wait_hold(input int limit);
    int count = 0;
    while (!hold && count < limit) begin
      cycles(1);
      count++;
    end
  endtask

  // Watch that CODE stays put and no search runs in HPM
  task automatic watch_hpm(input int count, output logic clean);
    logic [4:0] first = code;
    clean = 1'b1;
    repeat (count) begin
      cycles(1);
      if (code !== first || det_en !== 1'b0 || lpe !== 1'b0 || hpe !== 1'b1) clean = 1'b0;
    end
  endtask

  logic clean;

  initial begin
    $display("search logic short test");

    $display("search from reset in LPM");
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1;
    check("reset is the quench state (R20)", hpe && quench && !lpe && !det_en && !hold);
    reset(1'b0);
    cycles(1);
    check("no unknown output after reset", ^{code, hpe, lpe, quench, det_en, det_clk, hold, fault} !== 1'bx);
    check("mode quench before the search (R20)", hpe && quench && !lpe && !det_en);
    wait_hold(40 * StepCycles);
    check("holds first failing code + 2", hold && code == 5'd13 && !fault);
    check("LPM on, HPM off in HOLD", lpe && !hpe && !quench);
    check("detector on and clocks off until the crystal is seen (R26)", det_en && !clk_en && !clk_ok);
    cycles(40);
    check("clocks on at the first DET = 1 in HOLD (R26)", clk_en && !det_en && !clk_run);
    cycles(16);
    check("divider runs and CLK_OK once the slicer has settled", clk_run && clk_ok);

    $display("reset with HP = 1 (R4)");
    reset(1'b1);
    cycles(1);
    check("HPM after reset", hpe && !lpe && !det_en);
    watch_hpm(5 * StepCycles, clean);
    check("CODE frozen and detector off in HPM", clean && code == 5'd31);
    hp = 1'b0;
    cycles(1);
    check("bank kept while quenching", hpe && quench && !lpe);
    wait_hold(40 * StepCycles);
    check("first LPM entry searches", hold && code == 5'd13 && !fault);

    $display("HPM to LPM with a searched code");
    hp = 1'b1;
    cycles(3);
    hp = 1'b0;
    cycles(1);
    check("mode quench with bank", hpe && quench && !lpe);
    cycles(ModeQuench);
    check("held code restored without search", hold && lpe && !hpe && !quench && code == 5'd13);

    $display("HP toggled during a dwell (R4)");
    start_code = 20;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(3 * StepCycles + Quench + 2);
    check("search under way", det_en && lpe && code < 5'd31);
    hp = 1'b1;
    cycles(1);
    check("HPM at once", hpe && !lpe && !det_en);
    watch_hpm(3 * StepCycles, clean);
    check("CODE frozen in HPM", clean);
    hp = 1'b0;
    cycles(ModeQuench + 2);
    check("search restarts at full code", det_en && quench && code == 5'd31);
    wait_hold(40 * StepCycles);
    check("search restarted and finished", hold && code == 5'd21 && !fault);

    $display("START in HPM (R4)");
    hp = 1'b1;
    cycles(2);
    start_code = 6;
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    watch_hpm(3 * StepCycles, clean);
    check("no search in HPM", clean);
    hp = 1'b0;
    cycles(ModeQuench + 2);
    check("search on LPM entry", det_en && !hold);
    wait_hold(40 * StepCycles);
    check("new code held", hold && code == 5'd7 && !fault);

    $display("detector stuck at 1 (R8)");
    det_mode = 1;
    reset(1'b0);
    wait_hold(40 * StepCycles);
    check("FAULT with code 31", hold && fault && code == 5'd31);

    $display("detector stuck at 0 (R8)");
    det_mode = 2;
    reset(1'b0);
    wait_hold(40 * StepCycles);
    check("FAULT with code 31", hold && fault && code == 5'd31);

    $display("LOAD in the cycle of the HP fall (R20)");
    hp = 1'b1;
    cycles(3);
    hp = 1'b0;
    load_code = 5'd17;
    load = 1'b1;
    cycles(1);
    load = 1'b0;
    check("LOAD takes the mode quench", hpe && quench && !lpe && !hold && code == 5'd17);
    cycles(ModeQuench);
    check("HOLD after the whole mode quench", hold && lpe && !hpe && !quench && code == 5'd17);

    $display("LOAD");
    det_mode = 0;
    load_code = 5'd9;
    load = 1'b1;
    cycles(1);
    load = 1'b0;
    check("LOAD goes to HOLD", hold && !fault && lpe && code == 5'd9);
    cycles(2 * StepCycles);
    check("code kept", hold && code == 5'd9);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
