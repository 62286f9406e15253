# channel: the pulse bench's peak-time measure failed

Symptom: benches/channel_pulse.sp stopped with "measure t_peak_short when(WHEN): out of interval";
a second try, the zero of the derivative, found small negative slopes on the flat top first.
Cause: `meas when v = max(v)` needs a crossing, and the top of the received pulse is flat to 1e-4.
Fix: the bench measures the received pulse's 50% points, samples the main cursor at their midpoint
and the first post-cursor one UI later, and echoes the peak itself (`meas max` prints "at=").
