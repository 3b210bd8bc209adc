Pulse detector, first cut
=========================

The first cut of the peak-polarity detector is sized by hand in designs/pulse_detector.toml. It is drawn with the project's own primitives, is clean in the kit's DRC and in LVS against the xschem netlist, and so far only its idle current is measured. The burst, re-arm and false-fire testbenches come next, and their rows stand in signoff/pending until then.

Bias
----

Every current is a ratio of IBIAS. The input pair mirrors the diode on IBIAS, and the damping PMOS mirror a PMOS diode fed from a second NMOS mirror of the same diode. In weak inversion the mirrors do not hold their geometric ratios, because the pair's drains sit near 0.8 V while the diode's drain sits at its own gate voltage (about 0.2 V). An ngspice operating point of the first sizing's schematic (a 1 um diode against 5 um per side, mos_tt, 27 C) gave 0.71 uA per side where the geometry gives 0.5 uA, and the same with a 1.2 um diode at ff_hot (mos_ff, 125 C, 1.32 V, 110 nA) gave 0.78 uA per side where the geometry gives 0.37 uA. With the pair cut to 4 fingers of 1 um per side and a 1 um diode, the first sign-off run measured 2.20 uA at ff_hot, so the diode was widened to 1.45 um. The geometric ratios are now 2.76 for the pair side and 1.25 for the damping ratio (damping saturation current over pair-side current).

A quick transient of the first sizing's schematic at tt showed a 30 mV burst moving the latch nodes by only 2 mV, so the first cut is not expected to decide. Finding the window between deaf and unstable is the next step, with the burst testbench.

Layout
------

The NMOS row sits in a substrate-tap ring and the PMOS row in an NWell with an NWell-tap ring. Both rows are centred on their interdigitated pair (input pair and damping pair, ABBA in units of two fingers, with a shorted dummy gate at each end). The enable switch and the source link sit in slots of equal width on either side of the input pair, and the matched devices of the two latch halves are mirrored outside them. Each row has a routing channel above and below, with one track per net, Metal1 or Metal2 stubs down to the tracks and Metal4 links between the channels.

The latch nodes and the pair drains each get a track with a free track on either side, and their Metal4 links sit at mirrored positions. Their extracted capacitance is still large against the few fF that the decision budget assumes, because a latch node reaches all four channels.

Results
-------

Sign-off run: ``signoff run signoff/pulse_detector.toml`` (signoff 1.6c) on commit f1bc852, extracted netlist, idle testbench.

=========  ============  =======  =========
Corner     Idle current  Limit    Status
=========  ============  =======  =========
tt         0.99 uA       2 uA     met
ss_hot     0.85 uA       2 uA     met
ss_cold    0.69 uA       2 uA     met
ff_hot     1.74 uA       2 uA     met
ff_cold    1.75 uA       2 uA     met
sf_hot     0.92 uA       2 uA     met
fs_cold    1.50 uA       2 uA     met
=========  ============  =======  =========

The layout's bounding box is 2819 um2 against the 10000 um2 limit.

The same run's extraction gives these wiring capacitances, summed over every capacitor on the net:

=======  ========
Net      Wiring
=======  ========
LP       17.2 fF
LN       19.0 fF
DP       8.2 fF
DN       7.7 fF
=======  ========
