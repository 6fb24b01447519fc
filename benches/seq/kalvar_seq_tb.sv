// Sequencer testbench

`timescale 1ns / 1ps

module kalvar_seq_tb;

  localparam real ClockPeriod = 20.0;
  localparam int WordBits = 13;
  localparam int StartEdge = 196;
  localparam int LastEdge = StartEdge + WordBits + 6;

  logic       tclk = 1'b0;
  logic       enable = 1'bx;
  logic       gate_open;
  logic       clk;
  logic       force_en;
  logic [3:0] tap_sel;
  logic       scan_out;
  logic       cmp;
  logic       bias_hi;

  int failures = 0;
  int cases = 0;
  bit watching = 1'b0;
  int unknowns = 0;
  real offsets[6] = '{0.1, -0.1, 0.3, -0.3, 0.45, -0.45};

  kalvar_seq dut (
    .clk, .enable, .cmp, .bias_hi, .force_en, .tap_sel, .scan_out
  );

  kalvar_ladder_model ladder (
    .force_en, .tap_sel, .cmp, .bias_hi
  );

  // run the tester clock at 50 MHz
  always #(ClockPeriod / 2) tclk = ~tclk;

  // gate the clock as the glue does, enable latched while tclk is low
  always_latch if (!tclk) gate_open = (enable === 1'b1);
  assign clk = tclk & gate_open;

  // flag any unknown output from reset onward
  // Each output is tested on its own, because Icarus reports a concatenation as unknown.
  always @(force_en, tap_sel, scan_out, posedge tclk) begin
    if (watching && ($isunknown(force_en) || $isunknown(tap_sel) || $isunknown(scan_out))) begin
      if (unknowns == 0)
        $display("unknown output at %0t ns: force_en %b tap_sel %b scan_out %b",
                 $time, force_en, tap_sel, scan_out);
      unknowns++;
    end
  end

  // work out the expected word from the thresholds, by the sequencer's rules
  function automatic logic [WordBits-1:0] expected_word(
      input real trip_dbm, input real release_dbm, input bit stuck_high,
      input bit adapt_en);
    bit         state = 1'b0;
    bit         trip_found = 1'b0;
    bit         release_found = 1'b0;
    bit         seen_high = 1'b0;
    bit         bias_ok = 1'b1;
    bit         pass;
    int         trip_tap = 0;
    int         release_tap = 0;
    int         tap;
    real        level;

    for (int step = 0; step < 32; step++) begin
      tap = step < 16 ? step : 31 - step;
      level = -3.75 + 0.5 * tap;
      if (stuck_high) state = 1'b1;
      else if (!state && level > trip_dbm) state = 1'b1;
      else if (state && level < release_dbm) state = 1'b0;

      if (state && !adapt_en) bias_ok = 1'b0;
      if (step < 16 && state && !trip_found) begin
        trip_found = 1'b1;
        trip_tap = tap;
      end
      if (step >= 16 && !state && seen_high && !release_found) begin
        release_found = 1'b1;
        release_tap = tap;
      end
      if (step >= 16 && state) seen_high = 1'b1;
    end

    pass = trip_found && release_found && bias_ok && trip_tap >= 4 && trip_tap <= 11
        && trip_tap - release_tap >= 2;
    return {1'b1, trip_found, 4'(trip_tap), release_found, 4'(release_tap), bias_ok, pass};
  endfunction

  // start the sequencer and read the word at its fixed count
  task automatic run_sequence(output logic [WordBits-1:0] word, output bit early,
                              output bit late, input int drop_edge);
    int edge_count = 0;

    word = '0;
    early = 1'b0;
    late = 1'b0;
    @(negedge tclk);
    enable = 1'b0;
    repeat (3) @(negedge tclk);
    if (force_en !== 1'b0 || tap_sel !== 4'd0 || scan_out !== 1'b0) early = 1'b1;
    enable = 1'b1;

    while (edge_count < LastEdge) begin
      @(posedge tclk);
      edge_count++;
      @(negedge tclk);

      // drop enable once, then start again from the first edge
      if (edge_count == drop_edge) begin
        enable = 1'b0;
        #1;
        if (force_en !== 1'b0 || tap_sel !== 4'd0 || scan_out !== 1'b0) early = 1'b1;
        repeat (2) @(negedge tclk);
        enable = 1'b1;
        edge_count = 0;
        drop_edge = -1;
        continue;
      end

      if (edge_count >= StartEdge && edge_count < StartEdge + WordBits)
        word[WordBits - 1 - (edge_count - StartEdge)] = scan_out;
      else if (scan_out !== 1'b0 && edge_count < StartEdge) early = 1'b1;
      else if (scan_out !== 1'b0) late = 1'b1;
    end
  endtask

  // run one case and compare its word
  task automatic check_case(input string name, input real trip_dbm,
                            input real release_dbm, input bit expect_pass,
                            input real delay_ns = 2.0, input bit stuck_high = 1'b0,
                            input bit adapt_en = 1'b1, input int drop_edge = -1);
    logic [WordBits-1:0] word;
    logic [WordBits-1:0] expected;
    bit early;
    bit late;
    string reasons;

    ladder.trip_mv = ladder.zero_dbm_mv + ladder.slope_mv_per_db * trip_dbm;
    ladder.release_mv = ladder.zero_dbm_mv + ladder.slope_mv_per_db * release_dbm;
    ladder.delay_ns = delay_ns;
    ladder.stuck_high = stuck_high;
    ladder.adapt_en = adapt_en;

    expected = expected_word(trip_dbm, release_dbm, stuck_high, adapt_en);
    run_sequence(word, early, late, drop_edge);
    cases++;

    $display("case %-28s word %b %b %b %b %b %b %b  expected %b %b %b %b %b %b %b",
             name, word[12], word[11], word[10:7], word[6], word[5:2], word[1], word[0],
             expected[12], expected[11], expected[10:7], expected[6], expected[5:2],
             expected[1], expected[0]);
    reasons = "";
    if (word !== expected) reasons = {reasons, " word differs"};
    if (expected[0] !== expect_pass) reasons = {reasons, " pass bit of the rules differs from the case"};
    if (early) reasons = {reasons, " outputs not at reset, or scan_out high before the word"};
    if (late) reasons = {reasons, " scan_out high after the word"};
    if (reasons != "") begin
      failures++;
      $display("FAIL %s:%s", name, reasons);
    end
  endtask

  initial begin
    // reset from an unknown enable, clock stopped
    #(ClockPeriod * 1.25);
    enable = 1'b0;
    #1;
    watching = 1'b1;

    // place the thresholds midway between taps, 0.5 dB of hysteresis below the trip
    check_case("nominal trip 8 release 6", 0.0, -0.5, 1'b1);
    check_case("trip at tap 0", -4.0, -4.5, 1'b0);
    check_case("trip at tap 3", -2.5, -3.0, 1'b0);
    check_case("trip at tap 4", -2.0, -2.5, 1'b1);
    check_case("trip at tap 11", 1.5, 1.0, 1'b1);
    check_case("trip at tap 12", 2.0, 1.5, 1'b0);
    check_case("trip at tap 15", 3.5, 3.0, 1'b0);
    check_case("never tripping", 10.0, 9.5, 1'b0);
    check_case("stuck high", 0.0, -0.5, 1'b0, 2.0, 1'b1);
    check_case("no hysteresis", 0.0, 0.0, 1'b0);
    check_case("bias stuck at default", 0.0, -0.5, 1'b0, 2.0, 1'b0, 1'b0);

    // offset the comparator by a fraction of a 0.5 dB tap, with 1.0 dB of hysteresis
    foreach (offsets[index]) begin
      check_case($sformatf("offset %+.2f tap, 1.0 dB", offsets[index]),
                 0.5 * offsets[index], 0.5 * offsets[index] - 1.0, 1'b1);
    end

    // keep the design's 0.5 dB at the largest offsets
    check_case("offset +0.45 tap, 0.5 dB", 0.225, -0.275, 1'b1);
    check_case("offset -0.45 tap, 0.5 dB", -0.225, -0.725, 1'b1);

    // slow the comparator, and drop enable in mid-sweep
    check_case("comparator delay 50 ns", 0.0, -0.5, 1'b1, 50.0);
    check_case("enable dropped at edge 100", 0.0, -0.5, 1'b1, 2.0, 1'b0, 1'b1, 100);

    if (unknowns > 0) begin
      failures++;
      $display("FAIL reset test: %0d unknown output samples", unknowns);
    end

    $display("cases = %0d", cases);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
