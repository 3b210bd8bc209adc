Pulse detector, first cut
=========================

The first cut of the peak-polarity detector is sized by hand in designs/pulse_detector.toml. It is drawn with the project's own primitives and is clean in the kit's DRC and in LVS against the xschem netlist. It holds its idle current at every corner, but it decides no 30 mV burst at any corner or mismatch sample, on the schematic or after extraction. It is the baseline that the topology study must beat, and the results below say why it misses.

Ports
-----

=========  =========  ==========================================================================
Port       Direction  Description
=========  =========  ==========================================================================
INP, INN   input      RF input, AC-coupled by the stage before, biased inside from IBIAS
OUTP       output     falls for a burst whose first lobe has INP above INN
OUTN       output     falls for a burst of the other sign
RST        input      high clears both outputs and re-arms the latch
EN         input      high enables the input pair (the first cut does not yet reset the latch when EN is low)
IBIAS      input      reference current into the pin, 100 nA nominal
VDD, VSS   supply     1.2 V nominal
=========  =========  ==========================================================================

The latch nodes LP and LN are labelled on metal in the layout's top cell, so the testbenches can probe them in every run, but they are not ports.

Bias
----

Every current is a ratio of IBIAS. The input pair mirrors the diode on IBIAS, and the damping PMOS mirror a PMOS diode fed from a second NMOS mirror of the same diode. In weak inversion the mirrors do not hold their geometric ratios, because the pair's drains sit near 0.8 V while the diode's drain sits at its own gate voltage (about 0.2 V). An ngspice operating point of the first sizing's schematic (a 1 um diode against 5 um per side, mos_tt, 27 C) gave 0.71 uA per side where the geometry gives 0.5 uA, and the same with a 1.2 um diode at ff_hot (mos_ff, 125 C, 1.32 V, 110 nA) gave 0.78 uA per side where the geometry gives 0.37 uA. With the pair cut to 4 fingers of 1 um per side and a 1 um diode, the first sign-off run measured 2.20 uA at ff_hot, so the diode was widened to 1.45 um. The geometric ratio of the pair side to IBIAS is now 2.76.

The damping ratio (damping saturation current over pair-side current) was 1.25 by geometry in the next sizing, with damping devices of 5 um. On the extracted netlist that latch regenerated at idle at ss_cold, ff_cold and fs_cold (OUTP low, LP near 0.47 V at the end of the idle window), although the schematic held at ff_cold. The schematic is exactly symmetric, so it can sit on an unstable balance point, while the extracted latch gets a small kick from its unequal wiring when RST falls. Widening the damping devices to 6.4 um (a geometric ratio of 1.60) holds idle at every corner, as the table below shows. The loop gain is higher at the cold corners because the pair's transconductance per current rises as the temperature falls.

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

The extraction of the sign-off run on commit a49b4ed gives these wiring capacitances, summed over every capacitor on the net:

=======  ========
Net      Wiring
=======  ========
LP       16.9 fF
LN       20.8 fF
DP       8.2 fF
DN       7.7 fF
=======  ========

Testbenches
-----------

Every testbench starts with a 1 ns RST pulse and 100 ns of settling, feeds the block from {vdd} and takes IBIAS from the same supply. The source is differential, 1 kOhm per side and AC-coupled through 1 pF per side, and each output carries 5 fF.

========  ==================================================================================================
Bench     What it does
========  ==================================================================================================
idle      averages the supply current over 100 ns with EN high and no input
burst     a positive 1 ns, 1.5 GHz burst of 30 mV peak, a reset 50 ns after its onset, 100 ns of settling, then a negative burst and its reset
enable    EN low for 100 ns, then 200 ns of EN high with no input, then two EN cycles that each hold a burst 5 ns after EN rises and drop EN 20 ns after its onset
========  ==================================================================================================

The burst and enable decks write their waveforms and their own timing into the run folder, and ``tiara-sizer measure`` (tiara_sizer/measure.py) reads them after each run and prints the figures. A decision is the correct output falling through VDD/2 within 20 ns of onset. Polarity needs both outputs high at onset, the correct output below VDD/2 from its fall until the reset, and the other output above VDD/2 from onset to the reset. We hold the reset until 50 ns after onset, which is stricter than the 20 ns that the plan asks for, so that an output which dips and recovers cannot pass. A burst that leaves the correct output high, or one that finds an output already low at onset, prints the 20 ns window as its decision time. The bench also prints the largest rise of the latch difference in the decided sense (LN - LP for a positive burst) during the window, so a miss shows how far the latch moved.

The enable bench counts as fires every output that is low when EN rises and every falling edge in the 200 ns after it. Its decision time counts only a decision of the correct polarity that holds until EN falls, and clear_ok needs such a decision and both outputs above VDD/2 within 5 ns of EN falling. These three rows (enable_fires, enable_decision_time, enable_clear) are the project's own, in signoff/pulse_detector.toml.

