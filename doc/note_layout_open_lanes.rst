=============================================
Note: two lanes stopped short of their strips
=============================================

1 Failure
=========

The first match of the drawn column (``signoff extract
build/layout/column_dev.toml column``, against the column without its
estimated wire loads) found 74 nets in the layout and 72 in the schematic.
The port sae lacked one NMOS gate, and the gates of the sense enable inverter
NMOS and of one output latch PMOS were nets of their own.

2 Cause
=======

A metal2 lane carries each net between rows, and a metal1 strip with a via at
its end joins each terminal to it. The sae lane ended at the height of the
drain strip of the sense enable inverter NMOS, 0.445 um above the strip from
its gate. The lane of held started at the gate row of the output latch PMOS,
while the strip from the crossed gate sat on the extended contact 0.46 um
above. Both vias landed past the end of their lane, on metal2 of their own.

3 Fix
=====

The sae lane runs down to the inverter's gate strip, and the lanes of held and
heldb start at the extended contact. The match has passed since. The latch
pairs and the head and tail switches are drawn in halves, which LVS merges
into the schematic's devices.
