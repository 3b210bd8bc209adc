Pulse detector, first cut
=========================

The first cut of the peak-polarity detector is sized by hand in designs/pulse_detector.toml. It is drawn with the project's own primitives, is clean in the kit's DRC and in LVS against the xschem netlist, and so far only its idle current is measured. The burst, re-arm and false-fire testbenches come next, and their rows stand in signoff/pending until then.

Bias
----

Every current is a ratio of IBIAS. The input pair mirrors the diode on IBIAS, and the damping PMOS mirror a PMOS diode fed from a second NMOS mirror of the same diode. In weak inversion the mirrors do not hold their geometric ratios, because the pair's drains sit near 0.8 V while the diode's drain sits at its own gate voltage (about 0.2 V). An ngspice operating point of the first sizing's schematic (a 1 um diode against 5 um per side, mos_tt, 27 C) gave 0.71 uA per side where the geometry gives 0.5 uA, and the same with a 1.2 um diode at ff_hot (mos_ff, 125 C, 1.32 V, 110 nA) gave 0.78 uA per side where the geometry gives 0.37 uA. With the pair cut to 4 fingers of 1 um per side and a 1 um diode, the first sign-off run measured 2.20 uA at ff_hot, so the diode was widened to 1.45 um. The geometric ratio of the pair side to IBIAS is now 2.76.

The damping ratio (damping saturation current over pair-side current) was 1.25 by geometry in the next sizing, with damping devices of 5 um. On the extracted netlist that latch regenerated at idle at ss_cold, ff_cold and fs_cold (OUTP low, LP near 0.47 V at the end of the idle window), although the schematic held at ff_cold. The schematic is exactly symmetric, so it can sit on an unstable balance point, while the extracted latch gets a small kick from its unequal wiring when RST falls. Widening the damping devices to 6.4 um (a geometric ratio of 1.60) holds idle at every corner, as the table below shows. The loop gain is higher at the cold corners because the pair's transconductance per current rises as the temperature falls.

A quick transient of the first sizing's schematic at tt showed a 30 mV burst moving the latch nodes by only 2 mV, so the first cut is not expected to decide. Finding the window between deaf and unstable is the next step, with the burst testbench.

Output stage
------------

Each latch node drives the gate of a PMOS trip device (2 um, L = 0.3 um) whose drain is loaded by an NMOS mirror of IBIAS (0.3 um, L = 4 um), and an inverter buffers that node to the output. The stage trips where the trip device's subthreshold current passes the load current, so its trip point follows the PMOS threshold and the subthreshold slope over corners and temperature. The table gives the trip distance below each corner's idle latch level, from a DC sweep in ngspice of the output stage alone (trip device, load, inverter and bias diode at the design's sizes) from VDD down, with the idle levels of the sign-off run below.

=========  ==============  =============
Corner     Idle LP level   Trip distance
=========  ==============  =============
tt         1.161 V         0.218 V
ss_hot     1.035 V         0.129 V
ss_cold    1.050 V         0.330 V
ff_hot     1.267 V         0.049 V
ff_cold    1.284 V         0.250 V
=========  ==============  =============

The distance misses the 0.1 to 0.2 V target at tt by 18 mV, and it spreads from 0.05 V to 0.33 V over the corners. Moving tt into the window with this stage would take ff_hot to zero, where the stage trips at idle, because the two stayed between 0.14 V and 0.22 V apart for every sizing that was tried (trip device 0.5 to 2 um, L = 0.13 to 0.3 um, load L = 2 to 10 um). A trip point that tracks the latch node's idle level needs a different stage, which the burst study must choose.

Layout
------

The NMOS row sits in a substrate-tap ring and the PMOS row in an NWell with an NWell-tap ring. Both rows are centred on their interdigitated pair (input pair and damping pair, ABBA in units of two fingers, with a shorted dummy gate at each end). The enable switch and the source link sit in slots of equal width on either side of the input pair, and the matched devices of the two latch halves are mirrored outside them. Each row has a routing channel above and below, with one track per net, Metal1 or Metal2 stubs down to the tracks and Metal4 links between the channels.

The latch nodes and the pair drains each get a track with a free track on either side, and their Metal4 links sit at mirrored positions. Their extracted capacitance is still large against the few fF that the decision budget assumes, because a latch node reaches all four channels, and LN carries 4 fF more than LP. Most of the difference is LN's coupling to RSTB (2.9 fF against 0.45 fF on LP) and to RST (1.5 fF against 0.16 fF). The reset inverter sits at one end of each row, so its nets cross the two latch halves in different places, which is the likely cause.

Results
-------

Sign-off run: ``signoff run signoff/pulse_detector.toml`` (signoff 1.6c) on commit a49b4ed, extracted netlist, idle testbench. The latch nodes and outputs are read at the end of the 100 ns window.

=========  ============  =======  ========  ========  ======  ======
Corner     Idle current  Limit    LP        LN        OUTP    OUTN
=========  ============  =======  ========  ========  ======  ======
tt         0.997 uA      2 uA     1.161 V   1.161 V   high    high
ss_hot     0.858 uA      2 uA     1.035 V   1.035 V   high    high
ss_cold    0.714 uA      2 uA     1.050 V   1.050 V   high    high
ff_hot     1.713 uA      2 uA     1.267 V   1.267 V   high    high
ff_cold    1.236 uA      2 uA     1.284 V   1.284 V   high    high
sf_hot     0.915 uA      2 uA     1.036 V   1.036 V   high    high
fs_cold    1.147 uA      2 uA     1.285 V   1.285 V   high    high
=========  ============  =======  ========  ========  ======  ======

The layout's bounding box is 2981 um2 against the 10000 um2 limit.

The same run's extraction gives these wiring capacitances, summed over every capacitor on the net:

=======  ========
Net      Wiring
=======  ========
LP       16.9 fF
LN       20.8 fF
DP       8.2 fF
DN       7.7 fF
=======  ========
