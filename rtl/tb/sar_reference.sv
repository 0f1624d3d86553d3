// SAR reference model

package sar_reference;

  localparam real VTOP = 0.9;
  localparam real LSB = VTOP / 512.0;
  localparam int TOP_UNITS = 484;

  // tap k of the window
  function automatic real tap_voltage(int k);
    return VTOP * real'(TOP_UNITS - k) / 512.0;
  endfunction

  // ideal code, clipped to the window
  function automatic logic [7:0] expected_code(real vbe);
    real position;
    position = (tap_voltage(0) - vbe) / LSB;
    if (position < 0.0) return 8'd0;
    if (position >= 255.0) return 8'd255;
    return 8'(int'($floor(position)));
  endfunction

  // trial after a clock edge of a conversion that ends in code
  function automatic logic [7:0] expected_trial(logic [7:0] code, int edge_index);
    logic [7:0] decided;
    if (edge_index == 0) return 8'b1000_0000;
    if (edge_index >= 8) return code;
    decided = ~(8'hff >> edge_index);
    return (code & decided) | (8'b1000_0000 >> edge_index);
  endfunction

endpackage
