// budboost controller logic testbench

`timescale 1ns / 1ps

// Cycle reference of one bb_ctrl
module ctrl_checker #(
  parameter NAME = "ctrl"
) (
  input logic clk,
  input logic en,
  input logic below,
  input logic release_sync,
  input logic pump_clk,
  input logic pgood
);

  localparam realtime SETTLE = 1.0;

  int checks = 0;
  int failures = 0;

  // Event counts
  int clock_rises = 0;
  int clock_falls = 0;
  int expected_pulses = 0;
  int pump_rises = 0;
  int pump_falls = 0;
  int early_pulses = 0;
  int low_sample_pulses = 0;
  int partial_pulses = 0;
  int high_samples = 0;
  int pgood_drops = 0;

  // Expected controller state
  logic expected_meta = 1'b0;
  logic expected_sync = 1'b0;
  logic expected_sample = 1'b0;
  logic expected_pgood = 1'b0;
  logic pulse_due = 1'b0;

  logic started = 1'b0;
  logic pump_last = 1'b0;
  logic pgood_last = 1'b0;
  int rises_checked = 0;
  realtime clock_rise = -1.0;
  realtime clock_fall = -1.0;
  realtime en_fall = -1.0;
  realtime pump_rise = -1.0;
  realtime pump_fall = -1.0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s: %s", $realtime, NAME, message);
    end
  endtask

  // Clear the reference with en
  always @(negedge en) begin
    en_fall = $realtime;
    started = 1'b1;
    expected_meta = 1'b0;
    expected_sync = 1'b0;
    expected_sample = 1'b0;
    expected_pgood = 1'b0;
  end

  // Step the reference on the clock rise
  // The gate latch is closed from the rise, so the pulse follows the enable of the low phase before it.
  always @(posedge clk) begin
    clock_rise = $realtime;
    clock_rises++;
    pulse_due = expected_sample & expected_sync;
    if (pulse_due) expected_pulses++;
    if (en === 1'b1) begin
      expected_sync = expected_meta;
      expected_meta = 1'b1;
    end

    #(SETTLE);
    if (pulse_due) begin
      check(pump_clk === 1'b1, "pump_clk high after a clock rise that follows a high sample");
      if (pump_rises != rises_checked + 1 || pump_rise != clock_rise) partial_pulses++;
      check(pump_rises == rises_checked + 1 && pump_rise == clock_rise, "exactly one pump rise, at the clock rise");
    end else begin
      check(pump_clk === 1'b0, "pump_clk low after a clock rise that follows a low sample or the reset");
      check(pump_rises == rises_checked, "no pump rise in a skipped cycle");
    end
    rises_checked = pump_rises;
  end

  // Sample below on the clock fall
  always @(negedge clk) begin
    clock_fall = $realtime;
    clock_falls++;
    if (en === 1'b1) begin
      expected_sample = below;
      if (expected_sync && below === 1'b0) expected_pgood = 1'b1;
      if (expected_sync && below === 1'b1) high_samples++;
    end

    #(SETTLE);
    check(pump_clk === 1'b0, "pump_clk low after the clock fall");
    check(pump_falls == pump_rises && pump_rises == rises_checked, "no pump edge inside the high phase");
    if (pulse_due) begin
      if (pump_fall != clock_fall || pump_rise != clock_rise) partial_pulses++;
      check(pump_fall == clock_fall && pump_rise == clock_rise,
            $sformatf("pump pulse from %t to %t, clock high from %t to %t", pump_rise, pump_fall, clock_rise, clock_fall));
    end
    check(pgood === expected_pgood, $sformatf("pgood %b after the clock fall, expected %b", pgood, expected_pgood));
  end

  // Watch the pump edges
  // release_sync is read before its own update at this clock rise, so a pulse in the release cycle shows up.
  always @(pump_clk) begin
    if (pump_clk === 1'b1) begin
      pump_rise = $realtime;
      pump_rises++;
      check(clk === 1'b1, "pump_clk rises only while clk is high");
      if (release_sync !== 1'b1) early_pulses++;
      check(release_sync === 1'b1, "no pump edge before release_sync");
      if (expected_sample !== 1'b1) low_sample_pulses++;
      check(expected_sample === 1'b1, "no pump edge while the last falling-edge sample of below is low");
    end else if (pump_clk === 1'b0) begin
      if (pump_last === 1'b1) begin
        pump_fall = $realtime;
        pump_falls++;
      end
    end else if (started) begin
      check(1'b0, $sformatf("pump_clk is %b", pump_clk));
    end
    pump_last = pump_clk;
  end

  // Watch pgood
  always @(pgood) begin
    if (started) begin
      check(!$isunknown(pgood), $sformatf("pgood is %b", pgood));
      check($realtime == clock_fall || $realtime == en_fall, "pgood changes only at a clock fall or as en falls");
    end
    if (pgood_last === 1'b1 && pgood !== 1'b1 && en === 1'b1) begin
      pgood_drops++;
      check(1'b0, "pgood stays high while en is high");
    end
    pgood_last = pgood;
  end

endmodule


module tb_logic;

  localparam realtime DIRECT_HALF = 20.0;
  localparam real BAND_LOW = 4.75;
  localparam real BAND_HIGH = 5.25;

  int checks = 0;
  int failures = 0;
  int seed = 7;
  string case_name = "start";
  int case_checks = 0;
  int case_failures = 0;

  // Whole circuit model
  logic model_en;
  logic [4:0] model_sw = '0;
  wire  model_clk;
  wire  model_below;
  wire  model_pump_clk;
  wire  model_pgood;

  bb_model dut (
    .en       (model_en),
    .sw       (model_sw),
    .clk      (model_clk),
    .below    (model_below),
    .pump_clk (model_pump_clk),
    .pgood    (model_pgood)
  );

  ctrl_checker #(.NAME("model")) model_checker (
    .clk          (model_clk),
    .en           (model_en),
    .below        (model_below),
    .release_sync (dut.ctrl.release_sync),
    .pump_clk     (model_pump_clk),
    .pgood        (model_pgood)
  );

  // Controller driven directly
  logic direct_clk = 1'b0;
  logic direct_run = 1'b0;
  logic direct_en;
  logic direct_below = 1'b1;
  wire  direct_pump_clk;
  wire  direct_pgood;

  bb_ctrl direct (
    .clk      (direct_clk),
    .en       (direct_en),
    .below    (direct_below),
    .pump_clk (direct_pump_clk),
    .pgood    (direct_pgood)
  );

  ctrl_checker #(.NAME("direct")) direct_checker (
    .clk          (direct_clk),
    .en           (direct_en),
    .below        (direct_below),
    .release_sync (direct.release_sync),
    .pump_clk     (direct_pump_clk),
    .pgood        (direct_pgood)
  );

  // Run the direct clock like the ring
  always begin
    wait (direct_run === 1'b1);
    #(DIRECT_HALF);
    if (direct_run === 1'b1) begin
      direct_clk = 1'b1;
      #(DIRECT_HALF) direct_clk = 1'b0;
    end
  end

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %t: %s: %s", $realtime, case_name, message);
    end
  endtask

  function automatic int all_checks();
    return checks + model_checker.checks + direct_checker.checks;
  endfunction

  function automatic int all_failures();
    return failures + model_checker.failures + direct_checker.failures;
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = all_checks();
    case_failures = all_failures();
  endtask

  task automatic end_case(input string summary);
    $display("%s: %0d checks, %0d failed, %s", case_name, all_checks() - case_checks, all_failures() - case_failures,
             summary);
  endtask

  task automatic check_cleared(input string who, input logic meta, input logic sync, input logic sample,
                               input logic good, input string when);
    check(meta === 1'b0, $sformatf("%s release_meta %b %s", who, meta, when));
    check(sync === 1'b0, $sformatf("%s release_sync %b %s", who, sync, when));
    check(sample === 1'b0, $sformatf("%s below_sample %b %s", who, sample, when));
    check(good === 1'b0, $sformatf("%s pgood %b %s", who, good, when));
  endtask

  task automatic check_loaded(input string who, input logic meta, input logic sync, input logic sample,
                              input logic good);
    check(meta === 1'b1 && sync === 1'b1 && sample === 1'b1 && good === 1'b1,
          $sformatf("%s flops set before en falls (release_meta %b, release_sync %b, below_sample %b, pgood %b)",
                    who, meta, sync, sample, good));
  endtask

  // Model parameters
  real trip;
  real pump_step;
  real period;

  initial begin
    trip = dut.TRIP;
    period = dut.PERIOD_NS;
    pump_step = (dut.PUMP_VOC - dut.TRIP) * dut.PERIOD_NS * 1e-9 / (dut.PUMP_ROUT * dut.C_RAIL);
  end

  // Follow the model rail
  real rail_at_fall = 0.0;
  logic watch_band = 1'b0;
  real rail_low = 1e9;
  real rail_high = -1e9;
  int band_violations = 0;
  realtime band_violation_time = -1.0;
  real band_violation_rail = 0.0;
  realtime last_pump = -1e9;
  int bursts = 0;

  always @(negedge model_clk) rail_at_fall = dut.rail;

  // Allow a pump edge only below the trip
  // The rail only falls between a clock fall and the next rise, so the fall holds the highest rail before the edge.
  always @(posedge model_pump_clk) begin
    check(rail_at_fall < trip, $sformatf("pump edge with the rail at %.4f V, above the trip of %.3f V", rail_at_fall, trip));
    if ($realtime - last_pump > 2.0 * period) bursts++;
    last_pump = $realtime;
  end

  // Sample the rail off the model step grid
  initial begin
    #0.05;
    forever begin
      if (watch_band) begin
        if (dut.rail < rail_low) rail_low = dut.rail;
        if (dut.rail > rail_high) rail_high = dut.rail;
        if ((dut.rail < BAND_LOW || dut.rail > BAND_HIGH) && band_violations++ == 0) begin
          band_violation_time = $realtime;
          band_violation_rail = dut.rail;
        end
      end
      #10;
    end
  end

  task automatic reset_band();
    rail_low = 1e9;
    rail_high = -1e9;
    band_violations = 0;
    bursts = 0;
  endtask

  task automatic check_band();
    check(band_violations == 0,
          $sformatf("rail within %.2f to %.2f V, left it %0d times, first at %t (%.4f V)", BAND_LOW, BAND_HIGH,
                    band_violations, band_violation_time, band_violation_rail));
    check(rail_high <= trip + pump_step,
          $sformatf("rail peak %.4f V within one pump step (%.4f V) of the trip", rail_high, pump_step));
  endtask

  // Record the first trip after each model release
  int model_rises = 0;
  int model_samples_at_pgood = 0;
  realtime model_first_trip = -1.0;
  realtime model_pgood_rise = -1.0;

  always @(posedge model_en) begin
    model_rises = 0;
    model_first_trip = -1.0;
  end

  always @(posedge model_clk) if (model_en === 1'b1) model_rises++;

  always @(negedge model_clk)
    if (model_en === 1'b1 && model_rises >= 2 && model_first_trip < 0.0 && model_below === 1'b0)
      model_first_trip = $realtime;

  always @(posedge model_pgood) begin
    model_pgood_rise = $realtime;
    model_samples_at_pgood = model_checker.high_samples;
  end

  // Raise the model en off the 0.2 ns step grid
  // The ring edges follow en by whole half periods, so below, which changes on the grid, never moves on a clock edge.
  task automatic raise_model_en();
    longint now_ps;
    now_ps = longint'($realtime * 1000.0);
    #((((100 - now_ps % 200) + 200) % 200) / 1000.0);
    model_en = 1'b1;
  endtask

  task automatic wait_model_pgood(input realtime limit, output realtime waited);
    realtime start;
    start = $realtime;
    while (model_pgood !== 1'b1 && $realtime - start < limit) #1;
    waited = $realtime - start;
  endtask

  // Set every flop of the direct controller
  // The second fall after the release samples below low with release_sync high, and the third samples it high.
  task automatic load_direct();
    direct_below = 1'b0;
    direct_en = 1'b1;
    direct_run = 1'b1;
    repeat (2) @(negedge direct_clk);
    #5 direct_below = 1'b1;
    @(negedge direct_clk);
    #5;
  endtask

  // Drive below 1 ns after every direct clock edge
  // mode 0 is high after the rise and low after the fall, mode 1 the reverse, mode 2 random.
  task automatic edge_pattern(input int mode, input int cycles, output int pulses, output int expected,
                              output int pgood_rise_cycle);
    logic sampled;
    logic value;
    pulses = 0;
    expected = 0;
    pgood_rise_cycle = 0;
    sampled = 1'b0;

    direct_en = 1'b0;
    direct_below = 1'b1;
    direct_run = 1'b1;
    @(negedge direct_clk);
    #7 direct_en = 1'b1;

    for (int cycle = 1; cycle <= cycles; cycle++) begin
      @(posedge direct_clk);
      #0.5;
      if (cycle >= 3) begin
        expected += sampled;
        pulses += (direct_pump_clk === 1'b1);
      end
      value = (mode == 0) ? 1'b1 : (mode == 1) ? 1'b0 : $random(seed);
      #0.5 direct_below = value;

      @(negedge direct_clk);
      sampled = direct_below;
      #0.5;
      if (pgood_rise_cycle == 0 && direct_pgood === 1'b1) pgood_rise_cycle = cycle;
      value = (mode == 0) ? 1'b0 : (mode == 1) ? 1'b1 : $random(seed);
      #0.5 direct_below = value;
    end
  endtask

  initial begin
    int edges;
    int pulses;
    int expected;
    int count;
    int rises;
    int samples;
    int pgood_cycle;
    realtime when;
    realtime waited;
    realtime release_time;

    $timeformat(-9, 1, " ns", 0);

    // Assert both enables at time zero
    // en goes from X to 0 after #0, so every flop process is already waiting and sees the reset edge.
    model_en = 1'bx;
    direct_en = 1'bx;
    #0;
    model_en = 1'b0;
    direct_en = 1'b0;

    // Check the clears of en
    begin_case("en_low_clears");
    #1;
    check_cleared("model", dut.ctrl.release_meta, dut.ctrl.release_sync, dut.ctrl.below_sample, model_pgood,
                  "1 ns after time zero");
    check(model_pump_clk === 1'b0, "model pump_clk low 1 ns after time zero");
    check_cleared("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood,
                  "1 ns after time zero");
    check(direct_pump_clk === 1'b0, "direct pump_clk low 1 ns after time zero");
    edges = model_checker.clock_rises + model_checker.clock_falls;
    #999;
    check(model_checker.clock_rises + model_checker.clock_falls == edges && model_clk === 1'b0,
          "model clock rests low while en is low");
    check_cleared("model", dut.ctrl.release_meta, dut.ctrl.release_sync, dut.ctrl.below_sample, model_pgood,
                  "after 1 us of reset");
    check(model_pump_clk === 1'b0 && model_checker.pump_rises == 0, "no model pump pulse in reset");

    // Clear in the high phase with a pulse in flight
    load_direct();
    @(posedge direct_clk);
    #5;
    check_loaded("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood);
    check(direct_pump_clk === 1'b1, "direct pump pulse in flight before en falls");
    direct_en = 1'b0;
    direct_run = 1'b0;
    #1;
    check_cleared("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood,
                  "1 ns after en falls in the high phase");
    check(direct_pump_clk === 1'b1, "pump pulse in flight runs on to the clock fall");
    @(negedge direct_clk);
    #1;
    check(direct_pump_clk === 1'b0, "pump_clk low after the clock fall that ends the pulse in flight");
    edges = direct_checker.clock_rises;
    count = direct_checker.pump_rises;
    #500;
    check(direct_checker.clock_rises == edges && direct_checker.pump_rises == count && direct_pump_clk === 1'b0,
          "no clock or pump edge with the clock stopped");
    check_cleared("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood,
                  "500 ns into the reset");

    // Clear in the low phase with the gate open
    load_direct();
    check_loaded("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood);
    direct_en = 1'b0;
    direct_run = 1'b0;
    #1;
    check_cleared("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood,
                  "1 ns after en falls in the low phase");
    check(direct_pump_clk === 1'b0, "pump_clk low after en falls in the low phase");
    edges = direct_checker.clock_rises;
    count = direct_checker.pump_rises;
    #500;
    check(direct_checker.clock_rises == edges && direct_checker.pump_rises == count && direct_pump_clk === 1'b0,
          "no clock or pump edge with the clock stopped");
    check_cleared("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood,
                  "500 ns into the reset");

    // Hold the clear with the clock running
    load_direct();
    direct_en = 1'b0;
    count = direct_checker.pump_rises;
    repeat (10) @(posedge direct_clk);
    #1;
    check(direct_checker.pump_rises == count, "no pump pulse while en is low and the clock runs");
    check_cleared("direct", direct.release_meta, direct.release_sync, direct.below_sample, direct_pgood,
                  "after 10 clock cycles with en low");
    end_case("time zero, high phase, low phase and running clock");

    // Check the release and the falling-edge sample
    begin_case("release_and_sample");
    pulses = direct_checker.pump_rises;
    expected = direct_checker.clock_rises;
    for (int release_count = 0; release_count < 8; release_count++) begin
      direct_below = 1'b1;
      if (release_count % 2) @(posedge direct_clk);
      else @(negedge direct_clk);
      #7 direct_en = 1'b1;

      for (int rise = 1; rise <= 3; rise++) begin
        @(posedge direct_clk);
        #1;
        check(direct_pump_clk === (rise == 3),
              $sformatf("release %0d: pump_clk %b at clock rise %0d", release_count, direct_pump_clk, rise));
      end

      repeat (60) begin
        @(direct_clk);
        #(2 + {$random(seed)} % 17);
        direct_below = $random(seed);
      end

      @(direct_clk);
      #(2 + {$random(seed)} % 17) direct_en = 1'b0;
      #60;
    end
    pulses = direct_checker.pump_rises - pulses;
    rises = direct_checker.clock_rises - expected;
    check(pulses > 20 && rises - pulses > 20, $sformatf("both pumped and skipped cycles seen (%0d of %0d pumped)", pulses, rises));
    end_case($sformatf("8 releases, %0d of %0d cycles pumped", pulses, rises));

    // Check whole gated pulses
    begin_case("whole_pulses");
    count = direct_checker.partial_pulses;
    pulses = direct_checker.pump_rises;
    direct_below = 1'b1;
    @(negedge direct_clk);
    #7 direct_en = 1'b1;
    repeat (3) @(posedge direct_clk);

    // Toggle below inside the high phase
    repeat (10) begin
      @(posedge direct_clk);
      #3 direct_below = ~direct_below;
      #14 direct_below = ~direct_below;
    end

    // Toggle below inside the low phase
    repeat (10) begin
      @(negedge direct_clk);
      #3 direct_below = ~direct_below;
      #14 direct_below = $random(seed);
    end

    // Drop en inside a pumped high phase with the clock running
    direct_below = 1'b1;
    repeat (3) @(posedge direct_clk);
    #5;
    check(direct_pump_clk === 1'b1, "pump pulse in flight before en falls");
    direct_en = 1'b0;
    @(negedge direct_clk);
    #1;
    check(direct_checker.pump_fall - direct_checker.pump_rise == DIRECT_HALF,
          $sformatf("pulse in flight as en falls lasts %t, the whole high phase", direct_checker.pump_fall - direct_checker.pump_rise));

    // Raise en inside the high phase
    @(posedge direct_clk);
    #5 direct_en = 1'b1;
    repeat (4) @(posedge direct_clk);

    // Drop en inside the low phase before a pumped rise
    @(negedge direct_clk);
    #5 direct_en = 1'b0;
    @(posedge direct_clk);
    #1;
    check(direct_pump_clk === 1'b0, "no pump pulse after en falls in the low phase");
    #60;

    // Release with the sample already high
    // release_sync rises at a clock rise while below_sample is high, and the gate must hold off to the next rise.
    @(negedge direct_clk);
    #7 direct_en = 1'b1;
    @(posedge direct_clk);
    @(posedge direct_clk);
    #1;
    check(direct_pump_clk === 1'b0 && direct.release_sync === 1'b1,
          "no pump pulse at the rise that sets release_sync");
    repeat (5) @(posedge direct_clk);
    #1;

    count = direct_checker.partial_pulses - count;
    pulses = direct_checker.pump_rises - pulses;
    check(count == 0, $sformatf("%0d partial pump pulses", count));
    check(pulses > 10, $sformatf("%0d pump pulses seen", pulses));
    end_case($sformatf("%0d pulses, %0d partial", pulses, count));

    // Check below changing on every clock edge
    begin_case("below_every_edge");
    edge_pattern(0, 24, pulses, expected, pgood_cycle);
    check(pulses == 22 && expected == 22, $sformatf("high after each rise, low after each fall: %0d pulses, expected 22", pulses));
    check(pgood_cycle == 0, "pgood stays low while every falling-edge sample is high");
    edge_pattern(1, 24, pulses, expected, pgood_cycle);
    check(pulses == 0 && expected == 0, $sformatf("low after each rise, high after each fall: %0d pulses, expected none", pulses));
    check(pgood_cycle == 2, $sformatf("pgood set at clock fall %0d, expected the second", pgood_cycle));
    count = 0;
    samples = 0;
    for (int run = 0; run < 4; run++) begin
      edge_pattern(2, 40, pulses, expected, pgood_cycle);
      check(pulses == expected, $sformatf("random below: %0d pulses, %0d high samples", pulses, expected));
      count += pulses;
      samples += 38;
    end
    check(count > samples / 4 && count < 3 * samples / 4, $sformatf("random below pumped %0d of %0d cycles", count, samples));
    direct_en = 1'b0;
    direct_run = 1'b0;
    end_case($sformatf("fixed patterns and 4 random runs, %0d of %0d random cycles pumped", count, samples));

    // Check regulation through the model
    begin_case("regulation");
    check(dut.rail < 1e-6, $sformatf("model rail starts at %.4f V", dut.rail));
    raise_model_en();
    release_time = $realtime;
    wait_model_pgood(10000.0, waited);
    check(model_pgood === 1'b1 && waited <= 6000.0, $sformatf("pgood %b, %.2f us after en", model_pgood, waited / 1000.0));
    check(dut.rail >= trip && dut.rail <= trip + pump_step,
          $sformatf("rail %.4f V at pgood, within one pump step above the trip", dut.rail));
    check(model_checker.pump_rises > 10, $sformatf("%0d pump pulses in start-up", model_checker.pump_rises));
    reset_band();
    watch_band = 1'b1;
    pulses = model_checker.pump_rises;
    rises = model_checker.clock_rises;
    #50000;
    pulses = model_checker.pump_rises - pulses;
    rises = model_checker.clock_rises - rises;
    check_band();
    check(bursts >= 3, $sformatf("%0d pump bursts in 50 us of regulation", bursts));
    check(model_pgood === 1'b1, "pgood high through regulation");
    end_case($sformatf("pgood %.2f us after en, rail %.4f to %.4f V, %0d bursts, %0d of %0d cycles pumped",
                       waited / 1000.0, rail_low, rail_high, bursts, pulses, rises));

    // Check pgood at the first trip
    begin_case("pgood_first_trip");
    check(model_first_trip > 0.0 && model_pgood_rise == model_first_trip,
          $sformatf("model pgood rose at %t, first falling-edge sample low after the release at %t", model_pgood_rise,
                    model_first_trip));
    samples = model_checker.high_samples - model_samples_at_pgood;
    check(samples >= 2, $sformatf("rail fell below the trip again after pgood (%0d high samples)", samples));
    check(model_pgood === 1'b1 && model_checker.pgood_drops == 0, "model pgood high since the first trip");

    // Release with below low
    direct_below = 1'b0;
    direct_en = 1'b1;
    direct_run = 1'b1;
    @(negedge direct_clk);
    #1 check(direct_pgood === 1'b0, "pgood low at the first fall, before release_sync");
    @(negedge direct_clk);
    when = $realtime;
    #1 check(direct_pgood === 1'b1, "pgood high at the second fall, the first sample after the release");
    direct_en = 1'b0;
    #100;

    // Release with below high, then trip in the high phase
    direct_below = 1'b1;
    @(negedge direct_clk);
    #7 direct_en = 1'b1;
    repeat (6) @(posedge direct_clk);
    #5 direct_below = 1'b0;
    #1 check(direct_pgood === 1'b0, "pgood low until the trip is sampled");
    @(negedge direct_clk);
    when = $realtime;
    #1 check(direct_pgood === 1'b1 && direct_checker.clock_fall == when, "pgood set by the clock fall after the trip");

    // Toggle below with pgood set
    count = direct_checker.high_samples;
    repeat (40) begin
      @(direct_clk);
      #(2 + {$random(seed)} % 17) direct_below = $random(seed);
    end
    #1;
    check(direct_pgood === 1'b1 && direct_checker.pgood_drops == 0, "direct pgood stays high while below toggles");
    check(direct_checker.high_samples - count > 5, "below sampled high again after pgood");
    direct_en = 1'b0;
    direct_run = 1'b0;
    #100;
    end_case($sformatf("model trip at %t, %0d high samples after it", model_first_trip, samples));

    // Check en toggled with the rail up
    begin_case("en_toggle");
    reset_band();
    check(model_en === 1'b1 && model_pgood === 1'b1, "model regulating before the toggle");

    // Drop en in a pumped cycle
    when = $realtime;
    while (dut.ctrl.below_sample === 1'b1 && $realtime - when < 20000.0) #1;
    while (dut.ctrl.below_sample !== 1'b1 && $realtime - when < 20000.0) #1;
    check(dut.ctrl.below_sample === 1'b1, "pump cycle found in regulation");
    @(posedge model_clk);
    #10;
    check_loaded("model", dut.ctrl.release_meta, dut.ctrl.release_sync, dut.ctrl.below_sample, model_pgood);
    check(model_pump_clk === 1'b1, "model pump pulse in flight before en falls");
    model_en = 1'b0;
    #1;
    check_cleared("model", dut.ctrl.release_meta, dut.ctrl.release_sync, dut.ctrl.below_sample, model_pgood,
                  "1 ns after en falls in the high phase");
    check(model_pump_clk === 1'b1, "model pulse in flight runs on to the clock fall");
    @(negedge model_clk);
    #1 check(model_pump_clk === 1'b0, "model pump_clk low after the clock fall");
    edges = model_checker.clock_rises + model_checker.clock_falls;
    count = model_checker.pump_rises;
    #2000;
    check(model_checker.clock_rises + model_checker.clock_falls == edges && model_clk === 1'b0,
          "model clock rests low for 2 us with en low");
    check(model_checker.pump_rises == count && model_pump_clk === 1'b0, "no model pump pulse with en low");
    check_cleared("model", dut.ctrl.release_meta, dut.ctrl.release_sync, dut.ctrl.below_sample, model_pgood,
                  "2 us into the reset");

    // Release and wait for pgood
    raise_model_en();
    wait_model_pgood(1000.0, waited);
    check(model_pgood === 1'b1 && waited <= 4.0 * period, $sformatf("pgood back %t after the release", waited));
    check(model_pgood_rise == model_first_trip, "pgood back at the first trip after the release");

    // Drop en in the low phase
    @(negedge model_clk);
    #10 model_en = 1'b0;
    #1;
    check_cleared("model", dut.ctrl.release_meta, dut.ctrl.release_sync, dut.ctrl.below_sample, model_pgood,
                  "1 ns after en falls in the low phase");
    edges = model_checker.clock_rises;
    #1000;
    check(model_checker.clock_rises == edges && model_clk === 1'b0 && model_pump_clk === 1'b0,
          "model clock and pump_clk rest low with en low");
    raise_model_en();
    wait_model_pgood(1000.0, waited);
    check(model_pgood === 1'b1 && waited <= 4.0 * period, $sformatf("pgood back %t after the release", waited));
    check(model_pgood_rise == model_first_trip, "pgood back at the first trip after the release");

    // Regulate on
    #20000;
    check_band();
    check(bursts >= 2, $sformatf("%0d pump bursts after the toggles", bursts));
    check(model_pgood === 1'b1 && model_checker.pgood_drops == 0, "pgood high while en is high");
    end_case($sformatf("two toggles, rail %.4f to %.4f V", rail_low, rail_high));

    // Check the pulse counts of the whole run
    case_name = "whole_run";
    check(model_checker.pump_rises == model_checker.expected_pulses,
          $sformatf("model %0d pump pulses, reference %0d", model_checker.pump_rises, model_checker.expected_pulses));
    check(direct_checker.pump_rises == direct_checker.expected_pulses,
          $sformatf("direct %0d pump pulses, reference %0d", direct_checker.pump_rises, direct_checker.expected_pulses));
    $display("whole run: %0d checks, %0d failed", all_checks(), all_failures());
    $display("failures = %0d", all_failures());
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #2_000_000;
    $display("tb_logic: stopped at %t, a case did not finish", $realtime);
    $fatal(1, "tb_logic hung");
  end

endmodule
