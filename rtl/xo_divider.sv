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

  // The phase runs through 0 to 30 in the low half and 34 to 63 in the high half, so its top bit
  // is CLK32K itself. The last PRE period (phase 63) is the one divided by 9.
  localparam logic [5:0] LowLast = 6'd30;
  localparam logic [5:0] HighFirst = 6'd34;
  localparam logic [5:0] BeforeLong = 6'd62;
  localparam logic [4:0] Step = 5'd9;

  logic       run_meta, run_sync;
  logic       counter_clk;
  logic [4:0] count;
  logic [5:0] phase, phase_next;
  logic [4:0] accumulator, sum;
  logic       carry;

  assign phase = {clk32k, count};

  // Synchronise RUN on the free-running clock
  always_ff @(posedge clk_pre or negedge rst_n) begin
    if (!rst_n) begin
      run_meta <= 1'b0;
      run_sync <= 1'b0;
    end else begin
      run_meta <= run;
      run_sync <= run_meta;
    end
  end

  // Halt at the end of a low half once RUN is low, and stay halted until it rises
  always_ff @(posedge clk_pre or negedge rst_n) begin
    if (!rst_n) stopped <= 1'b1;
    else stopped <= !run_sync && (stopped || phase == LowLast);
  end

  // Gate the counter's clock while halted. STOPPED changes just after the rising edge, while the
  // cell's latch is closed, so the gated clock can't glitch.
  sg13g2_lgcp_1 clock_gate (
      .GCLK(counter_clk),
      .CLK (clk_pre),
      .GATE(!stopped)
  );

  // Count the phase, and leave the high half out when halting
  always_comb begin
    if (phase == LowLast) phase_next = run_sync ? HighFirst : '0;
    else phase_next = phase + 1'b1;
  end

  assign {carry, sum} = accumulator + Step;

  // Step the accumulator once a period, and divide the last period by 9 when it overflows
  always_ff @(posedge counter_clk or negedge rst_n) begin
    if (!rst_n) begin
      {clk32k, count} <= '0;
      accumulator     <= '0;
      mc              <= 1'b0;
    end else begin
      {clk32k, count} <= phase_next;
      if (phase == BeforeLong) accumulator <= sum;
      mc <= (phase == BeforeLong) && carry;
    end
  end

endmodule
