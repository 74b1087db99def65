// Routed sequencer idle run
`timescale 1ns / 1ps

module idle_tb #(
  parameter string VCD_FILE = "idle.vcd",
  parameter int IDLE_CYCLES = 200,
  parameter bit RESET_HELD = 1'b0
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

  // Wake once and count the edges to en_bias and to ready
  task automatic wake(input string name);
    int bias_edge;
    int ready_edge;
    bias_edge = 0;
    ready_edge = 0;
    $display("idle_tb: %s", name);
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
      fail($sformatf("%s, en_bias on edge %0d and ready on edge %0d, expected 1 and %0d",
                     name, bias_edge, ready_edge, READY_EDGE));
  endtask

  initial begin
    // Reset and release with enable low
    $display("idle_tb: reset");
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    expect_outputs(4'b0000, "after the reset release");

    // Wake once, so that a netlist whose clock never reaches the flops fails
    wake("wake-up");

    // Sleep and record the idle activity
    enable = 1'b0;
    @(posedge clk);
    #1 expect_outputs(4'b0000, "one edge after enable fell");
    if (RESET_HELD) begin
      $display("idle_tb: holding rst_n low");
      rst_n = 1'b0;
      #1 expect_outputs(4'b0000, "as rst_n fell");
    end
    repeat (4) @(posedge clk);
    if (RESET_HELD)
      $display("idle_tb: recording %0d idle cycles with rst_n low in %s", IDLE_CYCLES, VCD_FILE);
    else
      $display("idle_tb: recording %0d idle cycles with rst_n high in %s", IDLE_CYCLES, VCD_FILE);
    $dumpfile(VCD_FILE);
    $dumpvars(0, dut);
    repeat (IDLE_CYCLES) begin
      @(posedge clk);
      #1 expect_outputs(4'b0000, "while idle");
    end
    #(PERIOD_NS - 1.0);
    $dumpoff;

    // Release rst_n and wake again after a sleep in reset
    if (RESET_HELD) begin
      #1 rst_n = 1'b1;
      repeat (4) @(posedge clk);
      expect_outputs(4'b0000, "after the release from sleep");
      wake("wake-up after the release from sleep");
    end

    $display("idle_tb: %0d failed checks", failures);
    if (failures == 0)
      $display("idle_tb: passed");
    $finish;
  end

endmodule
