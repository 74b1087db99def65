// Sequencer smoke testbench
`timescale 1ns / 1ps

module misard_seq_smoke_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic enable = 1'b0;
  logic en_bias, en_div, en_out, ready;
  int passed = 0;
  int failed = 0;
  int gated_edges = 0;

  misard_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .en_bias (en_bias),
    .en_div  (en_div),
    .en_out  (en_out),
    .ready   (ready)
  );

  always #2.5 clk = ~clk;

  always @(posedge dut.gated_clock)
    gated_edges++;

  // Compare the four outputs with an expected set
  task automatic check(input string label, input logic [3:0] expected);
    logic [3:0] actual;
    actual = {ready, en_out, en_div, en_bias};
    if (actual === expected) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t: {ready,en_out,en_div,en_bias} = %b, expected %b",
               label, $time, actual, expected);
    end
  endtask

  // Predict the outputs a given number of edges after enable
  function automatic logic [3:0] expected_at(input int edge_count);
    return {edge_count >= dut.READY_EDGE, edge_count >= dut.OUT_EDGE,
            edge_count >= dut.DIV_EDGE, edge_count >= 1};
  endfunction

  // Step one clock edge and let the outputs settle
  task automatic step_edge();
    @(posedge clk);
    #1;
  endtask

  // Follow enable from its first sampling edge
  task automatic follow_count(input string label, input int edges);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      step_edge();
      check($sformatf("%s edge %0d", label, edge_count), expected_at(edge_count));
    end
  endtask

  initial begin
    $display("misard_seq_smoke_tb: DIV_EDGE %0d, OUT_EDGE %0d, READY_EDGE %0d",
             dut.DIV_EDGE, dut.OUT_EDGE, dut.READY_EDGE);

    $timeformat(-9, 2, " ns", 0);

    // Hold reset with enable high, then check for unknowns
    $display("misard_seq_smoke_tb: reset");
    rst_n = 1'b0;
    enable = 1'b1;
    #0.1;
    check("reset asserted", 4'b0000);
    gated_edges = 0;
    repeat (3) step_edge();
    check("reset held with enable high", 4'b0000);
    if (gated_edges == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0d flop clock edges in 3 periods with rst_n low at %0t", gated_edges, $time);
    end
    enable = 1'b0;
    step_edge();
    rst_n = 1'b1;
    repeat (3) step_edge();
    // Test for unknowns by reduction, because $isunknown tests true on
    // known values in Icarus 13 conditions.
    if ((^{ready, en_out, en_div, en_bias, dut.step, dut.reset_sync}) === 1'bx) begin
      failed++;
      $display("FAIL unknown state after reset at %0t", $time);
    end else begin
      passed++;
    end
    check("idle after reset", 4'b0000);

    // Check that the flops' clock stops while idle
    $display("misard_seq_smoke_tb: clock gate");
    gated_edges = 0;
    repeat (4) step_edge();
    if (gated_edges == 0) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0d flop clock edges in 4 idle periods at %0t", gated_edges, $time);
    end

    // Walk the full wake-up sequence
    $display("misard_seq_smoke_tb: edge numbers");
    enable = 1'b1;
    follow_count("wake", dut.READY_EDGE + 3);

    // Drop enable and check the clear on the next edge
    $display("misard_seq_smoke_tb: falling enable");
    enable = 1'b0;
    #0.5;
    check("held until the next edge", expected_at(dut.READY_EDGE));
    step_edge();
    check("cleared on the next edge", 4'b0000);
    repeat (2) step_edge();
    check("stays cleared", 4'b0000);

    // Restart the count from every step
    $display("misard_seq_smoke_tb: re-enable mid-count");
    for (int stop = 1; stop <= dut.READY_EDGE; stop++) begin
      enable = 1'b1;
      follow_count($sformatf("before drop at %0d", stop), stop);
      enable = 1'b0;
      step_edge();
      check($sformatf("drop at %0d", stop), 4'b0000);
      enable = 1'b1;
      follow_count($sformatf("restart after %0d", stop), dut.READY_EDGE + 1);
      enable = 1'b0;
      repeat (2) step_edge();
    end

    // Assert reset between edges mid-count
    $display("misard_seq_smoke_tb: asynchronous reset");
    enable = 1'b1;
    follow_count("before reset", dut.OUT_EDGE);
    #1;
    rst_n = 1'b0;
    #0.1;
    check("cleared without an edge", 4'b0000);
    step_edge();
    rst_n = 1'b1;

    // Check the release takes two edges
    step_edge();
    check("release edge 1", 4'b0000);
    step_edge();
    check("release edge 2", 4'b0000);
    follow_count("after release", dut.READY_EDGE);
    enable = 1'b0;
    step_edge();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
