==================================================
Note: tap and well rules in the first drawn column
==================================================

1 Failure
=========

Magic's full rules, run at the end of the column script in ``make layout``,
reported these on the first drawings.

* The p-tap on the ground rail of each cell sat 0.185 um from the pull-down's
  gate contact (licon.14 wants 0.19 um, licon.9 with psdm.5a 0.235 um).
* Each cell drew its own n-well, which left 0.6 um between the wells at every
  other row boundary (nwell.2a wants 1.27 um).
* The precharge well stopped 0.1 um short of the array's well, so it held no
  tap (nwell.4).
* The n-taps of the latch PMOS rows were 0.17 um inside the well (diff/tap.10
  wants 0.18 um).
* The sense amplifier and output latch rows were more than 15 um from any
  p-tap (LU.2).
* Read back from the GDS into Magic, alone or beside two more columns, the
  column showed two errors "Can't overlap those layers" where the well that
  the generator draws around each precharge pull-up reached 0.06 um above the
  row's own well, under the implant of the p-tap of row 0. The build's own
  check and signoff's did not report it.

2 Cause
=======

The cell was first drawn alone, with its taps placed where the metal was
free, and the periphery rows were drawn as separate wells. Rules that act
between rows, or between the array and the periphery, showed only once the
column was assembled.

3 Fix
=====

* The p-tap is 0.41 by 0.29 um, centered on the rail 2.05 um from the
  column's axis, and clears the gate contact by 0.245 um.
* One n-well strip runs through all 16 rows, 0.2 um past each row boundary,
  and a 2.4 um wide bridge joins it to the precharge well, whose PMOS are
  tapped by the array's n-taps.
* The latch PMOS well ends 1.1 um below the channel of the lower row, and its
  n-taps sit on the supply strip of the head switch row.
* The precharge row moved 0.2 um down, so the pull-ups' own wells lie inside
  the row's well, and the rows below it moved with it.
* P-taps sit on the ground strips of the write driver, latch NMOS, tail switch
  and sense enable inverter rows.

The same check reports no error since, nor does Magic on three columns read
back from the GDS and abutted, the third one mirrored. The drc check of
``signoff run build/layout/column_dev.toml`` passes both the kit's KLayout deck
and Magic's full rules.
