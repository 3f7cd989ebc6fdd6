// Winxo 32.768 kHz divider

`timescale 1ns / 1ps

module xo_divider (
    input  logic clk_pre,
    input  logic rst_n,
    input  logic run,
    output logic mc,
    output logic clk32k,
    output logic stopped
);

  // A CLK32K period is 16 segments of PRE periods, numbered {high, segment}. Segments 0 to 6 and
  // 8 to 14 are four PRE periods long. Segment 7 ends the low half with three (PRE periods 28 to
  // 30), and segment 15 ends the high half with two, the second of which is divided by 9. Only
  // the PRE period within a segment is counted on PRE, and the top bit of high is CLK32K.
  localparam logic [1:0] GrayLast = 2'b10;
  localparam logic [1:0] EndLong = 2'b10;
  localparam logic [1:0] EndLowHalf = 2'b11;
  localparam logic [1:0] EndHighHalf = 2'b01;
  localparam logic [1:0] HighBeforeRise = 2'd1;
  localparam logic [4:0] Step = 5'd9;

  logic       run_meta, run_sync;
  logic       sync_clk, counter_clk, high_clk, accumulator_clk;
  logic [1:0] period, period_end;
  logic [1:0] segment;
  logic [1:0] high;
  logic       short_segment, segment_end, low_end;
  logic [4:0] accumulator, sum;
  logic       carry;

  function automatic logic [1:0] gray_next(input logic [1:0] value);
    return {value[0], !value[1]};
  endfunction

  assign clk32k = high[1];
  assign short_segment = segment == GrayLast && high[0];
  assign period_end = !short_segment ? EndLong : clk32k ? EndHighHalf : EndLowHalf;
  assign segment_end = period == period_end;
  assign low_end = short_segment && !clk32k && period == EndLowHalf;

  // Count PRE periods within a segment, and hold the first while halted
  always_ff @(posedge clk_pre or negedge rst_n) begin
    if (!rst_n) period <= '0;
    else if (stopped || segment_end) period <= '0;
    else period <= gray_next(period);
  end

  // Gate the segment clock at each segment's last PRE period while running. The gates' enables
  // change just after a rising edge, while their latches are closed, so no gated clock can glitch.
  sg13g2_lgcp_1 counter_gate (
      .GCLK(counter_clk),
      .CLK (clk_pre),
      .GATE(segment_end && !stopped)
  );

  // Clock the synchroniser, STOPPED and MC in segments 7 and 15 and on every PRE edge while halted
  sg13g2_lgcp_1 sync_gate (
      .GCLK(sync_clk),
      .CLK (clk_pre),
      .GATE(short_segment || stopped)
  );

  // Synchronise RUN. Its last two samples before the end of a low half fall on PRE edges 29 and
  // 30, as on a free-running clock, so the stop decision sees RUN with the same latency.
  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) begin
      run_meta <= 1'b0;
      run_sync <= 1'b0;
    end else begin
      run_meta <= run;
      run_sync <= run_meta;
    end
  end

  // Halt at the end of a low half once RUN is low, and stay halted until it rises
  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) stopped <= 1'b1;
    else stopped <= !run_sync && (stopped || low_end);
  end

  // Select the last PRE period of segment 15 when the accumulator overflows. The sync clock ticks
  // twice in that segment, so MC is set on the first tick and cleared on the second.
  always_ff @(posedge sync_clk or negedge rst_n) begin
    if (!rst_n) mc <= 1'b0;
    else mc <= clk32k && !mc && carry;
  end

  // Count segments, and leave the high half out when halting
  always_ff @(posedge counter_clk or negedge rst_n) begin
    if (!rst_n) segment <= '0;
    else segment <= gray_next(segment);
  end

  sg13g2_lgcp_1 high_gate (
      .GCLK(high_clk),
      .CLK (counter_clk),
      .GATE(segment == GrayLast)
  );

  always_ff @(posedge high_clk or negedge rst_n) begin
    if (!rst_n) high <= '0;
    else if (high == HighBeforeRise && !run_sync) high <= '0;
    else high <= high + 1'b1;
  end

  // Step the accumulator as segment 15 ends
  assign {carry, sum} = accumulator + Step;

  sg13g2_lgcp_1 accumulator_gate (
      .GCLK(accumulator_clk),
      .CLK (high_clk),
      .GATE(high == '1)
  );

  always_ff @(posedge accumulator_clk or negedge rst_n) begin
    if (!rst_n) accumulator <= '0;
    else accumulator <= sum;
  end

endmodule
