// budboost controller logic testbench

`timescale 1ns / 1ps

// Divider taps of the four levels
package tb_levels;

  function automatic logic [3:0] level_tap(input logic [1:0] code);
    case (code)
      2'b00:   return 4'b0001;
      2'b01:   return 4'b0010;
      2'b10:   return 4'b0100;
      2'b11:   return 4'b1000;
      default: return 4'bxxxx;
    endcase
  endfunction

  function automatic string level_name(input logic [1:0] code);
    case (code)
      2'b00:   return "00 (5.0 V)";
      2'b01:   return "01 (4.5 V)";
      2'b10:   return "10 (4.0 V)";
      2'b11:   return "11 (3.5 V)";
      default: return $sformatf("%b", code);
    endcase
  endfunction

  // Samples of the settle window after a code change, counting the one that sets discharge
  localparam int SETTLE_PERIODS = 32;

endpackage


// Cycle reference of one bb_ctrl
module ctrl_checker
  import tb_levels::*;
#(
  parameter NAME = "ctrl"
) (
  input logic       clk,
  input logic       en,
  input logic       below,
  input logic       sel0,
  input logic       sel1,
  input logic       release_sync,
  input logic       pump_clk,
  input logic       pgood,
  input logic [3:0] tap_sel,
  input logic       discharge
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
  int tap_changes = 0;
  int discharge_rises = 0;
  int discharge_falls = 0;

  // Expected controller state
  logic expected_meta = 1'b0;
  logic expected_sync = 1'b0;
  logic expected_sample = 1'b0;
  logic expected_pgood = 1'b0;
  logic pulse_due = 1'b0;
  logic [1:0] expected_code_meta = 2'b00;
  logic [1:0] expected_code_sync = 2'b00;
  logic [1:0] expected_code_applied = 2'b00;
  logic expected_discharge = 1'b0;
  int expected_settle = 0;

  logic started = 1'b0;
  logic pump_last = 1'b0;
  logic pgood_last = 1'b0;
  logic discharge_last = 1'b0;
  int rises_checked = 0;
  realtime clock_rise = -1.0;
  realtime clock_fall = -1.0;
  realtime en_fall = -1.0;
  realtime pump_rise = -1.0;
  realtime pump_fall = -1.0;
  realtime tap_change = -1.0;
  realtime tap_change_before = -1.0;
  realtime discharge_rise = -1.0;
  realtime discharge_fall = -1.0;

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
    expected_code_meta = 2'b00;
    expected_code_sync = 2'b00;
    expected_code_applied = 2'b00;
    expected_discharge = 1'b0;
    expected_settle = 0;
  end

  // Check the clears of the code outputs
  always @(negedge en) begin
    #(SETTLE);
    if (en === 1'b0)
      check(tap_sel === 4'b0001 && discharge === 1'b0,
            $sformatf("tap_sel %b and discharge %b 1 ns after en falls, expected 0001 and 0", tap_sel, discharge));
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
      expected_code_sync = expected_code_meta;
      expected_code_meta = {sel1, sel0};
    end

    #(SETTLE);
    check(tap_sel === level_tap(expected_code_sync),
          $sformatf("tap_sel %b after the clock rise, expected %b for code %s", tap_sel,
                    level_tap(expected_code_sync), level_name(expected_code_sync)));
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

      // Run the sink through the settle window
      // Inside the window each sample sets discharge to the inverse of below, so a sample that finds the rail
      // above the trip again restarts the sink. After it only a sample with below high clears discharge.
      if (expected_code_sync !== expected_code_applied) begin
        expected_settle = SETTLE_PERIODS - 1;
        expected_discharge = 1'b1;
      end else if (expected_settle != 0) begin
        expected_settle--;
        expected_discharge = (below === 1'b0);
      end else if (below === 1'b1) begin
        expected_discharge = 1'b0;
      end
      expected_code_applied = expected_code_sync;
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
    check(discharge === expected_discharge,
          $sformatf("discharge %b after the clock fall, expected %b", discharge, expected_discharge));
    check(tap_sel === level_tap(expected_code_sync),
          $sformatf("tap_sel %b after the clock fall, expected %b", tap_sel, level_tap(expected_code_sync)));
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

  // Watch tap_sel
  always @(tap_sel) begin
    tap_change_before = tap_change;
    tap_change = $realtime;
    if (started) begin
      tap_changes++;
      check(!$isunknown(tap_sel) && $onehot(tap_sel), $sformatf("tap_sel is %b, not one-hot", tap_sel));
      check($realtime == clock_rise || $realtime == en_fall, "tap_sel changes only at a clock rise or as en falls");
    end
  end

  // Watch discharge
  always @(discharge) begin
    if (started) begin
      check(!$isunknown(discharge), $sformatf("discharge is %b", discharge));
      check($realtime == clock_fall || $realtime == en_fall, "discharge changes only at a clock fall or as en falls");
    end
    if (discharge === 1'b1 && discharge_last !== 1'b1) begin
      discharge_rise = $realtime;
      discharge_rises++;
    end
    if (discharge !== 1'b1 && discharge_last === 1'b1) begin
      discharge_fall = $realtime;
      discharge_falls++;
    end
    discharge_last = discharge;
  end

endmodule


module tb_logic;

  import tb_levels::*;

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
  // The model trip does not follow the code, so the model runs at code 00 throughout.
  logic model_en;
  logic [1:0] model_sel = 2'b00;
  logic [4:0] model_sw = '0;
  wire  model_clk;
  wire  model_below;
  wire  model_pump_clk;
  wire  model_pgood;

  bb_model dut (
    .en       (model_en),
    .sel      (model_sel),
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
    .sel0         (model_sel[0]),
    .sel1         (model_sel[1]),
    .release_sync (dut.ctrl.release_sync),
    .pump_clk     (model_pump_clk),
    .pgood        (model_pgood),
    .tap_sel      (dut.tap_sel),
    .discharge    (dut.discharge)
  );

  // Controller driven directly
  logic direct_clk = 1'b0;
  logic direct_run = 1'b0;
  logic direct_en;
  logic direct_below = 1'b1;
  logic direct_sel0 = 1'b0;
  logic direct_sel1 = 1'b0;
  wire  direct_pump_clk;
  wire  direct_pgood;
  wire  [3:0] direct_tap_sel;
  wire  direct_discharge;

  bb_ctrl direct (
    .clk       (direct_clk),
    .en        (direct_en),
    .below     (direct_below),
    .sel0      (direct_sel0),
    .sel1      (direct_sel1),
    .pump_clk  (direct_pump_clk),
    .pgood     (direct_pgood),
    .tap_sel   (direct_tap_sel),
    .discharge (direct_discharge)
  );

  ctrl_checker #(.NAME("direct")) direct_checker (
    .clk          (direct_clk),
    .en           (direct_en),
    .below        (direct_below),
    .sel0         (direct_sel0),
    .sel1         (direct_sel1),
    .release_sync (direct.release_sync),
    .pump_clk     (direct_pump_clk),
    .pgood        (direct_pgood),
    .tap_sel      (direct_tap_sel),
    .discharge    (direct_discharge)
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

  // Read the code on the direct select inputs
  function automatic logic [1:0] direct_code();
    return {direct_sel1, direct_sel0};
  endfunction

  // Release the direct controller at a code
  // below is held high, so the discharge that the release starts for a code other than 00 ends at once.
  task automatic start_direct(input logic [1:0] code);
    direct_en = 1'b0;
    direct_below = 1'b1;
    {direct_sel1, direct_sel0} = code;
    #7;
    direct_en = 1'b1;
    direct_run = 1'b1;
    repeat (4) @(negedge direct_clk);
    #5;
  endtask

  // Stop the direct controller and its clock
  task automatic stop_direct();
    @(negedge direct_clk);
    #5;
    direct_en = 1'b0;
    direct_run = 1'b0;
    #60;
  endtask

  // Hold below high until the settle window has run out
  // Inside the window any sample with below low sets discharge again, so a case that drives below low must
  // start after the window.
  task automatic settle_code();
    direct_below = 1'b1;
    repeat (SETTLE_PERIODS + 3) @(negedge direct_clk);
    #5;
  endtask

  // Move the direct code with below high and wait for the settle window to end
  task automatic move_code(input logic [1:0] code);
    if (direct_code() !== code) begin
      direct_below = 1'b1;
      @(negedge direct_clk);
      #5 {direct_sel1, direct_sel0} = code;
      settle_code();
    end
  endtask

  // Step the direct code and time the tap and the discharge
  // The code is driven 5 ns into a low phase, so the second rise moves the tap and the fall after it sets
  // discharge. As the tap moves, below goes high for a rail already under the new trip (low_samples 0), or low
  // for low_samples falls for a rail still above it, and discharge must last one clock period longer than the
  // low samples. With glitch set, below also pulses high inside every high phase of the hold, which no
  // falling-edge sample sees.
  task automatic step_code(input logic [1:0] code, input int low_samples, input bit glitch);
    logic [1:0] from_code;
    string step;
    int taps;
    int discharges;
    int pulses;
    realtime length;

    from_code = direct_code();
    step = $sformatf("step %s to %s", level_name(from_code), level_name(code));
    taps = direct_checker.tap_changes;
    discharges = direct_checker.discharge_rises;

    // Change the code
    @(negedge direct_clk);
    #5 {direct_sel1, direct_sel0} = code;
    @(posedge direct_clk);
    #1 check(direct_tap_sel === level_tap(from_code),
             $sformatf("%s: tap_sel %b at the first rise, expected the old %b", step, direct_tap_sel,
                       level_tap(from_code)));
    @(posedge direct_clk);
    #1;
    check(direct_tap_sel === level_tap(code) && direct_checker.tap_changes == taps + 1,
          $sformatf("%s: tap_sel %b after %0d changes at the second rise, expected %b after one", step,
                    direct_tap_sel, direct_checker.tap_changes - taps, level_tap(code)));
    check(direct_discharge === 1'b0, $sformatf("%s: discharge low until the fall after the tap moves", step));
    direct_below = (low_samples == 0);

    // Check the set
    @(negedge direct_clk);
    #1 check(direct_discharge === 1'b1 && direct_checker.discharge_rises == discharges + 1,
             $sformatf("%s: discharge %b at the fall after the tap moves", step, direct_discharge));

    // Hold while below is low
    pulses = direct_checker.pump_rises;
    for (int sample = 0; sample < low_samples; sample++) begin
      if (glitch) begin
        @(posedge direct_clk);
        #5 direct_below = 1'b1;
        #10 direct_below = 1'b0;
      end
      @(negedge direct_clk);
      #1 check(direct_discharge === 1'b1,
               $sformatf("%s: discharge %b at low sample %0d of %0d", step, direct_discharge, sample + 1,
                         low_samples));
    end
    if (low_samples > 0) begin
      check(direct_checker.pump_rises == pulses,
            $sformatf("%s: %0d pump pulses while below is low", step, direct_checker.pump_rises - pulses));
      @(posedge direct_clk);
      #5 direct_below = 1'b1;
    end

    // Check the clear at the first sample with below high
    @(negedge direct_clk);
    #1;
    length = direct_checker.discharge_fall - direct_checker.discharge_rise;
    check(direct_discharge === 1'b0 && direct_checker.discharge_rises == discharges + 1 &&
          length == (low_samples + 1) * 2.0 * DIRECT_HALF,
          $sformatf("%s: discharge %b, %0d pulses lasting %t, expected one of %0d clock periods", step,
                    direct_discharge, direct_checker.discharge_rises - discharges, length, low_samples + 1));
    #4;
  endtask

  // Pulse the direct code to another code and back
  // The pulse starts 5 ns into a low phase. It spans no rise when shorter than 15 ns, one rise up to 55 ns and
  // two rises up to 95 ns, and the tap must show the other code for as many clock periods as the pulse spans
  // rises. below stays high, so discharge ends one clock period after the last change of code_sync.
  task automatic pulse_code(input logic [1:0] code, input realtime width, input int rises);
    logic [1:0] from_code;
    string pulse;
    int taps;
    int discharges;
    realtime length;

    from_code = direct_code();
    pulse = $sformatf("%.0f ns pulse %s to %s", width, level_name(from_code), level_name(code));
    taps = direct_checker.tap_changes;
    discharges = direct_checker.discharge_rises;
    direct_below = 1'b1;

    // Drive the pulse
    @(negedge direct_clk);
    #5 {direct_sel1, direct_sel0} = code;
    #(width) {direct_sel1, direct_sel0} = from_code;
    repeat (8) @(negedge direct_clk);
    #1;

    // Check what got through
    if (rises == 0) begin
      check(direct_checker.tap_changes == taps && direct_tap_sel === level_tap(from_code),
            $sformatf("%s: tap_sel %b after %0d changes, expected no change", pulse, direct_tap_sel,
                      direct_checker.tap_changes - taps));
      check(direct_checker.discharge_rises == discharges,
            $sformatf("%s: %0d discharge pulses, expected none", pulse, direct_checker.discharge_rises - discharges));
    end else begin
      length = direct_checker.tap_change - direct_checker.tap_change_before;
      check(direct_checker.tap_changes == taps + 2 && length == rises * 2.0 * DIRECT_HALF &&
            direct_tap_sel === level_tap(from_code),
            $sformatf("%s: tap_sel %b after %0d changes, away for %t, expected two changes %0d periods apart",
                      pulse, direct_tap_sel, direct_checker.tap_changes - taps, length, rises));
      length = direct_checker.discharge_fall - direct_checker.discharge_rise;
      if (rises == 1)
        check(direct_checker.discharge_rises == discharges + 1 && length == 4.0 * DIRECT_HALF,
              $sformatf("%s: %0d discharge pulses, the last of %t, expected one of two periods", pulse,
                        direct_checker.discharge_rises - discharges, length));
      else
        check(direct_checker.discharge_rises == discharges + 2 && length == 2.0 * DIRECT_HALF,
              $sformatf("%s: %0d discharge pulses, the last of %t, expected two of one period each", pulse,
                        direct_checker.discharge_rises - discharges, length));
    end
    check(direct_discharge === 1'b0, $sformatf("%s: discharge low after the pulse", pulse));
    #4;
  endtask

  // Drive the direct code and below fall by fall and check discharge after each fall
  // Character n of each string belongs to the n-th clock fall of the run. A digit in codes is driven onto the
  // select inputs 5 ns into the high phase before that fall, so a change sets discharge two falls later, at the
  // fall after the tap moves. levels gives below at each fall and expected the discharge just after it.
  task automatic window_run(input string what, input string codes, input string levels, input string expected);
    check(codes.len() == levels.len() && levels.len() == expected.len(),
          $sformatf("%s: pattern lengths %0d, %0d and %0d differ", what, codes.len(), levels.len(), expected.len()));
    for (int fall = 0; fall < levels.len(); fall++) begin
      @(posedge direct_clk);
      #5;
      if (codes[fall] != ".") {direct_sel1, direct_sel0} = 2'(codes[fall] - "0");
      direct_below = (levels[fall] == "1");
      @(negedge direct_clk);
      #1 check(direct_discharge === (expected[fall] == "1"),
               $sformatf("%s: discharge %b at fall %0d with below %b, expected %s", what, direct_discharge, fall,
                         direct_below, expected.substr(fall, fall)));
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
    int taps;
    int discharges;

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

    // Step every code to every other code
    begin_case("code_steps");
    start_direct(2'b00);
    count = 0;
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (to != from) begin
          move_code(2'(from));
          step_code(2'(to), 0, 1'b0);
          count++;
        end
    end_case($sformatf("%0d steps, every code to every other", count));

    // Step the rail up
    // The rail regulates at the old trip, so below is low as the code changes, and it is below the new trip
    // once the tap moves.
    begin_case("discharge_up_steps");
    count = 0;
    for (int from = 3; from > 0; from--)
      for (int to = from - 1; to >= 0; to--) begin
        move_code(2'(from));
        repeat (6) begin
          @(direct_clk);
          #(2 + {$random(seed)} % 17) direct_below = $random(seed);
        end
        @(negedge direct_clk);
        #5 direct_below = 1'b0;
        step_code(2'(to), 0, 1'b0);
        count++;
      end
    end_case($sformatf("%0d up-steps, discharge one clock period each", count));

    // Step the rail down
    // below stays low while the rail falls to the new trip, for longer the larger the step.
    begin_case("discharge_down_steps");
    count = 0;
    samples = 0;
    for (int from = 0; from < 3; from++)
      for (int to = from + 1; to < 4; to++) begin
        move_code(2'(from));
        step_code(2'(to), 3 + 5 * (to - from), 1'b1);
        count++;
        samples += 3 + 5 * (to - from);
      end
    end_case($sformatf("%0d down-steps, %0d low samples held in all, below pulsed high between samples", count,
                       samples));

    // Hold a code through en toggles
    begin_case("code_through_en");
    count = 0;
    for (int code = 1; code < 4; code++) begin
      move_code(2'(code));

      // Drop en in the low phase and stop the clock
      @(negedge direct_clk);
      #5;
      direct_en = 1'b0;
      direct_run = 1'b0;
      #1 check(direct_tap_sel === 4'b0001 && direct_discharge === 1'b0,
               $sformatf("code %s: tap_sel %b and discharge %b 1 ns after en falls", level_name(2'(code)),
                         direct_tap_sel, direct_discharge));
      #200 check(direct_tap_sel === 4'b0001 && direct_discharge === 1'b0 && direct_code() == 2'(code),
                 $sformatf("code %s held: tap_sel %b and discharge %b 200 ns into the reset",
                           level_name(2'(code)), direct_tap_sel, direct_discharge));

      // Release with the code held
      for (int release_count = 0; release_count < 2; release_count++) begin
        discharges = direct_checker.discharge_rises;
        direct_en = 1'b1;
        direct_run = 1'b1;
        @(posedge direct_clk);
        #1 check(direct_tap_sel === 4'b0001, $sformatf("tap_sel %b at the first rise after the release",
                                                       direct_tap_sel));
        @(posedge direct_clk);
        #1 check(direct_tap_sel === level_tap(2'(code)),
                 $sformatf("tap_sel %b at the second rise after the release, expected %b", direct_tap_sel,
                           level_tap(2'(code))));
        @(negedge direct_clk);
        #1 check(direct_discharge === 1'b1, "discharge set as the held code reaches the tap");
        @(negedge direct_clk);
        #1 check(direct_discharge === 1'b0 && direct_checker.discharge_rises == discharges + 1,
                 "one discharge period after the release, below high");

        // Drop en in the high phase with the clock running
        @(posedge direct_clk);
        #5 direct_en = 1'b0;
        #1 check(direct_tap_sel === 4'b0001 && direct_discharge === 1'b0,
                 $sformatf("tap_sel %b and discharge %b 1 ns after en falls in the high phase", direct_tap_sel,
                           direct_discharge));
        repeat (10) begin
          @(direct_clk);
          #1 check(direct_tap_sel === 4'b0001 && direct_discharge === 1'b0,
                   $sformatf("tap_sel %b and discharge %b with en low and the clock running", direct_tap_sel,
                             direct_discharge));
        end
        @(negedge direct_clk);
        #5;
        count++;
      end
      direct_en = 1'b1;
      repeat (4) @(negedge direct_clk);
      #5;
    end

    // Drop en in the middle of a down-step
    move_code(2'b00);
    @(negedge direct_clk);
    #5 {direct_sel1, direct_sel0} = 2'b11;
    repeat (2) @(posedge direct_clk);
    #1 direct_below = 1'b0;
    repeat (4) @(negedge direct_clk);
    #5;
    check(direct_discharge === 1'b1, "discharge held in a down-step before en falls");
    direct_en = 1'b0;
    #1 check(direct_discharge === 1'b0 && direct_tap_sel === 4'b0001,
             $sformatf("discharge %b and tap_sel %b 1 ns after en falls in a down-step", direct_discharge,
                       direct_tap_sel));
    #100;

    // Release with the rail still above the trip
    discharges = direct_checker.discharge_rises;
    @(negedge direct_clk);
    #5 direct_en = 1'b1;
    repeat (2) @(posedge direct_clk);
    #1 check(direct_tap_sel === 4'b1000, $sformatf("tap_sel %b at the second rise after the release", direct_tap_sel));
    repeat (6) @(negedge direct_clk);
    #1 check(direct_discharge === 1'b1, "discharge held after the release while below is low");
    @(posedge direct_clk);
    #5 direct_below = 1'b1;
    @(negedge direct_clk);
    #1 check(direct_discharge === 1'b0 && direct_checker.discharge_rises == discharges + 1,
             "one discharge after the release, ended by the first sample with below high");
    count++;
    end_case($sformatf("%0d releases with the code held, one of them in a down-step", count));

    // Change the code while en is low
    begin_case("code_while_en_low");
    move_code(2'b01);
    @(negedge direct_clk);
    #5;
    direct_en = 1'b0;
    direct_run = 1'b0;
    #100 {direct_sel1, direct_sel0} = 2'b11;
    #100 check(direct_tap_sel === 4'b0001 && direct_discharge === 1'b0,
               $sformatf("tap_sel %b and discharge %b after a change with the clock stopped", direct_tap_sel,
                         direct_discharge));

    // Change it again with the clock running
    taps = direct_checker.tap_changes;
    direct_run = 1'b1;
    repeat (3) @(posedge direct_clk);
    #5 {direct_sel1, direct_sel0} = 2'b10;
    repeat (8) begin
      @(direct_clk);
      #1 check(direct_tap_sel === 4'b0001 && direct_discharge === 1'b0,
               $sformatf("tap_sel %b and discharge %b after a change with en low and the clock running",
                         direct_tap_sel, direct_discharge));
    end
    check(direct_checker.tap_changes == taps, "no tap change while en is low");

    // Release on the new code
    discharges = direct_checker.discharge_rises;
    @(negedge direct_clk);
    #5 direct_en = 1'b1;
    @(posedge direct_clk);
    #1 check(direct_tap_sel === 4'b0001, $sformatf("tap_sel %b at the first rise after the release", direct_tap_sel));
    @(posedge direct_clk);
    #1 check(direct_tap_sel === 4'b0100, $sformatf("tap_sel %b at the second rise after the release, expected 0100",
                                                   direct_tap_sel));
    @(negedge direct_clk);
    #1 check(direct_discharge === 1'b1, "discharge set as the new code reaches the tap");
    @(negedge direct_clk);
    #1 check(direct_discharge === 1'b0 && direct_checker.discharge_rises == discharges + 1,
             "one discharge period after the release, below high");

    // Return to 00 while en is low
    @(negedge direct_clk);
    #5 direct_en = 1'b0;
    #20 {direct_sel1, direct_sel0} = 2'b00;
    taps = direct_checker.tap_changes;
    discharges = direct_checker.discharge_rises;
    @(negedge direct_clk);
    #5 direct_en = 1'b1;
    repeat (8) @(negedge direct_clk);
    #1 check(direct_checker.tap_changes == taps && direct_tap_sel === 4'b0001 &&
             direct_checker.discharge_rises == discharges,
             $sformatf("release on 00 after 10: %0d tap changes and %0d discharge pulses, expected none",
                       direct_checker.tap_changes - taps, direct_checker.discharge_rises - discharges));
    end_case("changes with the clock stopped and running, releases on 10 and 00");

    // Pulse the code within one clock period
    begin_case("code_pulse_one_period");
    count = 0;
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (to != from) begin
          move_code(2'(from));
          pulse_code(2'(to), 10.0, 0);
          pulse_code(2'(to), 30.0, 1);
          pulse_code(2'(to), 50.0, 1);
          count += 3;
        end
    end_case($sformatf("%0d pulses of 10, 30 and 50 ns", count));

    // Pulse the code within two clock periods
    begin_case("code_pulse_two_periods");
    count = 0;
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (to != from) begin
          move_code(2'(from));
          pulse_code(2'(to), 60.0, 2);
          pulse_code(2'(to), 90.0, 2);
          count += 2;
        end

    // Pulse a down-step while the rail is above the new trip
    // Each change of code_sync sets discharge again, so one pulse covers both changes and the hold.
    move_code(2'b00);
    discharges = direct_checker.discharge_rises;
    @(negedge direct_clk);
    #5 {direct_sel1, direct_sel0} = 2'b11;
    #60 {direct_sel1, direct_sel0} = 2'b00;
    @(posedge direct_clk);
    #1 direct_below = 1'b0;
    repeat (10) @(negedge direct_clk);
    @(posedge direct_clk);
    #5 direct_below = 1'b1;
    @(negedge direct_clk);
    #1;
    when = direct_checker.discharge_fall - direct_checker.discharge_rise;
    check(direct_discharge === 1'b0 && direct_checker.discharge_rises == discharges + 1 && when == 22.0 * DIRECT_HALF,
          $sformatf("60 ns pulse 00 to 11 with below low: %0d discharge pulses, the last of %t, expected one of 11 periods",
                    direct_checker.discharge_rises - discharges, when));
    count++;
    end_case($sformatf("%0d pulses of 60 and 90 ns", count));

    // Check the settle window
    // The window covers the 31 falls after the one that sets discharge, falls 3 to 33 of a run that changes
    // the code at fall 0. Each run starts on a settled code with discharge low. The falls of the patterns are
    // numbered as below.
    //          0         1         2         3         4         5
    //          012345678901234567890123456789012345678901234567890123
    begin_case("settle_window");
    count = 0;
    discharges = direct_checker.discharge_rises;
    settle_code();

    // Restart the sink in a down-step
    window_run("00 to 11, below high twice",
               "3........................................",
               "11000001100000011111001111111111111100111",
               "00111110011111100000110000000000000000000");
    check(direct_checker.discharge_rises == discharges + 3,
          $sformatf("00 to 11: %0d discharge pulses, expected 3", direct_checker.discharge_rises - discharges));
    count++;

    // End the window with the rail above the trip
    move_code(2'b00);
    window_run("00 to 11, below low past the window",
               "3............................................",
               "110000000000000000000000000000000000000001000",
               "001111111111111111111111111111111111111110000");
    count++;

    // End the window on a high sample
    move_code(2'b00);
    window_run("00 to 10, below high at the last window fall",
               "2......................................",
               "110000000000000000000000000000000100001",
               "001111111111111111111111111111111000000");
    count++;

    // Restart the sink at the last window fall
    move_code(2'b00);
    window_run("00 to 01, below low again at the last window fall",
               "1......................................",
               "110000000000000000000000000000001000010",
               "001111111111111111111111111111110111100");
    count++;

    // Change the code inside the window
    // The second change sets discharge at fall 17 and starts a window of falls 18 to 48.
    move_code(2'b00);
    window_run("00 to 10 to 11",
               "2..............3......................................",
               "110000000000000000000111111111111111111100111111000100",
               "001111111111111111111000000000000000000011000000111000");
    count++;

    // Return to the old code inside the window
    // The return sets discharge at fall 10 and starts a window of falls 11 to 41.
    move_code(2'b00);
    window_run("00 to 11 and back",
               "3.......0....................................",
               "110000000011111111111111111111111111110111001",
               "001111111110000000000000000000000000001000000");
    count++;

    // Drop en inside the window and release on 00
    // en low clears code_applied to 00, so the release on 00 starts no window, and below low must not set
    // discharge.
    move_code(2'b00);
    window_run("00 to 11 before en falls",
               "3..........",
               "11000000000",
               "00111111111");
    #4 direct_en = 1'b0;
    #1 check(direct_discharge === 1'b0 && direct.settle_count === 5'd0 && direct.code_applied === 2'b00,
             $sformatf("discharge %b, settle_count %0d and code_applied %b 1 ns after en falls in the window",
                       direct_discharge, direct.settle_count, direct.code_applied));
    #20 {direct_sel1, direct_sel0} = 2'b00;
    repeat (3) @(negedge direct_clk);
    #5 direct_en = 1'b1;
    window_run("release on 00 after en fell in the window",
               "............",
               "000000000000",
               "000000000000");
    count++;

    // Drop en inside the window and release on the new code
    // The release sets discharge at its second fall and starts a whole window of falls 2 to 32.
    settle_code();
    window_run("00 to 11 before en falls again",
               "3..........",
               "11000000000",
               "00111111111");
    #4 direct_en = 1'b0;
    #1 check(direct_discharge === 1'b0 && direct.settle_count === 5'd0,
             $sformatf("discharge %b and settle_count %0d 1 ns after en falls in the window", direct_discharge,
                       direct.settle_count));
    repeat (3) @(negedge direct_clk);
    #5 direct_en = 1'b1;
    window_run("release on 11 after en fell in the window",
               ".....................................",
               "0000000000000000000000000000000100001",
               "0111111111111111111111111111111011110");
    count++;
    settle_code();
    end_case($sformatf("%0d runs, %0d discharge pulses", count, direct_checker.discharge_rises - discharges));

    // Drive the code, below and en at random
    // Every change lands 2 to 18 ns after a clock edge, so the reference and the flops see the same value.
    begin_case("code_random");
    taps = direct_checker.tap_changes;
    discharges = direct_checker.discharge_rises;
    edges = 0;
    for (int event_count = 0; event_count < 600; event_count++) begin
      @(direct_clk);
      #(2 + {$random(seed)} % 17);
      case ({$random(seed)} % 16)
        0:       begin
                   direct_en = ~direct_en;
                   edges++;
                 end
        1, 2, 3: {direct_sel1, direct_sel0} = $random(seed);
        default: direct_below = $random(seed);
      endcase
    end
    @(negedge direct_clk);
    #5 direct_en = 1'b1;
    direct_below = 1'b1;
    repeat (4) @(negedge direct_clk);
    #1 check(direct_discharge === 1'b0 && direct_tap_sel === level_tap(direct_code()),
             "discharge low and tap_sel on the code after the random run");
    taps = direct_checker.tap_changes - taps;
    discharges = direct_checker.discharge_rises - discharges;
    check(taps > 20 && discharges > 10, $sformatf("%0d tap changes and %0d discharge pulses in the random run", taps,
                                                   discharges));
    stop_direct();
    {direct_sel1, direct_sel0} = 2'b00;
    end_case($sformatf("600 events, %0d en changes, %0d tap changes, %0d discharge pulses", edges, taps, discharges));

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
