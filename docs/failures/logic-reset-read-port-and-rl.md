# Logic: the registered read port read 0 in reset, and rl_o held the long route's preset there

- Symptom: the logic bench's reset test on the split sequencer (its checks of every port's and
  register's reset value, both straps; a design-time run of the merged RTL) counted 44
  mismatches: every register with a non-zero reset value read 0000 while reset was held, and at
  route_long 0 rl_o read 4 where the register map gives the short route's preset, 3.
- Cause: the read port's two new stages (the one-hot address register and the read register)
  had an asynchronous reset, so in reset the read register held 0 whatever the address named;
  rl_o's new output flip-flop reset to 4 (no flip-flop takes the strap as a reset value), so on
  the short route it drove 4 until the first edge after the release.
- Fix: neither read stage nor rl's output flip-flop has a reset; each loads at every clk125 edge,
  in reset too (the clocks run through reset), so the port reads the registers' reset values two
  cycles after its address and rl_o drives CODES' rl, the strapped preset, from the first edge of
  a reset. The reset test then counted 0 mismatches and 0 unknowns at both straps (design-time
  run of the logic bench's reset test); tests/test_logic.py's copy with three wrong reset values
  names exactly those.
