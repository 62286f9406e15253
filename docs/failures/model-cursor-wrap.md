# model: cursor windows longer than the Fourier period wrap

Symptom: a direct sum of the victim's cursors over j = -n_pre .. n + 300 UI, used to check
LinkModel's levels, gave 0.004 V where LinkModel gave 0.165 V (long route, bit 240).
Cause: the pulse is one period (512 UI) of a Fourier sum, so p(tau + j T) is periodic in j; a
window longer than the period counts the pulse's start and main cursor a second time (here about
minus the DC level, with the zeros before the stream). The first bathtub code had the same flaw in
a milder form: one fixed window of j for every phase reached from before bit 0's launch (wrapping
to the tail) to past the period's end (wrapping onto the rising edge) for late phases.
Fix: every cursor window starts at the launch of its bit (t = tau + j T >= 0, n_pre = floor(tau/T))
and stays inside one period (model.cursors, margin.pattern_levels, the test's direct sum).
