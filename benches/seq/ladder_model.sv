// Ladder and comparator model

`timescale 1ns / 1ps

module kalvar_ladder_model (
  input  logic       force_en,
  input  logic [3:0] tap_sel,
  output logic       cmp,
  output logic       bias_hi
);

  // scale the taps by the detector law near 0 dBm, v_det less rep_e
  real slope_mv_per_db = 12.0;
  real zero_dbm_mv = 100.0;
  real idle_mv = 0.0;

  // set the comparator from the testbench for each case
  real trip_mv = 100.0;
  real release_mv = 94.0;
  real delay_ns = 2.0;
  bit  stuck_high = 1'b0;
  bit  adapt_en = 1'b1;

  real v_det_mv;
  logic decision = 1'b0;

  function automatic real tap_mv(input int tap);
    return zero_dbm_mv + slope_mv_per_db * (-3.75 + 0.5 * tap);
  endfunction

  // drive v_det from the selected tap in test mode
  always @(force_en, tap_sel) begin
    if (force_en === 1'b1 && !$isunknown(tap_sel)) v_det_mv = tap_mv(tap_sel);
    else v_det_mv = idle_mv;
  end

  // compare with hysteresis, then delay
  always @(v_det_mv, trip_mv, release_mv, stuck_high) begin
    if (stuck_high) decision = 1'b1;
    else if (!decision && v_det_mv > trip_mv) decision = 1'b1;
    else if (decision && v_det_mv < release_mv) decision = 1'b0;
  end

  always @(decision) cmp <= #(delay_ns) decision;

  initial cmp = 1'b0;

  // gate bias_hi as the glue does, cmp AND adapt_en
  assign #0.1 bias_hi = cmp & adapt_en;

endmodule
