// SAR control reset test

`timescale 1ns / 1ps

module sar_reset_tb;

  localparam time PERIOD = 1000;
  localparam logic [31:0] SEED = 32'd20250917;
  localparam int MAX_MESSAGES = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp = 1'bx;
  logic [7:0] trial;
  logic [7:0] code;
  logic       done;

  bit          watching = 1'b0;
  int          unknown_outputs = 0;
  int          samples = 0;
  int          messages = 0;
  logic [31:0] random_state = SEED;

  sar_control dut (
      .clk  (clk),
      .rst_n(rst_n),
      .comp (comp),
      .trial(trial),
      .code (code),
      .done (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // count output bits that are x or z
  task automatic sample(string where);
    logic [16:0] outputs;
    int found;
    outputs = {done, code, trial};
    found = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    samples++;
    if (found != 0) begin
      unknown_outputs += found;
      messages++;
      if (messages <= MAX_MESSAGES)
        $display("logic_reset: %0d unknown bits %s at %0t: trial %b code %b done %b",
                 found, where, $time, trial, code, done);
    end
  endtask

  // sample shortly after every clock edge
  always @(clk) begin
    #1;
    if (watching) sample("after a clock edge");
  end

  function automatic logic next_bit();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state[16];
  endfunction

  // run with a random comp, changed at each falling edge
  task automatic run(int cycles);
    repeat (cycles) begin
      @(negedge clk);
      comp = next_bit();
    end
  endtask

  // Release reset in the low phase. comp stays unknown through edge 0,
  // which must not sample it.
  task automatic release_reset();
    rst_n = 1'b1;
    @(posedge clk);
  endtask

  // Assert reset offset ns after a falling edge with comp unknown, hold it
  // over held_edges rising edges, and release it in a low phase.
  task automatic reset_pulse(time offset, int held_edges);
    @(negedge clk);
    #offset;
    rst_n = 1'b0;
    comp = 1'bx;
    #1 sample("as reset is asserted");
    if (held_edges == 0) begin
      #(PERIOD / 8);
    end else begin
      repeat (held_edges) @(posedge clk);
      @(negedge clk);
      #(PERIOD / 4);
    end
    sample("before reset is released");
    release_reset();
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset from time zero, counted from the first rising edge
    $display("logic_reset: reset from time zero, comp unknown");
    @(posedge clk);
    watching = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk);
    #(PERIOD / 4);
    release_reset();
    run(25);
    $display("logic_reset: %0d samples, %0d unknown bits", samples, unknown_outputs);

    // reset in the middle of activity, at several steps and phases
    $display("logic_reset: reset during conversions, comp unknown");
    reset_pulse(100, 2);
    run(14);
    reset_pulse(350, 0);
    run(9);
    reset_pulse(450, 1);
    run(3);
    reset_pulse(700, 3);
    run(10);
    reset_pulse(200, 0);
    run(27);
    $display("logic_reset: %0d samples, %0d unknown bits", samples, unknown_outputs);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
