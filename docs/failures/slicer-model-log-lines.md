# slicer model bench: figure lines broken by ngspice's own messages

Symptom: the trim deck run on the ideal comparator of tests/cases/slicer_ideal.spice: parse_trim
reported 'missing 2 thresholds' (codes 24 and 29) although the deck had echoed them; the log held
`thr1_c24_mv = 27.46108: condition met: stop  when time > 1.0496e-07`.

Cause: ngspice writes its `stop` messages to stderr as they happen and the echoes to a buffered
stdout; both go to one log, so a message can land inside a line that was still in stdout's buffer.

Fix: both transient decks keep their results in vectors or variables and echo every figure after
the last `resume`, when ngspice has nothing more to say. (The retry lines of the trim deck are
diagnostics, not figures, and stay where they are.)
