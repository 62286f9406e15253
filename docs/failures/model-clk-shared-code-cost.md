# model_clk: stepping the shared code in the whole path's deck took 316 s of analysis

- Symptom: benches/model_clk.sp, with clkdly's 31 shared codes stepped after clkbuf's 16 fine codes
  on the running line (48 windows), took 316 s of analysis at typical (design-time run, clkdly as
  thermometer lines), against about 70 s for the 16 fine codes alone; with clkdly's earlier version
  (the binary code retimed by 51 flip-flops inside the block, 12,827 circuit equations) 857 s. The
  deck runs in the model bench, in the lane bench and in the model-row fault, at four corners each.
- Cause: the whole path (driver, route ladder, pads, rxterm, clkrx, clkdly, clkbuf, two slicers,
  div4) is simulated for every window, while the shared code changes only clkdly's delay, ahead of
  the spine.
- Fix: benches/model_clkdly.sp reads the shared table on clkrx and clkdly alone (a bench source of
  250 mV per side; 24 s of analysis at typical), and model_clk steps the fine code only (152 s at
  typical with clkdly at code 0 in the path). The link model adds the two tables (t_cdly + t_dly);
  the shared code changes nothing after the spine, whose edge reaches clkbuf the same at every code.
