// Sequencer reset test
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic enable = 1'bx;
  logic en_bias, en_div, en_out, ready;
  logic [3:0] unknown = '0;
  int failures = 0;
  int failed_states = 0;

  localparam int SHOWN_STATES = 10;

  misard_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .en_bias (en_bias),
    .en_div  (en_div),
    .en_out  (en_out),
    .ready   (ready)
  );

  // Mark each output that is X or Z
  task automatic mark_unknown(input logic [3:0] outputs);
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown[bit_index] = 1'b1;
  endtask

  // Mark unknown outputs at a check and show them
  task automatic sample(input string label);
    logic [3:0] outputs;
    outputs = {ready, en_out, en_div, en_bias};
    mark_unknown(outputs);
    $display("reset_tb: %s at %0.1f ns, {ready,en_out,en_div,en_bias} is %b", label, $realtime, outputs);
  endtask

  // Compare the outputs of a power-up and show the first miss of each state
  task automatic compare_power_up(input logic [8:0] state, input logic enable_level, input string moment,
                                  input logic [3:0] expected, inout int mismatches);
    logic [3:0] outputs;
    outputs = {ready, en_out, en_div, en_bias};
    mark_unknown(outputs);
    if (outputs !== expected) begin
      if (mismatches == 0 && failed_states < SHOWN_STATES)
        $display("reset_tb: FAIL from {reset_sync,step,ready,en_out,en_div,en_bias} %b with enable %b, %s, {ready,en_out,en_div,en_bias} is %b, expected %b",
                 state, enable_level, moment, outputs, expected);
      mismatches++;
      failures++;
    end
  endtask

  // Give the clock a number of full periods
  task automatic run_clock(input int periods);
    repeat (periods) begin
      #2.5 clk = 1'b1;
      #2.5 clk = 1'b0;
    end
  endtask

  // Predict the outputs a number of edges after release
  // Two edges pass through the synchroniser and the third is the first to
  // count enable, so ready rises on the ninth edge after release.
  function automatic logic [3:0] expected_after(input int released_edges, input logic enable_level);
    int count;
    count = enable_level ? (released_edges > 2 ? released_edges - 2 : 0) : 0;
    return {count >= 7, count >= 5, count >= 4, count >= 1};
  endfunction

  // Power up from one flop state with rst_n low, then release
  // Icarus clears a flop only on an edge of its reset, so the state is
  // deposited while rst_n is unknown, and rst_n then falls. That fall stands
  // for the low level that holds every flop clear as VDIG comes up.
  task automatic power_up(input logic [8:0] state, input logic enable_level);
    int mismatches;
    mismatches = 0;

    // Take VDIG away
    clk = 1'b0;
    rst_n = 1'bx;
    enable = enable_level;
    dut.reset_sync = 2'bxx;
    dut.step = 'x;
    {dut.ready, dut.en_out, dut.en_div, dut.en_bias} = 4'bxxxx;
    #5;

    // Bring VDIG back with the flops in the given state
    {dut.ready, dut.en_out, dut.en_div, dut.en_bias} = state[3:0];
    dut.step = state[6:4];
    #0.1;
    dut.reset_sync = state[8:7];
    #1;
    rst_n = 1'b0;
    #1;

    // Check the outputs under reset, before and while the clock runs
    compare_power_up(state, enable_level, "with rst_n low and the clock stopped", 4'b0000, mismatches);
    for (int count = 1; count <= 3; count++) begin
      #1.5 clk = 1'b1;
      #1;
      compare_power_up(state, enable_level, $sformatf("on edge %0d with rst_n low", count), 4'b0000, mismatches);
      #1.5 clk = 1'b0;
    end

    // Release and follow the wake-up edge by edge
    #1 rst_n = 1'b1;
    #1.5;
    for (int count = 1; count <= 11; count++) begin
      clk = 1'b1;
      #1;
      compare_power_up(state, enable_level, $sformatf("on edge %0d after release", count),
                       expected_after(count, enable_level), mismatches);
      #1.5 clk = 1'b0;
      #2.5;
    end

    if (mismatches != 0)
      failed_states++;
  endtask

  initial begin
    // Assert reset with the clock and enable still unknown
    #1 rst_n = 1'b0;
    #2;
    sample("reset, clock and enable unknown");

    // Clock under reset with enable high
    clk = 1'b0;
    enable = 1'b1;
    run_clock(4);
    sample("reset, clocked with enable high");

    // Release reset with enable low
    enable = 1'b0;
    rst_n = 1'b1;
    run_clock(4);
    sample("released, enable low");

    // Assert reset again in the middle of a wake-up
    enable = 1'b1;
    run_clock(5);
    rst_n = 1'b0;
    #1;
    sample("reset asserted during a wake-up");

    // Power up from every flop state with rst_n low
    for (int level = 1; level >= 0; level--) begin
      $display("reset_tb: power-up from all 512 flop states with rst_n low and enable %0d", level);
      for (int state = 0; state < 512; state++)
        power_up(state[8:0], level[0]);
    end
    if (failed_states > SHOWN_STATES)
      $display("reset_tb: the first miss of %0d more states is not shown", failed_states - SHOWN_STATES);
    $display("reset_tb: %0d power-up states failed, %0d failed checks", failed_states, failures);

    $display("reset_unknowns = %0d", $countones(unknown));
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
