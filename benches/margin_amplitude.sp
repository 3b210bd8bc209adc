* the margin amplitude: the burst amplitude, peak between INP and INN at the source, at which the
* detector is known to decide. It is 850 mV, 1.25 times the 1 ns burst threshold of the extracted
* netlist at ss_hot when the chosen detector was built (676.4 mV) rounded up to 10 mV. It was fixed
* once, and it never moves. Every bench that applies it includes this file.
.param margin_amplitude=850m
