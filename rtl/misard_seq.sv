// Misard wake-up sequencer
`timescale 1ns / 1ps

// en_div waits three clock steps after en_bias, because at slow_hot the bias
// brings its gate lines up about 14 ns after en_bias, and a divider group
// enabled before its line is up lifts its floating tails above VCC.
module misard_seq #(
  parameter int unsigned DIV_EDGE   = 4,
  parameter int unsigned OUT_EDGE   = 5,
  parameter int unsigned READY_EDGE = 7
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic en_bias,
  output logic en_div,
  output logic en_out,
  output logic ready
);

  localparam int unsigned STEP_WIDTH = $clog2(READY_EDGE + 1);
  localparam logic [STEP_WIDTH-1:0] DIV_STEP   = DIV_EDGE[STEP_WIDTH-1:0];
  localparam logic [STEP_WIDTH-1:0] OUT_STEP   = OUT_EDGE[STEP_WIDTH-1:0];
  localparam logic [STEP_WIDTH-1:0] READY_STEP = READY_EDGE[STEP_WIDTH-1:0];

  logic [1:0] reset_sync;
  logic reset_n;
  logic [STEP_WIDTH-1:0] step;
  logic [STEP_WIDTH-1:0] step_next;
  logic idle;
  logic gate_open;
  logic gated_clock;

  // Gate the clock while idle or in reset
  // Idle needs every flop at its reset value, not the outputs alone.
  // Otherwise the synchroniser stops after a reset release, and a stale step
  // count survives sleep when VDIG returns with rst_n high. rst_n low clears
  // every flop without the clock, so the gate stays closed until release.
  // A release just before a rising edge can upset the latch for that edge,
  // which only the synchroniser sees, because reset_n still holds the rest.
  assign idle = !rst_n || (!enable && reset_sync == 2'b11 && step == '0
                           && !en_bias && !en_div && !en_out && !ready);

  // Latch the request while clk is low
  // The assignment is blocking because Verilator stops on <= in a latch.
  always_latch begin
    if (!clk)
      gate_open = !idle;
  end

  assign gated_clock = clk & gate_open;

  // Synchronise reset release
  // rst_n clears the sequencer at once but is released through two flops,
  // so the third clock edge after release is the first to count enable.
  always_ff @(posedge gated_clock or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Count edges since enable rose
  always_comb begin
    if (!enable)
      step_next = '0;
    else if (step == READY_STEP)
      step_next = step;
    else
      step_next = step + 1'b1;
  end

  // Register step and enables
  always_ff @(posedge gated_clock or negedge reset_n) begin
    if (!reset_n) begin
      step    <= '0;
      en_bias <= 1'b0;
      en_div  <= 1'b0;
      en_out  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      step    <= step_next;
      en_bias <= enable;
      en_div  <= step_next >= DIV_STEP;
      en_out  <= step_next >= OUT_STEP;
      ready   <= step_next >= READY_STEP;
    end
  end

endmodule
