// tfb_testreg test-mode register

module tfb_testreg (
  input  logic tck,
  input  logic rst_n,
  input  logic ten,
  input  logic tdi,
  output logic tdo,
  output logic pd,
  output logic iqmon,
  output logic vgmon
);

  localparam logic [1:0] KEY = 2'b10;
  localparam logic [2:0] FRAME_BITS = 3'd4;

  logic [3:0] shift;
  logic [2:0] count;
  logic       in_frame;
  logic       frame_ok;

  assign tdo = shift[3];
  assign frame_ok = in_frame && count == FRAME_BITS && shift[3:2] == KEY;

  // shift and count the frame
  // The edge that shifts bit one loads the count with 1, so a four-bit frame leaves 4.
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0;
      count <= '0;
      in_frame <= 1'b0;
    end else if (ten) begin
      shift <= {shift[2:0], tdi};
      count <= !in_frame ? 3'd1 : (count == 3'd7 ? count : count + 3'd1);
      in_frame <= 1'b1;
    end else begin
      in_frame <= 1'b0;
    end
  end

  // latch the mode at the first edge with ten low
  // The outputs load straight from the decode, so this one edge changes them.
  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      pd <= 1'b0;
      iqmon <= 1'b0;
      vgmon <= 1'b0;
    end else if (!ten && frame_ok) begin
      pd <= shift[1:0] == 2'b01;
      iqmon <= shift[1:0] == 2'b10;
      vgmon <= shift[1:0] == 2'b11;
    end
  end

endmodule
