// ragtempsense conversion control

`timescale 1ns / 1ps

module ragtempsense_control (
    input  logic       clk,
    input  logic       start,
    input  logic       mode,
    input  logic       dem,
    input  logic       cmp,
    output logic [9:0] code,
    output logic       done,
    output logic       phase,
    output logic       sample,
    output logic       toprst,
    output logic       az1,
    output logic       az2,
    output logic       latch,
    output logic       lp,
    output logic       swap,
    output logic [9:0] bits
);

  localparam logic [3:0] LAST_CYCLE = 4'd13;

  logic       start_meta;
  logic       start_sync;
  logic       busy;
  logic [3:0] cycle;
  logic [3:0] next_cycle;
  logic       az1_rise;
  logic       az1_fall;
  logic       latch_window;
  logic       done_window;
  logic       sampling;
  logic       clock_low;

  // synchronise start
  always_ff @(posedge clk) begin
    start_meta <= start;
    start_sync <= start_meta;
  end

  // step cycles 0 to 13, repeat while start is high
  assign next_cycle = (!busy || cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
  assign sampling   = !start_sync || next_cycle <= 4'd2 || next_cycle == LAST_CYCLE;

  always_ff @(posedge clk) begin
    busy  <= start_sync;
    cycle <= start_sync ? next_cycle : 4'd0;
  end

  // successive approximation register
  // The decision on the bit under test is on cmp at the rising edge after its latch pulse.
  // The code clears on start_sync alone, because that is the first flop known after power-up.
  always_ff @(posedge clk) begin
    if (!start_sync) begin
      bits <= 10'd0;
      code <= 10'd0;
    end else if (next_cycle == 4'd3) begin
      bits <= 10'b10_0000_0000;
    end else if (next_cycle >= 4'd4 && next_cycle <= 4'd12) begin
      bits[13-next_cycle] <= cmp;
      bits[12-next_cycle] <= 1'b1;
    end else if (next_cycle == LAST_CYCLE) begin
      code <= {bits[9:1], cmp};
      bits <= 10'd0;
    end else begin
      bits <= 10'd0;
    end
  end

  // swap the mirror sources at each return to sampling in DEM mode
  // SWAP is held at 0 in idle, so DEM needs taking only at cycle 13, where PHASE keeps the
  // value that the finished conversion ran with.
  always_ff @(posedge clk) begin
    if (!start_sync) begin
      swap  <= 1'b0;
      phase <= 1'b0;
    end else if (next_cycle == LAST_CYCLE) begin
      swap  <= dem && !swap;
      phase <= swap;
    end
  end

  // take the mode in idle and at each return to sampling
  // The second take lets LP follow MODE within one conversion when a START low pulse is too
  // short for the synchroniser, so a fast clock never keeps running at quarter bias.
  always_ff @(posedge clk) begin
    if (!start_sync || next_cycle == LAST_CYCLE) lp <= mode;
  end

  // sampling and auto-zero phases
  always_ff @(posedge clk) begin
    sample   <= sampling;
    toprst   <= !start_sync || next_cycle <= 4'd1 || next_cycle == LAST_CYCLE;
    az2      <= sampling;
    az1_rise <= sampling;
  end

  // release AZ1 at the falling edge of cycle 2
  // This flop reads start_sync rather than busy, so AZ1 is known two rising edges after
  // power-up. A cycle 2 that START low will end keeps AZ1 high.
  always_ff @(negedge clk) begin
    az1_fall <= !(start_sync && cycle == 4'd2);
  end

  assign az1 = az1_rise & az1_fall;

  // latch and done windows, opened at the next falling edge
  always_ff @(posedge clk) begin
    latch_window <= start_sync && next_cycle >= 4'd3 && next_cycle <= 4'd12;
    done_window  <= start_sync && next_cycle == LAST_CYCLE;
  end

  // gate the windows with the low clock phase
  // The kit's clock gate is instantiated rather than an AND with the clock, because the timer
  // makes a clock-gating check only on a cell that its library marks as one. Simulation reads
  // the cell's model in rtl/sim, and synthesis the cell itself.
  assign clock_low = ~clk;

  sky130_fd_sc_hd__dlclkp_1 latch_gate (
      .GATE(latch_window),
      .CLK (clock_low),
      .GCLK(latch)
  );

  sky130_fd_sc_hd__dlclkp_1 done_gate (
      .GATE(done_window),
      .CLK (clock_low),
      .GCLK(done)
  );

endmodule
