// budboost real-number model

`timescale 1ns / 1ps

module bb_model #(
  parameter real STEP_NS       = 0.2,
  parameter real PERIOD_NS     = 50.0,     // ring oscillator period
  parameter real PUMP_VOC      = 8.4,      // pump line through its two fitted points, rail at zero current, V
  parameter real PUMP_ROUT     = 4.6e3,    // and its slope at the ring frequency, ohm
  parameter real TRIP          = 4.95,     // rail at which below changes at code 00, V
  parameter real TRIP1         = 4.455,    // at code 01
  parameter real TRIP2         = 3.96,     // at code 10
  parameter real TRIP3         = 3.465,    // at code 11
  parameter real DELAY_FALL_NS = 10.0,     // below falls after the rail rises through the trip
  parameter real DELAY_RISE_NS = 10.0,     // below rises after the rail falls through the trip
  parameter real C_RAIL        = 470e-12,  // reservoir and every other capacitance on the rail, F
  parameter real R_RAIL        = 880e3,    // divider and leakage from the rail at code 00, ohm
  parameter real R_RAIL1       = R_RAIL,   // at code 01
  parameter real R_RAIL2       = R_RAIL,   // at code 10
  parameter real R_RAIL3       = R_RAIL,   // at code 11
  parameter real R_SINK        = 12e3,     // rail sink while discharge and en are high, ohm
  parameter real C_LOAD        = 20e-12,   // load switch gate of each output, F
  parameter real I_LOAD        = 20e-6,    // load current of each output while on, A
  parameter real SINK_KNEE     = 0.05,     // load current falls as tanh(Vload / SINK_KNEE) near ground, V
  parameter real RISE_NS       = 75.0,     // driver 10 to 90% rise into C_LOAD
  parameter real FALL_NS       = 20.0,     // driver 90 to 10% fall
  parameter real RAIL_START    = 0.0,
  parameter real LOAD_START    = 0.0
) (
  input  logic       en,
  input  logic [1:0] sel,
  input  logic [4:0] sw,
  output logic       clk,
  output logic       below,
  output logic       pump_clk,
  output logic       pgood
);

  localparam int OUTPUTS = 5;

  real rail = RAIL_START;
  real load [0:OUTPUTS-1];
  real drive [0:OUTPUTS-1];
  real drive_total = 0.0;
  real cross_time = 0.0;
  real trip = TRIP;
  real r_rail = R_RAIL;
  real sink = 0.0;
  logic rail_low = 1'b1;

  // A first-order edge covers 10 to 90% in ln(9) time constants
  localparam real TAU_RISE = RISE_NS * 1e-9 / $ln(9.0);
  localparam real TAU_FALL = FALL_NS * 1e-9 / $ln(9.0);
  localparam real STEP = STEP_NS * 1e-9;
  localparam real PERIOD = PERIOD_NS * 1e-9;

  initial begin
    clk = 1'b0;
    below = 1'b1;
    for (int k = 0; k < OUTPUTS; k++) begin
      load[k] = LOAD_START;
      drive[k] = 0.0;
    end
  end

  // Ring oscillator
  // The clock rests low while en is low and finishes a high phase already started, like bb_osc.
  always begin
    wait (en === 1'b1);
    #(PERIOD_NS / 2);
    if (en === 1'b1) begin
      clk = 1'b1;
      #(PERIOD_NS / 2) clk = 1'b0;
    end
  end

  // Controller RTL
  logic [3:0] tap_sel;
  logic       discharge;

  bb_ctrl ctrl (
    .clk       (clk),
    .en        (en),
    .below     (below),
    .sel0      (sel[0]),
    .sel1      (sel[1]),
    .pump_clk  (pump_clk),
    .pgood     (pgood),
    .tap_sel   (tap_sel),
    .discharge (discharge)
  );

  // Pump charge per gated cycle
  // dQ = (Voc - Vrail) / (Rout f), into the rail capacitance
  always @(posedge pump_clk)
    rail = rail + (PUMP_VOC - rail) * PERIOD / (PUMP_ROUT * C_RAIL);

  // Rail, load node and comparator on a fixed step
  always begin
    #(STEP_NS);

    // Drivers onto the load switch gates
    drive_total = 0.0;
    for (int k = 0; k < OUTPUTS; k++) begin
      if (en === 1'b1 && sw[k] === 1'b1) begin
        drive[k] = C_LOAD * (rail - load[k]) / TAU_RISE;
        load[k] = load[k] + (drive[k] - I_LOAD * $tanh(load[k] / SINK_KNEE)) * STEP / C_LOAD;
      end else begin
        drive[k] = 0.0;
        load[k] = load[k] - load[k] * STEP / TAU_FALL;
      end
      drive_total = drive_total + drive[k];
    end

    // Divider tap and sink
    case (tap_sel)
      4'b0010: begin trip = TRIP1; r_rail = R_RAIL1; end
      4'b0100: begin trip = TRIP2; r_rail = R_RAIL2; end
      4'b1000: begin trip = TRIP3; r_rail = R_RAIL3; end
      default: begin trip = TRIP;  r_rail = R_RAIL;  end
    endcase
    sink = (en === 1'b1 && discharge === 1'b1) ? rail / R_SINK : 0.0;

    // Rail discharge by the divider, the sink and the drivers
    // C dV/dt = -(Vrail / Rrail + Vrail / Rsink + Idrive)
    rail = rail - (rail / r_rail + sink + drive_total) * STEP / C_RAIL;

    // Comparator
    // below follows the rail one delay after it crosses the trip, and a crossing that reverses
    // inside the delay is lost.
    if ((rail < trip) != rail_low) begin
      rail_low = (rail < trip);
      cross_time = $realtime;
    end
    if (below !== rail_low && $realtime - cross_time >= (rail_low ? DELAY_RISE_NS : DELAY_FALL_NS))
      below = rail_low;
  end

endmodule
