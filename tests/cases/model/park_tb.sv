// Misard model park after a dropped en_bias
`timescale 1ns / 1fs

module park_tb #(
  parameter PARAMETERS = "known.params"
);

  real  inp = 0.0;
  real  inn = 0.0;
  real  outp;
  real  outn;
  real  icc;
  logic en_bias = 1'b0;

  misard_model #(.PARAMETERS(PARAMETERS)) model (
    .inp(inp), .inn(inn), .en_bias(en_bias), .en_div(1'b0), .en_out(1'b0),
    .outp(outp), .outn(outn), .icc(icc)
  );

  // Print the differential output at a time
  task automatic show(input real at_ns);
    #(at_ns - $realtime);
    $display("at %.2f ns: %.6f", $realtime, outp - outn);
  endtask

  // Raise en_bias, drop it, raise it again as the first pulse's tail falls due, and drop it during the rise
  initial begin
    #1.0 en_bias = 1'b1;
    #1.5 en_bias = 1'b0;
    #0.5 en_bias = 1'b1;
    show(3.4);
    show(3.6);
    show(6.0);
    show(6.5);
    #0.0 en_bias = 1'b0;
    show(6.6);
    $display("park_tb: done");
    $finish;
  end

endmodule
