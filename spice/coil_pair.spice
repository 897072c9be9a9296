* ---------------------------------------------------------------------------
* coil_pair.spice  coupled coil pair of one delay cell
* ---------------------------------------------------------------------------

* The kit has no inductor model, so the pair is modelled here. Each line
* carries one coil of 1.25 nH; the N coil is wound against the P coil, so the
* differential mode sees L(1 + k) = 2.0 nH a side. The series resistance
* gives Q = 10 at 2 GHz on that inductance (2 pi 2 GHz 2.0 nH / 10).

.subckt coil_pair AP AN BP BN VSS
.param lcoil=1.25n kcoil=0.6 rcoil=2.513 cside=40f

* ---- coils -----------------------------------------------------------------
LP    AP  XP  {lcoil}
RP    XP  BP  {rcoil}
LN    BN  XN  {lcoil}
RN    XN  AN  {rcoil}
KPN   LP  LN  {kcoil}

* ---- winding capacitance, half at each end ---------------------------------
CAP   AP  VSS {cside / 2}
CBP   BP  VSS {cside / 2}
CAN   AN  VSS {cside / 2}
CBN   BN  VSS {cside / 2}
.ends coil_pair
