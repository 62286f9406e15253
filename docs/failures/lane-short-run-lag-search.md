# lane bench: a short run could not be aligned

- Symptom: `python -m gapcap.lane --corner typical --words 8` ran ngspice to the end, then
  stopped with "too short to align: 40 sent and 72 received bits with max_lag 100 leave a
  -28-bit search window (need 8)".
- Cause: the latency search always tried 0 to 100 bits of lag (LaneSetup.max_lag_bits), sized for
  the 36-word run; an 8-word run receives only 72 bits, so no lag window was left to compare.
- Fix: the command line caps the search at 4 bits a word sent (32 for 8 words; 100 from 25 words
  on). The lane's lag is 17 bits at typical (8-word run, long route), well inside either window.
  The ngspice output of the failed runs was kept and analysed again with the capped search.
