# channel: a uniform line cannot meet both loss targets

Symptom: with R' fitted to -1.0 dB SDD21 at 1 GHz on 2 mm (6.05 ohm/mm, no end resistance), the 8 mm
route gives -3.54 dB (target -3.0 dB), and L', C' over their plausible range (0.3-0.6 nH/mm,
0.15-0.25 pF/mm) only move it between -3.46 and -3.76 dB (cascade in gapcap.channel_gen).
Cause: the loss against the 100-ohm reference is set by the series R, which a uniform line scales
with length; 1 dB at 2 mm then forces more than 3 dB at 8 mm.
Fix: a fixed resistance at each end of each conductor (via stack and landing, 1.45 ohm) plus the
per-mm R (4.60 ohm/mm at 1 GHz), solved together for both targets.
