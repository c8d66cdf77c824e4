`timescale 1ns/1ps

module ctrl_cosim (
  input  logic [14:0] in,
  output logic [27:0] out
);

  ctrl channel_ctrl (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .start    (in[2]),
    .cmp      (in[3]),
    .ramp_len (in[14:4]),
    .az       (out[0]),
    .ramp_rst (out[1]),
    .tx       (out[2]),
    .code     (out[12:3]),
    .cds      (out[24:13]),
    .valid    (out[25]),
    .over     (out[26]),
    .under    (out[27])
  );

endmodule
