// bb_ctrl reset test

`timescale 1ns / 1ps

module tb_ctrl_reset;

  localparam real HALF_PERIOD = 25.0;

  logic clk = 1'b0;
  logic en;
  logic below = 1'b1;
  logic sel0 = 1'b1;
  logic sel1 = 1'b0;
  wire  pump_clk;
  wire  pgood;
  wire  [3:0] tap_sel;
  wire  discharge;

  int passed = 0;
  int failed = 0;
  int unknowns = 0;
  int reset_unknowns = 0;
  bit in_reset_watch = 1'b0;
  int low_enable_pulses = 0;
  int partial_pulses = 0;
  int pump_edges = 0;
  int clock_edges = 0;
  realtime clock_rise = 0.0;

  bb_ctrl dut (
    .clk       (clk),
    .en        (en),
    .below     (below),
    .sel0      (sel0),
    .sel1      (sel1),
    .pump_clk  (pump_clk),
    .pgood     (pgood),
    .tap_sel   (tap_sel),
    .discharge (discharge)
  );

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, message);
    end
  endtask

  // Run the ring model
  // The clock rests low while en is low and finishes a high phase already started, like bb_osc.
  initial begin
    forever begin
      wait (en === 1'b1);
      #(HALF_PERIOD);
      if (en === 1'b1) begin
        clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
      end
    end
  end

  always @(posedge clk) begin
    clock_edges++;
    clock_rise = $realtime;
  end

  // Watch the outputs
  always @(pump_clk or pgood) begin
    if ($isunknown(pump_clk) || $isunknown(pgood)) begin
      unknowns++;
      $display("FAIL at %t: pump_clk = %b, pgood = %b", $realtime, pump_clk, pgood);
    end
  end

  // Watch the code outputs 1 ps after each change
  // At time zero tap_sel decodes the unknown code_sync as 1000 before en clears it in the same time step, and
  // this wait keeps such zero-width values out of the counts.
  always @(tap_sel or discharge) begin
    #0.001;
    if ($isunknown(tap_sel) || $isunknown(discharge)) begin
      unknowns++;
      $display("FAIL at %t: tap_sel = %b, discharge = %b", $realtime, tap_sel, discharge);
    end
  end

  // Count unknown outputs at and after every reset
  // Each output is sampled 1 ns after en falls and 1 ns after every clock edge, and on every change (1 ps after
  // it for tap_sel and discharge), from the first reset on.
  task automatic count_unknowns(input string when);
    if ($isunknown(pump_clk)) begin
      reset_unknowns++;
      $display("FAIL at %t: pump_clk %b %s", $realtime, pump_clk, when);
    end
    if ($isunknown(pgood)) begin
      reset_unknowns++;
      $display("FAIL at %t: pgood %b %s", $realtime, pgood, when);
    end
  endtask

  task automatic count_code_unknowns(input string when);
    if ($isunknown(tap_sel)) begin
      reset_unknowns++;
      $display("FAIL at %t: tap_sel %b %s", $realtime, tap_sel, when);
    end
    if ($isunknown(discharge)) begin
      reset_unknowns++;
      $display("FAIL at %t: discharge %b %s", $realtime, discharge, when);
    end
  endtask

  always @(negedge en) begin
    in_reset_watch = 1'b1;
    #1;
    count_unknowns("1 ns after en falls");
    count_code_unknowns("1 ns after en falls");
  end

  always @(clk) if (in_reset_watch) begin
    #1;
    count_unknowns("1 ns after a clock edge");
    count_code_unknowns("1 ns after a clock edge");
  end

  always @(pump_clk or pgood) if (in_reset_watch) count_unknowns("on an output change");

  always @(tap_sel or discharge) if (in_reset_watch) #0.001 count_code_unknowns("1 ps after a change");

  // Check the code outputs while en is low
  // They are checked 1 ns after en falls, 1 ns after every clock edge and 1 ps after every change of their own.
  task automatic check_code_cleared(input string when);
    check(tap_sel === 4'b0001 && discharge === 1'b0,
          $sformatf("tap_sel %b and discharge %b %s with en low and code %b%b", tap_sel, discharge, when, sel1,
                    sel0));
  endtask

  always @(negedge en) #1 if (en === 1'b0) check_code_cleared("1 ns after en falls");

  always @(clk) #1 if (en === 1'b0) check_code_cleared("1 ns after a clock edge");

  always @(tap_sel or discharge) #0.001 if (in_reset_watch && en === 1'b0) check_code_cleared("1 ps after a change");

  always @(posedge pump_clk) begin
    pump_edges++;
    if (en !== 1'b1) low_enable_pulses++;
    if (clk !== 1'b1 || $realtime - clock_rise > 1.0) partial_pulses++;
  end

  always @(negedge pump_clk) begin
    if (clk !== 1'b0) partial_pulses++;
  end

  always @(negedge en or negedge clk) begin
    #1 if (en === 1'b0 && clk === 1'b0 && pump_clk !== 1'b0) low_enable_pulses++;
  end

  // Count pump pulses over rising clock edges
  task automatic pulses_over(input int periods, output int pulses);
    int start;
    start = pump_edges;
    repeat (periods) @(posedge clk);
    #1 pulses = pump_edges - start;
  endtask

  initial begin
    int pulses;
    int edges;

    $timeformat(-9, 1, " ns", 0);

    // Assert en at time zero
    // en goes from X to 0 after #0, so every flop process is already waiting and sees the reset edge.
    en = 1'bx;
    #0 en = 1'b0;

    $display("reset test: en low from time zero, clock stopped, code 01 held");
    #1;
    check(pump_clk === 1'b0, "pump_clk low at time zero");
    check(pgood === 1'b0, "pgood low at time zero");
    check(tap_sel === 4'b0001 && discharge === 1'b0, "tap_sel 0001 and discharge low at time zero");
    #499;
    check(clock_edges == 0, "clock stopped while en is low");
    check(pump_clk === 1'b0 && pgood === 1'b0, "outputs low after 500 ns of reset");
    check(tap_sel === 4'b0001 && discharge === 1'b0, "tap_sel 0001 and discharge low after 500 ns of reset");

    $display("reset test: release with the rail low");
    en = 1'b1;
    @(posedge clk);
    #1 check(pump_edges == 0, "first rising edge after the release not pumped");
    @(posedge clk);
    #1 check(pump_edges == 0, "second rising edge after the release not pumped");
    @(posedge clk);
    #1 check(pump_edges == 1, "third rising edge after the release pumped");
    pulses_over(10, pulses);
    check(pulses == 10, $sformatf("pump runs every cycle while below is high (%0d of 10)", pulses));
    check(pgood === 1'b0, "pgood low before the first trip");
    check(tap_sel === 4'b0010 && discharge === 1'b0,
          $sformatf("tap_sel %b and discharge %b after the release on code 01, expected 0010 and 0", tap_sel,
                    discharge));

    $display("reset test: first trip in the high phase");
    #4 below = 1'b0;
    edges = pump_edges;
    @(negedge clk);
    #1 check(pgood === 1'b1, "pgood set by the first falling-edge sample with below low");
    pulses_over(6, pulses);
    check(pump_edges == edges, $sformatf("no pump cycle after a trip in the high phase (%0d)", pump_edges - edges));

    $display("reset test: below toggling, trips in the low phase");
    repeat (3) begin
      @(negedge clk);
      #5 below = 1'b1;
      pulses_over(4, pulses);
      check(pulses == 3, $sformatf("pump resumes one cycle after below rises (%0d of 3)", pulses));
      check(pgood === 1'b1, "pgood stays high while the rail is low again");
      @(negedge clk);
      #5 below = 1'b0;
      pulses_over(4, pulses);
      check(pulses == 1, $sformatf("one pump cycle after a trip in the low phase (%0d)", pulses));
      check(pgood === 1'b1, "pgood high after the trip");
    end

    $display("reset test: en low clears pgood with the clock stopped, code 11 held");
    @(negedge clk);
    #5 {sel1, sel0} = 2'b11;
    repeat (3) @(negedge clk);
    #1 check(tap_sel === 4'b1000, $sformatf("tap_sel %b on code 11 before en falls", tap_sel));
    below = 1'b1;
    @(negedge clk);
    #5;
    edges = clock_edges;
    en = 1'b0;
    #1 check(pgood === 1'b0, "pgood cleared within 1 ns of en falling");
    check(pump_clk === 1'b0, "pump_clk low after en falls");
    #500;
    check(clock_edges == edges, "no clock edge while en is low");
    check(pump_clk === 1'b0 && pgood === 1'b0, "outputs low while en is low");

    $display("reset test: release with the rail already up");
    below = 1'b0;
    edges = pump_edges;
    en = 1'b1;
    @(negedge clk);
    #1 check(pgood === 1'b0, "pgood low before the release is synchronised");
    @(negedge clk);
    #1 check(pgood === 1'b1, "pgood set by the first sample after the release");
    check(pump_edges == edges, "no pump cycle with the rail up");

    $display("reset test: en low in the high phase of the clock");
    below = 1'b1;
    pulses_over(4, pulses);
    #9 en = 1'b0;
    #1 check(pgood === 1'b0, "pgood cleared in the high phase");
    check(pump_clk === 1'b1, "pump pulse in flight not cut short");
    #500;
    check(pump_clk === 1'b0 && clk === 1'b0, "clock and pump_clk rest low");

    $display("reset test: code changed while en is low");
    edges = clock_edges;
    for (int code = 0; code < 4; code++) begin
      {sel1, sel0} = 2'(code ^ 2'b10);
      #100;
      check(tap_sel === 4'b0001 && discharge === 1'b0 && clock_edges == edges,
            $sformatf("tap_sel %b and discharge %b 100 ns after the code changed to %b%b", tap_sel, discharge,
                      sel1, sel0));
    end

    $display("reset test: en low in a discharge, code 10 held");
    {sel1, sel0} = 2'b10;
    below = 1'b0;
    en = 1'b1;
    repeat (4) @(negedge clk);
    #1 check(tap_sel === 4'b0100 && discharge === 1'b1,
             $sformatf("tap_sel %b and discharge %b after the release on code 10 with below low", tap_sel,
                       discharge));
    #5 en = 1'b0;
    #1 check(tap_sel === 4'b0001 && discharge === 1'b0, "tap_sel 0001 and discharge low 1 ns after en falls");
    #500;
    check(tap_sel === 4'b0001 && discharge === 1'b0, "tap_sel 0001 and discharge low after 500 ns of reset");

    // Report
    check(unknowns == 0, $sformatf("%0d unknown output values", unknowns));
    check(low_enable_pulses == 0, $sformatf("%0d pump pulses while en was low", low_enable_pulses));
    check(partial_pulses == 0, $sformatf("%0d pump pulses not aligned with whole clock pulses", partial_pulses));
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "reset test failed");
    $finish;
  end

endmodule
