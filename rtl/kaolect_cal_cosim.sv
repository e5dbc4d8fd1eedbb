module kaolect_cal_cosim (
  input  logic [2:0]  din,
  output logic [11:0] dout
);

  logic [3:0] code_a;
  logic [3:0] code_b;
  logic       side;
  logic       sample_en;
  logic       done;

  kaolect_cal cal (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .reversed (din[2]),
    .code_a   (code_a),
    .code_b   (code_b),
    .side     (side),
    .sample_en(sample_en),
    .done     (done)
  );

  // gated clock for the supply load model only
  assign dout = {cal.gated_clk, done, sample_en, side, code_b, code_a};

endmodule
