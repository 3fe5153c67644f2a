// budboost model testbench

`timescale 1ns / 1ps

module tb_model;

  // Block parameters, set with iverilog -P from block runs
  parameter real STEP_NS       = 0.2;
  parameter real PERIOD_NS     = 50.0;
  parameter real PUMP_VOC      = 10.0;
  parameter real PUMP_ROUT     = 6.25e3;
  parameter real TRIP          = 4.95;
  parameter real DELAY_FALL_NS = 10.0;
  parameter real DELAY_RISE_NS = 10.0;
  parameter real C_RAIL        = 470e-12;
  parameter real R_RAIL        = 880e3;
  parameter real I_LOAD        = 20e-6;
  parameter real RISE_NS       = 75.0;
  parameter real FALL_NS       = 20.0;

  // Conditions
  parameter real RAIL_START = 4.95;
  parameter real LOAD_START = 4.95;
  parameter real EN_NS      = 50.1;    // en rises, off the 0.2 ns step
  parameter real SW_NS      = 0.0;     // sw rises, then toggles every SW_HALF_NS when that is set
  parameter real SW_HALF_NS = 0.0;
  parameter real STOP_NS    = 6000.0;
  parameter real DUMP_NS    = 0.5;

  logic en;
  logic sw = 1'b0;
  wire  clk;
  wire  below;
  wire  pump_clk;
  wire  pgood;

  integer dump;
  string  dump_name;

  bb_model #(
    .STEP_NS       (STEP_NS),
    .PERIOD_NS     (PERIOD_NS),
    .PUMP_VOC      (PUMP_VOC),
    .PUMP_ROUT     (PUMP_ROUT),
    .TRIP          (TRIP),
    .DELAY_FALL_NS (DELAY_FALL_NS),
    .DELAY_RISE_NS (DELAY_RISE_NS),
    .C_RAIL        (C_RAIL),
    .R_RAIL        (R_RAIL),
    .I_LOAD        (I_LOAD),
    .RISE_NS       (RISE_NS),
    .FALL_NS       (FALL_NS),
    .RAIL_START    (RAIL_START),
    .LOAD_START    (LOAD_START)
  ) dut (
    .en       (en),
    .sw       (sw),
    .clk      (clk),
    .below    (below),
    .pump_clk (pump_clk),
    .pgood    (pgood)
  );

  // Enable
  // en goes from X to 0 after #0, so every flop process is already waiting and sees the reset edge.
  initial begin
    en = 1'bx;
    #0 en = 1'b0;
    #(EN_NS) en = 1'b1;
  end

  // Switch command
  initial begin
    #(SW_NS) sw = 1'b1;
    if (SW_HALF_NS > 0.0)
      forever #(SW_HALF_NS) sw = ~sw;
  end

  // Write the record
  initial begin
    if (!$value$plusargs("dump=%s", dump_name)) dump_name = "model.txt";
    dump = $fopen(dump_name, "w");
    if (dump == 0) $fatal(1, "cannot open %s", dump_name);
    $fdisplay(dump, "time rail load en sw clk below pump_clk pgood release_sync");
    $display("model: %0.1f us to %s", STOP_NS / 1000.0, dump_name);
    while ($realtime < STOP_NS) begin
      $fdisplay(dump, "%.7e %.6f %.6f %b %b %b %b %b %b %b", $realtime * 1e-9, dut.rail, dut.load, en, sw,
                clk, below, pump_clk, pgood, dut.ctrl.release_sync);
      #(DUMP_NS);
    end
    $fclose(dump);
    $finish;
  end

endmodule
