// tfb_buffer real-number model

`timescale 1ns / 1ps

// The defaults are the model bench's parameters at tt, with the core extracted.
module tfb_buffer_model #(
  // loop bench, AC with the loop broken at inn
  parameter real UGF_HZ = 1.339e7,
  parameter real POLE2_HZ = 1.891e7,

  // model_slew run, 0.8 to 1.25 V steps, 20 to 80 percent
  parameter real SLEW_RISE_V_PER_US = 7.363,
  parameter real SLEW_FALL_V_PER_US = 5.93,

  // offset bench, out - in in each held state and the mean over whole chop periods
  parameter real OFFSET_A_V = 9.179e-5,
  parameter real OFFSET_B_V = 9.179e-5,
  parameter real CHOP_MEAN_V = 2.793e-4,

  // slowest chclk that counts as running, 400 kHz
  parameter real CHOP_PERIOD_MAX_NS = 2500.0,

  // model_swing run, in swept rail to rail, load to 1.0 V
  parameter real OUT_LOW_V = 4.229e-3,
  parameter real OUT_HIGH_DROP_V = 4.192e-2,

  // drive bench, out forced 0.3 V from each rail
  parameter real SOURCE_MAX_A = 1.14e-2,
  parameter real SINK_MAX_A = 2.166e-2,

  // powerdown bench, load to vss
  parameter real IDD_POWERDOWN_A = 4.966e-9,

  // model_modes run, vdd plus vddo with no load current, test bus under its tester load
  parameter real IDD_NORMAL_A = 2.127e-4,
  parameter real IDD_IQMON_A = 2.226e-4,
  parameter real IDD_VGMON_A = 2.117e-4,
  parameter real IATEST_A = 6.352e-6,
  parameter real GATE_P_V = 1.316,
  parameter real GATE_N_V = 5.148e-1,

  // load for which the loop figures hold
  parameter real LOAD_OHM = 5.0e3,
  parameter real LOAD_F = 20.0e-12,

  parameter real TIME_STEP_NS = 0.05
) (
  input  real  vdd,
  input  real  in,
  input  real  load_return,
  input  logic pd,
  input  logic iqmon,
  input  logic vgmon,
  input  logic chclk,
  output real  out,
  output logic out_hiz,
  output real  idd,
  output real  iatest,
  output real  tbus_p,
  output real  tbus_n,
  output logic tbus_hiz
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real DT = TIME_STEP_NS * 1.0e-9;

  // two-pole loop L(s) = wgbw / s * wp2 / (s + wp2), crossing unity at UGF_HZ
  localparam real WP2 = TWO_PI * POLE2_HZ;
  localparam real WUGF = TWO_PI * UGF_HZ;
  localparam real WGBW = WUGF * $sqrt(1.0 + (WUGF / WP2) ** 2);

  real integrator;
  real error;
  real slew;
  real rate;
  real slope;
  real load_current;
  real sourced;

  // chopper state, A after power-down
  logic chop_b;
  realtime last_edge;
  realtime clock_period;
  int edges;
  real offset;

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  initial begin
    integrator = 0.0;
    out = 0.0;
    chop_b = 1'b0;
    last_edge = 0.0;
    clock_period = 0.0;
    edges = 0;
  end

  // divide chclk by two
  always @(posedge chclk or posedge pd) begin
    if (pd) begin
      chop_b <= 1'b0;
      clock_period <= 0.0;
      edges <= 0;
    end else begin
      chop_b <= !chop_b;
      if (edges > 0)
        clock_period <= $realtime - last_edge;
      edges <= edges + 1;
      last_edge <= $realtime;
    end
  end

  // step the loop
  // The first integrator is the Miller stage, fed by the input pair's tanh current, so its rate
  // rises as WGBW at small error and limits at the slew rate. The second pole follows it, and
  // the output stage bounds both the load current and the level.
  always #(TIME_STEP_NS) begin
    if (pd) begin
      integrator = load_return;
      out = load_return;
    end else begin
      // offset of the present state
      // While chclk runs, each state carries the residual that moves the mean over whole
      // periods to CHOP_MEAN_V. A clock with no rising edge for one and a half periods is held.
      offset = chop_b ? OFFSET_B_V : OFFSET_A_V;
      if (clock_period > 0.0 && clock_period < CHOP_PERIOD_MAX_NS
          && $realtime - last_edge < 1.5 * clock_period)
        offset = offset + CHOP_MEAN_V - 0.5 * (OFFSET_A_V + OFFSET_B_V);

      error = in + offset - out;
      slew = (error > 0.0 ? SLEW_RISE_V_PER_US : SLEW_FALL_V_PER_US) * 1.0e6;
      rate = slew * $tanh(WGBW * error / slew);
      integrator = integrator + rate * DT;

      slope = WP2 * (integrator - out);
      load_current = (out - load_return) / LOAD_OHM;
      slope = clamp(slope, (-SINK_MAX_A - load_current) / LOAD_F, (SOURCE_MAX_A - load_current) / LOAD_F);
      out = clamp(out + slope * DT, OUT_LOW_V, vdd - OUT_HIGH_DROP_V);
    end
  end

  // supply current by mode
  // A sourced load current is drawn from the supply too.
  always @* begin
    sourced = (out - load_return) / LOAD_OHM;
    sourced = sourced > 0.0 ? sourced : 0.0;
    if (pd)
      idd = IDD_POWERDOWN_A;
    else if (iqmon)
      idd = IDD_IQMON_A + sourced;
    else if (vgmon)
      idd = IDD_VGMON_A + sourced;
    else
      idd = IDD_NORMAL_A + sourced;
  end

  // test outputs
  assign out_hiz = pd;
  assign iatest = (iqmon && !pd) ? IATEST_A : 0.0;
  assign tbus_hiz = !(vgmon && !pd);
  assign tbus_p = tbus_hiz ? 0.0 : GATE_P_V;
  assign tbus_n = tbus_hiz ? 0.0 : GATE_N_V;

endmodule
