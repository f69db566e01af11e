`timescale 1ns / 1ps

module steer_ctrl_tb;

  localparam real PERIOD = 2.0;
  localparam real DRIVE = 0.3;
  localparam real SAMPLE = 0.5;
  // a line change counts as caused by an edge within this time of it (the gate netlist has no delays)
  localparam real SETTLE = 0.4;
  localparam int LINES = 18;
  localparam int SHOWN = 20;
  localparam int RANDOM_CYCLES = 6000;
  localparam int SEED = 20250;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load = 1'b0;
  logic [3:0] state = 4'd0;
  wire  [2:0] i_pos, i_neg, i_dump, q_pos, q_neg, q_dump;
  wire  [LINES-1:0] lines = {q_dump, q_neg, q_pos, i_dump, i_neg, i_pos};

  steer_ctrl dut (
      .clk(clk), .rst_n(rst_n), .load(load), .state(state),
      .i_pos(i_pos), .i_neg(i_neg), .i_dump(i_dump),
      .q_pos(q_pos), .q_neg(q_neg), .q_dump(q_dump)
  );

  logic [LINES-1:0] table_lines[16];
  int failures = 0;
  int checks = 0;
  int loads = 0;
  int loaded[16];
  int seed = SEED;

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // state table of the model
  // a magnitude outside the table gives unknown lines, which no row can match
  function automatic logic [2:0] groups(input int magnitude);
    case (magnitude)
      13: groups = 3'b111;
      12: groups = 3'b110;
      9:  groups = 3'b101;
      5:  groups = 3'b011;
      0:  groups = 3'b000;
      default: groups = 3'bxxx;
    endcase
  endfunction

  function automatic logic [8:0] steering(input int weight);
    logic [2:0] used;
    used = groups(weight < 0 ? -weight : weight);
    steering = {~used, weight < 0 ? used : 3'b000, weight < 0 ? 3'b000 : used};
  endfunction

  task automatic read_table(input string path);
    int file, k, i_weight, q_weight, count, next;
    real phase;
    string line, text;
    logic [LINES-1:0] value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the state table %s", path);
    next = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      count = $sscanf(line, "%d %f %d %d %s", k, phase, i_weight, q_weight, text);
      if (count != 5) $fatal(1, "unreadable state table line: %s", line);
      if (k != next) $fatal(1, "state table row %0d found where %0d was due", k, next);
      if (text.len() != LINES) $fatal(1, "state %0d: lines '%s' are not %0d characters", k, text, LINES);
      for (int position = 0; position < LINES; position++) begin
        if (text[position] == "1") value[LINES-1-position] = 1'b1;
        else if (text[position] == "0") value[LINES-1-position] = 1'b0;
        else $fatal(1, "state %0d: lines '%s' hold a character other than 0 and 1", k, text);
      end
      table_lines[k] = value;

      // the row must agree with its own weights and phase
      if (value !== {steering(q_weight), steering(i_weight)})
        fail($sformatf("state table row %0d: lines %s do not encode I %0d, Q %0d", k, text, i_weight, q_weight));
      if (phase < k * 22.5 - 0.05 || phase > k * 22.5 + 0.05)
        fail($sformatf("state table row %0d: phase %0.1f deg", k, phase));
      next++;
    end
    $fclose(file);
    if (next != 16) $fatal(1, "state table holds %0d states, 16 needed", next);
  endtask

  // clock and expected lines
  // bookkeeping is done before the clock toggles, so that every reaction of the design sees it
  realtime last_rise = -1.0e9, last_fall = -1.0e9;
  logic rise_loaded = 1'b0, fall_after_load = 1'b0;
  logic [3:0] current = 4'd0, prior = 4'd0;
  logic window = 1'b0;
  logic checking = 1'b0;

  initial forever begin
    #(PERIOD / 2);
    if (!clk) begin
      last_rise = $realtime;
      rise_loaded = rst_n === 1'b1 && load === 1'b1;
      if (rise_loaded) begin
        prior = current;
        current = state;
        window = 1'b1;
        loads++;
        loaded[state]++;
      end
    end else begin
      last_fall = $realtime;
      fall_after_load = rise_loaded;
      window = 1'b0;
    end
    clk = ~clk;
  end

  function automatic logic [LINES-1:0] expected();
    expected = table_lines[current] | (window ? table_lines[prior] : '0);
  endfunction

  task automatic compare(input string where);
    checks++;
    if (lines !== expected())
      fail($sformatf("%s, state %0d (from %0d): lines %b, table %b", where, current, prior, lines, expected()));
  endtask

  // lines against the table, halfway through each clock phase
  always @(posedge clk) begin
    #(SAMPLE);
    if (checking) compare(window ? "after a load edge" : "after a rising edge");
  end

  always @(negedge clk) begin
    #(SAMPLE);
    if (checking) compare("after a falling edge");
  end

  // make-before-break and edges of every line change
  logic [LINES-1:0] previous = '0;
  always @(lines) begin
    if (checking) begin
      checks++;
      if ($isunknown(lines)) fail($sformatf("unknown line: %b", lines));
      else begin
        if ((lines & ~previous) != '0 && !(clk && rise_loaded && $realtime - last_rise < SETTLE))
          fail($sformatf("lines %b rose away from a load edge", lines & ~previous));
        if ((previous & ~lines) != '0 && !(!clk && fall_after_load && $realtime - last_fall < SETTLE))
          fail($sformatf("lines %b fell away from the falling edge after a load", previous & ~lines));
        for (int side = 0; side < 2; side++)
          for (int bit_index = 0; bit_index < 3; bit_index++)
            if (!(lines[9*side + bit_index] || lines[9*side + 3 + bit_index] || lines[9*side + 6 + bit_index]))
              fail($sformatf("%s group %0d has no high line: %b", side ? "q" : "i", bit_index, lines));
      end
    end
    previous = lines;
  end

  // stimulus
  task automatic step(input logic enable, input logic [3:0] k);
    load = enable;
    state = k;
    @(posedge clk);
    #(DRIVE);
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) step(1'b0, 4'($random(seed)));
  endtask

  task automatic reset_and_release();
    rst_n = 1'b0;
    current = 4'd0;
    window = 1'b0;
    #(0.2);
    checks++;
    if (lines !== table_lines[0]) fail($sformatf("reset asserted: lines %b, state 0 is %b", lines, table_lines[0]));
    repeat (3) @(posedge clk);
    #(PERIOD / 2 + DRIVE);
    rst_n = 1'b1;
    // the release passes a two-stage synchroniser, so hold load low for four rising edges
    load = 1'b0;
    repeat (4) @(posedge clk);
    #(DRIVE);
    previous = lines;
    checks++;
    if (lines !== table_lines[0]) fail($sformatf("reset released: lines %b, state 0 is %b", lines, table_lines[0]));
    checking = 1'b1;
  endtask

  initial begin
    string path;
    logic enable;

    if (!$value$plusargs("table=%s", path)) $fatal(1, "no state table given (+table=FILE)");
    read_table(path);

    // rst_n starts unknown, so that its assertion is an edge
    #(0.1);
    reset_and_release();

    // every state in turn
    for (int k = 0; k < 16; k++) begin
      step(1'b1, 4'(k));
      idle(2);
    end

    // every ordered pair of states, back to back
    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
        step(1'b1, 4'(from));
        step(1'b1, 4'(to));
        idle(1);
      end

    // the largest jumps, back to back and with a gap
    for (int k = 0; k < 16; k++) begin
      step(1'b1, 4'(k));
      step(1'b1, 4'(k + 8));
      step(1'b1, 4'(k));
      idle(1);
      step(1'b1, 4'(k + 8));
      idle(2);
    end
    step(1'b1, 4'd0);
    step(1'b1, 4'd8);
    step(1'b1, 4'd4);
    step(1'b1, 4'd12);
    idle(2);

    // load held high on one state
    repeat (4) step(1'b1, 4'd5);
    idle(2);

    // random loads, in bursts and alone
    for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
      enable = ($unsigned($random(seed)) % 4) != 0;
      if (($unsigned($random(seed)) % 3) == 0) step(enable, current + 4'd8);
      else step(enable, 4'($random(seed)));
    end
    idle(2);

    // reset in the middle of a load window, then loads again
    step(1'b1, 4'd4);
    #(0.4);
    checking = 1'b0;
    reset_and_release();
    for (int k = 15; k >= 0; k--) step(1'b1, 4'(k));
    idle(3);

    for (int k = 0; k < 16; k++)
      if (loaded[k] == 0) fail($sformatf("state %0d was never loaded", k));
    $display("failures %0d checks %0d loads %0d", failures, checks, loads);
    $display("steer_ctrl bench done");
    $finish;
  end

endmodule
