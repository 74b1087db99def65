// Misard model wake-up testbench
`timescale 1ns / 1fs

module model_wake_tb #(
  parameter PARAMETERS = "misard_model.params",
  parameter WAVE = "model_wave.txt",
  parameter real   FREQUENCY_GHZ = 11.0,
  parameter real   AMPLITUDE_V = 0.25,
  parameter real   ENABLE_NS = 1.0,
  parameter real   DIV_AFTER_NS = 0.0,
  parameter real   OUT_AFTER_NS = 0.0,
  parameter real   WINDOW_NS = 30.0
);

  real  inp = 0.0;
  real  inn = 0.0;
  real  outp;
  real  outn;
  real  icc;
  logic enable = 1'b0;
  logic enable_div = 1'b0;
  logic enable_out = 1'b0;
  int   wave;

  misard_model #(.PARAMETERS(PARAMETERS)) model (
    .inp(inp), .inn(inn), .en_bias(enable), .en_div(enable_div), .en_out(enable_out),
    .outp(outp), .outn(outn), .icc(icc)
  );

  // Sample the input sine every picosecond
  always begin
    #0.001;
    inp = AMPLITUDE_V / 2.0 * $sin(2.0 * 3.14159265358979 * FREQUENCY_GHZ * $realtime);
    inn = -inp;
  end

  // Write enable, output, supply current and common mode every 2 ps
  always begin
    #0.002;
    $fdisplay(wave, "%.6e %d %.6e %.6e %.6e", $realtime * 1.0e-9, enable, outp - outn, icc, (outp + outn) / 2.0);
  end

  // Raise en_bias, then en_div and en_out after their delays
  initial begin
    #(ENABLE_NS + DIV_AFTER_NS);
    enable_div = 1'b1;
  end

  initial begin
    #(ENABLE_NS + OUT_AFTER_NS);
    enable_out = 1'b1;
  end

  // Run the window from en_bias
  initial begin
    wave = $fopen(WAVE, "w");
    if (wave == 0)
      $fatal(1, "model_wake_tb: cannot write %s", WAVE);
    #(ENABLE_NS);
    enable = 1'b1;
    #(WINDOW_NS);
    $fclose(wave);
    $display("model_wake_tb: done");
    $finish;
  end

endmodule
