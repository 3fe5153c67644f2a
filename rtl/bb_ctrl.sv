// budboost pulse-skipping controller

`timescale 1ns / 1ps

module bb_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       below,
  input  logic       sel0,
  input  logic       sel1,
  output logic       pump_clk,
  output logic       pgood,
  output logic [3:0] tap_sel,
  output logic       discharge
);

  logic       release_meta;
  logic       release_sync;
  logic       below_sample;
  logic       gate_enable;
  logic [1:0] code_meta;
  logic [1:0] code_sync;
  logic [1:0] code_applied;
  logic [4:0] settle_count;

  // Samples after a code change while the tap settles, about three time constants of the divider
  localparam int SETTLE_PERIODS = 32;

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

  // Synchronise the level code
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      code_meta <= 2'b00;
      code_sync <= 2'b00;
    end else begin
      code_meta <= {sel1, sel0};
      code_sync <= code_meta;
    end

  // Decode the divider tap, one switch a level
  always_comb
    case (code_sync)
      2'b00:   tap_sel = 4'b0001;
      2'b01:   tap_sel = 4'b0010;
      2'b10:   tap_sel = 4'b0100;
      default: tap_sel = 4'b1000;
    endcase

  // Sample the comparator on the falling edge
  always_ff @(negedge clk or negedge en)
    if (!en) below_sample <= 1'b0;
    else     below_sample <= below;

  // Latch the first trip after the release
  always_ff @(negedge clk or negedge en)
    if (!en)                         pgood <= 1'b0;
    else if (release_sync && !below) pgood <= 1'b1;

  // Discharge the rail after a code change
  // The change sets discharge at the falling edge after the new code reaches the divider, ahead of the
  // sample, because below still answers to the old tap then. The tap follows a new code only with the
  // divider's time constant of about 0.5 us, and until then it reads the rail as below the new trip too
  // early. For SETTLE_PERIODS samples after a change the sink therefore runs on every sample that finds
  // the rail above the trip, and stops on one that finds it below. After that it runs until the first
  // sample that finds the rail below the trip, so an up-step sinks for one clock period.
  always_ff @(negedge clk or negedge en)
    if (!en) begin
      code_applied <= 2'b00;
      settle_count <= '0;
      discharge    <= 1'b0;
    end else begin
      code_applied <= code_sync;
      if (code_sync != code_applied) begin
        settle_count <= SETTLE_PERIODS - 1;
        discharge    <= 1'b1;
      end else if (settle_count != 0) begin
        settle_count <= settle_count - 1'b1;
        discharge    <= !below;
      end else if (below) begin
        discharge <= 1'b0;
      end
    end

  // Gate the pump clock
  assign gate_enable = below_sample & release_sync;

  sky130_fd_sc_hd__dlclkp_1 pump_gate (
    .CLK  (clk),
    .GATE (gate_enable),
    .GCLK (pump_clk)
  );

endmodule
