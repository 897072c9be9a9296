// ---------------------------------------------------------------------------
// ctrl_tb.sv  self-checking testbench of the code decoder
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb #(
  parameter bit WALK = 1'b1
);

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        upd = 1'b0;
  logic [4:0]  dcode = 5'd0;
  logic [4:0]  acode = 5'd0;
  logic [2:0]  tcode = 3'd0;
  logic [15:0] th;
  logic [4:0]  at;
  logic [2:0]  ts;
  logic        code_err;

  ctrl #(.WALK(WALK)) dut (
    .clk, .rst_n, .upd, .dcode, .acode, .tcode,
    .th, .at, .ts, .code_err
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---- reference model ----------------------------------------------------

  int model_target;
  int model_level;
  int model_atten;
  int model_trim;
  bit model_error;

  task automatic model_reset();
    model_target = 0;
    model_level  = 0;
    model_atten  = 31;
    model_trim   = 4;
    model_error  = 0;
  endtask

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    if (rst_n) begin
      if (upd) begin
        model_target = (dcode > 16) ? 16 : dcode;
        model_atten  = acode;
        model_trim   = tcode;
        model_error  = (dcode > 16);
      end
      if (WALK) begin
        if (model_level < model_target)
          model_level++;
        else if (model_level > model_target)
          model_level--;
      end else begin
        model_level = model_target;
      end
    end
  end

  // ---- comparison ---------------------------------------------------------

  int vectors  = 0;
  int failures = 0;

  task automatic check(input string where);
    logic [15:0] want_th;
    want_th = 16'(((32'd1 << model_level) - 1));
    vectors++;
    if (th !== want_th || at !== 5'(model_atten) || ts !== 3'(model_trim)
        || code_err !== model_error) begin
      failures++;
      if (failures <= 10)
        $display("mismatch %0s at %0t: th %b/%b at %0d/%0d ts %0d/%0d err %b/%b",
                 where, $time, th, want_th, at, model_atten, ts, model_trim,
                 code_err, model_error);
    end
  endtask

  // Inputs change and outputs are checked at the falling edge, half a period
  // away from the registers.
  task automatic cycle(input bit strobe, input int delay, input int atten,
                       input int trim, input string where);
    @(negedge clk);
    check(where);
    upd   = strobe;
    dcode = 5'(delay);
    acode = 5'(atten);
    tcode = 3'(trim);
  endtask

  task automatic idle(input int cycles, input string where);
    repeat (cycles)
      cycle(1'b0, $urandom_range(31), $urandom_range(31), $urandom_range(7), where);
  endtask

  // Reset is asserted a few ns after a rising edge and released at a falling
  // edge, with the strobe high throughout.
  task automatic pulse_reset(input int cycles, input string where);
    @(posedge clk);
    #3;
    upd   = 1'b1;
    rst_n = 1'b0;
    #1;
    check({where, " assert"});
    repeat (cycles)
      cycle(1'b1, $urandom_range(31), $urandom_range(31), $urandom_range(7),
            {where, " held"});
    @(negedge clk);
    check({where, " release"});
    rst_n = 1'b1;
  endtask

  // ---- sequences ----------------------------------------------------------

  initial begin : sequences
    int seed;
    int k;

    seed = 1;
    k = $urandom(seed);
    model_reset();

    $timeformat(-9, 1, " ns", 0);

    // reset at power-up, first load on the first clock
    upd = 1'b1;
    #0.5;
    rst_n = 1'b0;
    #0.5;
    check("power-up");
    repeat (2)
      cycle(1'b1, 9, 3, 5, "in reset");
    @(negedge clk);
    rst_n = 1'b1;
    dcode = 5'd3;
    acode = 5'd17;
    tcode = 3'd6;
    idle(20, "first load");

    // every code, half the loads back to back
    for (int delay = 0; delay < 32; delay++)
      for (int atten = 0; atten < 32; atten++)
        for (int trim = 0; trim < 8; trim++) begin
          cycle(1'b1, (delay + 7 * atten) % 32, atten, trim, "all codes");
          if ((atten + trim) % 2)
            idle($urandom_range(18), "hold");
        end

    // long walks both ways and bad codes
    cycle(1'b1, 0, 0, 0, "walk");
    idle(17, "walk");
    cycle(1'b1, 31, 1, 1, "walk");
    idle(17, "walk");
    cycle(1'b1, 0, 2, 2, "walk");
    idle(8, "walk");
    cycle(1'b1, 17, 3, 3, "reverse");
    idle(17, "reverse");
    cycle(1'b1, 5, 4, 4, "error clear");
    idle(12, "error clear");

    // back-to-back loads
    for (k = 0; k < 2000; k++)
      cycle(1'b1, $urandom_range(31), $urandom_range(31), $urandom_range(7),
            "back to back");

    // random strobes with resets in the middle
    for (k = 0; k < 4000; k++) begin
      cycle($urandom_range(3) == 0, $urandom_range(31), $urandom_range(31),
            $urandom_range(7), "random");
      if ($urandom_range(199) == 0)
        pulse_reset($urandom_range(2), "mid-sequence reset");
    end

    // reset during a walk, then load at once
    cycle(1'b1, 16, 9, 1, "walk reset");
    idle(6, "walk reset");
    pulse_reset(0, "walk reset");
    cycle(1'b1, 12, 30, 7, "after reset");
    idle(14, "after reset");

    @(negedge clk);
    check("end");

    $display("failures = %0d", failures);
    $display("vectors = %0d", vectors);
    if (vectors == 0)
      $fatal(1, "no vector was checked");
    $finish;
  end

endmodule
