// ---------------------------------------------------------------------------
// ctrl.sv  delay, attenuation and trim code decoder
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl #(
  // 1 walks the thermometer one unit a clock toward the loaded code, so a
  // full 0 to 16 update spreads its line common-mode charge over 16 clocks.
  // 0 loads the whole thermometer on the strobe clock.
  parameter bit WALK = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        upd,
  input  logic [4:0]  dcode,
  input  logic [4:0]  acode,
  input  logic [2:0]  tcode,
  output logic [15:0] th,
  output logic [4:0]  at,
  output logic [2:0]  ts,
  output logic        code_err
);

  localparam logic [4:0] DELAY_MAX   = 5'd16;
  localparam logic [4:0] ATTEN_RESET = 5'd31;
  localparam logic [2:0] TRIM_RESET  = 3'd4;

  function automatic logic [15:0] thermometer(input logic [4:0] code);
    for (int k = 0; k < 16; k++)
      thermometer[k] = (code > k);
  endfunction

  // code limits
  logic        dcode_bad;
  logic [4:0]  dcode_clamped;

  assign dcode_bad     = (dcode > DELAY_MAX);
  assign dcode_clamped = dcode_bad ? DELAY_MAX : dcode;

  // thermometer target and walk
  logic [4:0]  target;
  logic [4:0]  goal;
  logic [15:0] goal_th;
  logic [15:0] walk_th;

  assign goal    = upd ? dcode_clamped : target;
  assign goal_th = thermometer(goal);

  always_comb begin
    if (|(goal_th & ~th))
      walk_th = (th << 1) | 16'd1;
    else if (|(th & ~goal_th))
      walk_th = th >> 1;
    else
      walk_th = th;
  end

  // registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target   <= 5'd0;
      th       <= 16'd0;
      at       <= ATTEN_RESET;
      ts       <= TRIM_RESET;
      code_err <= 1'b0;
    end else begin
      if (upd) begin
        target   <= dcode_clamped;
        at       <= acode;
        ts       <= tcode;
        code_err <= dcode_bad;
      end
      th <= WALK ? walk_th : goal_th;
    end
  end

endmodule
