===============================================
Note: the read output ran ahead of sense enable
===============================================

Failure
=======

In ``column_read`` at ss (schematic column, ``signoff sim signoff/bitline.toml
column_read --corner ss``) the access time, wordline 50% to sense output 50%,
was 0.52 to 0.54 ns at 0 and 85 C, although sae rises 1.59 ns after the
wordline at that corner (``signoff sim signoff/bitline.toml row_path --corner
ss``, schematic). The same ``column_read`` run on a copy with the planted slow
sense tap, which moves sae by about 5 ns, gave 0.53 to 0.54 ns.

Cause
=====

The sense amplifier's outputs were plain inverters on the latch nodes. Before
sae the latch nodes follow the bitlines through the isolation gates, so the
falling bitline of a read crossed the inverter threshold and set the output
latch before the latch had decided. The access time measured the bitline slew,
and in a PUF evaluation both bitlines near 0.5 V drove both inputs of the
output latch high at once.

Fix
===

The outputs are NOR gates of each latch node with the complement of sae, so
both stay low until sae and then follow the latch. The same ss run gives
1.81 to 1.86 ns (schematic), inside the budget of 2.5 ns. In the faults check
of the sign-off run of 2026-12-22 the planted slow sense tap moves it to 6.29
to 6.70 ns (schematic).
