=====================================================
Note: a slip in the drawn sense path and model_access
=====================================================

1 Question
==========

The row model_access compares the model's read access with the transistors'
on the compared columns. The model builds its access from block runs only
(t_SE of a read from the nominal deck, the read split I t_SE / C_eff clipped
at the nominal read's split, tau_SA and t_0 from the schematic sense
amplifier), and the die deck's read of the drawn columns gives the
transistors' access. The trial below asks whether a slip that slows only the
drawn sense path moves access_error_pct past the row's 15%.

2 Slip
======

In a copy of the project (a git worktree of commit 08c8a10 with the model
bench of the third agreement attempt), the NMOS of the sense amplifier's sae
inverter was drawn at L = 1.5 um where the schematic has 0.15 um, the same
slipped decimal point as the planted schematic fault, now in the layout. In
``layout/column.tcl`` the device cell ``inv_sn`` became 0.84/1.5, its source
and drain contacts moved out to the longer device's terminals at -1.995 and
-0.205 um, and the substrate tap beside its source was left out to keep the
spacing; Magic's DRC of the column stayed at 0 errors. The schematic was not
changed, so the model's sense blocks do not see the slip. LVS would report
the slip; the trial ran the model bench only.

On the extracted column of the copy, ``signoff sim signoff/bitline.toml
column_read --corner tt --samples 0`` gave an access time of 1.84 ns at 0 C
and 1.97 ns at 85 C.

3 Result
========

``signoff sim signoff/bitline.toml model --corner tt`` in the copy (samples 1
and 2, compared columns extracted):

=======================  ==========  ==========
figure                   tt, 1       tt, 2
=======================  ==========  ==========
access_transistor_ns     1.889       1.987
access_model_ns          1.395       1.395
access_error_pct         26.17       29.83
=======================  ==========  ==========

The row model_access is missed at both samples (limit 15%), while the other
model rows were met. The same command on the unchanged design gave
access_error_pct 3.66 and 9.40% (note on the model bench, section 2). A slip
of this kind in the drawn sense path is therefore caught by model_access,
and the planted fault on the schematic amplifier (``tests/faults/
sense_inverter_length.patch``) covers the other direction, where the model
moves and the drawn column does not.

A first run of the copy with the bench as committed in 08c8a10 failed in the
compared columns' offset search: one search step at 1.62 V, 0 C stopped at
its first time point ("timestep too small"). The search decks now carry a
1 Tohm shunt on every node (note on the model bench, section 2), and the run
above completed.
