channel_pad_cap -- capacitance of one microbump pad with its ESD (spice/pad.spice); run: python -m gapcap.runbench benches/channel_pad_cap.sp --corner typical
* What: the pin's capacitance at the line's DC level (1.1 V) and at the ends of its range
*   (0.95 V and 1.25 V).
* How: a source at the pin with the DC level and ac 1 V, the core node open (it reaches the pin
*   through the pad's series R), vdd from {vdd}; C = -Im(I(source)) / (2 pi f) at 1 GHz. The
*   clamps' share is read by running it with the bump C set to 0 (46.5 fF at typical).
* Good: c_pad_ff_1v1 = 150 fF (+-5%) at typical.
.include spice/pad.spice

vdd vdd 0 {vdd}
vpin pin 0 dc 1.1 ac 1
xdut pin core vdd 0 pad
vpin_lo pin_lo 0 dc 0.95 ac 1
xdut_lo pin_lo core_lo vdd 0 pad
vpin_hi pin_hi 0 dc 1.25 ac 1
xdut_hi pin_hi core_hi vdd 0 pad

.control
set num_threads=1
ac lin 10 0.1e9 1e9
let cpad = -imag(i(vpin)) / (2 * pi * frequency) * 1e15      $ fF; i(v) flows into + terminal
let cpad_lo = -imag(i(vpin_lo)) / (2 * pi * frequency) * 1e15
let cpad_hi = -imag(i(vpin_hi)) / (2 * pi * frequency) * 1e15
meas ac c_pad_ff_1v1 find cpad at=1e9
meas ac c_pad_ff_0v95 find cpad_lo at=1e9
meas ac c_pad_ff_1v25 find cpad_hi at=1e9
.endc
.end
