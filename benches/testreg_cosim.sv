// tfb_testreg for d_cosim
`timescale 1ns / 1ps

module testreg_cosim (
  input  logic [3:0] tester,
  output logic [2:0] modes
);

  // d_cosim gives the first node of each list to the most significant bit
  tfb_testreg register (
    .tck  (tester[3]),
    .rst_n(tester[2]),
    .ten  (tester[1]),
    .tdi  (tester[0]),
    .tdo  (),
    .pd   (modes[2]),
    .iqmon(modes[1]),
    .vgmon(modes[0])
  );

endmodule
