==========================================
Note: failures met building the push decks
==========================================

Each failure below was met in trial runs of ``signoff sim signoff/bitline.toml
model`` while the push of the note on the model bench was added, and is fixed
in the present bench.

1. The push was read 0.15 ns early. ``push_control`` added t_lin in seconds to
   a release time in nanoseconds, so the split was taken at the release, where
   it is zero: the sense blocks' pushes came out at a few microvolts at tt.
   Cause: mixed units in one sum. Fix: t_lin and t_SE are converted to
   nanoseconds before the times of the measurement are formed.
2. A sense enable pulse before the push, given by a second controlled source in
   series with the one that scales the ramp, made search steps of the compared
   columns at sf (1.62 V, 85 C) stop at their first time point ("timestep too
   small", trouble on the source's branch); the same deck with one source
   passed. Cause: the stacked voltage-controlled sources on the buffer input.
   Fix: the pulse was left out, since on the compared columns at tt the push
   without it was the same within 1%.
3. In a copy with a slipped drawn sense inverter, one search step of the
   compared columns at 1.62 V, 0 C stopped at its first time point, and the
   bench failed. Cause: the latch's head and tail float while sense enable is
   low, so each step's operating point is ill-conditioned. Fix: both search
   decks carry ``.option rshunt=1e12``; the same search then gave the same
   offsets in a fifth of the time.
4. The clean-clone CI run of e1e5565 exited 1 after both configurations ended
   SIGNOFF OPEN, because the run-time table found no CPU time in the column
   configuration's capsym command. Cause: the table reads ``cpu_s`` from every
   command bench, and capsym did not print it. Fix: capsym prints its own CPU
   time, and its command-line test checks the line.
