// budboost model testbench

`timescale 1ns / 1ps

module tb_model;

  // Block parameters, set with iverilog -P from block runs
  parameter real STEP_NS       = 0.2;
  parameter real PERIOD_NS     = 50.0;
  parameter real PUMP_VOC      = 8.4;
  parameter real PUMP_ROUT     = 4.6e3;
  parameter real TRIP          = 4.95;
  parameter real TRIP1         = 4.455;
  parameter real TRIP2         = 3.96;
  parameter real TRIP3         = 3.465;
  parameter real DELAY_FALL_NS = 10.0;
  parameter real DELAY_RISE_NS = 10.0;
  parameter real C_RAIL        = 470e-12;
  parameter real R_RAIL        = 880e3;
  parameter real R_RAIL1       = 880e3;
  parameter real R_RAIL2       = 880e3;
  parameter real R_RAIL3       = 880e3;
  parameter real R_SINK        = 12e3;
  parameter real I_LOAD        = 20e-6;
  parameter real SINK_KNEE     = 0.05;
  parameter real RISE_NS       = 75.0;
  parameter real FALL_NS       = 20.0;

  // Conditions
  parameter real RAIL_START    = 4.95;
  parameter real LOAD_START    = 4.95;
  parameter real EN_NS         = 50.1;    // en rises, off the 0.2 ns step
  parameter real SW_NS         = 0.0;     // sw[0] rises, then toggles every SW_HALF_NS when that is set
  parameter real SW_HALF_NS    = 0.0;
  parameter real SW_STAGGER_NS = 0.0;     // each further output starts this much after the one before
  parameter int  SW_OUTPUTS    = 1;       // outputs that switch, from output 0
  parameter real STOP_NS       = 6000.0;
  parameter real DUMP_NS       = 0.5;

  logic en;
  logic [1:0] sel = 2'b00;
  logic [4:0] sw = '0;
  wire  clk;
  wire  below;
  wire  pump_clk;
  wire  pgood;

  integer dump;
  string  dump_name;
  integer levels;
  string  levels_name;
  real    level_ns;
  integer level_code;

  bb_model #(
    .STEP_NS       (STEP_NS),
    .PERIOD_NS     (PERIOD_NS),
    .PUMP_VOC      (PUMP_VOC),
    .PUMP_ROUT     (PUMP_ROUT),
    .TRIP          (TRIP),
    .TRIP1         (TRIP1),
    .TRIP2         (TRIP2),
    .TRIP3         (TRIP3),
    .DELAY_FALL_NS (DELAY_FALL_NS),
    .DELAY_RISE_NS (DELAY_RISE_NS),
    .C_RAIL        (C_RAIL),
    .R_RAIL        (R_RAIL),
    .R_RAIL1       (R_RAIL1),
    .R_RAIL2       (R_RAIL2),
    .R_RAIL3       (R_RAIL3),
    .R_SINK        (R_SINK),
    .I_LOAD        (I_LOAD),
    .SINK_KNEE     (SINK_KNEE),
    .RISE_NS       (RISE_NS),
    .FALL_NS       (FALL_NS),
    .RAIL_START    (RAIL_START),
    .LOAD_START    (LOAD_START)
  ) dut (
    .en       (en),
    .sel      (sel),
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

  // Switch commands
  for (genvar k = 0; k < 5; k++) begin : command
    initial begin
      if (k < SW_OUTPUTS) begin
        #(SW_NS + k * SW_STAGGER_NS) sw[k] = 1'b1;
        if (SW_HALF_NS > 0.0)
          forever #(SW_HALF_NS) sw[k] = ~sw[k];
      end
    end
  end

  // Level code steps
  // Each line of the +levels file holds a time in ns and the code (0 to 3) that sel takes then.
  initial begin
    if ($value$plusargs("levels=%s", levels_name)) begin
      levels = $fopen(levels_name, "r");
      if (levels == 0) $fatal(1, "cannot open %s", levels_name);
      while ($fscanf(levels, "%f %d", level_ns, level_code) == 2) begin
        if (level_ns < $realtime || level_code < 0 || level_code > 3)
          $fatal(1, "%s: step to code %0d at %0.1f ns is out of order or range", levels_name, level_code, level_ns);
        #(level_ns - $realtime) sel = level_code[1:0];
      end
      if (!$feof(levels)) $fatal(1, "%s: unreadable line", levels_name);
      $fclose(levels);
    end
  end

  // Write the record
  initial begin
    if (!$value$plusargs("dump=%s", dump_name)) dump_name = "model.txt";
    dump = $fopen(dump_name, "w");
    if (dump == 0) $fatal(1, "cannot open %s", dump_name);
    // Output 0 keeps the plain load and sw columns
    $fdisplay(dump, "time rail load en sw clk below pump_clk pgood release_sync load1 load2 load3 load4 sw1 sw2 sw3 sw4",
              " sel discharge");
    $display("model: %0.1f us to %s", STOP_NS / 1000.0, dump_name);
    while ($realtime < STOP_NS) begin
      $fdisplay(dump, "%.7e %.6f %.6f %b %b %b %b %b %b %b %.6f %.6f %.6f %.6f %b %b %b %b %0d %b", $realtime * 1e-9,
                dut.rail, dut.load[0], en, sw[0], clk, below, pump_clk, pgood, dut.ctrl.release_sync,
                dut.load[1], dut.load[2], dut.load[3], dut.load[4], sw[1], sw[2], sw[3], sw[4], sel,
                dut.discharge);
      #(DUMP_NS);
    end
    $fclose(dump);
    $finish;
  end

endmodule
