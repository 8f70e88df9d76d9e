// tfb_buffer real-number model

`timescale 1ns / 1ps

// The defaults are the model bench's parameters at tt, with the core extracted.
module tfb_buffer_model #(
  // loop bench, AC with the loop broken at inn, fitted from 100 kHz to 60 MHz to
  // L(s) = wgbw / s * (1 + s / wz) * wn^2 / (s^2 + 2 zeta wn s + wn^2) * exp(-s td)
  parameter real GBW_HZ = 9.945e6,
  parameter real ZERO_HZ = 1.49e7,
  parameter real PAIR_HZ = 2.177e7,
  parameter real PAIR_DAMPING = 0.6595,
  parameter real DELAY_NS = 4.009,

  // the same loop with IQ moved down and up by a current across the floating pair
  parameter real IQ_LOW_RATIO = 0.8478,
  parameter real GBW_IQ_LOW_HZ = 9.827e6,
  parameter real ZERO_IQ_LOW_HZ = 1.531e7,
  parameter real PAIR_IQ_LOW_HZ = 2.054e7,
  parameter real PAIR_DAMPING_IQ_LOW = 0.699,
  parameter real IQ_HIGH_RATIO = 1.224,
  parameter real GBW_IQ_HIGH_HZ = 1.007e7,
  parameter real ZERO_IQ_HIGH_HZ = 1.447e7,
  parameter real PAIR_IQ_HIGH_HZ = 2.338e7,
  parameter real PAIR_DAMPING_IQ_HIGH = 0.6158,

  // model_ac run: IQ's slow mode, iq / IQ = -IQ_MODE_PER_V * s tau / (1 + s tau) * out
  parameter real IQ_MODE_PER_V = 5.302,
  parameter real IQ_MODE_TAU_NS = 103.8,

  // model_ac run: the in pin's capacitance at 1 MHz, and the source resistance that drives
  // it, 1 kOhm as in the benches
  parameter real IN_CAP_F = 5.296e-12,
  parameter real SOURCE_OHM = 1.0e3,

  // model_slew run, 0.8 to 1.25 V steps, 20 to 80 percent
  parameter real SLEW_RISE_V_PER_US = 4.966,
  parameter real SLEW_FALL_V_PER_US = 5.484,

  // offset bench, out - in in each held state and the mean over whole chop periods
  parameter real OFFSET_A_V = -3.32e-6,
  parameter real OFFSET_B_V = -3.345e-6,
  parameter real CHOP_MEAN_V = -4.516e-6,

  // slowest chclk that counts as running, 400 kHz
  parameter real CHOP_PERIOD_MAX_NS = 2500.0,

  // model_swing run, in swept rail to rail, load to 1.0 V
  parameter real OUT_LOW_V = 0.1964,
  parameter real OUT_HIGH_DROP_V = 2.67e-3,

  // drive bench, out forced 0.3 V from each rail
  parameter real SOURCE_MAX_A = 1.798e-2,
  parameter real SINK_MAX_A = 2.171e-2,

  // powerdown bench, load to vss
  parameter real IDD_POWERDOWN_A = 8.444e-9,

  // model_modes run, vdd plus vddo with no load current, test bus under its tester load
  parameter real IDD_NORMAL_A = 2.37e-4,
  parameter real IDD_IQMON_A = 2.469e-4,
  parameter real IDD_VGMON_A = 2.549e-4,
  parameter real IATEST_A = 6.352e-6,
  parameter real GATE_P_V = 1.31,
  parameter real GATE_N_V = 0.5138,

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

  // delay line of the loop, up to 100 ns
  localparam int DELAY_MAX = 2000;
  localparam int DELAY_ROUNDED = $rtoi(DELAY_NS / TIME_STEP_NS + 0.5);
  localparam int DELAY_STEPS = DELAY_ROUNDED < 1 ? 1 : (DELAY_ROUNDED > DELAY_MAX ? DELAY_MAX : DELAY_ROUNDED);
  localparam real SOURCE_TAU = SOURCE_OHM * IN_CAP_F;

  real in_pin;
  real integrator;
  real lead;
  real delayed;
  real delay_line [0:DELAY_MAX-1];
  int delay_index;
  real error;
  real slew;
  real rate;
  real slope;
  real accel;
  real next_out;
  real load_current;
  real sourced;

  // loop at the present IQ
  real iq_shift;
  real iq_ratio;
  real wgbw;
  real wz;
  real wn;
  real zeta;

  // chopper state, A after power-down
  logic chop_b;
  realtime last_edge;
  realtime clock_period;
  int edges;
  real offset;

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // a loop figure at an IQ ratio, linear through its readings at the low, rest and high IQ,
  // and held beyond them
  function automatic real at_iq(input real ratio, input real low, input real rest, input real high);
    if (ratio < 1.0)
      return rest + (low - rest) * clamp((1.0 - ratio) / (1.0 - IQ_LOW_RATIO), 0.0, 1.0);
    return rest + (high - rest) * clamp((ratio - 1.0) / (IQ_HIGH_RATIO - 1.0), 0.0, 1.0);
  endfunction

  // rest the loop at a level
  task automatic rest_at(input real level);
    in_pin = in;
    integrator = level;
    out = level;
    slope = 0.0;
    iq_shift = 0.0;
    for (int i = 0; i < DELAY_STEPS; i++)
      delay_line[i] = level;
    delay_index = 0;
  endtask

  initial begin
    rest_at(0.0);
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
  // The source charges the in pin's capacitance. The first integrator is the Miller stage, fed
  // by the input pair's tanh current, so its rate rises as wgbw at small error and limits at
  // the slew rate. The nulling zero leads it, the delay stands for the poles above the
  // crossover, and the output pole pair follows. The output stage bounds both the load current
  // and the level.
  // The first stage moves gn at once while gp follows through the gate-coupling capacitor and
  // the floating pair, so each output slope moves gp - gn, which sets IQ. IQ falls after a
  // rising step and rises after a falling one, and returns over IQ_MODE_TAU_NS. The loop's
  // figures follow IQ, which makes the step's ringing depend on its direction.
  always #(TIME_STEP_NS) begin
    if (pd) begin
      rest_at(load_return);
    end else begin
      // source and pin
      if (SOURCE_TAU > 0.0)
        in_pin = in_pin + (in - in_pin) * (1.0 - $exp(-DT / SOURCE_TAU));
      else
        in_pin = in;

      // offset of the present state
      // While chclk runs, each state carries the residual that moves the mean over whole
      // periods to CHOP_MEAN_V. A clock with no rising edge for one and a half periods is held.
      offset = chop_b ? OFFSET_B_V : OFFSET_A_V;
      if (clock_period > 0.0 && clock_period < CHOP_PERIOD_MAX_NS
          && $realtime - last_edge < 1.5 * clock_period)
        offset = offset + CHOP_MEAN_V - 0.5 * (OFFSET_A_V + OFFSET_B_V);

      // loop figures at the present IQ
      iq_ratio = 1.0 + iq_shift;
      wgbw = TWO_PI * at_iq(iq_ratio, GBW_IQ_LOW_HZ, GBW_HZ, GBW_IQ_HIGH_HZ);
      wz = TWO_PI * at_iq(iq_ratio, ZERO_IQ_LOW_HZ, ZERO_HZ, ZERO_IQ_HIGH_HZ);
      wn = TWO_PI * at_iq(iq_ratio, PAIR_IQ_LOW_HZ, PAIR_HZ, PAIR_IQ_HIGH_HZ);
      zeta = at_iq(iq_ratio, PAIR_DAMPING_IQ_LOW, PAIR_DAMPING, PAIR_DAMPING_IQ_HIGH);

      // Miller stage and nulling zero
      error = in_pin + offset - out;
      slew = (error > 0.0 ? SLEW_RISE_V_PER_US : SLEW_FALL_V_PER_US) * 1.0e6;
      rate = slew * $tanh(wgbw * error / slew);
      integrator = integrator + rate * DT;
      lead = integrator + rate / wz;

      // delay
      delayed = delay_line[delay_index];
      delay_line[delay_index] = lead;
      delay_index = (delay_index + 1) % DELAY_STEPS;

      // output pole pair, within the output stage's current and swing
      accel = wn * wn * (delayed - out) - 2.0 * zeta * wn * slope;
      slope = slope + accel * DT;
      load_current = (out - load_return) / LOAD_OHM;
      slope = clamp(slope, (-SINK_MAX_A - load_current) / LOAD_F, (SOURCE_MAX_A - load_current) / LOAD_F);
      next_out = out + slope * DT;
      out = clamp(next_out, OUT_LOW_V, vdd - OUT_HIGH_DROP_V);
      if (out != next_out)
        slope = 0.0;

      // IQ's slow mode
      iq_shift = iq_shift + (-IQ_MODE_PER_V * slope - iq_shift / (IQ_MODE_TAU_NS * 1.0e-9)) * DT;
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
