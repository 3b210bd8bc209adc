# Test case: a fixed copy of the first cut as committed at a6df545, so tests do not move with the live design
# w is the total gate width of one device (all fingers), l the gate length, both in um.

[detector]
cell = "pulse_detector"
topology = "first_cut"
ibias_na = 100

# input pair, interdigitated with dummies
[devices.input_p]
w = 4.0
l = 2.0
fingers = 4
multiplier = 1

[devices.input_n]
w = 4.0
l = 2.0
fingers = 4
multiplier = 1

[devices.enable]
w = 2.0
l = 0.13
fingers = 2
multiplier = 1

# source link between the pair drains, a triode device with its gate on VDD
[devices.link]
w = 0.3
l = 4.0
fingers = 1
multiplier = 1

[devices.cross_n_p]
w = 1.0
l = 0.5
fingers = 1
multiplier = 1

[devices.cross_n_n]
w = 1.0
l = 0.5
fingers = 1
multiplier = 1

[devices.cross_p_p]
w = 0.5
l = 0.13
fingers = 1
multiplier = 1

[devices.cross_p_n]
w = 0.5
l = 0.13
fingers = 1
multiplier = 1

[devices.damping_p]
w = 6.4
l = 2.0
fingers = 4
multiplier = 1

[devices.damping_n]
w = 6.4
l = 2.0
fingers = 4
multiplier = 1

[devices.reset_p]
w = 0.5
l = 0.13
fingers = 1
multiplier = 1

[devices.reset_n]
w = 0.5
l = 0.13
fingers = 1
multiplier = 1

[devices.reset_inverter_up]
w = 0.5
l = 0.13
fingers = 1
multiplier = 1

[devices.reset_inverter_down]
w = 0.3
l = 0.13
fingers = 1
multiplier = 1

# bias from IBIAS
[devices.bias_diode]
w = 1.45
l = 2.0
fingers = 1
multiplier = 1

[devices.bias_mirror]
w = 1.0
l = 2.0
fingers = 1
multiplier = 1

[devices.damping_diode]
w = 1.0
l = 2.0
fingers = 1
multiplier = 1

# input bias, long triode devices from IBIAS to each input
[devices.input_bias_p]
w = 0.3
l = 10.0
fingers = 1
multiplier = 1

[devices.input_bias_n]
w = 0.3
l = 10.0
fingers = 1
multiplier = 1

# output stage, a PMOS trip device on each latch node with a mirrored load, then an inverter
[devices.trip_p]
w = 2.0
l = 0.3
fingers = 2
multiplier = 1

[devices.trip_n]
w = 2.0
l = 0.3
fingers = 2
multiplier = 1

[devices.trip_load_p]
w = 0.3
l = 4.0
fingers = 1
multiplier = 1

[devices.trip_load_n]
w = 0.3
l = 4.0
fingers = 1
multiplier = 1

[devices.output_up_p]
w = 0.5
l = 0.13
fingers = 1
multiplier = 1

[devices.output_up_n]
w = 0.5
l = 0.13
fingers = 1
multiplier = 1

[devices.output_down_p]
w = 0.3
l = 0.13
fingers = 1
multiplier = 1

[devices.output_down_n]
w = 0.3
l = 0.13
fingers = 1
multiplier = 1
