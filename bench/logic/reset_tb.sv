// Sequencer reset test
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic enable = 1'bx;
  logic en_bias, en_div, en_out, ready;
  logic [3:0] unknown = '0;

  misard_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .en_bias (en_bias),
    .en_div  (en_div),
    .en_out  (en_out),
    .ready   (ready)
  );

  // Mark each output that is X or Z at a check
  task automatic sample(input string label);
    logic [3:0] outputs;
    outputs = {ready, en_out, en_div, en_bias};
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown[bit_index] = 1'b1;
    $display("reset_tb: %s at %0.1f ns, {ready,en_out,en_div,en_bias} is %b", label, $realtime, outputs);
  endtask

  // Give the clock a number of full periods
  task automatic run_clock(input int periods);
    repeat (periods) begin
      #2.5 clk = 1'b1;
      #2.5 clk = 1'b0;
    end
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

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
