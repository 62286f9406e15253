# model: the pulse synthesis band was too narrow

Symptom: against ngspice on the model's own linear circuit around spice/channel.spice (the
equivalent-circuit check of tests/test_model.py, stand-in parameters, typical), the model's short-
route pulse (codes 6/5/3) differed by up to 1.31 mV of a 192 mV peak (0.68 %) and showed 0.22 mV one
UI before its sampling instant, where the response has not yet started; long route 0.79 mV.
Cause: the transfers were summed to 40 GHz only; the short route with its pads still passes a
visible part of the trapezoid's spectrum there, and the cut rings (Gibbs) around each edge.
Fix: transfers to 80 GHz (dt = T/128 keeps the FFT's Nyquist at 128 GHz): 0.68 mV short, 0.47 mV
long at the steepest edge, cursors at the sampling instants within 0.05 mV (short) and 0.001 mV
(long), the precursor -0.05 mV. 120 GHz changed nothing more (0.61 / 0.47 mV); it costs 0.3 s a
code set instead of 0.17 s.
