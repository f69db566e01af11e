module steer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] state,
    output logic [2:0] i_pos,
    output logic [2:0] i_neg,
    output logic [2:0] i_dump,
    output logic [2:0] q_pos,
    output logic [2:0] q_neg,
    output logic [2:0] q_dump
);

  // line order: i_pos, i_neg, i_dump, q_pos, q_neg, q_dump (bit 0 = 1-unit group)
  localparam int LINES = 18;

  function automatic logic [2:0] groups(input logic [3:0] magnitude);
    case (magnitude)
      4'd13:   groups = 3'b111;
      4'd12:   groups = 3'b110;
      4'd9:    groups = 3'b101;
      4'd5:    groups = 3'b011;
      default: groups = 3'b000;
    endcase
  endfunction

  function automatic logic [8:0] steer(input logic negative, input logic [3:0] magnitude);
    logic [2:0] used;
    used = groups(magnitude);
    steer = {~used, negative ? used : 3'b000, negative ? 3'b000 : used};
  endfunction

  function automatic logic [LINES-1:0] decode(input logic [3:0] k);
    logic       i_negative, q_negative;
    logic [3:0] i_magnitude, q_magnitude;
    case (k)
      4'd0:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd13, 1'b0, 4'd0};
      4'd1:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd12, 1'b0, 4'd5};
      4'd2:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd9,  1'b0, 4'd9};
      4'd3:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd5,  1'b0, 4'd12};
      4'd4:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd0,  1'b0, 4'd13};
      4'd5:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b1, 4'd5,  1'b0, 4'd12};
      4'd6:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b1, 4'd9,  1'b0, 4'd9};
      4'd7:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b1, 4'd12, 1'b0, 4'd5};
      4'd8:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b1, 4'd13, 1'b0, 4'd0};
      4'd9:  {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b1, 4'd12, 1'b1, 4'd5};
      4'd10: {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b1, 4'd9,  1'b1, 4'd9};
      4'd11: {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b1, 4'd5,  1'b1, 4'd12};
      4'd12: {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd0,  1'b1, 4'd13};
      4'd13: {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd5,  1'b1, 4'd12};
      4'd14: {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd9,  1'b1, 4'd9};
      default: {i_negative, i_magnitude, q_negative, q_magnitude} = {1'b0, 4'd12, 1'b1, 4'd5};
    endcase
    decode = {steer(q_negative, q_magnitude), steer(i_negative, i_magnitude)};
  endfunction

  localparam logic [LINES-1:0] RESET_LINES = decode(4'd0);

  // reset synchroniser
  logic [1:0] release_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  wire reset_n = release_sync[1];

  // the new lines rise at the load edge, the old ones fall at the following falling edge
  logic [LINES-1:0] make_lines, held_lines;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)  make_lines <= RESET_LINES;
    else if (load) make_lines <= decode(state);

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) held_lines <= RESET_LINES;
    else          held_lines <= make_lines;

  // both registers agree except between a load edge and the next falling edge,
  // so the or is glitch-free: a line only rises at the first and only falls at the second
  wire [LINES-1:0] lines = make_lines | held_lines;
  assign {q_dump, q_neg, q_pos} = lines[17:9];
  assign {i_dump, i_neg, i_pos} = lines[8:0];

endmodule
