* ---------------------------------------------------------------------------
* coil_pair.spice  coupled coil pair of the line and the input
* ---------------------------------------------------------------------------

* The kit has no inductor model, so the pair is modelled here. Each line
* carries one coil of 1.75 nH; the N coil is wound against the P coil, so the
* differential mode sees L(1 + k) = 2.8 nH a side. The series resistance
* gives Q = 10 at 2 GHz on that inductance (2 pi 2 GHz 2.8 nH / 10).
* L(1 + k) was raised from 2.0 nH so that L0, which carries the attenuator's
* output and the DC block's bottom plate, stays inside the 40 to 60 ohm window,
* and from 2.6 nH for the margin of the chain's S22 and delay step.
* The defaults are the line's coil. The input coil pair gives its own values
* on its instance, so they sit on the .subckt line, where an instance can
* override them.

.subckt coil_pair AP AN BP BN VSS lcoil=1.75n kcoil=0.6 rcoil=3.519 cside=43.08f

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
