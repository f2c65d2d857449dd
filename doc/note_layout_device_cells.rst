===========================================
Note: device cells and the cell being drawn
===========================================

1 Failure
=========

Two builds of the column script went wrong without an error from Magic.

* A tap that had been moved in the script was still reported by Magic's full
  rules at its old place.
* The first build with the periphery wrote a GDS whose top cell was a latch
  PMOS, and the periphery's wiring lay inside that device cell.

2 Cause
=======

The script saved every cell as a .mag file beside itself, and the next run
loaded those files and painted over them, so shapes of earlier runs stayed.
Drawing a device with the kit's generator loads the device's own cell, and the
periphery's devices were made after the column cell had been loaded, so every
shape after them went into the last device cell.

3 Fix
=====

The script saves no .mag file and writes the GDS only, so each run starts from
nothing. Every device cell is made in one table before the first layout cell
is loaded.
