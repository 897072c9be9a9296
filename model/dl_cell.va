// ---------------------------------------------------------------------------
// dl_cell.va  delay cell and varactor unit, small-signal
// ---------------------------------------------------------------------------

`include "disciplines.vams"

// ===========================================================================
// pi cell: coupled coil pair and the fixed capacitance of its output node
// ===========================================================================

// The N coil runs from BN to AN, against the P coil, so the differential
// mode sees lcoil (1 + kcoil) a side. The input coil pair ahead of the
// attenuator is this cell with its own coil values and cfix = 0.
module dl_cell(ap, an, bp, bn);
  inout ap, an, bp, bn;
  electrical ap, an, bp, bn, xp, xn;

  (* type="instance" *) parameter real lcoil = 1.625e-9 from (0:inf);
  (* type="instance" *) parameter real kcoil = 0.6     from [0:1);
  (* type="instance" *) parameter real rcoil = 3.267   from (0:inf);
  (* type="instance" *) parameter real cside = 40e-15  from [0:inf);
  (* type="instance" *) parameter real cfix  = 0.0     from [0:inf);

  branch (ap, xp) coil_p;
  branch (bn, xn) coil_n;

  analog begin
    // coils
    V(coil_p) <+ ddt(lcoil * I(coil_p) + kcoil * lcoil * I(coil_n));
    V(coil_n) <+ ddt(lcoil * I(coil_n) + kcoil * lcoil * I(coil_p));
    I(xp, bp) <+ V(xp, bp) / rcoil;
    I(xn, an) <+ V(xn, an) / rcoil;

    // winding capacitance, half at each end
    I(ap) <+ ddt(0.5 * cside * V(ap));
    I(an) <+ ddt(0.5 * cside * V(an));
    I(bp) <+ ddt((0.5 * cside + cfix) * V(bp));
    I(bn) <+ ddt((0.5 * cside + cfix) * V(bn));
  end
endmodule

// ===========================================================================
// varactor unit, on or off
// ===========================================================================

// Each line sees the unit as a capacitance in series with a resistance to
// the unit's S/D node, which is a virtual ground for the differential mode.
// The on values hold with the S/D at VSS, the off values at the held trim
// level. The state u is 1 for on and 0 for off; both series resistors stay
// in circuit, so no inner node floats.
module dl_unit(p, n, u);
  inout p, n, u;
  electrical p, n, u, p_on, n_on, p_off, n_off;

  (* type="instance" *) parameter real c_on  = 100e-15 from (0:inf);
  (* type="instance" *) parameter real r_on  = 5.0     from (0:inf);
  (* type="instance" *) parameter real c_off = 40e-15  from (0:inf);
  (* type="instance" *) parameter real r_off = 20.0    from (0:inf);

  real on;

  analog begin
    on = min(max(V(u), 0.0), 1.0);

    // on branch
    I(p, p_on) <+ V(p, p_on) / r_on;
    I(n, n_on) <+ V(n, n_on) / r_on;
    I(p_on) <+ ddt(on * c_on * V(p_on));
    I(n_on) <+ ddt(on * c_on * V(n_on));

    // off branch
    I(p, p_off) <+ V(p, p_off) / r_off;
    I(n, n_off) <+ V(n, n_off) / r_off;
    I(p_off) <+ ddt((1.0 - on) * c_off * V(p_off));
    I(n_off) <+ ddt((1.0 - on) * c_off * V(n_off));
  end
endmodule
