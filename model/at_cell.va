// ---------------------------------------------------------------------------
// at_cell.va  attenuator cells, small-signal, every state
// ---------------------------------------------------------------------------

`include "disciplines.vams"

// ===========================================================================
// parts
// ===========================================================================

// Switch between a and b: ron when on, coff when off, and the admittance
// of each terminal to ground in either state (junctions, gate overlap
// through the bootstrapped gate, gate wiring). An on switch also couples
// its terminals through its gate, which follows the channel, so con stands
// across ron.
`define SWITCH(a, b, on, ron, con, coff, ca_on, ga_on, ca_off, ga_off, cb_on, gb_on, cb_off, gb_off) \
    I(a, b) <+ (on) * V(a, b) / (ron) + ddt(((on) * (con) + (1.0 - (on)) * (coff)) * V(a, b)); \
    I(a) <+ ((on) * (ga_on) + (1.0 - (on)) * (ga_off)) * V(a) \
            + ddt(((on) * (ca_on) + (1.0 - (on)) * (ca_off)) * V(a)); \
    I(b) <+ ((on) * (gb_on) + (1.0 - (on)) * (gb_off)) * V(b) \
            + ddt(((on) * (cb_on) + (1.0 - (on)) * (cb_off)) * V(b));

// rppd resistor with its capacitance to substrate at each end
`define RESISTOR(a, b, r, cbody) \
    I(a, b) <+ V(a, b) / (r); \
    I(a) <+ ddt((cbody) * V(a)); \
    I(b) <+ ddt((cbody) * V(b));

// ===========================================================================
// switched pi cell with an arm switch (8 and 4 dB)
// ===========================================================================

// a = 1 attenuates: the series switch opens, and the R2 arm and both shunt
// branches close. Each shunt branch is R1 with its compensation MIM across
// it, the switch, and R1 and MIM again into the other line.
module at_pi(inp, inn, outp, outn, mp, mn, xa, ya, xb, yb, a);
  inout inp, inn, outp, outn, mp, mn, xa, ya, xb, yb, a;
  electrical inp, inn, outp, outn, a, mp, mn, xa, ya, xb, yb;

  (* type="instance" *) parameter real ser_ron       = 10.0   from (0:inf);
  (* type="instance" *) parameter real ser_con       = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real ser_coff      = 10e-15 from [0:inf);
  (* type="instance" *) parameter real ser_ca_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_ga_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_ca_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_ga_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_cb_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_gb_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_cb_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_gb_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_ron       = 10.0   from (0:inf);
  (* type="instance" *) parameter real arm_con       = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real arm_coff      = 10e-15 from [0:inf);
  (* type="instance" *) parameter real arm_ca_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_ga_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_ca_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_ga_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_cb_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_gb_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_cb_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real arm_gb_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ron      = 10.0   from (0:inf);
  (* type="instance" *) parameter real shin_con      = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real shin_coff     = 10e-15 from [0:inf);
  (* type="instance" *) parameter real shin_ca_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ga_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ca_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ga_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_cb_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_gb_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_cb_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_gb_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ron     = 10.0   from (0:inf);
  (* type="instance" *) parameter real shout_con     = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real shout_coff    = 10e-15 from [0:inf);
  (* type="instance" *) parameter real shout_ca_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ga_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ca_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ga_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_cb_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_gb_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_cb_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_gb_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real r1            = 300.0  from (0:inf);
  (* type="instance" *) parameter real r1_cbody      = 0.0    from [0:inf);
  (* type="instance" *) parameter real r2            = 50.0   from (0:inf);
  (* type="instance" *) parameter real r2_cbody      = 0.0    from [0:inf);
  (* type="instance" *) parameter real cmim          = 0.0    from [0:inf);

  real on;

  analog begin
    on = min(max(V(a), 0.0), 1.0);

    // series arm, bypassed by its switch
    `SWITCH(inp, outp, 1.0 - on, ser_ron, ser_con, ser_coff,
            ser_ca_on, ser_ga_on, ser_ca_off, ser_ga_off,
            ser_cb_on, ser_gb_on, ser_cb_off, ser_gb_off)
    `SWITCH(inn, outn, 1.0 - on, ser_ron, ser_con, ser_coff,
            ser_ca_on, ser_ga_on, ser_ca_off, ser_ga_off,
            ser_cb_on, ser_gb_on, ser_cb_off, ser_gb_off)
    `SWITCH(inp, mp, on, arm_ron, arm_con, arm_coff,
            arm_ca_on, arm_ga_on, arm_ca_off, arm_ga_off,
            arm_cb_on, arm_gb_on, arm_cb_off, arm_gb_off)
    `SWITCH(inn, mn, on, arm_ron, arm_con, arm_coff,
            arm_ca_on, arm_ga_on, arm_ca_off, arm_ga_off,
            arm_cb_on, arm_gb_on, arm_cb_off, arm_gb_off)
    `RESISTOR(mp, outp, r2, r2_cbody)
    `RESISTOR(mn, outn, r2, r2_cbody)

    // input shunt
    `RESISTOR(inp, xa, r1, r1_cbody)
    I(inp, xa) <+ ddt(cmim * V(inp, xa));
    `SWITCH(xa, ya, on, shin_ron, shin_con, shin_coff,
            shin_ca_on, shin_ga_on, shin_ca_off, shin_ga_off,
            shin_cb_on, shin_gb_on, shin_cb_off, shin_gb_off)
    `RESISTOR(ya, inn, r1, r1_cbody)
    I(ya, inn) <+ ddt(cmim * V(ya, inn));

    // output shunt
    `RESISTOR(outp, xb, r1, r1_cbody)
    I(outp, xb) <+ ddt(cmim * V(outp, xb));
    `SWITCH(xb, yb, on, shout_ron, shout_con, shout_coff,
            shout_ca_on, shout_ga_on, shout_ca_off, shout_ga_off,
            shout_cb_on, shout_gb_on, shout_cb_off, shout_gb_off)
    `RESISTOR(yb, outn, r1, r1_cbody)
    I(yb, outn) <+ ddt(cmim * V(yb, outn));
  end
endmodule

// ===========================================================================
// switched pi cell with R2 across its series switch (2 dB)
// ===========================================================================

// a = 1 attenuates: the series switch opens and both shunt branches close.
// R2 stands between the lines' ends in every state.
module at_pi_bridged(inp, inn, outp, outn, xa, ya, xb, yb, a);
  inout inp, inn, outp, outn, xa, ya, xb, yb, a;
  electrical inp, inn, outp, outn, a, xa, ya, xb, yb;

  (* type="instance" *) parameter real ser_ron       = 10.0   from (0:inf);
  (* type="instance" *) parameter real ser_con       = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real ser_coff      = 10e-15 from [0:inf);
  (* type="instance" *) parameter real ser_ca_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_ga_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_ca_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_ga_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_cb_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_gb_on     = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_cb_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real ser_gb_off    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ron      = 10.0   from (0:inf);
  (* type="instance" *) parameter real shin_con      = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real shin_coff     = 10e-15 from [0:inf);
  (* type="instance" *) parameter real shin_ca_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ga_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ca_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_ga_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_cb_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_gb_on    = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_cb_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shin_gb_off   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ron     = 10.0   from (0:inf);
  (* type="instance" *) parameter real shout_con     = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real shout_coff    = 10e-15 from [0:inf);
  (* type="instance" *) parameter real shout_ca_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ga_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ca_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_ga_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_cb_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_gb_on   = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_cb_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real shout_gb_off  = 0.0    from [0:inf);
  (* type="instance" *) parameter real r1            = 300.0  from (0:inf);
  (* type="instance" *) parameter real r1_cbody      = 0.0    from [0:inf);
  (* type="instance" *) parameter real r2            = 50.0   from (0:inf);
  (* type="instance" *) parameter real r2_cbody      = 0.0    from [0:inf);
  (* type="instance" *) parameter real cmim          = 0.0    from [0:inf);

  real on;

  analog begin
    on = min(max(V(a), 0.0), 1.0);

    // R2, bypassed by the series switch
    `SWITCH(inp, outp, 1.0 - on, ser_ron, ser_con, ser_coff,
            ser_ca_on, ser_ga_on, ser_ca_off, ser_ga_off,
            ser_cb_on, ser_gb_on, ser_cb_off, ser_gb_off)
    `SWITCH(inn, outn, 1.0 - on, ser_ron, ser_con, ser_coff,
            ser_ca_on, ser_ga_on, ser_ca_off, ser_ga_off,
            ser_cb_on, ser_gb_on, ser_cb_off, ser_gb_off)
    `RESISTOR(inp, outp, r2, r2_cbody)
    `RESISTOR(inn, outn, r2, r2_cbody)

    // input shunt
    `RESISTOR(inp, xa, r1, r1_cbody)
    I(inp, xa) <+ ddt(cmim * V(inp, xa));
    `SWITCH(xa, ya, on, shin_ron, shin_con, shin_coff,
            shin_ca_on, shin_ga_on, shin_ca_off, shin_ga_off,
            shin_cb_on, shin_gb_on, shin_cb_off, shin_gb_off)
    `RESISTOR(ya, inn, r1, r1_cbody)
    I(ya, inn) <+ ddt(cmim * V(ya, inn));

    // output shunt
    `RESISTOR(outp, xb, r1, r1_cbody)
    I(outp, xb) <+ ddt(cmim * V(outp, xb));
    `SWITCH(xb, yb, on, shout_ron, shout_con, shout_coff,
            shout_ca_on, shout_ga_on, shout_ca_off, shout_ga_off,
            shout_cb_on, shout_gb_on, shout_cb_off, shout_gb_off)
    `RESISTOR(yb, outn, r1, r1_cbody)
    I(yb, outn) <+ ddt(cmim * V(yb, outn));
  end
endmodule

// ===========================================================================
// shunt cell (1 and 0.5 dB)
// ===========================================================================

module at_shunt(p, n, x, y, a);
  inout p, n, x, y, a;
  electrical p, n, a, x, y;

  (* type="instance" *) parameter real sw_ron        = 10.0   from (0:inf);
  (* type="instance" *) parameter real sw_con        = 0.0    from (-inf:inf);
  (* type="instance" *) parameter real sw_coff       = 10e-15 from [0:inf);
  (* type="instance" *) parameter real sw_ca_on      = 0.0    from [0:inf);
  (* type="instance" *) parameter real sw_ga_on      = 0.0    from [0:inf);
  (* type="instance" *) parameter real sw_ca_off     = 0.0    from [0:inf);
  (* type="instance" *) parameter real sw_ga_off     = 0.0    from [0:inf);
  (* type="instance" *) parameter real sw_cb_on      = 0.0    from [0:inf);
  (* type="instance" *) parameter real sw_gb_on      = 0.0    from [0:inf);
  (* type="instance" *) parameter real sw_cb_off     = 0.0    from [0:inf);
  (* type="instance" *) parameter real sw_gb_off     = 0.0    from [0:inf);
  (* type="instance" *) parameter real r             = 400.0  from (0:inf);
  (* type="instance" *) parameter real r_cbody       = 0.0    from [0:inf);
  (* type="instance" *) parameter real cmim          = 0.0    from [0:inf);

  real on;

  analog begin
    on = min(max(V(a), 0.0), 1.0);

    `RESISTOR(p, x, r, r_cbody)
    I(p, x) <+ ddt(cmim * V(p, x));
    `SWITCH(x, y, on, sw_ron, sw_con, sw_coff,
            sw_ca_on, sw_ga_on, sw_ca_off, sw_ga_off,
            sw_cb_on, sw_gb_on, sw_cb_off, sw_gb_off)
    `RESISTOR(y, n, r, r_cbody)
    I(y, n) <+ ddt(cmim * V(y, n));
  end
endmodule
