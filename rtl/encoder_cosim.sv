`timescale 1ns / 1ps

// the encoder as d_cosim sees it: one input and one output vector, each listed MSB first on
// the instance line
module encoder_cosim (
  input  logic [7:0]  pins_in,
  output logic [14:0] pins_out
);

  logic [14:0] outputs;
  logic [2:0]  park;

  encoder core (
    .clk       (pins_in[7]),
    .rst_n     (pins_in[6]),
    .therm_raw (pins_in[5:0]),
    .therm     (outputs[14:9]),
    .up        (outputs[8:6]),
    .dn        (outputs[5:3]),
    .park      (park)
  );

  // park leaves inverted and a kit inverter restores it, so that the all-zero outputs
  // that d_cosim starts with hold every cell parked
  assign outputs[2:0] = ~park;

  // Icarus holds the registers unknown until the reset branch runs, and d_cosim would pass
  // an unknown on at half the supply, half opening every DAC switch; an unknown leaves as 0
  // instead, which parks the cells as the start does
  for (genvar index = 0; index < 15; index++)
    assign pins_out[index] = outputs[index] === 1'b1;

endmodule
