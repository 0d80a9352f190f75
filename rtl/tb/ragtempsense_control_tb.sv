// ragtempsense control testbench

`timescale 1ns / 1ps

module ragtempsense_control_tb;

  localparam int IDLE = 15;
  localparam int FAST_HALF_NS = 500;
  localparam int SLOW_HALF_NS = 5000;
  localparam int TARGET_COUNT = 64;
  localparam int CYCLE_LIMIT = 10000;
  localparam int REPORT_LIMIT = 20;
  localparam int SETTLE_NS = 10;
  localparam int DEM_CONVERSIONS = 6;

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

  int half_period_ns = FAST_HALF_NS;
  int cycles = 0;
  int checks = 0;
  int failures = 0;
  int dem_checks = 0;
  int dem_failures = 0;
  bit checking = 1'b0;

  logic       ref_meta = 1'b0;
  logic       ref_sync = 1'b0;
  int         ref_cycle = IDLE;
  logic [9:0] ref_code = 10'd0;
  logic       ref_lp = 1'b0;
  logic       ref_swap = 1'b0;
  logic       ref_phase = 1'b0;
  logic [9:0] target = 10'd0;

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

  // clock, period set by the mode under test
  always begin
    #(half_period_ns) clk = ~clk;
  end

  // stop a bench that never reaches its end
  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("tb: stopped after %0d cycles without reaching the end", CYCLE_LIMIT);
      $finish;
    end
  end

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT) $display("tb: FAIL at %0d ns: %s", $time, message);
    if (failures == REPORT_LIMIT) $display("tb: further failures are counted, not printed");
  endtask

  task automatic compare(input string name, input logic [9:0] actual, input logic [9:0] expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b (cycle %0d)", name, actual, expected, ref_cycle));
  endtask

  // count the DEM checks on their own
  task automatic fail_dem(input string message);
    dem_failures++;
    if (dem_failures <= REPORT_LIMIT) $display("tb: DEM FAIL at %0d ns: %s", $time, message);
    if (dem_failures == REPORT_LIMIT) $display("tb: further DEM failures are counted, not printed");
  endtask

  task automatic compare_dem(input string name, input logic actual, input logic expected);
    dem_checks++;
    if (actual !== expected)
      fail_dem($sformatf("%s is %b, expected %b (cycle %0d, DEM %b)", name, actual, expected,
                         ref_cycle, dem));
  endtask

  // decide at each latch rise, as the comparator does
  always @(posedge latch) cmp <= (target >= bits);

  // model the conversion table
  always @(posedge clk) begin
    ref_meta <= start;
    ref_sync <= ref_meta;
    if (!ref_sync) begin
      ref_cycle <= IDLE;
      ref_code  <= 10'd0;
      ref_lp    <= mode;
      ref_swap  <= 1'b0;
      ref_phase <= 1'b0;
    end else begin
      ref_cycle <= (ref_cycle == IDLE || ref_cycle == 13) ? 0 : ref_cycle + 1;
      if (ref_cycle == 12) begin
        ref_code  <= target;
        ref_lp    <= mode;
        ref_swap  <= dem && !ref_swap;
        ref_phase <= ref_swap;
      end
    end
  end

  function automatic logic [9:0] expected_bits(input int cycle, input logic [9:0] value);
    int position;
    logic [9:0] decided;
    if (cycle < 3 || cycle > 12) return 10'd0;
    position = 12 - cycle;
    decided  = (value >> (position + 1)) << (position + 1);
    return decided | (10'd1 << position);
  endfunction

  // compare every output with the reference in both clock phases
  // A cycle 2 that START low will end keeps AZ1 high, because the conversion is already lost.
  task automatic check_outputs(input bit clock_high);
    logic sampling;
    logic resetting;
    logic deciding;
    logic expected_az1;
    sampling  = ref_cycle == IDLE || ref_cycle <= 2 || ref_cycle == 13;
    resetting = ref_cycle == IDLE || ref_cycle <= 1 || ref_cycle == 13;
    deciding  = ref_cycle >= 3 && ref_cycle <= 12;
    expected_az1 = clock_high ? sampling : (resetting || (ref_cycle == 2 && !ref_sync));
    compare("SAMPLE", {9'd0, sample}, {9'd0, sampling});
    compare("TOPRST", {9'd0, toprst}, {9'd0, resetting});
    compare("AZ1", {9'd0, az1}, {9'd0, expected_az1});
    compare("AZ2", {9'd0, az2}, {9'd0, sampling});
    compare("LATCH", {9'd0, latch}, {9'd0, !clock_high && deciding});
    compare("DONE", {9'd0, done}, {9'd0, !clock_high && ref_cycle == 13});
    compare("LP", {9'd0, lp}, {9'd0, ref_lp});
    compare("bits", bits, expected_bits(ref_cycle, target));
    compare("CODE", code, ref_code);
    compare_dem("SWAP", swap, ref_swap);
    compare_dem("PHASE", phase, ref_phase);
  endtask

  // The gate-level netlist moves its flip-flops one unit delay after the edge, so every
  // output is read a settling time after it.
  always @(posedge clk) begin
    #(SETTLE_NS);
    if (checking) check_outputs(1'b1);
  end

  always @(negedge clk) begin
    #(SETTLE_NS);
    if (checking) check_outputs(1'b0);
  end

  // check that SWAP holds through every conversion
  // A conversion runs from its return to sampling (cycle 13, or cycle 0 after idle) to its
  // last decision, so SWAP may move only at the edges into cycle 13 and into idle.
  logic previous_swap = 1'b0;
  int   swap_toggles = 0;
  int   swap_rises_without_dem = 0;

  always @(posedge clk) begin
    #(SETTLE_NS);
    if (checking) begin
      dem_checks++;
      if (ref_cycle <= 12 && swap !== previous_swap)
        fail_dem($sformatf("SWAP changed from %b to %b in cycle %0d", previous_swap, swap,
                           ref_cycle));
      if (ref_cycle == 13 && swap !== previous_swap) swap_toggles++;
      if (!dem && swap === 1'b1 && previous_swap !== 1'b1) swap_rises_without_dem++;
    end
    previous_swap = swap;
  end

  // check that LP holds from the first sampling cycle to the last decision
  logic previous_lp = 1'b0;

  always @(posedge clk) begin
    #(SETTLE_NS);
    if (checking) begin
      checks++;
      if (ref_cycle != IDLE && ref_cycle != 13 && lp !== previous_lp)
        fail($sformatf("LP changed from %b to %b in cycle %0d", previous_lp, lp, ref_cycle));
    end
    previous_lp = lp;
  end

  // count latch rises before each decision
  int latch_rises = 0;

  always @(posedge latch) latch_rises++;

  always @(posedge clk) begin
    if (checking) begin
      checks++;
      if (ref_cycle >= 3 && ref_cycle <= 12) begin
        if (latch_rises != 1)
          fail($sformatf("%0d LATCH rises before the decision that ends cycle %0d",
                         latch_rises, ref_cycle));
      end else if (latch_rises != 0) begin
        fail($sformatf("%0d LATCH rises in cycle %0d, which takes no decision",
                       latch_rises, ref_cycle));
      end
    end
    latch_rises = 0;
  end

  // keep the SWAP of the conversion under way, read at its first decision
  logic conversion_swap = 1'b0;

  always @(posedge clk) begin
    #(SETTLE_NS);
    if (ref_cycle == 3) conversion_swap = swap;
  end

  // judge PHASE at each DONE against the SWAP its conversion ran with
  int phase_ones = 0;

  always @(posedge done) begin
    if (checking && ref_cycle == 13) begin
      dem_checks++;
      if (phase !== conversion_swap)
        fail_dem($sformatf("PHASE is %b at DONE, the conversion ran with SWAP %b", phase,
                           conversion_swap));
      if (phase === 1'b1) phase_ones++;
    end
  end

  // judge the code at each DONE
  int done_count = 0;
  int conversion_dones = 0;
  int matched = 0;
  int matched_even = 0;
  int matched_odd = 0;
  bit matched_ends [4];

  always @(posedge done) begin
    if (checking) begin
      done_count++;
      conversion_dones++;
      checks++;
      if (ref_cycle != 13) begin
        fail($sformatf("DONE rose in cycle %0d", ref_cycle));
      end else if (code !== ref_code) begin
        fail($sformatf("CODE is %0d at DONE, target %0d", code, ref_code));
      end else begin
        matched++;
        if (code[0]) matched_odd++;
        else matched_even++;
        if (code == 10'd0) matched_ends[0] = 1'b1;
        if (code == 10'd1) matched_ends[1] = 1'b1;
        if (code == 10'd1022) matched_ends[2] = 1'b1;
        if (code == 10'd1023) matched_ends[3] = 1'b1;
      end
    end
  end

  // refuse DONE from a conversion that START low ends early
  always @(posedge clk) begin
    if (checking && ref_sync && (ref_cycle == IDLE || ref_cycle == 13)) begin
      conversion_dones = 0;
    end else if (checking && !ref_sync && ref_cycle <= 12) begin
      checks++;
      if (conversion_dones != 0)
        fail($sformatf("%0d DONE pulses in a conversion ended in cycle %0d",
                       conversion_dones, ref_cycle));
    end
  end

  // pick both ends, the codes at 0, 50 and 100 C, then a fixed LFSR
  logic [9:0] targets [TARGET_COUNT];

  task automatic make_targets;
    logic [15:0] lfsr;
    targets[0] = 10'd0;
    targets[1] = 10'd1;
    targets[2] = 10'd1022;
    targets[3] = 10'd1023;
    targets[4] = 10'd511;
    targets[5] = 10'd512;
    targets[6] = 10'd437;
    targets[7] = 10'd603;
    targets[8] = 10'd840;
    lfsr = 16'hace1;
    for (int index = 9; index < TARGET_COUNT; index++) begin
      repeat (10) lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      targets[index] = lfsr[9:0];
    end
  endtask

  // drive START a quarter period after a rising edge
  task automatic drive_start(input logic value);
    @(posedge clk);
    #(half_period_ns / 2);
    start = value;
  endtask

  task automatic wait_for_cycle(input int cycle);
    do begin
      @(posedge clk);
      #(half_period_ns / 2);
    end while (ref_cycle != cycle);
  endtask

  task automatic expect_idle(input string context_name);
    compare({context_name, ": SAMPLE"}, {9'd0, sample}, 10'd1);
    compare({context_name, ": TOPRST"}, {9'd0, toprst}, 10'd1);
    compare({context_name, ": AZ1"}, {9'd0, az1}, 10'd1);
    compare({context_name, ": AZ2"}, {9'd0, az2}, 10'd1);
    compare({context_name, ": LATCH"}, {9'd0, latch}, 10'd0);
    compare({context_name, ": DONE"}, {9'd0, done}, 10'd0);
    compare({context_name, ": bits"}, bits, 10'd0);
    compare({context_name, ": CODE"}, code, 10'd0);
    compare_dem({context_name, ": SWAP"}, swap, 1'b0);
    compare_dem({context_name, ": PHASE"}, phase, 1'b0);
  endtask

  task automatic run_targets;
    $display("tb: converting %0d target codes back to back", TARGET_COUNT);
    target = targets[0];
    drive_start(1'b1);
    for (int index = 1; index <= TARGET_COUNT; index++) begin
      @(posedge done);
      if (index < TARGET_COUNT) target = targets[index];
    end
    drive_start(1'b0);
    repeat (4) @(posedge clk);
    #(half_period_ns / 2);
    expect_idle("after the targets");
    $display("tb: targets done, %0d failures so far", failures);
  endtask

  // drop START in each cycle of a first conversion, or of one after a whole conversion
  int aborts = 0;

  task automatic run_aborts(input bit after_whole);
    int dones_before;
    int expected_dones;
    string which;
    which = after_whole ? "second" : "first";
    $display("tb: START falling in cycles 0 to 13 of the %s conversion", which);
    for (int abort_cycle = 0; abort_cycle <= 13; abort_cycle++) begin
      target = targets[9 + abort_cycle + 14 * after_whole];
      drive_start(1'b1);
      if (after_whole) @(posedge done);
      wait_for_cycle(abort_cycle);
      dones_before = done_count;
      start = 1'b0;

      // The control sees START low two edges later and ends the cycle after that.
      expected_dones = (abort_cycle + 2 >= 13) ? 1 : 0;
      repeat (5) @(posedge clk);
      #(half_period_ns / 2);
      checks++;
      if (done_count - dones_before != expected_dones)
        fail($sformatf("START fell in cycle %0d: %0d DONE pulses, expected %0d",
                       abort_cycle, done_count - dones_before, expected_dones));
      expect_idle($sformatf("START fell in cycle %0d", abort_cycle));
      aborts++;
    end
    $display("tb: aborts done, %0d failures so far", failures);
  endtask

  // change MODE and the clock with START low for a number of rising edges
  task automatic change_mode_in_idle(input logic new_mode, input int low_edges);
    string edges;
    if (low_edges == 1) edges = "one rising edge";
    else edges = $sformatf("%0d rising edges", low_edges);
    $display("tb: MODE to %b with START low for %s", new_mode, edges);
    target = targets[40 + low_edges + 2 * new_mode];
    drive_start(1'b1);
    @(posedge done);
    drive_start(1'b0);
    mode = new_mode;
    half_period_ns = new_mode ? SLOW_HALF_NS : FAST_HALF_NS;
    repeat (low_edges) @(posedge clk);
    #(half_period_ns / 2);
    start = 1'b1;
    repeat (2) begin
      @(posedge done);
      checks++;
      if (lp !== new_mode)
        fail($sformatf("LP is %b at DONE after MODE went to %b with START low for %0d edges",
                       lp, new_mode, low_edges));
    end
  endtask

  // change MODE while converting, which LP follows only at the return to sampling
  task automatic change_mode_while_converting(input logic new_mode);
    $display("tb: MODE to %b with START high", new_mode);
    target = targets[50 + new_mode];
    drive_start(1'b1);
    wait_for_cycle(5);
    mode = new_mode;
    repeat (2) begin
      @(posedge done);
      checks++;
      if (lp !== new_mode)
        fail($sformatf("LP is %b at DONE after MODE went to %b with START high", lp, new_mode));
    end
    drive_start(1'b0);
    repeat (3) @(posedge clk);
    #(half_period_ns / 2);
    checks++;
    if (lp !== new_mode) fail($sformatf("LP is %b in idle, MODE %b", lp, new_mode));
  endtask

  // change MODE under a START low pulse that no rising edge sees
  task automatic change_mode_missed_pulse(input logic new_mode);
    $display("tb: MODE to %b under a START pulse too short for the synchroniser", new_mode);
    target = targets[52 + new_mode];
    drive_start(1'b1);
    wait_for_cycle(5);
    @(posedge clk);
    #(half_period_ns / 2);
    start = 1'b0;
    mode = new_mode;
    #(half_period_ns / 2);
    start = 1'b1;
    repeat (2) begin
      @(posedge done);
      checks++;
      if (lp !== new_mode)
        fail($sformatf("LP is %b at DONE after a missed START pulse and MODE %b", lp, new_mode));
    end
  endtask

  task automatic run_mode_changes;
    change_mode_in_idle(1'b1, 3);
    change_mode_in_idle(1'b0, 3);
    change_mode_in_idle(1'b1, 1);
    change_mode_in_idle(1'b0, 1);
    change_mode_while_converting(1'b1);
    change_mode_while_converting(1'b0);
    change_mode_missed_pulse(1'b1);
    change_mode_missed_pulse(1'b0);
    drive_start(1'b0);
    repeat (4) @(posedge clk);
    #(half_period_ns / 2);
    expect_idle("after the mode changes");
    $display("tb: mode changes done, %0d failures so far", failures);
  endtask

  // convert back to back in DEM mode and follow SWAP and PHASE
  task automatic convert_with_dem(input int conversions, input int offset);
    logic expected_swap;
    $display("tb: %0d conversions in DEM mode", conversions);
    drive_start(1'b1);
    expected_swap = 1'b0;
    for (int index = 0; index < conversions; index++) begin
      target = targets[offset + index];
      wait_for_cycle(3);
      compare_dem($sformatf("SWAP of DEM conversion %0d", index), swap, expected_swap);
      @(posedge done);
      compare_dem($sformatf("PHASE at DONE of DEM conversion %0d", index), phase, expected_swap);
      expected_swap = !expected_swap;
    end
  endtask

  // end the conversions with START low and check that SWAP and PHASE clear
  task automatic stop_and_expect_idle(input string context_name);
    drive_start(1'b0);
    repeat (4) @(posedge clk);
    #(half_period_ns / 2);
    expect_idle(context_name);
  endtask

  // drop START in a DEM conversion that runs with SWAP = 1
  task automatic abort_with_swap(input int abort_cycle);
    $display("tb: START falling in cycle %0d of a DEM conversion with SWAP = 1", abort_cycle);
    target = targets[60];
    drive_start(1'b1);

    // SWAP turns to 1 at the edge into cycle 13 of the first conversion
    if (abort_cycle < 13) @(posedge done);
    wait_for_cycle(abort_cycle);
    compare_dem($sformatf("SWAP before the abort in cycle %0d", abort_cycle), swap, 1'b1);
    start = 1'b0;
    repeat (5) @(posedge clk);
    #(half_period_ns / 2);
    expect_idle($sformatf("DEM conversion ended in cycle %0d", abort_cycle));
  endtask

  // change DEM under a START pulse that no rising edge sees
  task automatic change_dem_missed_pulse(input logic new_dem);
    $display("tb: DEM to %b under a START pulse too short for the synchroniser", new_dem);
    target = targets[61 + new_dem];
    drive_start(1'b1);
    wait_for_cycle(5);
    @(posedge clk);
    #(half_period_ns / 2);
    start = 1'b0;
    dem = new_dem;
    #(half_period_ns / 2);
    start = 1'b1;
    repeat (3) @(posedge done);
  endtask

  task automatic run_dem;
    int toggles_before;

    // turn DEM on with START low, then convert and restart twice
    drive_start(1'b0);
    dem = 1'b1;
    repeat (3) @(posedge clk);
    convert_with_dem(DEM_CONVERSIONS, 20);
    stop_and_expect_idle("after the DEM conversions");
    convert_with_dem(3, 30);
    stop_and_expect_idle("after three DEM conversions");

    // drop START in every cycle of a conversion with SWAP = 1
    for (int abort_cycle = 0; abort_cycle <= 13; abort_cycle++) abort_with_swap(abort_cycle);

    // turn DEM off with START low and check that SWAP never moves
    dem = 1'b0;
    repeat (3) @(posedge clk);
    $display("tb: %0d conversions with DEM off", DEM_CONVERSIONS);
    toggles_before = swap_toggles;
    drive_start(1'b1);
    for (int index = 0; index < DEM_CONVERSIONS; index++) begin
      target = targets[40 + index];
      @(posedge done);
    end
    dem_checks++;
    if (swap_toggles != toggles_before)
      fail_dem($sformatf("SWAP moved %0d times with DEM off", swap_toggles - toggles_before));
    stop_and_expect_idle("after the conversions with DEM off");

    // follow DEM changed under a missed START pulse at the return to sampling
    change_dem_missed_pulse(1'b1);
    change_dem_missed_pulse(1'b0);
    stop_and_expect_idle("after the missed DEM pulses");
    $display("tb: DEM cases done, %0d DEM failures so far", dem_failures);
  endtask

  // check that every case was reached
  task automatic check_coverage;
    checks++;
    if (matched < TARGET_COUNT + 28)
      fail($sformatf("only %0d conversions matched their target", matched));
    checks++;
    if (matched_even < 16 || matched_odd < 16)
      fail($sformatf("%0d even and %0d odd codes matched", matched_even, matched_odd));
    checks++;
    if (!(matched_ends[0] && matched_ends[1] && matched_ends[2] && matched_ends[3]))
      fail("codes 0, 1, 1022 and 1023 were not all matched");
    checks++;
    if (aborts != 28) fail($sformatf("%0d of 28 aborts ran", aborts));
    dem_checks++;
    if (swap_toggles < 2 * DEM_CONVERSIONS)
      fail_dem($sformatf("SWAP toggled only %0d times in DEM mode", swap_toggles));
    dem_checks++;
    if (phase_ones < DEM_CONVERSIONS / 2)
      fail_dem($sformatf("PHASE was 1 at only %0d DONE pulses", phase_ones));
    dem_checks++;
    if (swap_rises_without_dem != 0)
      fail_dem($sformatf("SWAP rose %0d times with DEM off", swap_rises_without_dem));
  endtask

  initial begin
    make_targets();
    $display("tb: holding START low for four cycles");
    repeat (4) @(posedge clk);
    #(half_period_ns / 2);
    previous_lp = lp;
    checking = 1'b1;

    run_targets();
    run_aborts(1'b0);
    run_aborts(1'b1);
    run_mode_changes();
    run_dem();
    check_coverage();

    $display("tb: %0d conversions matched, %0d even and %0d odd", matched, matched_even,
             matched_odd);
    $display("tb: end of DEM cases, %0d checks, %0d failures", dem_checks, dem_failures);
    $display("tb: end of bench, %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
