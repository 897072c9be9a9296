// ---------------------------------------------------------------------------
// ctrl_cosim.sv  decoder with one input and one output vector
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// The instance lists its nodes most significant bit first:
//   inputs   CLK RST_N UPD DC4..DC0 AC4..AC0 TC2..TC0
//   outputs  CODE_ERR TS2..TS0 AT4..AT0 TH15..TH0
module ctrl_cosim (
  input  wire [15:0] pins_in,
  output wire [24:0] pins_out
);

  ctrl decoder (
    .clk      (pins_in[15]),
    .rst_n    (pins_in[14]),
    .upd      (pins_in[13]),
    .dcode    (pins_in[12:8]),
    .acode    (pins_in[7:3]),
    .tcode    (pins_in[2:0]),
    .th       (pins_out[15:0]),
    .at       (pins_out[20:16]),
    .ts       (pins_out[23:21]),
    .code_err (pins_out[24])
  );

endmodule
