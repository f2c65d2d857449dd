=============================================
Note: sign-off runs killed for lack of memory
=============================================

1 Failure
=========

A clean-clone run of ``.ci/run`` on 2026-12-23, made while the records
outside CI ran on the same 24 GB machine, ended SIGNOFF FAIL. The kernel's
out-of-memory killer stopped two array runs and two array_puf runs (ngspice
exit code -9), so their rows gave no value.

2 Cause
=======

Every device of a mismatch run carries its own copy of the kit's model, so
one whole-macro run with the extracted column held about 2.9 GB and a
column_puf run about 0.8 GB. ``signoff run`` started as many runs as there
are cores, eight here, and five array and three array_puf runs at once
already need about 22 GB.

3 Fix
=====

``.ci/run`` passes ``-j`` to ``signoff run`` with one run for every 3.5 GB of
memory, at most one a core: six on this machine. The next clean-clone run
(commit 5086b00) passed in 2,730 s with every run complete. Nothing else is
run beside CI.

A later batch of records outside CI on 2026-12-23 met the same limit from
another side: six whole-macro runs (2.8 GB each) and four one-column history
decks (about 1 GB each, the one-column decks with the extracted column are
not small either) left 0.5 GB free, and the history decks were stopped and
run again after the whole-macro runs had ended. The rest of that batch ran in
phases with at most six whole-macro runs at once.
