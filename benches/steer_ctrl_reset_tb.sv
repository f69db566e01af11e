`timescale 1ns / 1ps

module steer_ctrl_reset_tb;

  localparam real PERIOD = 2.0;
  localparam int LINES = 18;

  // every input and register starts unknown
  logic       clk;
  logic       rst_n;
  logic       load;
  logic [3:0] state;
  wire  [2:0] i_pos, i_neg, i_dump, q_pos, q_neg, q_dump;
  wire  [LINES-1:0] lines = {q_dump, q_neg, q_pos, i_dump, i_neg, i_pos};

  steer_ctrl dut (
      .clk(clk), .rst_n(rst_n), .load(load), .state(state),
      .i_pos(i_pos), .i_neg(i_neg), .i_dump(i_dump),
      .q_pos(q_pos), .q_neg(q_neg), .q_dump(q_dump)
  );

  logic [LINES-1:0] unknown = '0;
  int samples = 0;

  task automatic sample();
    samples++;
    for (int line = 0; line < LINES; line++)
      if (lines[line] !== 1'b0 && lines[line] !== 1'b1) unknown[line] = 1'b1;
  endtask

  task automatic half_cycles(input int count);
    repeat (count) begin
      #(PERIOD / 2);
      clk = ~clk;
      #(PERIOD / 4);
      sample();
    end
  endtask

  initial begin
    // reset asserted with the clock and inputs still unknown
    #(1.0);
    rst_n = 1'b0;
    #(1.0);
    sample();

    // clock running, load and state unknown, reset held
    clk = 1'b0;
    half_cycles(8);

    // release with load low, through the synchroniser and beyond
    load = 1'b0;
    state = 4'd0;
    #(PERIOD / 4);
    rst_n = 1'b1;
    half_cycles(12);

    $display("reset_unknowns %0d samples %0d lines %b", $countones(unknown), samples, unknown);
    $display("steer_ctrl reset test done");
    $finish;
  end

endmodule
