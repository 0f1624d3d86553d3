// SAR analog side, behavioural

module sar_analog_model #(
    parameter real VTOP = 0.9
) (
    input  logic [7:0] trial,
    input  real        vbe,
    output logic       comp
);

  real vdac;

  // select tap trial of the window
  assign vdac = VTOP * (484.0 - real'(trial)) / 512.0;

  // compare with the sensor
  assign comp = vdac > vbe;

endmodule
