// Routed sequencer idle run
`timescale 1ns / 1ps

module idle_tb #(
  parameter string VCD_FILE = "idle.vcd",
  parameter int IDLE_CYCLES = 200
);

  localparam real PERIOD_NS = 5.0;
  localparam int READY_EDGE = 7;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  wire  en_bias, en_div, en_out, ready;
  int   failures = 0;

  misard_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .en_bias (en_bias),
    .en_div  (en_div),
    .en_out  (en_out),
    .ready   (ready)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // Report one failed check
  task automatic fail(input string what);
    failures++;
    $display("idle_tb: FAIL at %0.1f ns, %s", $realtime, what);
  endtask

  // Check the four outputs
  task automatic expect_outputs(input logic [3:0] expected, input string moment);
    if ({ready, en_out, en_div, en_bias} !== expected)
      fail($sformatf("%s, {ready,en_out,en_div,en_bias} is %b, expected %b",
                     moment, {ready, en_out, en_div, en_bias}, expected));
  endtask

  initial begin
    int bias_edge;
    int ready_edge;
    bias_edge = 0;
    ready_edge = 0;

    // Reset and release with enable low
    $display("idle_tb: reset");
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    expect_outputs(4'b0000, "after the reset release");

    // Wake once, so that a netlist whose clock never reaches the flops fails
    $display("idle_tb: wake-up");
    #1 enable = 1'b1;
    for (int count = 1; count <= READY_EDGE + 2; count++) begin
      @(posedge clk);
      #1;
      if (bias_edge == 0 && en_bias === 1'b1)
        bias_edge = count;
      if (ready_edge == 0 && ready === 1'b1)
        ready_edge = count;
    end
    if (bias_edge != 1 || ready_edge != READY_EDGE)
      fail($sformatf("en_bias on edge %0d and ready on edge %0d, expected 1 and %0d", bias_edge, ready_edge, READY_EDGE));

    // Sleep and record the idle activity
    enable = 1'b0;
    @(posedge clk);
    #1 expect_outputs(4'b0000, "one edge after enable fell");
    repeat (4) @(posedge clk);
    $display("idle_tb: recording %0d idle cycles in %s", IDLE_CYCLES, VCD_FILE);
    $dumpfile(VCD_FILE);
    $dumpvars(0, dut);
    repeat (IDLE_CYCLES) begin
      @(posedge clk);
      #1 expect_outputs(4'b0000, "while idle");
    end
    #(PERIOD_NS - 1.0);
    $dumpoff;

    $display("idle_tb: %0d failed checks", failures);
    if (failures == 0)
      $display("idle_tb: passed");
    $finish;
  end

endmodule
