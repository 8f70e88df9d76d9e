// Chopped offset of tfb_buffer_model

`timescale 1ns / 1ps

module model_chop_tb;

  real in = 1.0;
  real out, idd, iatest, tbus_p, tbus_n;
  logic out_hiz, tbus_hiz;
  logic pd = 1'b1;
  logic chclk = 1'b0;
  logic running = 1'b0;

  real sum = 0.0;
  int count = 0;
  real out_max = -1.0;
  real out_min = 10.0;

  tfb_buffer_model #(
    .OFFSET_A_V(1.0e-3), .OFFSET_B_V(-0.5e-3), .CHOP_MEAN_V(0.1e-3)
  ) model (
    .vdd(1.8), .in(in), .load_return(1.0), .pd(pd), .iqmon(1'b0), .vgmon(1'b0), .chclk(chclk),
    .out(out), .out_hiz(out_hiz), .idd(idd), .iatest(iatest), .tbus_p(tbus_p), .tbus_n(tbus_n),
    .tbus_hiz(tbus_hiz)
  );

  // run chclk at 2 MHz while asked
  always begin
    #250 chclk = running;
    #250 chclk = 1'b0;
  end

  // give exactly one rising edge
  task automatic single_edge;
    #100 chclk = 1'b1;
    #250 chclk = 1'b0;
  endtask

  // average out - in over whole chop periods
  task automatic average(input real span_ns, output real mean);
    sum = 0.0;
    count = 0;
    out_max = -1.0;
    out_min = 10.0;
    repeat (int'(span_ns / 10.0)) begin
      #10;
      sum = sum + out - in;
      count = count + 1;
      if (out > out_max) out_max = out;
      if (out < out_min) out_min = out;
    end
    mean = sum / count;
  endtask

  real held_a, held_b, chopped;

  initial begin
    // state A after a power-down pulse
    #1000 pd = 1'b0;
    #4000 average(1000.0, held_a);

    // state B after one rising edge
    single_edge();
    #4000 average(1000.0, held_b);

    // chopped over eight whole periods after settling
    running = 1'b1;
    #10000 average(8000.0, chopped);
    $display("held_a_mv = %.4f", held_a * 1.0e3);
    $display("held_b_mv = %.4f", held_b * 1.0e3);
    $display("chopped_mv = %.4f", chopped * 1.0e3);
    $display("ripple_mv = %.4f", (out_max - out_min) * 1.0e3);
    $finish;
  end

endmodule
