// ---------------------------------------------------------------------------
// ctrl_reset_tb.sv  decoder reset test with unknown inputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 20.0;

  logic        clk   = 1'bx;
  logic        rst_n = 1'bx;
  logic        upd   = 1'bx;
  logic [4:0]  dcode = 'x;
  logic [4:0]  acode = 'x;
  logic [2:0]  tcode = 'x;
  logic [15:0] th;
  logic [4:0]  at;
  logic [2:0]  ts;
  logic        code_err;

  ctrl dut (
    .clk, .rst_n, .upd, .dcode, .acode, .tcode,
    .th, .at, .ts, .code_err
  );

  // ---- unknown output bits ------------------------------------------------

  logic [24:0] outputs;
  logic [24:0] unknown_seen = '0;
  int          vectors = 0;

  assign outputs = {code_err, ts, at, th};

  function automatic string bit_name(input int index);
    if (index < 16) return $sformatf("th[%0d]", index);
    if (index < 21) return $sformatf("at[%0d]", index - 16);
    if (index < 24) return $sformatf("ts[%0d]", index - 21);
    return "code_err";
  endfunction

  task automatic check(input string where);
    logic [24:0] unknown;
    for (int k = 0; k < 25; k++)
      unknown[k] = $isunknown(outputs[k]);
    vectors++;
    if (unknown & ~unknown_seen)
      $display("unknown %0s at %0t: code_err %b ts %b at %b th %b",
               where, $time, code_err, ts, at, th);
    unknown_seen |= unknown;
  endtask

  // ---- clock --------------------------------------------------------------

  bit running = 1'b0;

  always begin
    wait (running);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  end

  // Checks fall 1 ns after each rising edge and at each falling edge.
  task automatic clocks(input int count, input string where);
    repeat (count) begin
      @(posedge clk);
      #1;
      check({where, ", after rising edge"});
      @(negedge clk);
      check({where, ", falling edge"});
    end
  endtask

  // ---- sequence -----------------------------------------------------------

  initial begin : steps
    int unknown_outputs;

    $timeformat(-9, 1, " ns", 0);

    // asynchronous reset, clock and inputs unknown
    #5;
    rst_n = 1'b0;
    #1;
    check("reset edge, no clock");
    #4;
    check("reset held, no clock");

    // clocks under reset, inputs unknown
    clk = 1'b0;
    running = 1'b1;
    clocks(3, "reset held, clocked");

    // release at a falling edge, inputs still unknown
    rst_n = 1'b1;
    #1;
    check("release");

    // An unknown strobe takes the else branch of the register process in
    // simulation, so these clocks keep the reset values and show only that
    // no other path carries an unknown input to an output. The walk's if
    // statements hide an unknown delay target the same way, so a target left
    // out of reset is not seen by this test.
    clocks(4, "released, inputs unknown");

    // inputs driven, strobe low, then one load and the walk
    upd   = 1'b0;
    dcode = 5'd21;
    acode = 5'd6;
    tcode = 3'd2;
    clocks(3, "inputs driven, no strobe");

    upd   = 1'b1;
    dcode = 5'd16;
    clocks(1, "first load");
    upd   = 1'b0;
    clocks(18, "walk");

    unknown_outputs = $countones(unknown_seen);
    for (int k = 0; k < 25; k++)
      if (unknown_seen[k])
        $display("unknown output: %0s", bit_name(k));

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("vectors = %0d", vectors);
    if (vectors == 0)
      $fatal(1, "no vector was checked");
    $finish;
  end

endmodule
