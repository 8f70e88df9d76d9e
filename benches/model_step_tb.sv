// 50 mV steps of tfb_buffer_model, up from 1.0 V and back down

`timescale 1ns / 1ps

module model_step_tb;

  `include "model_params.svh"

  localparam real STEP_NS = 2000.0;
  localparam real BACK_NS = 3500.0;
  localparam real EDGE_NS = 1.0;
  localparam real END_NS = 5000.0;
  localparam real SAMPLE_NS = 0.2;

  real in = 1.0;
  real out;
  real idd;
  real iatest;
  real tbus_p;
  real tbus_n;
  logic out_hiz;
  logic tbus_hiz;
  integer record;

  tfb_buffer_model #(
    .GBW_HZ(GBW_HZ), .ZERO_HZ(ZERO_HZ), .PAIR_HZ(PAIR_HZ), .PAIR_DAMPING(PAIR_DAMPING),
    .DELAY_NS(DELAY_NS),
    .IQ_LOW_RATIO(IQ_LOW_RATIO), .GBW_IQ_LOW_HZ(GBW_IQ_LOW_HZ), .ZERO_IQ_LOW_HZ(ZERO_IQ_LOW_HZ),
    .PAIR_IQ_LOW_HZ(PAIR_IQ_LOW_HZ), .PAIR_DAMPING_IQ_LOW(PAIR_DAMPING_IQ_LOW),
    .IQ_HIGH_RATIO(IQ_HIGH_RATIO), .GBW_IQ_HIGH_HZ(GBW_IQ_HIGH_HZ), .ZERO_IQ_HIGH_HZ(ZERO_IQ_HIGH_HZ),
    .PAIR_IQ_HIGH_HZ(PAIR_IQ_HIGH_HZ), .PAIR_DAMPING_IQ_HIGH(PAIR_DAMPING_IQ_HIGH),
    .IQ_MODE_PER_V(IQ_MODE_PER_V), .IQ_MODE_TAU_NS(IQ_MODE_TAU_NS),
    .IN_CAP_F(IN_CAP_F), .SOURCE_OHM(SOURCE_OHM),
    .SLEW_RISE_V_PER_US(SLEW_RISE_V_PER_US), .SLEW_FALL_V_PER_US(SLEW_FALL_V_PER_US),
    .OFFSET_A_V(OFFSET_A_V), .OFFSET_B_V(OFFSET_B_V), .CHOP_MEAN_V(CHOP_MEAN_V),
    .OUT_LOW_V(OUT_LOW_V), .OUT_HIGH_DROP_V(OUT_HIGH_DROP_V),
    .SOURCE_MAX_A(SOURCE_MAX_A), .SINK_MAX_A(SINK_MAX_A),
    .IDD_NORMAL_A(IDD_NORMAL_A), .IDD_POWERDOWN_A(IDD_POWERDOWN_A),
    .IDD_IQMON_A(IDD_IQMON_A), .IDD_VGMON_A(IDD_VGMON_A),
    .IATEST_A(IATEST_A), .GATE_P_V(GATE_P_V), .GATE_N_V(GATE_N_V)
  ) model (
    .vdd(VDD_V), .in(in), .load_return(1.0), .pd(1'b0), .iqmon(1'b0), .vgmon(1'b0), .chclk(1'b0),
    .out(out), .out_hiz(out_hiz), .idd(idd), .iatest(iatest), .tbus_p(tbus_p), .tbus_n(tbus_n),
    .tbus_hiz(tbus_hiz)
  );

  // ramp the input up by 50 mV, and back down
  initial begin
    #(STEP_NS);
    repeat (10) #(EDGE_NS / 10.0) in = in + 0.005;
    #(BACK_NS - STEP_NS - EDGE_NS);
    repeat (10) #(EDGE_NS / 10.0) in = in - 0.005;
  end

  // write the record from as long before the step as the step back lies after it
  initial begin
    record = $fopen("model_step.dat", "w");
    $fdisplay(record, "time in out");
    #(STEP_NS - (BACK_NS - STEP_NS) / 2.0);
    while ($realtime < END_NS) begin
      $fdisplay(record, "%.6e %.9e %.9e", $realtime * 1.0e-9, in, out);
      #(SAMPLE_NS);
    end
    $fclose(record);
    $display("model_step_tb: wrote %0d ns of record", END_NS - STEP_NS + (BACK_NS - STEP_NS) / 2.0);
    $finish;
  end

endmodule