The burst is a sine drawn as a PWL source with 48 points a period, whose corners are breakpoints for ngspice. Only the burst then takes short steps. In a comparison on the schematic at tt (this deck against one with an exact sine from a B-source and 5 ps steps) the latch excursion agreed within 0.2%, and the run took a fifth of the time that 10 ps steps take. tests/test_burst_ngspice.py compares the measured decision times and latch excursion with ngspice's own ``meas`` of the same run (the first cut at 480 mV and tt, where it decides).

Results
-------

Sign-off run: ``signoff run signoff/pulse_detector.toml -j 2`` (signoff 1.6c) on commit e2437cf, extracted netlist. Schematic run: ``signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 0`` on the same commit. The latch excursion is the smaller of the two signs. Every burst left both outputs high, so every decision time is the 20 ns window.

=========  ============  ========  ========  ==============  ==============
Corner     Idle current  Polarity  Decision  Excursion       Excursion
                                             (schematic)     (extracted)
=========  ============  ========  ========  ==============  ==============
tt         0.997 uA      0         none      1.95 mV         0.75 mV
ss_hot     0.858 uA      0         none      1.48 mV         0.53 mV
ss_cold    0.714 uA      0         none      1.72 mV         0.69 mV
ff_hot     1.713 uA      0         none      2.67 mV         0.88 mV
ff_cold    1.236 uA      0         none      2.77 mV         1.08 mV
sf_hot     0.915 uA      0         none      1.56 mV         0.55 mV
fs_cold    1.147 uA      0         none      2.59 mV         1.01 mV
=========  ============  ========  ========  ==============  ==============

The idle current on the schematic agrees with the extracted one within 1 nA at every corner. The layout's bounding box is 2981 um2 against the 10000 um2 limit.

In the 30 mismatch samples at tt (extracted netlist) no sample decides either burst. 26 samples sit at idle and their latch moves by 0.62 to 1.09 mV. In 4 samples an output is already low before the first burst. In samples 5 and 17 the latch fires on its own (at the first onset LP is 0.11 V below its idle level and still falling in sample 5, and near 0.57 V in sample 17). In samples 9 and 20 the latch sits within 0.03 V of its idle level, yet one trip stage has tripped, because its trip point lies within mismatch of the idle level.

The enable bench finds no fire when EN rises at any corner, and no decision at 30 mV, so enable_clear has nothing to clear. To see what EN does to a held decision, the enable bench's run folder at tt (schematic) was run in ngspice with a 480 mV burst, 100 ns between EN rising and onset and EN falling 40 ns after onset. The first cut decides in 28.1 ns, and OUTP stays low for 90 ns after EN falls. EN cuts the pair current, the damping devices lift LP back in about 20 ns, and the trip stage's output node then discharges through its nA bias mirror. In the burst bench the same 480 mV burst is decided in 17.0 ns and held until the reset (schematic, tt).

Why the first cut misses
------------------------

A 30 mV burst leaves one lobe of differential charge, about 90 aC at tt and 76 aC at ss_hot. On the first cut's latch nodes (devices, plus 17 to 21 fF of wiring after extraction) that is 1.5 to 2.8 mV on the schematic and 0.5 to 1.1 mV after extraction, as the table shows. The damping devices keep the loop gain below one at every corner (a geometric damping ratio of 1.6), so a millivolt never regenerates. Even if it did, the trip stage needs the latch node to fall 0.3 to 0.4 V before it switches within a few ns. A transient of the output stage alone (trip device, load, inverter and bias diode at the design's sizes, 5 fF on the output, the latch node stepped down from its idle level in 0.1 ns) gives these delays to the output's VDD/2 crossing:

=========  =========  =========  =========  =========  =========
Corner     0.10 V     0.15 V     0.20 V     0.30 V     0.40 V
=========  =========  =========  =========  =========  =========
tt         none       none       none       8.9 ns     1.2 ns
ss_cold    none       none       none       none       11.1 ns
ff_hot     24.7 ns    7.3 ns     2.8 ns     0.75 ns    0.34 ns
=========  =========  =========  =========  =========  =========

("none" means no crossing within 40 ns.) So the first cut is short of the 30 mV burst by more than two orders of magnitude in latch swing, and its output stage would still be too slow at the cold corner. The topology study starts from these numbers.

Run time
--------

The whole sign-off run above took 2 min 12 s of wall time with two cores (4 min 8 s of CPU), of which the spec check (idle, burst and enable, 7 corners and 30 samples) took 131 s. One burst run on the extracted netlist at tt takes 4.3 s and one enable run 6.0 s on one core, because only the bursts take short steps.
