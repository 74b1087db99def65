// Sequencer testbench with the model
`timescale 1ns / 1fs

module sequencer_tb #(
  parameter PARAMETERS = "misard_model.params"
);

  // Keep the intended steps as plain numbers rather than the sequencer's
  // parameters, so that a wrong parameter in the RTL fails here.
  localparam int BIAS_STEP = 1;
  localparam int DIV_STEP = 4;
  localparam int OUT_STEP = 5;
  localparam int READY_STEP = 7;
  localparam int RELEASE_EDGES = 2;
  localparam int RESET_SLEEP_EDGES = 40;
  localparam real AMPLITUDE_V = 0.25;
  localparam real SAMPLE_NS = 0.004;
  localparam real TWO_PI = 2.0 * 3.14159265358979;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic enable = 1'b0;
  logic en_bias, en_div, en_out, ready;
  real  inp = 0.0;
  real  inn = 0.0;
  real  outp, outn, icc;
  real  frequency_ghz = 11.0;
  real  phase = 0.0;

  int    failures = 0;
  int    checks = 0;
  int    released = 0;
  int    step = 0;
  string scenario = "start";

  int      idle_edges = 0;
  int      gated_idle_edges = 0;
  int      settling_edges = 0;
  bit      idle_before_edge = 1'b0;
  realtime gated_edge_time = -1.0;

  int      reset_edges = 0;
  int      reset_sleep_edges = 0;
  int      gated_reset_edges = 0;
  realtime reset_fall_time = 0.0;

  misard_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (enable),
    .en_bias (en_bias),
    .en_div  (en_div),
    .en_out  (en_out),
    .ready   (ready)
  );

  misard_model #(.PARAMETERS(PARAMETERS)) model (
    .inp(inp), .inn(inn), .en_bias(en_bias), .en_div(en_div), .en_out(en_out),
    .outp(outp), .outn(outn), .icc(icc)
  );

  always #2.5 clk = !clk;

  // Sample the input sine
  // The phase is carried from sample to sample, so that a change of
  // frequency between wake-ups leaves no step in the input.
  always begin
    #(SAMPLE_NS);
    phase = phase + TWO_PI * frequency_ghz * SAMPLE_NS;
    if (phase >= TWO_PI)
      phase = phase - TWO_PI;
    inp = AMPLITUDE_V / 2.0 * $sin(phase);
    inn = -inp;
  end

  // Name and count one failed check
  task automatic fail(input string what);
    failures++;
    $display("sequencer_tb: FAIL at %0.3f ns, %s: %s", $realtime, scenario, what);
  endtask

  // Compare one output with its intended value
  task automatic compare_output(input string name, input logic actual, input logic expected,
                                input string moment);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s, step %0d, %s is %b, expected %b", moment, step, name, actual, expected));
  endtask

  // Compare all four outputs with the step reached
  task automatic compare(input string moment);
    compare_output("en_bias", en_bias, step >= BIAS_STEP, moment);
    compare_output("en_div", en_div, step >= DIV_STEP, moment);
    compare_output("en_out", en_out, step >= OUT_STEP, moment);
    compare_output("ready", ready, step >= READY_STEP, moment);
  endtask

  // Follow the intended step on every edge
  // After rst_n rises, two edges pass through the reset synchroniser and the
  // third is the first to count enable.
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      if (released >= RELEASE_EDGES)
        step = enable === 1'b1 ? (step < READY_STEP ? step + 1 : READY_STEP) : 0;
      else
        released++;
    end

  always @(negedge rst_n) begin
    released = 0;
    step = 0;
  end

  // Check the outputs after every edge and at once on reset
  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'bx)
      compare("after the edge");
  end

  always @(negedge rst_n) begin
    #0.1;
    compare("as reset is asserted");
  end

  // Check ready against the model's output
  // Ready and the enables fall on the same edge as the output goes invalid,
  // so ready is read 1 ps after the output goes invalid.
  always @(posedge ready) begin
    checks++;
    if (model.output_valid !== 1'b1)
      fail($sformatf("ready rose at step %0d while the model's output was not valid", step));
  end

  always @(negedge model.output_valid) begin
    #0.001;
    checks++;
    if (ready === 1'b1)
      fail($sformatf("the model's output went invalid at step %0d with ready high", step));
  end

  // Check that no flop clock runs while idle
  // The sequencer is idle from the edge that leaves it at its reset value
  // with enable low, and its gate must hold the next edge back. The edges
  // that clear a stale state are not judged.
  always @(posedge sequencer.gated_clock)
    gated_edge_time = $realtime;

  always @(negedge clk)
    idle_before_edge = rst_n === 1'b1 && released >= RELEASE_EDGES && step == 0 && enable === 1'b0;

  always @(posedge clk) begin
    bit idle_edge;
    realtime edge_time;
    idle_edge = idle_before_edge && enable === 1'b0 && settling_edges == 0;
    if (settling_edges > 0)
      settling_edges--;
    edge_time = $realtime;
    #0.5;
    if (idle_edge) begin
      idle_edges++;
      checks++;
      if (gated_edge_time == edge_time) begin
        gated_idle_edges++;
        fail("the flops' clock ran while the sequencer was idle");
      end
    end
  end

  // Check that no flop clock runs while rst_n is held low
  // rst_n clears every flop without the clock, so the gate must stay closed
  // from the first edge that finds rst_n already low, whatever enable does.
  always @(negedge rst_n)
    reset_fall_time = $realtime;

  always @(posedge clk) begin
    bit reset_edge;
    bit sleeping;
    realtime edge_time;
    edge_time = $realtime;
    reset_edge = rst_n === 1'b0 && edge_time - reset_fall_time >= 1.0;
    sleeping = enable === 1'b0;
    #0.5;
    if (reset_edge) begin
      reset_edges++;
      if (sleeping)
        reset_sleep_edges++;
      checks++;
      if (gated_edge_time == edge_time) begin
        gated_reset_edges++;
        if (sleeping)
          fail("the flops' clock ran with rst_n held low and enable low");
        else
          fail("the flops' clock ran with rst_n held low and enable high");
      end
    end
  end

  // Wait for a number of clock edges
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Raise enable just after or just before an edge
  task automatic raise_enable(input bit before_edge);
    @(posedge clk);
    #(before_edge ? 4.9 : 0.1);
    enable = 1'b1;
  endtask

  // Drop enable and let the sequencer idle
  task automatic drop_enable(input int idle_edges);
    enable = 1'b0;
    edges(idle_edges);
  endtask

  // Wake up fully and hold ready for a few edges
  task automatic wake(input real frequency, input bit before_edge);
    frequency_ghz = frequency;
    if (before_edge)
      scenario = $sformatf("wake-up at %0.0f GHz, enable just before an edge", frequency);
    else
      scenario = $sformatf("wake-up at %0.0f GHz, enable just after an edge", frequency);
    $display("sequencer_tb: %s", scenario);
    edges(2);
    raise_enable(before_edge);
    edges(READY_STEP + 4);
    #2.5;
    drop_enable(3);
  endtask

  // Count the edges from enable to en_bias and to ready
  task automatic timed_wake(input string name);
    int bias_edge;
    int ready_edge;
    bias_edge = 0;
    ready_edge = 0;
    scenario = name;
    $display("sequencer_tb: %s", scenario);
    raise_enable(1'b0);
    for (int count = 1; count <= READY_STEP + 4 && ready_edge == 0; count++) begin
      @(posedge clk);
      #1;
      if (bias_edge == 0 && en_bias === 1'b1)
        bias_edge = count;
      if (ready_edge == 0 && ready === 1'b1)
        ready_edge = count;
    end
    $display("sequencer_tb: %s, en_bias on edge %0d, ready on edge %0d", scenario, bias_edge, ready_edge);
    checks += 2;
    if (bias_edge != BIAS_STEP)
      fail($sformatf("en_bias rose on edge %0d after enable, expected %0d", bias_edge, BIAS_STEP));
    if (ready_edge != READY_STEP)
      fail($sformatf("ready rose on edge %0d after enable, expected %0d", ready_edge, READY_STEP));
    #1.5;
    drop_enable(3);
  endtask

  // Wake from a given flop state left with rst_n high
  // This is the state in which VDIG can return while rst_n stays high.
  task automatic wake_from_state(input logic [1:0] synchroniser, input logic [2:0] count,
                                 input logic [3:0] outputs, input string name);
    scenario = name;
    @(posedge clk);
    #1;
    sequencer.reset_sync = synchroniser;
    sequencer.step = count;
    {sequencer.ready, sequencer.en_out, sequencer.en_div, sequencer.en_bias} = outputs;
    settling_edges = RELEASE_EDGES + 1;
    edges(4);
    timed_wake($sformatf("wake-up after %s", name));
  endtask

  initial begin
    $display("sequencer_tb: parameters from %s", PARAMETERS);

    // Reset with enable low
    #0.5 rst_n = 1'b0;
    edges(2);
    #2.5 rst_n = 1'b1;
    edges(4);

    // Wake first after the reset release
    timed_wake("first wake-up after reset");

    // Wake from a stale state left with rst_n high
    // A nonzero step with every output clear is the state that a gate
    // watching the outputs alone keeps through sleep.
    frequency_ghz = 14.0;
    wake_from_state(2'b11, 3'd2, 4'b0000, "step 2 left with the outputs clear");
    wake_from_state(2'b11, 3'd7, 4'b0000, "step 7 left with the outputs clear");
    wake_from_state(2'b10, 3'd7, 4'b0110, "the synchroniser, step and outputs left half set");

    // Sleep with rst_n held low, then wake
    scenario = "sleep with rst_n held low";
    $display("sequencer_tb: %s", scenario);
    @(posedge clk);
    #2.5 rst_n = 1'b0;
    edges(RESET_SLEEP_EDGES);
    #2.5 rst_n = 1'b1;
    edges(RELEASE_EDGES + 2);
    timed_wake("first wake-up after sleep with rst_n held low");

    // Wake up at each frequency
    wake(11.0, 1'b0);
    wake(11.0, 1'b1);
    wake(14.0, 1'b0);
    wake(14.0, 1'b1);
    wake(17.0, 1'b0);
    wake(17.0, 1'b1);

    // Drop enable at each step
    frequency_ghz = 14.0;
    for (int stop = 1; stop <= READY_STEP; stop++) begin
      scenario = $sformatf("enable dropped at step %0d", stop);
      $display("sequencer_tb: %s", scenario);
      raise_enable(1'b0);
      edges(stop);
      #2.5;
      drop_enable(3);
    end

    // Glitch enable high for one clock
    scenario = "enable high for one clock";
    $display("sequencer_tb: %s", scenario);
    raise_enable(1'b0);
    @(posedge clk);
    #0.1;
    drop_enable(READY_STEP + 3);
    scenario = "wake-up after the one-clock glitch";
    $display("sequencer_tb: %s", scenario);
    raise_enable(1'b0);
    edges(READY_STEP + 2);
    #2.5;
    drop_enable(3);

    // Glitch enable high between two edges
    scenario = "enable high between two edges";
    $display("sequencer_tb: %s", scenario);
    @(posedge clk);
    #1 enable = 1'b1;
    #2 enable = 1'b0;
    edges(READY_STEP + 3);

    // Glitch enable low for one clock during a wake-up
    scenario = "enable low for one clock at step 4";
    $display("sequencer_tb: %s", scenario);
    raise_enable(1'b0);
    edges(4);
    #0.1 enable = 1'b0;
    @(posedge clk);
    #0.1 enable = 1'b1;
    edges(READY_STEP + 2);
    #2.5;
    drop_enable(3);

    // Assert reset at each step
    for (int stop = 0; stop <= READY_STEP; stop++) begin
      scenario = $sformatf("reset at step %0d", stop);
      $display("sequencer_tb: %s", scenario);
      raise_enable(1'b0);
      edges(stop);
      #2.5 rst_n = 1'b0;
      edges(2);
      #2.5 rst_n = 1'b1;
      edges(RELEASE_EDGES + READY_STEP + 2);
      #2.5;
      drop_enable(3);
    end

    $display("sequencer_tb: %0d idle edges, %0d reached the flops", idle_edges, gated_idle_edges);
    $display("sequencer_tb: %0d edges with rst_n held low, %0d of them with enable low, %0d reached the flops",
             reset_edges, reset_sleep_edges, gated_reset_edges);
    $display("sequencer_tb: %0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
