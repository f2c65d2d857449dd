==============================================================
Note: sense enable beside the latch nodes raised the offset
==============================================================

1 Failure
=========

The drawn column carried sae in the two metal2 lanes on either side of the
latch node lanes (sense_bl and sense_blb), so that both latch nodes saw the
same net (Note: the latch nodes were balanced in total but not to sense
enable). The coupling was equal but large, and the sense path of the drawn
column had a larger offset than the schematic column. The design review
(finding R19) traced the excess to this coupling.

The bench drawn_offset measures the offset of the whole column by bisection
on the bitline split, with floating bitlines, at the PUF common mode and at
the read common mode (section 4). The table gives its sigma over 30
mismatch samples at tt for the layout before the change and for the
schematic column (``signoff sim`` with a copy of ``signoff/bitline.toml``
that adds the bench and its two rows, ``drawn_offset --corner tt``; the
schematic with ``--schematic``).

==========================  ==============  ===============
column                      PUF level       read level
==========================  ==============  ===============
drawn, before the change    12.24 mV        8.03 mV
schematic                   7.36 mV         6.38 mV
==========================  ==============  ===============

Note that the schematic and the extracted column are different netlists, so
sample k of each is a different die. Only the sigmas compare.

2 Cause
=======

The table gives the wiring capacitance from the sense enable nets to each
latch node in the layout before the change (extraction of the run above,
read with ``python3 -m bitline.capsym netlists/column.spice --table 8``,
extracted layout).

==========================  ===========  ============
net                         sense_bl     sense_blb
==========================  ===========  ============
sae                         2.379 fF     2.334 fF
sae_b                       0.505 fF     0.534 fF
vdd                         1.031 fF     1.034 fF
==========================  ===========  ============

When sae rises, it lifts both latch nodes through about 2.4 fF each. The
charge drains back to the bitlines through the isolation devices
(0.42/0.15), which still conduct at the PUF common mode and whose threshold
mismatch is large. Each latch node therefore keeps its own residue when the
tail switch fires, and equal coupling does not cancel it.

3 Fix
=====

sae no longer runs beside a latch node lane.

* The two lanes inside the latch node lanes carry vdd. They run from the
  write inverters' supply strip to the output gates' supply strip, past
  both ends of the latch node lanes, and supply the head switch on the way.
  Each latch node lane has vdd on its inner side and the head or tail lane
  on its outer side, the same on both sides.
* sae leaves the isolation PMOS gate line on the centre line and runs on
  metal3 above sae_b down to the output gates, where it returns to the left
  metal2 lane below the latch node lanes and reaches the sae_b inverter.
* The tail switch gates take sae on local interconnect down the centre
  line, under sae_b, to the sae_b inverter's input strip. Every metal2
  track beside the tail switch is taken, and a via there would put sae
  next to a latch node lane.
* vdd leaves the centre lane at the write inverters. The metal3 supply path
  over sae_b is no longer needed and was removed.

Device sizes and the netlist did not change. The isolation devices were
not widened: with the shield alone the offset fell below the schematic
column's at tt (section 4), while four times wider isolation devices in the
design review's trial gave 8.1 mV without the shield. The table gives the same
capacitances for the changed layout (extraction of ``signoff run
signoff/column.toml``, read the same way, extracted layout).

==========================  ===========  ============  ============
net                         sense_bl     sense_blb     difference
==========================  ===========  ============  ============
sae                         0.437 fF     0.427 fF      +0.011 fF
sae_b                       0.503 fF     0.527 fF      -0.024 fF
head                        0.525 fF     0.573 fF      -0.048 fF
tail                        0.758 fF     0.699 fF      +0.060 fF
vdd                         2.988 fF     2.992 fF      -0.003 fF
total                       8.924 fF     8.938 fF      0.17%
==========================  ===========  ============  ============

The remaining coupling to sae comes from the isolation PMOS gate line,
which crosses both latch node lanes in metal1, and from the gates
themselves.

4 Check
=======

``signoff run signoff/column.toml`` passes DRC in both decks, LVS (137
devices and 23 ports), extraction, cap_symmetry (0.17%) and cap_coupling
(0.67%, on the latch pair), catches the planted via stack on blb
(cap_symmetry 6.9%), and leaves access_time_drawn open as before.

The bench holds every wordline, wen and d low and precharge off, and loads
q with a kit buffer and 5 fF. The bitlines start from the common mode plus
and minus half the split and are not driven after that. sae is driven from
a 100 ps ramp through kit buffers beside 323 fF for the other 15 columns
and a 70 fF trim. This gives it the 10-90% rise of the control block's sae,
0.41 ns in the column_read netlist at tt and 27 C on the extracted column.
The PUF common mode is the bitlines' common mode at sae in
the model bench's nominal contention on the extracted column.

==========  ===========  ==================
supply      PUF level    corners
==========  ===========  ==================
1.62 V      0.68 V       ss, sf, fs
1.80 V      0.7365 V     tt
1.98 V      0.6558 V     ff
==========  ===========  ==================

At 1.62 V the value is the mean of ss and fs, both at 0 C. At sf (85 C) the
model bench gives 0.6217 V, 60 mV lower.

The read common mode is vdd - 0.1 V. Eight bisection steps over plus and
minus 100 mV resolve 0.8 mV. Each step runs until the latch nodes are
0.8 V apart and takes the decision from their sign.

The table gives the offset sigma over 30 mismatch samples after the change
(same command and seeds as section 1, extracted layout).

==========  ==============  ===============
corner      PUF level       read level
==========  ==============  ===============
tt          6.75 mV         7.34 mV
ss          7.95 mV         7.32 mV
ff          7.36 mV         7.20 mV
==========  ==============  ===============

With the bench and its rows in ``signoff/bitline.toml``, ``signoff sim
signoff/bitline.toml drawn_offset --corner tt -j 3`` on the working tree of
2026-12-25 gave the same tt figures (6.75 and 7.34 mV).

At tt on the changed layout, samples 1 to 10 were decided again at the
found offset plus and minus 1 mV at both levels with the maximum step
halved from 10 to 5 ps. None of the 40 decisions changed, and each step
stopped between 1.26 and 1.95 ns.

The rows drawn_offset_puf_sigma and drawn_offset_read_sigma (at most
10 mV, every corner) carry these figures.
