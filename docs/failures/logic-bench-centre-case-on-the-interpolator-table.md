# Logic bench: the centre case could not tell the phase rules apart on the interpolator's table

- Seen: the logic bench's case centre (the long route at the typical parameter file, the shared
  code's tables scaled to 14 ps a code and the receive clock 150 ps earlier) stopped on its own
  check: "the one-zone rule's code 22 lies within 1.5 codes of the centre 20.52: the case cannot
  tell the rules apart" (design-time run on the parameter files of the interpolator's blocks, the
  lane runs of 4eb0f1b). The logic itself trained to DONE by the rule between two zones.
- Cause: the case's scaling was chosen on the made-up tables of tests/cases (14 ps a code, 10 %
  short of T/64); on the measured typical file the two closed zones fall at codes 2.67 and 38.37,
  and one zone's rule (its centre plus 16 codes) lands at 22, 1.48 codes from their centre.
- Fix: the case scales the tables to 12.5 ps a code (20 % short, the edge of the interpolator's
  +-20 % over the corners), so half a UI is 20 codes against N_half's 16 and the one-zone rule
  lands about 4 codes from the centre. The case's checks are unchanged (the trained code within
  1 code of the centre, both instants 0.5 +- 0.1 UI after the crossing).
