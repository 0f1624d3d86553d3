// SAR control testbench

module sar_control_tb;

  import sar_reference::*;

  localparam time PERIOD = 1000;
  localparam logic [31:0] SEED = 32'd20250917;
  localparam int MAX_MESSAGES = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       comp;
  logic [7:0] trial;
  logic [7:0] code;
  logic       done;
  real        vbe = 0.6;

  int          failures = 0;
  int          conversions = 0;
  int          done_pulses = 0;
  logic [7:0]  published = 8'd0;
  logic [31:0] random_state = SEED;
  bit          converted[256];

  sar_control dut (
      .clk  (clk),
      .rst_n(rst_n),
      .comp (comp),
      .trial(trial),
      .code (code),
      .done (done)
  );

  sar_analog_model #(
      .VTOP(VTOP)
  ) analog (
      .trial(trial),
      .vbe  (vbe),
      .comp (comp)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge done) done_pulses++;

  // record a failed check
  function automatic void fail(string what);
    failures++;
    if (failures <= MAX_MESSAGES)
      $display("logic_bench: FAIL at %0t, %s", $time, what);
    if (failures == MAX_MESSAGES)
      $display("logic_bench: further failures are counted but not listed");
  endfunction

  // draw a fraction in 0.1 to 0.9 from a fixed-seed xorshift
  function automatic real next_fraction();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return 0.1 + 0.8 * (real'(random_state) / 4294967296.0);
  endfunction

  // check the outputs after one clock edge of a conversion
  function automatic void check_edge(int edge_index);
    logic [7:0] want_code;
    logic [7:0] want_trial;
    logic       want_done;

    want_code  = expected_code(vbe);
    want_trial = expected_trial(want_code, edge_index);
    want_done  = (edge_index == 9);

    if (trial !== want_trial)
      fail($sformatf("edge %0d, vbe %.6f V: trial %b, expected %b",
                     edge_index, vbe, trial, want_trial));
    if (done !== want_done)
      fail($sformatf("edge %0d: done %b, expected %b", edge_index, done, want_done));
    if (edge_index == 9 && code !== want_code)
      fail($sformatf("edge 9, vbe %.6f V: code %0d, expected %0d", vbe, code, want_code));
    if (edge_index < 9 && code !== published)
      fail($sformatf("edge %0d: code %0d changed before edge 9, expected %0d",
                     edge_index, code, published));
  endfunction

  function automatic void check_reset_values(string where);
    if (trial !== 8'd0 || code !== 8'd0 || done !== 1'b0)
      fail($sformatf("%s: trial %b code %b done %b, expected all zero",
                     where, trial, code, done));
  endfunction

  // Convert one input, checking edges 0 to last_edge. Call it after a falling
  // edge so that vbe settles before comp is sampled at edge 1.
  task automatic convert(real input_vbe, int last_edge);
    vbe = input_vbe;
    done_pulses = 0;
    for (int edge_index = 0; edge_index <= last_edge; edge_index++) begin
      @(posedge clk);
      @(negedge clk);
      check_edge(edge_index);
    end
    if (last_edge == 9) begin
      if (done_pulses != 1)
        fail($sformatf("%0d done pulses in one conversion, expected 1", done_pulses));
      published = expected_code(vbe);
      converted[published] = 1'b1;
      conversions++;
      if (conversions % 32 == 0)
        $display("logic_bench: %0d conversions checked, %0d failures", conversions, failures);
    end
  endtask

  // place vbe inside the bin of a code, away from its edges
  function automatic real vbe_in_bin(int target);
    return tap_voltage(target) - next_fraction() * LSB;
  endfunction

  // Break a conversion after last_edge with an asynchronous reset in the low
  // clock phase, then check the reset values and one whole conversion.
  task automatic reset_during(int last_edge);
    convert(vbe_in_bin(int'(next_fraction() * 255.0)), last_edge);
    #(PERIOD / 4) rst_n = 1'b0;
    #1 check_reset_values($sformatf("reset after edge %0d", last_edge));
    repeat (2) begin
      @(negedge clk);
      check_reset_values($sformatf("reset held after edge %0d", last_edge));
    end
    #(PERIOD / 4) rst_n = 1'b1;
    published = 8'd0;
    convert(vbe_in_bin(int'(next_fraction() * 255.0)), 9);
  endtask

  real over_range[$];

  initial begin
    $timeformat(-9, 0, " ns", 0);
    $display("logic_bench: SAR control against the reference model, seed %0d", SEED);

    // hold reset from time zero
    repeat (2) begin
      @(negedge clk);
      check_reset_values("reset from time zero");
    end
    #(PERIOD / 4) rst_n = 1'b1;

    // every code once, in a scrambled order
    $display("logic_bench: every code, vbe inside its bin");
    for (int i = 0; i < 256; i++) convert(vbe_in_bin((i * 167) % 256), 9);

    // inputs beyond both ends of the window
    $display("logic_bench: inputs beyond the window");
    over_range = '{tap_voltage(0) + 0.2 * LSB, tap_voltage(0) + 0.01, 0.9, 1.8,
                   tap_voltage(256) - 0.2 * LSB, tap_voltage(256) - 0.01, 0.2, 0.0};
    foreach (over_range[i]) convert(over_range[i], 9);

    // reset in the middle of a conversion
    $display("logic_bench: reset after each edge of a conversion");
    for (int last_edge = 0; last_edge <= 9; last_edge++) reset_during(last_edge);

    // done falls after the last conversion
    convert(vbe_in_bin(100), 0);

    // check that every code was converted
    foreach (converted[i])
      if (!converted[i]) fail($sformatf("code %0d was never converted", i));

    $display("logic_bench: finished at %0t", $time);
    $display("failures = %0d", failures);
    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
