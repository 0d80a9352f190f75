// ragtempsense control power-up test

`timescale 1ns / 1ps

module ragtempsense_control_reset_tb;

  localparam int OUTPUTS = 11;
  localparam int LOW_EDGES = 3;
  localparam int SETTLE_NS = 10;

  logic       clk = 1'b0;
  logic       start = 1'b0;
  logic       mode = 1'b0;
  logic       dem = 1'b0;
  logic       cmp = 1'b0;
  logic [9:0] code;
  logic       done;
  logic       phase;
  logic       sample;
  logic       toprst;
  logic       az1;
  logic       az2;
  logic       latch;
  logic       lp;
  logic       swap;
  logic [9:0] bits;

  string names [OUTPUTS] = '{"code", "done", "phase", "sample", "toprst", "az1", "az2", "latch", "lp",
                            "swap", "bits"};
  bit    unknown [OUTPUTS];

  // No flip-flop of the control is initialised, so it starts as it would at power-up.
  ragtempsense_control dut (
      .clk(clk),
      .start(start),
      .mode(mode),
      .dem(dem),
      .cmp(cmp),
      .code(code),
      .done(done),
      .phase(phase),
      .sample(sample),
      .toprst(toprst),
      .az1(az1),
      .az2(az2),
      .latch(latch),
      .lp(lp),
      .swap(swap),
      .bits(bits)
  );

  always #500 clk = ~clk;

  function automatic int count_unknown;
    logic [9:0] values [OUTPUTS];
    int count;
    values = '{code, {9'd0, done}, {9'd0, phase}, {9'd0, sample}, {9'd0, toprst}, {9'd0, az1},
               {9'd0, az2}, {9'd0, latch}, {9'd0, lp}, {9'd0, swap}, bits};
    count = 0;
    for (int index = 0; index < OUTPUTS; index++) begin
      if ($isunknown(values[index])) begin
        unknown[index] = 1'b1;
        count++;
      end
    end
    return count;
  endfunction

  initial begin
    int at_power_up;
    int high_phase;
    int low_phase;
    int still_unknown;

    // check that the test starts from unknown outputs
    #1;
    at_power_up = count_unknown();
    $display("reset: %0d of %0d outputs unknown at power-up", at_power_up, OUTPUTS);
    for (int index = 0; index < OUTPUTS; index++) unknown[index] = 1'b0;

    // hold START low, then look in both clock phases
    // The gate-level netlist moves its flip-flops one unit delay after the edge.
    repeat (LOW_EDGES) @(posedge clk);
    #(SETTLE_NS);
    high_phase = count_unknown();
    @(negedge clk);
    #(SETTLE_NS);
    low_phase = count_unknown();
    $display("reset: after %0d rising edges, %0d unknown with CLK high, %0d with CLK low",
             LOW_EDGES, high_phase, low_phase);

    still_unknown = 0;
    for (int index = 0; index < OUTPUTS; index++) begin
      if (unknown[index]) begin
        $display("reset: %s is still unknown", names[index]);
        still_unknown++;
      end
    end

    if (at_power_up != OUTPUTS) $display("reset: the outputs were not unknown at power-up");
    else $display("reset: end of test, %0d outputs still unknown", still_unknown);
    $finish;
  end

endmodule
