======================================================
Note: spacing errors between periphery strips and rows
======================================================

1 Failure
=========

While the periphery was drawn row by row, Magic's full rules (``make
layout``) reported these spacing errors.

* Metal1 notches under 0.14 um where via1 pads 0.32 um tall and contact pads
  0.29 um tall sat on 0.23 um strips (met1.2), first on the ground strips of
  the write inverters and then on the sae_b line of the head switch.
* Metal1 0.135 um between the end of a strip and the via stack of dt or db,
  at the write pass gates and again at the write inverters (met1.2).
* Metal1 and metal2 0.135 um between a crossing strip of the latch PMOS quad
  and the via of a gate strip below it (met1.2, met2.2).
* Metal1 0.11 um between the supply and output strips of the output gate
  PMOS, which were 0.4 um apart (met1.2). The output latch rows had been drawn
  the same way.
* Poly 0.155 um between the gate pads of the head switch and of the upper
  latch PMOS row (poly.2 wants 0.21 um).
* Local interconnect 0.16 um between the extended gate contact of the latch
  NMOS and a terminal of the tail switch (li.3 wants 0.17 um).
* Contacts 0.187 um apart at the gate and ground terminal of the output
  inverter NMOS (mcon.2 wants 0.19 um).

2 Cause
=======

Strips, contacts and vias were drawn with the minimum pads of their own rules,
and rows were first spaced by their diffusion and poly alone. Pads of
different heights on one strip leave notches, and the strips and extended gate
contacts beyond a row's devices were not counted in the row spacing.

3 Fix
=====

Every metal1 strip is 0.29 um wide, the height of a contact pad, and via1
pads on metal1 are 0.29 um tall, so a strip has no notch. Two strips on the
same terminals are 0.5 um apart. The bitline strips of the write pass gates
moved 0.15 um up, and at the write inverters the ground strips sit 0.3 um
above the channel and the stacks of dt and db 0.2 um below it. In each quad, the crossing tracks of the second row lie
0.2 um and 0.28 um either side of its channel, and the strip of the outer
terminals 0.76 um from it. The latch PMOS rows moved 0.45 um further from the
head switch and the tail switch 0.1 um further from the latch NMOS, and the
ground contact of the output inverter NMOS moved 0.1 um up. Magic's full rules
report no error since. The tail switch was later redrawn upside down for the
latch nodes' symmetry, as "Note: the latch nodes were 7.5% apart in wiring"
describes, and its gate line now lies 0.185 um from the nearest strip of the
NMOS quad.
