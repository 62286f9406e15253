# slicer model bench: the decided latch's input capacitance from an operating point was no decided latch

Symptom: benches/model_slicer_timing.sp at typical, first version (slicer_tb's method: an ac
analysis with clk held high and in_p 20 mV above or below in_n): q read 0 V in both cases, and
with 200 mV the operating point was the wrong state (o_p = 0, q = 0 with in_p above in_n).
A transient method tried next (hold clk high after a decision, step in_p's source by 5 mV,
integrate the pin's current) read -1.9, 8.6, 12.7 and 7.4 fF at typical and fast, and -8.2 fF once.

Cause: with the clock held high the latch has three DC solutions (either state and the balanced,
metastable one); Newton lands on whichever its path meets (at 10-20 mV: the metastable one, o_p =
o_n = 0.83 V). (Its capacitance, 8.9 fF, happens to equal the decided one's, because both input
devices have x = tail = 0 V either way.) The transient charge of a 5 mV step, 25 aC, is below the
error of integrating the ammeter's current.

Fix: a bench resistor of 1 kOhm from the o node that must be low to ground (o_n when in_p wins,
o_p when it loses; 1 TOhm otherwise and in the transients) picks the state: no current flows in
it once the latch is decided. The deck prints q from that operating point and gapcap.blocks.slicer
refuses the figure unless q is high with in_p winning and low with it losing. A 20 uA current
source drawn from that node worked at typical (1 uA gave the opposite state) but at slow and fast
it left q at 0.08-0.17 V (not decided), which that check caught. Typical: 8.89 / 8.87 fF
(win / lose), 4.41 fF in precharge.
