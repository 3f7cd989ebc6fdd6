// Search logic self-checking testbench

`timescale 1ns / 1ps

module xo_search_bench;

  // Full-length counts, and the factor that the testbench shortens them by
  localparam int QuenchFull = 1024;
  localparam int DwellFull = 5632;
  localparam int ModeQuenchFull = 320;
  localparam int Scale = 64;

  localparam int QuenchShort = QuenchFull / Scale;
  localparam int DwellShort = DwellFull / Scale;
  localparam int ModeQuenchShort = ModeQuenchFull / Scale;

  // Clock enable counts: the HPM start is shortened, the others are cycle counts of their own
  localparam int HpmStartFull = 4096;
  localparam int HpmStartShort = HpmStartFull / Scale;
  localparam int StrobeCycles = 4;
  localparam int SettleCycles = 16;
  localparam int StopCycles = 64;

  localparam real Period = 1e-6;
  localparam real LpmLevel = 0.24;
  localparam real HpmLevel = 0.27;

  // Random tables
  localparam int RandomSeed = 20261222;
  localparam int RandomCases = 48;

  // Longest case, in cycles
  localparam int CaseLimit = 40000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       hp = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] load_code = 5'd0;
  logic       det;
  logic [4:0] code;
  logic       hpe, lpe, quench, det_en, det_clk, hold, fault;
  logic       clk_stopped;
  logic       clk_en, clk_run, clk_ok;

  xo_search #(
      .QUENCH_CYCLES(QuenchShort),
      .DWELL_CYCLES(DwellShort),
      .MODE_QUENCH_CYCLES(ModeQuenchShort),
      .HPM_START_CYCLES(HpmStartShort),
      .STROBE_CYCLES(StrobeCycles),
      .SETTLE_CYCLES(SettleCycles),
      .STOP_CYCLES(StopCycles)
  ) dut (.*);

  // Divider model: it acknowledges a stop some cycles after CLK_RUN falls, and starts some cycles
  // after it rises. A dead one never acknowledges once it runs.
  int   divider_stop_delay = 20;
  int   divider_start_delay = 2;
  logic divider_dead = 1'b0;
  int   divider_timer = 0;

  always @(negedge clk) begin
    if (!rst_n) begin
      clk_stopped   <= 1'b1;
      divider_timer = 0;
    end else if (clk_run == clk_stopped) begin
      divider_timer++;
      if (clk_run && divider_timer > divider_start_delay) clk_stopped <= 1'b0;
      if (!clk_run && !divider_dead && divider_timer > divider_stop_delay) clk_stopped <= 1'b1;
    end else begin
      divider_timer = 0;
    end
  end

  crystal_detector #(
      .SCALE (real'(Scale)),
      .PERIOD(Period)
  ) crystal (.*);

  always #500 clk = ~clk;

  // Table of the present case

  real   growth      [0:31];
  real   start_level [0:31];
  real   trip;
  real   quench_rate;
  int    expect_code;
  int    expect_fault;
  string table_name;

  function automatic real larger(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real smaller(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  // Split a line into words
  logic [8*1024-1:0] buffer;
  string words[$];

  task automatic split(input string line);
    string word, character;
    word = "";
    words.delete();
    for (int index = 0; index < line.len(); index++) begin
      character = line.substr(index, index);
      if (character == " " || character == "\t" || character == "\n" || character == "\015") begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, character};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endtask

  // Read a whole word as a number, and flag it when anything is left over
  logic garbled;

  function automatic real number(input string word);
    real   value;
    string rest;
    if ($sscanf(word, "%f%s", value, rest) != 1) garbled = 1'b1;
    return value;
  endfunction

  function automatic int whole(input string word);
    int    value;
    string rest;
    if ($sscanf(word, "%d%s", value, rest) != 1) garbled = 1'b1;
    return value;
  endfunction

  // Read a table file, and stop the testbench on anything it can't read
  task automatic read_table(input string path);
    int    file;
    int    line_number = 0;
    string line;
    logic  seen [0:31];
    logic  have_trip = 1'b0;
    logic  have_rate = 1'b0;
    int    index;
    real   value, second;
    string keyword;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open table %s", path);
    for (int code_index = 0; code_index < 32; code_index++) seen[code_index] = 1'b0;
    expect_code  = -1;
    expect_fault = -1;
    table_name   = path;

    while ($fgets(buffer, file) > 0) begin
      line = string'(buffer);
      line_number++;
      split(line);
      garbled = 1'b0;

      // Skip blank lines and comments
      keyword = "#";
      if (words.size() > 0) keyword = words[0];
      if (keyword.substr(0, 0) != "#") begin
        if (words[0] == "trip" && words.size() == 2) begin
          trip = number(words[1]);
          garbled |= !(trip > 0.0);
          have_trip = 1'b1;
        end else if (words[0] == "quench_rate" && words.size() == 2) begin
          quench_rate = number(words[1]);
          garbled |= !(quench_rate < 0.0);
          have_rate = 1'b1;
        end else if (words[0] == "code" && words.size() == 6 && words[2] == "growth" &&
                     words[4] == "start") begin
          index = whole(words[1]);
          value = number(words[3]);
          second = number(words[5]);
          if (garbled || index < 0 || index > 31 || seen[index] || !(second > 0.0)) begin
            garbled = 1'b1;
          end else begin
            growth[index] = value;
            start_level[index] = second;
            seen[index] = 1'b1;
          end
        end else if (words[0] == "expect_code" && words.size() == 2) begin
          expect_code = whole(words[1]);
          garbled |= expect_code < 0 || expect_code > 31;
        end else if (words[0] == "expect_fault" && words.size() == 2) begin
          expect_fault = whole(words[1]);
          garbled |= expect_fault != 0 && expect_fault != 1;
        end else begin
          garbled = 1'b1;
        end
        if (garbled) $fatal(1, "%s line %0d can't be read: %s", path, line_number, line);
      end
    end
    $fclose(file);

    if (!have_trip || !have_rate) $fatal(1, "%s lacks trip or quench_rate", path);
    for (int code_index = 0; code_index < 32; code_index++)
    if (!seen[code_index]) $fatal(1, "%s has no line for code %0d", path, code_index);
  endtask

  // File name without its folder and extension
  function automatic string base_name(input string path);
    int first = 0;
    int last = path.len();
    for (int index = 0; index < path.len(); index++) begin
      if (path.substr(index, index) == "/") first = index + 1;
    end
    if (last - first > 4 && path.substr(last - 4, last - 1) == ".txt") last -= 4;
    return path.substr(first, last - 1);
  endfunction

  // Copy the table into the crystal
  task automatic load_crystal(input int detector);
    foreach (growth[index]) begin
      crystal.growth[index] = growth[index];
      crystal.start_level[index] = start_level[index];
    end
    crystal.trip = trip;
    crystal.quench_rate = quench_rate;
    crystal.mode = detector;
  endtask

  // Reference sequencer, written from the search logic's description. It decides each strobe from
  // its own envelope at full-length timing, and never looks at DET.

  typedef enum {
    Rest,
    HighPower,
    ModeQuench,
    StepQuench,
    Dwell,
    Strobe,
    Read,
    Held,
    ClockStop
  } phase_t;

  localparam int Normal = 0;
  localparam int StuckHigh = 1;
  localparam int StuckLow = 2;

  phase_t     phase;
  int         elapsed;
  logic [4:0] reference_code;
  logic       reference_fault;
  logic       reference_valid;
  logic       reference_pass;
  real        reference_envelope;
  int         detector_mode;
  int         steps;
  int         searches;
  int         search_code;
  int         search_fault;
  logic       reference_clk_en;
  logic       reference_run;
  logic       reference_ok;
  int         reference_settle;
  logic       reference_seen;
  logic       reference_meta;
  logic       hold_pass;

  // HOLD waits for the crystal with the detector on until the clocks run
  function automatic logic waiting();
    return phase == Held && !reference_clk_en && !reference_fault;
  endfunction

  // Expected outputs of a phase
  function automatic logic [14:0] expected_outputs();
    return {
      reference_code,
      phase == Rest || phase == HighPower || phase == ModeQuench,
      phase == Dwell || phase == Strobe || phase == Read || phase == Held || phase == ClockStop,
      phase == Rest || phase == ModeQuench || phase == StepQuench,
      phase == StepQuench || phase == Dwell || phase == Strobe || phase == Read || waiting(),
      phase == Strobe || (waiting() && elapsed % StrobeCycles == StrobeCycles - 2),
      phase == Held,
      reference_fault,
      reference_clk_en,
      reference_run,
      reference_ok
    };
  endfunction

  function automatic logic drives(input phase_t which);
    return which == HighPower || which == Dwell || which == Strobe || which == Read ||
        which == Held || which == ClockStop;
  endfunction

  // Time that one cycle of a phase stands for at full length
  function automatic real cycle_time(input phase_t which);
    real span;
    case (which)
      StepQuench: span = Period * QuenchFull / QuenchShort;
      ModeQuench: span = Period * ModeQuenchFull / ModeQuenchShort;
      Dwell: span = Period * DwellFull / DwellShort;
      Strobe, Read: span = Period;
      default: span = Period * Scale;
    endcase
    return span;
  endfunction

  // Envelope at the end of the present phase
  function automatic real envelope_after();
    real time_spent, envelope;
    time_spent = elapsed * cycle_time(phase);
    case (phase)
      Rest, ModeQuench, StepQuench: envelope = reference_envelope * $exp(quench_rate * time_spent);
      HighPower: envelope = HpmLevel;
      Dwell, Strobe, Read, Held, ClockStop:
      envelope = smaller(reference_envelope * $exp(growth[reference_code] * time_spent), LpmLevel);
    endcase
    return envelope;
  endfunction

  // Leave the present phase for the next, which starts with this edge
  task automatic enter(input phase_t next);
    phase_t last = phase;
    reference_envelope = envelope_after();
    if (last == Dwell) begin
      case (detector_mode)
        StuckHigh: reference_pass = 1'b1;
        StuckLow: reference_pass = 1'b0;
        default: reference_pass = reference_envelope >= trip;
      endcase
    end
    phase   = next;
    elapsed = 0;
  endtask

  // Begin a search step at a code
  task automatic begin_step(input logic [4:0] step_code);
    enter(StepQuench);
    reference_code = step_code;
    steps++;
  endtask

  // Release the crystal where the phase drives it after one that did not
  task automatic release_crystal(input phase_t previous);
    if (drives(phase) && !drives(previous))
      reference_envelope = larger(reference_envelope, start_level[reference_code]);
  endtask

  // Finish a search, whatever its outcome
  task automatic finish_search(input logic [4:0] held_code, input logic with_fault);
    enter(Held);
    reference_code  = held_code;
    reference_fault = with_fault;
    reference_valid = 1'b1;
    search_code     = held_code;
    search_fault    = with_fault;
    searches++;
  endtask

  // A search stops the clocks first, where they run
  task automatic begin_search();
    if (reference_clk_en) begin
      enter(ClockStop);
      reference_code = 5'd31;
    end else begin
      begin_step(5'd31);
    end
  endtask

  // One clock edge with the inputs as sampled there
  task automatic reference_edge();
    phase_t previous = phase;
    logic   seen = reference_seen;
    elapsed++;

    // The detector's decision at a strobe in HOLD, from the envelope at the strobe
    if (waiting() && elapsed % StrobeCycles == StrobeCycles - 2) hold_pass = envelope_after() >= trip;

    if (!rst_n) begin
      enter(Rest);
      reference_code  = 5'd31;
      reference_fault = 1'b0;
      reference_valid = 1'b0;
      reference_clk_en = 1'b0;
    end else if (load) begin
      // Where the bank is connected, LOAD runs the whole mode quench before HOLD
      if (hp) begin
        if (phase != HighPower) enter(HighPower);
      end
      else if (phase == Rest || phase == HighPower || phase == ModeQuench) enter(ModeQuench);
      else enter(Held);
      reference_code  = load_code;
      reference_fault = 1'b0;
      reference_valid = 1'b1;
    end else if (hp) begin
      if (start) reference_valid = 1'b0;
      if (phase != HighPower) enter(HighPower);
    end else if (start && phase != Rest && phase != HighPower && phase != ModeQuench &&
                 phase != ClockStop) begin
      reference_valid = 1'b0;
      reference_fault = 1'b0;
      begin_search();
    end else begin
      if (start) reference_valid = 1'b0;
      case (phase)
        Rest, HighPower: enter(ModeQuench);
        ModeQuench:
        if (elapsed == ModeQuenchShort) begin
          if (reference_valid) begin
            enter(Held);
          end else begin
            reference_fault = 1'b0;
            begin_search();
          end
        end
        StepQuench: if (elapsed == QuenchShort) enter(Dwell);
        Dwell: if (elapsed == DwellShort) enter(Strobe);
        Strobe: enter(Read);
        Read: begin
          // Step down while the crystal starts, else hold two codes up
          if (reference_pass && reference_code != 5'd0) begin
            begin_step(reference_code - 5'd1);
          end else if (reference_pass) begin
            finish_search(5'd31, 1'b1);
          end else if (reference_code == 5'd31) begin
            finish_search(5'd31, 1'b1);
          end else begin
            finish_search((reference_code >= 5'd29) ? 5'd31 : reference_code + 5'd2, 1'b0);
          end
        end
        Held:
        if (waiting() && elapsed % StrobeCycles == 0 && hold_pass) reference_clk_en = 1'b1;
        ClockStop:
        if (seen || elapsed == StopCycles) begin
          reference_clk_en = 1'b0;
          begin_step(5'd31);
        end
        default: ;
      endcase
    end

    // HPM starts its clocks after the slowest start-up
    if (phase == HighPower && previous == HighPower && elapsed % HpmStartShort == 0 &&
        !reference_clk_en && !reference_fault)
      reference_clk_en = 1'b1;

    // The divider runs once the slicer has settled, and not while it is asked to stop
    if (reference_fault) reference_clk_en = 1'b0;
    if (!reference_clk_en) reference_settle = 0;
    else if (reference_settle < SettleCycles) reference_settle++;
    reference_run  = reference_settle == SettleCycles && phase != ClockStop;
    reference_ok   = reference_run && !seen;
    reference_seen = !rst_n || reference_meta;
    reference_meta = !rst_n || clk_stopped;

    if (phase != previous || elapsed == 0) release_crystal(previous);
  endtask

  // Checking

  logic  checking = 1'b0;
  int    cycle;
  int    mismatches;
  string first_mismatch;
  int    cases = 0;
  int    failures = 0;
  string misses[$];

  always @(posedge clk) if (checking) reference_edge();

  // Compare every output in the middle of each cycle, where the inputs also change
  always @(negedge clk) begin
    if (checking) begin
      logic [14:0] expected, actual;
      expected = expected_outputs();
      actual = {code, hpe, lpe, quench, det_en, det_clk, hold, fault, clk_en, clk_run, clk_ok};
      cycle++;
      if (actual !== expected) begin
        if (mismatches == 0)
          first_mismatch = $sformatf(
              "cycle %0d in %s: code %0d hpe lpe quench det_en det_clk hold fault clk_en clk_run clk_ok %b, expected %0d %b",
              cycle, phase.name(), actual[14:10], actual[9:0], expected[14:10], expected[9:0]);
        mismatches++;
      end
    end
  end

  // Wait some cycles, ending just after a falling edge where the inputs change
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
    #1;
  endtask

  task automatic pulse_start();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  task automatic pulse_load(input logic [4:0] value);
    load_code = value;
    load = 1'b1;
    cycles(1);
    load = 1'b0;
  endtask

  // Reset the logic with HP at a level, and leave the crystal as it is
  task automatic reset(input logic with_hp);
    hp = with_hp;
    rst_n = 1'b0;
    cycles(2);
    rst_n = 1'b1;
  endtask

  // Wait until the reference reaches a phase, within a cycle limit
  task automatic wait_phase(input phase_t which, input int limit = CaseLimit);
    int count = 0;
    while (phase != which && count < limit) begin
      cycles(1);
      count++;
    end
  endtask

  // Wait for a search step to reach a phase, plus some cycles
  task automatic wait_step(input int step, input phase_t which, input int offset);
    int count = 0;
    while (!(steps >= step && phase == which) && phase != Held && count < CaseLimit) begin
      cycles(1);
      count++;
    end
    cycles(offset);
  endtask

  task automatic settle();
    wait_phase(Held);
    cycles(3);
  endtask

  // Wait until the clocks are valid, within the case limit
  task automatic wait_clocks();
    int count = 0;
    while (!reference_ok && count < CaseLimit) begin
      cycles(1);
      count++;
    end
  endtask

  // Let the detector work again
  task automatic repair_detector();
    crystal.mode  = Normal;
    detector_mode = Normal;
  endtask

  // Begin a case from power-up, with the logic in reset
  task automatic begin_case(input int detector);
    load_crystal(detector);
    detector_mode = detector;
    crystal.power_up();
    hp = 1'b0;
    start = 1'b0;
    load = 1'b0;
    rst_n = 1'b0;
    cycles(1);
    phase = Rest;
    elapsed = 0;
    reference_code = 5'd31;
    reference_fault = 1'b0;
    reference_valid = 1'b0;
    reference_pass = 1'b0;
    reference_envelope = 0.0;
    steps = 0;
    searches = 0;
    search_code = -1;
    search_fault = -1;
    reference_clk_en = 1'b0;
    reference_run = 1'b0;
    reference_ok = 1'b0;
    reference_settle = 0;
    reference_seen = 1'b1;
    reference_meta = 1'b1;
    hold_pass = 1'b0;
    divider_stop_delay = 20;
    divider_start_delay = 2;
    divider_dead = 1'b0;
    cycle = 0;
    mismatches = 0;
    checking = 1'b1;
  endtask

  // Close a case and list it when it missed
  task automatic end_case(input string name);
    string verdict = "";
    checking = 1'b0;
    cases++;
    if (mismatches > 0) verdict = $sformatf("%0d cycles differ, first at %s", mismatches, first_mismatch);
    else if (phase != Held) verdict = $sformatf("no HOLD within %0d cycles", CaseLimit);
    else if (searches > 0 && expect_code >= 0 && search_code != expect_code)
      verdict = $sformatf("reference held code %0d, table expects %0d", search_code, expect_code);
    else if (searches > 0 && expect_fault >= 0 && search_fault != expect_fault)
      verdict = $sformatf("reference FAULT %0d, table expects %0d", search_fault, expect_fault);

    if (verdict == "") begin
      $display("  pass  %s: code %0d, fault %0d, %0d steps, %0d cycles", name, code, fault, steps,
               cycle);
    end else begin
      failures++;
      misses.push_back(name);
      $display("  FAIL  %s: %s", name, verdict);
    end
  endtask

  // Scenarios

  localparam int Search = 0;
  localparam int ResetInHpm = 1;
  localparam int HpMidSearch = 2;
  localparam int HpInQuench = 3;
  localparam int StartInHold = 4;
  localparam int StartMidSearch = 5;
  localparam int StartInHpm = 6;
  localparam int StartInModeQuench = 7;
  localparam int LoadInLpm = 8;
  localparam int LoadInHold = 9;
  localparam int LoadInHpm = 10;
  localparam int HpFromHold = 11;
  localparam int ResetMidSearch = 12;
  localparam int LoadAtHpFall = 13;
  localparam int LoadInModeQuench = 14;
  localparam int ResetWhileHpm = 15;
  localparam int StartWithClocks = 16;
  localparam int DeadDivider = 17;
  localparam int HpmFromPowerUp = 18;
  localparam int HpWithClocks = 19;
  localparam int StartInHpmWithClocks = 20;
  localparam int Scenarios = 21;

  // Scenarios that begin with a FAULT, not drawn at random
  localparam int LoadAfterFault = 21;
  localparam int StartAfterFault = 22;
  localparam int HpAfterFault = 23;

  function automatic string scenario_name(input int scenario);
    case (scenario)
      Search: return "search";
      ResetInHpm: return "reset_in_hpm";
      HpMidSearch: return "hp_mid_search";
      HpInQuench: return "hp_in_quench";
      StartInHold: return "start_in_hold";
      StartMidSearch: return "start_mid_search";
      StartInHpm: return "start_in_hpm";
      StartInModeQuench: return "start_in_mode_quench";
      LoadInLpm: return "load_in_lpm";
      LoadInHold: return "load_in_hold";
      LoadInHpm: return "load_in_hpm";
      HpFromHold: return "hp_from_hold";
      ResetMidSearch: return "reset_mid_search";
      LoadAtHpFall: return "load_at_hp_fall";
      LoadInModeQuench: return "load_in_mode_quench";
      ResetWhileHpm: return "reset_while_hpm";
      StartWithClocks: return "start_with_clocks";
      DeadDivider: return "dead_divider";
      HpmFromPowerUp: return "hpm_from_power_up";
      HpWithClocks: return "hp_with_clocks";
      StartInHpmWithClocks: return "start_in_hpm_with_clocks";
      LoadAfterFault: return "load_after_fault";
      StartAfterFault: return "start_after_fault";
      HpAfterFault: return "hp_after_fault";
      default: return "unknown";
    endcase
  endfunction

  // Run a scenario. Step, offset, length and value place and size its event.
  task automatic run_scenario(input int scenario, input int step, input int offset,
                              input int length, input logic [4:0] value);
    case (scenario)
      Search: reset(1'b0);

      ResetInHpm: begin
        reset(1'b1);
        cycles(length);
        hp = 1'b0;
      end

      HpMidSearch: begin
        reset(1'b0);
        wait_step(step, Dwell, offset);
        hp = 1'b1;
        cycles(length);
        hp = 1'b0;
      end

      HpInQuench: begin
        reset(1'b0);
        wait_step(step, StepQuench, offset % QuenchShort);
        hp = 1'b1;
        cycles(length);
        hp = 1'b0;
      end

      StartInHold: begin
        reset(1'b0);
        settle();
        cycles(length);
        pulse_start();
      end

      StartMidSearch: begin
        reset(1'b0);
        wait_step(step, Dwell, offset);
        pulse_start();
      end

      StartInHpm: begin
        reset(1'b0);
        settle();
        hp = 1'b1;
        cycles(length);
        pulse_start();
        cycles(2);
        hp = 1'b0;
      end

      StartInModeQuench: begin
        reset(1'b0);
        settle();
        hp = 1'b1;
        cycles(length);
        hp = 1'b0;
        cycles(1 + offset % ModeQuenchShort);
        pulse_start();
      end

      LoadInLpm: begin
        reset(1'b0);
        wait_step(step, Dwell, offset);
        pulse_load(value);
      end

      LoadInHold: begin
        reset(1'b0);
        settle();
        cycles(length);
        pulse_load(value);
      end

      LoadInHpm: begin
        reset(1'b1);
        cycles(length);
        pulse_load(value);
        cycles(length);
        hp = 1'b0;
      end

      HpFromHold: begin
        reset(1'b0);
        settle();
        cycles(length);
        hp = 1'b1;
        cycles(length);
        hp = 1'b0;
        settle();
        hp = 1'b1;
        cycles(3);
        hp = 1'b0;
      end

      ResetMidSearch: begin
        reset(1'b0);
        wait_step(step, Dwell, offset);
        reset(1'b0);
      end

      LoadAtHpFall: begin
        reset(1'b0);
        settle();
        hp = 1'b1;
        cycles(length);
        hp = 1'b0;
        pulse_load(value);
      end

      LoadInModeQuench: begin
        reset(1'b1);
        cycles(length);
        hp = 1'b0;
        cycles(1 + offset % ModeQuenchShort);
        pulse_load(value);
      end

      ResetWhileHpm: begin
        reset(1'b0);
        settle();
        hp = 1'b1;
        cycles(length);
        reset(1'b0);
      end

      StartWithClocks: begin
        divider_stop_delay = offset % 40;
        reset(1'b0);
        settle();
        wait_clocks();
        cycles(length);
        pulse_start();
      end

      DeadDivider: begin
        divider_dead = 1'b1;
        reset(1'b0);
        settle();
        wait_clocks();
        cycles(length);
        pulse_start();
      end

      HpmFromPowerUp: begin
        reset(1'b1);
        cycles(HpmStartShort + SettleCycles + length);
        hp = 1'b0;
      end

      HpWithClocks: begin
        reset(1'b0);
        settle();
        wait_clocks();
        hp = 1'b1;
        cycles(length);
        hp = 1'b0;
        settle();
        cycles(2);
        hp = 1'b1;
        cycles(3);
        hp = 1'b0;
      end

      StartInHpmWithClocks: begin
        divider_stop_delay = offset % 40;
        reset(1'b1);
        cycles(HpmStartShort + SettleCycles + length);
        pulse_start();
        cycles(2);
        hp = 1'b0;
      end

      LoadAfterFault: begin
        reset(1'b0);
        settle();
        cycles(length);
        pulse_load(value);
      end

      StartAfterFault: begin
        reset(1'b0);
        settle();
        repair_detector();
        cycles(length);
        pulse_start();
      end

      HpAfterFault: begin
        reset(1'b0);
        settle();
        repair_detector();
        hp = 1'b1;
        cycles(length);
        hp = 1'b0;
      end

      default: $fatal(1, "unknown scenario %0d", scenario);
    endcase
    settle();
  endtask

  // Random tables. The growth at each code is set about the value that just reaches the trip
  // level in the dwell, so that the first code to fail from the top is the one asked for
  // (-1 for none), with a margin of at least a fifth of a code on either side.

  int seed = RandomSeed;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic make_table(input string name, input int first_failure);
    real base = 4e-6 * $exp(uniform(-0.7, 0.7));
    real slope = uniform(40.0, 400.0);
    real fraction = uniform(0.2, 0.8);
    trip = uniform(0.025, 0.05);
    quench_rate = -uniform(6e4, 2e5);
    for (int index = 0; index < 32; index++) begin
      start_level[index] = base * uniform(0.8, 1.25);
      growth[index] = $ln(trip / start_level[index]) / (DwellFull * Period) +
          slope * (index - first_failure - fraction);
    end
    if (first_failure == 31 || first_failure < 0) begin
      expect_code  = 31;
      expect_fault = 1;
    end else begin
      expect_code  = (first_failure >= 29) ? 31 : first_failure + 2;
      expect_fault = 0;
    end
    table_name = name;
  endtask

  // Run one scenario on the present table
  task automatic run_case(input string name, input int detector, input int scenario,
                          input int step, input int offset, input int length,
                          input logic [4:0] value);
    begin_case(detector);
    run_scenario(scenario, step, offset, length, value);
    end_case(name);
  endtask

  // Cases

  string list_path;
  string table_paths[$];

  initial begin
    int    list;
    string line;

    $display("search logic testbench: counts shortened %0dx (quench %0d, dwell %0d, mode quench %0d cycles)",
             Scale, QuenchShort, DwellShort, ModeQuenchShort);
    if (QuenchShort * Scale != QuenchFull || DwellShort * Scale != DwellFull ||
        ModeQuenchShort * Scale != ModeQuenchFull)
      $fatal(1, "Scale must divide every count");

    // Tables from files
    if ($value$plusargs("tables=%s", list_path)) begin
      list = $fopen(list_path, "r");
      if (list == 0) $fatal(1, "can't open table list %s", list_path);
      while ($fgets(buffer, list) > 0) begin
        line = string'(buffer);
        split(line);
        if (words.size() > 0) table_paths.push_back(words[0]);
      end
      $fclose(list);
    end

    foreach (table_paths[index]) begin
      string name;
      name = base_name(table_paths[index]);
      $display("table %s", table_paths[index]);
      read_table(table_paths[index]);
      run_case({name, " search"}, Normal, Search, 0, 0, 0, 5'd0);
      run_case({name, " hp_from_hold"}, Normal, HpFromHold, 0, 0, 40, 5'd0);
      run_case({name, " hp_mid_search"}, Normal, HpMidSearch, 4, 30, 25, 5'd0);
    end

    // Only the tables when asked
    if ($test$plusargs("only_tables")) begin
      finish_run();
    end

    // Boundaries of the search
    $display("boundary tables");
    make_table("stop_31", 31);
    run_case("no start at code 31", Normal, Search, 0, 0, 0, 5'd0);
    make_table("stop_30", 30);
    run_case("first failure at code 30", Normal, Search, 0, 0, 0, 5'd0);
    make_table("stop_29", 29);
    run_case("first failure at code 29", Normal, Search, 0, 0, 0, 5'd0);
    make_table("stop_28", 28);
    run_case("first failure at code 28", Normal, Search, 0, 0, 0, 5'd0);
    make_table("stop_1", 1);
    run_case("first failure at code 1", Normal, Search, 0, 0, 0, 5'd0);
    make_table("stop_0", 0);
    run_case("first failure at code 0", Normal, Search, 0, 0, 0, 5'd0);
    make_table("pass_0", -1);
    run_case("start at every code", Normal, Search, 0, 0, 0, 5'd0);

    // Detector faults
    $display("detector faults");
    make_table("stuck_high", 12);
    expect_code  = 31;
    expect_fault = 1;
    run_case("detector stuck high", StuckHigh, Search, 0, 0, 0, 5'd0);
    make_table("stuck_low", 12);
    expect_code  = 31;
    expect_fault = 1;
    run_case("detector stuck low", StuckLow, Search, 0, 0, 0, 5'd0);
    expect_code = -1;
    expect_fault = -1;
    run_case("LOAD after a FAULT", StuckHigh, LoadAfterFault, 0, 0, 10, 5'd9);
    run_case("START after a FAULT, detector repaired", StuckLow, StartAfterFault, 0, 0, 10, 5'd0);
    run_case("HP after a FAULT, detector repaired", StuckLow, HpAfterFault, 0, 0, 10, 5'd0);

    // Mode changes, START and LOAD
    $display("mode changes, START and LOAD");
    make_table("modes", 14);
    run_case("reset in HPM, then LPM entry", Normal, ResetInHpm, 0, 0, 30, 5'd0);
    run_case("HP during a dwell", Normal, HpMidSearch, 6, 40, 30, 5'd0);
    run_case("HP during a step quench", Normal, HpInQuench, 3, 7, 12, 5'd0);
    run_case("HP to LPM with a valid code, and back from HOLD", Normal, HpFromHold, 0, 0, 20,
             5'd0);
    run_case("START during HOLD", Normal, StartInHold, 0, 0, 50, 5'd0);
    run_case("START during a dwell", Normal, StartMidSearch, 9, 17, 0, 5'd0);
    run_case("START in HPM", Normal, StartInHpm, 0, 0, 15, 5'd0);
    run_case("START during the mode quench", Normal, StartInModeQuench, 0, 2, 15, 5'd0);
    run_case("LOAD in LPM during a search", Normal, LoadInLpm, 5, 11, 0, 5'd7);
    run_case("LOAD during HOLD", Normal, LoadInHold, 0, 0, 20, 5'd22);
    run_case("LOAD in HPM", Normal, LoadInHpm, 0, 0, 10, 5'd3);
    run_case("reset during a dwell", Normal, ResetMidSearch, 7, 20, 0, 5'd0);
    run_case("LOAD in the cycle of the HP fall", Normal, LoadAtHpFall, 0, 0, 12, 5'd18);
    run_case("LOAD during the mode quench", Normal, LoadInModeQuench, 0, 3, 10, 5'd11);
    run_case("reset while HPM runs", Normal, ResetWhileHpm, 0, 0, 25, 5'd0);

    // Clock outputs
    $display("clock outputs");
    run_case("HOLD entered below the trip, clocks at the first DET = 1, START while they run", Normal,
             StartWithClocks, 0, 17, 30, 5'd0);
    run_case("START with the divider acknowledging at once", Normal, StartWithClocks, 0, 0, 5, 5'd0);
    run_case("START with a dead divider, clocks stopped after the time-out", Normal, DeadDivider, 0, 0,
             12, 5'd0);
    run_case("HPM from power-up, clocks after the start count", Normal, HpmFromPowerUp, 0, 0, 20,
             5'd0);
    run_case("HP fall before the HPM start count", Normal, ResetInHpm, 0, 0, HpmStartShort - 3, 5'd0);
    run_case("clocks kept through both mode changes", Normal, HpWithClocks, 0, 0, 40, 5'd0);
    run_case("START in HPM with the clocks on, stop after the mode quench", Normal,
             StartInHpmWithClocks, 0, 33, 10, 5'd0);

    // Random tables and events
    $display("random tables, seed %0d", RandomSeed);
    for (int index = 0; index < RandomCases; index++) begin
      int first_failure, scenario, step;
      string name;
      first_failure = pick(-1, 31);
      scenario = pick(0, Scenarios - 1);
      step = pick(1, (first_failure < 0) ? 32 : 32 - first_failure);
      name = $sformatf("random %0d, first failure %0d, %s", index, first_failure,
                       scenario_name(scenario));
      make_table(name, first_failure);
      run_case(name, Normal, scenario, step, pick(0, DwellShort - 1), pick(1, 60),
               5'(pick(0, 31)));
    end

    finish_run();
  end

  // Print the figures and stop
  task automatic finish_run();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    if (misses.size() == 0) $display("misses: none");
    foreach (misses[index]) $display("miss: %s", misses[index]);
    $finish;
  endtask

endmodule
