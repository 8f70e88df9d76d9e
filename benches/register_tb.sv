// Test register testbench

`timescale 1ns / 1ps

module register_tb;

  localparam real HALF_PERIOD_NS = 25.0;
  localparam real SETTLE_NS = 1000.0;
  localparam real TIME_LIMIT_NS = 1.0e6;

  localparam int NORMAL = 0;
  localparam int POWER_DOWN = 1;
  localparam int IQ_MONITOR = 2;
  localparam int GATE_MONITOR = 3;

  logic tck, rst_n, ten, tdi;
  logic tdo, pd, iqmon, vgmon;

  real vdd, vin, load_return;
  real out, idd, iatest, tbus_p, tbus_n;
  logic out_hiz, tbus_hiz;

  int failures = 0;
  int mode;
  logic [3:0] shadow;
  bit [5:0] unknown_after_reset;

  tfb_testreg testreg (
    .tck(tck), .rst_n(rst_n), .ten(ten), .tdi(tdi),
    .tdo(tdo), .pd(pd), .iqmon(iqmon), .vgmon(vgmon)
  );

  tfb_buffer_model model (
    .vdd(vdd), .in(vin), .load_return(load_return),
    .pd(pd), .iqmon(iqmon), .vgmon(vgmon), .chclk(1'b0),
    .out(out), .out_hiz(out_hiz), .idd(idd), .iatest(iatest),
    .tbus_p(tbus_p), .tbus_n(tbus_n), .tbus_hiz(tbus_hiz)
  );

  function automatic string mode_name(input int which);
    case (which)
      NORMAL: return "normal";
      POWER_DOWN: return "power-down";
      IQ_MONITOR: return "iqmon";
      default: return "vgmon";
    endcase
  endfunction

  function automatic real idd_of(input int which);
    case (which)
      NORMAL: return model.IDD_NORMAL_A;
      POWER_DOWN: return model.IDD_POWERDOWN_A;
      IQ_MONITOR: return model.IDD_IQMON_A;
      default: return model.IDD_VGMON_A;
    endcase
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // report one check
  task automatic expect_bit(input string where, input string name, input logic value, input logic wanted);
    if (value !== wanted) begin
      failures++;
      $display("FAIL %s: %s is %b, expected %b", where, name, value, wanted);
    end
  endtask

  task automatic expect_near(input string where, input string name, input real value, input real wanted,
                             input real tolerance, input real scale, input string unit);
    if (magnitude(value - wanted) > tolerance) begin
      failures++;
      $display("FAIL %s: %s is %.3f %s, expected %.3f %s", where, name, value * scale, unit, wanted * scale, unit);
    end
  endtask

  // check the register and the model against one mode
  // The supply current carries the load current that out sources, so it is allowed 2 uA.
  task automatic check_mode(input int which, input string where);
    string label;
    label = {where, ", in ", mode_name(which)};
    expect_bit(label, "pd", pd, which == POWER_DOWN);
    expect_bit(label, "iqmon", iqmon, which == IQ_MONITOR);
    expect_bit(label, "vgmon", vgmon, which == GATE_MONITOR);
    expect_bit(label, "tdo", tdo, shadow[3]);
    expect_bit(label, "out_hiz", out_hiz, which == POWER_DOWN);
    expect_bit(label, "tbus_hiz", tbus_hiz, which != GATE_MONITOR);
    expect_near(label, "idd", idd, idd_of(which), 2.0e-6, 1.0e6, "uA");
    expect_near(label, "iatest", iatest, which == IQ_MONITOR ? model.IATEST_A : 0.0, 1.0e-9, 1.0e6, "uA");
    if (which == POWER_DOWN)
      expect_near(label, "out", out, load_return, 1.0e-3, 1.0e3, "mV");
    else
      expect_near(label, "out", out, vin, 5.0e-3, 1.0e3, "mV");
    if (which == GATE_MONITOR) begin
      expect_near(label, "tbus_p", tbus_p, model.GATE_P_V, 1.0e-3, 1.0e3, "mV");
      expect_near(label, "tbus_n", tbus_n, model.GATE_N_V, 1.0e-3, 1.0e3, "mV");
    end
  endtask

  // clock once, setting the inputs while tck is low
  task automatic clock(input logic enable, input logic data);
    ten = enable;
    tdi = data;
    if (enable === 1'b1)
      shadow = {shadow[2:0], data};
    #(HALF_PERIOD_NS) tck = 1'b1;
    #(HALF_PERIOD_NS) tck = 1'b0;
  endtask

  // shift a frame, then stop tck with ten still high
  task automatic shift_frame(input string bits);
    for (int index = 0; index < bits.len(); index++)
      clock(1'b1, bits[index] == "1");
  endtask

  // send a frame, then one edge with ten low, then stop tck
  // The outputs are checked before that edge and just after it, then again after the model has settled.
  task automatic send(input string bits, input int wanted, input string what);
    string where;
    where = {what, " (", bits, ")"};
    shift_frame(bits);
    #1 check_mode(mode, {where, ", before the latch edge"});
    clock(1'b0, 1'b0);
    #1 check_mode(wanted, {where, ", after the latch edge"});
    #(SETTLE_NS) check_mode(wanted, {where, ", with tck stopped"});
    mode = wanted;
  endtask

  // record outputs still unknown after reset
  // Each output is compared with 0 and 1 on its own, because Icarus 13 gives wrong answers for
  // $isunknown of a variable bit select.
  task automatic note_unknown(input string when, input int index, input string name, input logic value);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_after_reset[index] = 1'b1;
      $display("FAIL reset, %s: %s is unknown", when, name);
    end
  endtask

  task automatic sample_reset(input string when);
    note_unknown(when, 0, "tdo", tdo);
    note_unknown(when, 1, "pd", pd);
    note_unknown(when, 2, "iqmon", iqmon);
    note_unknown(when, 3, "vgmon", vgmon);
    note_unknown(when, 4, "out_hiz", out_hiz);
    note_unknown(when, 5, "tbus_hiz", tbus_hiz);
  endtask

  // stop a run that hangs, because the model's time step never lets the event queue empty
  initial begin
    #(TIME_LIMIT_NS);
    $display("FAIL the testbench did not finish within %.0f us", TIME_LIMIT_NS / 1000.0);
    $fatal(1);
  end

  initial begin
    vdd = 1.8;
    vin = 1.0;
    load_return = 1.0;

    // power up with registers and inputs unknown
    // A register output that is already known here has an initial value, which would hide a missing reset.
    $display("register: reset from power-up");
    #10;
    expect_bit("power-up, before reset", "tdo", tdo, 1'bx);
    expect_bit("power-up, before reset", "pd", pd, 1'bx);
    expect_bit("power-up, before reset", "iqmon", iqmon, 1'bx);
    expect_bit("power-up, before reset", "vgmon", vgmon, 1'bx);

    // assert reset with tck, ten and tdi unknown
    rst_n = 1'b0;
    #10 sample_reset("asserted with tck, ten and tdi unknown");

    // release reset with tdi unknown
    tck = 1'b0;
    ten = 1'b0;
    #20 rst_n = 1'b1;
    #10 sample_reset("released");
    clock(1'b0, 1'bx);
    clock(1'b0, 1'bx);
    #1 sample_reset("two tck edges later, ten low and tdi unknown");

    // let out settle from power-up
    shadow = '0;
    mode = NORMAL;
    #(SETTLE_NS) check_mode(NORMAL, "after reset");

    // step through the modes
    $display("register: every mode from one latch edge");
    send("1001", POWER_DOWN, "power-down frame");
    send("1010", IQ_MONITOR, "iqmon frame");
    send("1011", GATE_MONITOR, "vgmon frame");
    send("1000", NORMAL, "normal frame");

    // send frames that leave a valid key and mode in the shift register
    $display("register: frames that must not latch");
    send("0100", NORMAL, "wrong-key frame");
    send("1", NORMAL, "one-bit frame after a wrong key");
    send("011010", NORMAL, "six-bit frame");
    send("0110", NORMAL, "wrong-key frame");
    send("10", NORMAL, "two-bit frame after a wrong key");

    // send short and long frames
    $display("register: frame length");
    send("11001", NORMAL, "five-bit frame");
    send("101", NORMAL, "three-bit frame");
    send("1001", POWER_DOWN, "power-down frame");
    send("010", POWER_DOWN, "three-bit frame after a frame ending in 1");
    send("000000001011", POWER_DOWN, "twelve-bit frame");

    // give extra edges with ten low after the latch edge
    $display("register: extra tck edges");
    send("1011", GATE_MONITOR, "vgmon frame");
    clock(1'b0, 1'b1);
    #1 check_mode(GATE_MONITOR, "second edge with ten low and tdi high");
    clock(1'b0, 1'b0);
    #1 check_mode(GATE_MONITOR, "third edge with ten low");
    send("1010", IQ_MONITOR, "iqmon frame after extra edges");

    // reset two bits into a frame
    $display("register: reset inside a frame");
    send("1001", POWER_DOWN, "power-down frame");
    shift_frame("10");
    #5 rst_n = 1'b0;
    shadow = '0;
    mode = NORMAL;
    #1 check_mode(NORMAL, "reset two bits into a frame, no tck edge");
    ten = 1'b0;
    #20 rst_n = 1'b1;
    #(SETTLE_NS) check_mode(NORMAL, "reset two bits into a frame, released");
    send("1010", IQ_MONITOR, "iqmon frame after reset");

    // reset between the last bit and the latch edge
    shift_frame("1011");
    #5 rst_n = 1'b0;
    shadow = '0;
    mode = NORMAL;
    #1 check_mode(NORMAL, "reset before the latch edge, no tck edge");
    ten = 1'b0;
    #20 rst_n = 1'b1;
    clock(1'b0, 1'b0);
    #1 check_mode(NORMAL, "edge with ten low after a reset frame");
    send("1001", POWER_DOWN, "power-down frame after reset");
    send("1000", NORMAL, "normal frame");

    $display("bench_failures = %0d", failures);
    $display("reset_unknowns = %0d", $countones(unknown_after_reset));
    $finish(0);
  end

endmodule
