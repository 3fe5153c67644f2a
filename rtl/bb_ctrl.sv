// budboost pulse-skipping controller

`timescale 1ns / 1ps

module bb_ctrl (
  input  logic clk,
  input  logic en,
  input  logic below,
  output logic pump_clk,
  output logic pgood
);

  logic release_meta;
  logic release_sync;
  logic below_sample;
  logic gate_enable;

  // Synchronise the reset release
  // Every flop clears on en low through RESET_B, because en low also stops clk.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      release_meta <= 1'b0;
      release_sync <= 1'b0;
    end else begin
      release_meta <= 1'b1;
      release_sync <= release_meta;
    end

  // Sample the comparator on the falling edge
  always_ff @(negedge clk or negedge en)
    if (!en) below_sample <= 1'b0;
    else     below_sample <= below;

  // Latch the first trip after the release
  always_ff @(negedge clk or negedge en)
    if (!en)                         pgood <= 1'b0;
    else if (release_sync && !below) pgood <= 1'b1;

  // Gate the pump clock
  assign gate_enable = below_sample & release_sync;

  sky130_fd_sc_hd__dlclkp_1 pump_gate (
    .CLK  (clk),
    .GATE (gate_enable),
    .GCLK (pump_clk)
  );

endmodule
