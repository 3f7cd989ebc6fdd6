// Divider testbench

`timescale 1ns / 1ps

module xo_divider_tb;

  localparam realtime Clk16Period = 62.5;
  // The run clock is 26 ppm off 1 MHz, so its edges slide past every CLK16 phase. Its edges and the
  // reset edges fall on odd picoseconds and CLK16's on even ones, so no two share a time step.
  localparam realtime RunHalf = 500.013;
  localparam realtime RunOffset = 17.301;

  localparam int LowPre = 31;
  localparam int HighPre = 30;
  localparam int ShortestHalf = 236;  // half of 488 cycles less one PRE period
  localparam int SteadyPeriods = 2048;
  localparam int StopPasses = 2;
  localparam int Resets = 300;
  localparam int SyncEdges = 3;  // two synchroniser flip-flops, then STOPPED's own
  localparam int StopTimeout = 70;
  localparam int VcdSettle = 8;
  localparam int VcdPeriods = 4;

  // Check names
  localparam int PeriodLength = 0;
  localparam int Window = 1;
  localparam int Duty = 2;
  localparam int StartFromReset = 3;
  localparam int Restart = 4;
  localparam int StopAtLowEnd = 5;
  localparam int StopLate = 6;
  localparam int StopReached = 7;
  localparam int NoShortPulse = 8;
  localparam int StoppedHolds = 9;
  localparam int ResetState = 10;
  localparam int UnknownOutput = 11;
  localparam int Checks = 12;
  string names[Checks] = '{"period_length", "window_15625", "duty", "start_from_reset", "restart",
                           "stop_at_low_end", "stop_late", "stop_reached", "no_short_pulse",
                           "stopped_holds", "reset_state", "unknown_output"};

  logic clk16 = 1'b0;
  logic clk_run = 1'b0;
  logic pre = 1'b0;
  logic rst_n = 1'b1;
  logic run = 1'b0;
  logic mc, clk32k, stopped;

  xo_divider divider (
      .clk_pre(pre),
      .rst_n  (rst_n),
      .run    (run),
      .mc     (mc),
      .clk32k (clk32k),
      .stopped(stopped)
  );

  // Clocks
  always #(Clk16Period / 2) clk16 = ~clk16;

  initial begin
    #(RunOffset);
    forever #(RunHalf) clk_run = ~clk_run;
  end

  // Prescaler model: PRE high for four CLK16 cycles, and the modulus taken one cycle after PRE rises
  int pre_cycle = 0;
  int pre_length = 8;

  always @(posedge clk16) begin
    if (pre_cycle == pre_length - 1) begin
      pre_cycle <= 0;
      pre <= 1'b1;
    end else begin
      pre_cycle <= pre_cycle + 1;
      if (pre_cycle == 3) pre <= 1'b0;
    end
    if (pre_cycle == 0) pre_length <= (mc === 1'b1) ? 9 : 8;
  end

  // Check bookkeeping
  int checks = 0;
  int failures = 0;
  int misses[Checks];
  int seed = 20261222;

  task automatic check(input int name, input bit ok, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      misses[name]++;
      if (misses[name] <= 5) $display("  miss: %s at %0.3f ns: %s", names[name], $realtime, detail);
    end
  endtask

  function automatic int cycles(input realtime from, input realtime to);
    return $rtoi((to - from) / Clk16Period + 0.5);
  endfunction

  // Event counts shared by the monitors
  int pre_count = 0;
  int resets = 0;
  int stops = 0;
  bit started = 1'b0;

  always @(posedge pre) pre_count++;

  always @(negedge rst_n) begin
    resets++;
    started = 1'b1;
    #0.001;
    check(ResetState, stopped === 1'b1 && clk32k === 1'b0 && mc === 1'b0,
          $sformatf("stopped %b clk32k %b mc %b in reset", stopped, clk32k, mc));
  end

  // Sample the outputs after each PRE edge, and track the PRE period within the 61
  int position = 0;
  logic sampled_clk32k = 1'b0;

  always @(posedge pre) begin
    #1;
    if (started)
      check(UnknownOutput, ^{mc, clk32k, stopped} !== 1'bx,
            $sformatf("mc %b clk32k %b stopped %b", mc, clk32k, stopped));
    if (sampled_clk32k === 1'b1 && clk32k === 1'b0) position = 0;
    else if (sampled_clk32k === 1'b0 && clk32k === 1'b1) position = LowPre;
    else position++;
    sampled_clk32k = clk32k;
  end

  // Periods, halves and windows of 32 periods, within one stretch of running
  realtime last_rise = 0.0, last_fall = 0.0, last_edge = 0.0;
  int last_edge_resets = -1;
  int fall_pre = 0;
  int segment = 0;
  int rise_segment = -1;
  int periods = 0;
  int window_lengths[32];
  int segment_periods = 0;
  int window_sum = 0;

  always @(negedge rst_n or posedge stopped) segment++;

  int pulse, period, high, low;

  always @(posedge clk32k or negedge clk32k) begin
    if (last_edge_resets == resets) begin
      pulse = cycles(last_edge, $realtime);
      check(NoShortPulse, pulse >= ShortestHalf,
            $sformatf("%s pulse of %0d CLK16 cycles", clk32k ? "low" : "high", pulse));
    end
    last_edge = $realtime;
    last_edge_resets = resets;
  end

  always @(negedge clk32k) begin
    last_fall = $realtime;
    fall_pre = pre_count;
  end

  always @(posedge clk32k) begin
    if (rise_segment == segment) begin
      period = cycles(last_rise, $realtime);
      high = cycles(last_rise, last_fall);
      low = cycles(last_fall, $realtime);
      periods++;
      check(PeriodLength, period == 488 || period == 489, $sformatf("period of %0d CLK16 cycles", period));
      check(Duty, high * 2 - period <= 16 && period - high * 2 <= 16 && low * 2 - period <= 16 &&
            period - low * 2 <= 16, $sformatf("high %0d and low %0d CLK16 cycles", high, low));
      window_sum += period - window_lengths[segment_periods % 32];
      window_lengths[segment_periods % 32] = period;
      segment_periods++;
      if (segment_periods >= 32)
        check(Window, window_sum == 15625, $sformatf("32 periods of %0d CLK16 cycles", window_sum));
    end else begin
      segment_periods = 0;
      window_sum = 0;
      for (int index = 0; index < 32; index++) window_lengths[index] = 0;
    end
    rise_segment = segment;
    last_rise = $realtime;
  end

  // A stop must end the first low half that follows RUN through its two flip-flops
  bit stop_wanted = 1'b0;
  int run_fall_pre = 0;
  int run_rise_pre = 0;
  bit from_reset = 1'b1;

  always @(negedge run) begin
    stop_wanted = 1'b1;
    run_fall_pre = pre_count;
  end

  always @(posedge run) begin
    stop_wanted = 1'b0;
    run_rise_pre = pre_count;
  end

  always @(posedge rst_n) begin
    stop_wanted = !run;
    run_fall_pre = pre_count;
    run_rise_pre = pre_count;
    from_reset = 1'b1;
  end

  always @(posedge clk32k) begin
    if (rst_n && stop_wanted)
      check(StopLate, pre_count - run_fall_pre < SyncEdges,
            $sformatf("CLK32K rose %0d PRE edges after RUN fell", pre_count - run_fall_pre));
  end

  always @(posedge stopped) begin
    if (rst_n) begin
      stops++;
      check(StopAtLowEnd, clk32k === 1'b0 && pre_count - fall_pre == LowPre &&
            (!run || pre_count - run_rise_pre < SyncEdges),
            $sformatf("STOPPED rose %0d PRE edges after CLK32K fell, clk32k %b run %b", pre_count - fall_pre,
                      clk32k, run));
      from_reset = 1'b0;
    end
  end

  // While halted, CLK32K and MC stay low and the counter's clock is still
  int halt_violations = 0;

  always @(posedge pre) begin
    #1;
    if (rst_n && stopped === 1'b1 && (clk32k !== 1'b0 || mc !== 1'b0)) halt_violations++;
  end

  always @(posedge divider.counter_clk) begin
    if (rst_n && stopped === 1'b1) halt_violations++;
  end

  // A start or restart runs one whole low half from STOPPED's fall, with MC low
  bit starting = 1'b0;
  int start_pre = 0;
  int start_reset = 0;
  bit start_mc = 1'b0;

  always @(negedge stopped) begin
    check(StoppedHolds, halt_violations == 0, $sformatf("%0d edges of CLK32K, MC or the counter's clock while halted",
                                                        halt_violations));
    halt_violations = 0;
    fall_pre = pre_count;
    starting = 1'b1;
    start_pre = pre_count;
    start_reset = resets;
    start_mc = 1'b0;
    check(from_reset ? StartFromReset : Restart, pre_count - run_rise_pre == SyncEdges,
          $sformatf("STOPPED fell %0d PRE edges after RUN rose", pre_count - run_rise_pre));
  end

  always @(posedge pre) begin
    #1;
    if (starting && mc !== 1'b0) start_mc = 1'b1;
  end

  always @(posedge clk32k) begin
    if (starting && start_reset == resets)
      check(from_reset ? StartFromReset : Restart, pre_count - start_pre == LowPre && !start_mc,
            $sformatf("first rise %0d PRE edges after STOPPED fell, mc high %b", pre_count - start_pre, start_mc));
    starting = 1'b0;
  end

  always @(negedge rst_n) starting = 1'b0;

  // Sequence helpers
  task automatic wait_rises(input int count);
    repeat (count) @(posedge clk32k);
  endtask

  task automatic wait_position(input int target);
    do begin
      @(posedge pre);
      #2;
    end while (position != target);
  endtask

  task automatic set_run(input logic level);
    @(posedge clk_run);
    run <= level;
  endtask

  // Wait a number of picoseconds, ending on an odd one
  task automatic wait_odd(input int picoseconds);
    #(picoseconds * 0.001);
    if ($rtoi($realtime * 1000.0 + 0.5) % 2 == 0) #0.001;
  endtask

  task automatic pulse_reset(input int picoseconds);
    wait_odd(1);
    rst_n = 1'b0;
    wait_odd(picoseconds);
    rst_n = 1'b1;
  endtask

  task automatic stop_and_restart(input int target);
    int waited = 0;
    wait_position(target);
    set_run(1'b0);
    while (stopped !== 1'b1 && waited < StopTimeout) begin
      @(posedge pre);
      #1;
      waited++;
    end
    check(StopReached, stopped === 1'b1, $sformatf("no halt %0d PRE periods after a stop at position %0d",
                                                   waited, target));
    repeat (1 + {$random(seed)} % 20) @(posedge clk_run);
    set_run(1'b1);
    wait_rises(3);
  endtask

  // Random RUN levels while resets arrive
  bit random_run = 1'b0;

  initial begin
    wait (random_run);
    while (random_run) begin
      repeat (1 + {$random(seed)} % 80) @(posedge clk_run);
      if (random_run) run <= ~run;
    end
  end

  string vcd;

  initial begin
    // Power up with RUN low, then start from reset
    #100;
    rst_n = 1'b0;
    #1000.001;
    rst_n = 1'b1;
    repeat (20) @(posedge clk_run);
    set_run(1'b1);

    // A stretch of steady running for the power figure alone
    if ($value$plusargs("vcd=%s", vcd)) begin
      wait_rises(1 + VcdSettle);
      $dumpfile(vcd);
      $dumpvars(0, divider);
      wait_rises(VcdPeriods);
      $dumpflush;
      $display("divider VCD of %0d periods in %s", VcdPeriods, vcd);
      $finish;
    end

    $display("steady run of %0d periods", SteadyPeriods);
    wait_rises(1 + SteadyPeriods);

    // Stop at every PRE period of the 61, and restart after each
    for (int pass = 0; pass < StopPasses; pass++) begin
      $display("stops at each of the %0d PRE periods, pass %0d", LowPre + HighPre, pass + 1);
      for (int target = 0; target < LowPre + HighPre; target++) stop_and_restart(target);
    end

    // Resets at random times with RUN toggling at random
    $display("%0d resets at random times", Resets);
    random_run = 1'b1;
    for (int index = 0; index < Resets; index++) begin
      wait_odd(1000 + {$random(seed)} % 90000000);
      pulse_reset(1 + {$random(seed)} % 3000000);
    end
    random_run = 1'b0;
    set_run(1'b1);
    wait_rises(4);

    for (int name = 0; name < Checks; name++)
      if (misses[name] > 0) $display("failed: %s, %0d times", names[name], misses[name]);
    $display("%0d stops, %0d resets", stops, resets);
    $display("divider_periods = %0d", periods);
    $display("divider_checks = %0d", checks);
    $display("divider_failures = %0d", failures);
    $finish;
  end

endmodule
