# channel (pad bench): operating-point vectors lost after the .ac run

Symptom: benches/channel_pad_cap.sp stopped with 'RHS "c_pad_ff_1v1 - c_vss - c_vdd" invalid'.
Cause: vectors made with `let` after `op` live in the op plot; after `ac` the current plot is the
ac plot and they are not found. (A vector named `c` is also taken: it is ngspice's speed of light.)
Fix: refer to them as op1.c_vss and op1.c_vdd after the ac run.
