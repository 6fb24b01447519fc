// Sequencer for d_cosim

// One vector each way, because vlnggen lists ports in its own order. d_cosim takes
// the bits most significant first, so its instance lists clk enable cmp bias_hi and
// force_en sel3 sel2 sel1 sel0 scan_out.
module kalvar_seq_cosim (
  input  logic [3:0] inputs,
  output logic [5:0] outputs
);

  kalvar_seq sequencer (
    .clk      (inputs[3]),
    .enable   (inputs[2]),
    .cmp      (inputs[1]),
    .bias_hi  (inputs[0]),
    .force_en (outputs[5]),
    .tap_sel  (outputs[4:1]),
    .scan_out (outputs[0])
  );

endmodule
