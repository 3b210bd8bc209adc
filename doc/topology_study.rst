Topology study
==============

The first cut decides no 30 mV burst, so the detector's topology is chosen by comparing three attempts on measured figures. Every attempt keeps the cell name pulse_detector, its ports and the bench conditions, so every testbench runs on each of them. Each attempt is a design file under designs/study/ that names its topology, and tiara_sizer/topology.py holds the connectivity of every topology by name. The study chose attempt 3 (below, under "The choice"). designs/pulse_detector.toml has since become the chosen attempt, with its layout, and the first cut stays in tests/cases/first_cut.toml.

An attempt is netlisted with ``make study`` (into build/study/NAME) and simulated with the sign-off configuration pointed at it::

    signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 10 \
        -D schematic=build/study/reference_latch/pulse_detector.spice

Thresholds
----------

``tiara-sizer threshold --design FILE`` measures two thresholds for each sign by bisection. The step threshold is the smallest held differential step at the source that is decided correctly within 20 ns. The burst threshold is the smallest 1 ns, 1.5 GHz burst that is decided correctly within 3 ns. In both cases the correct output must stay below VDD/2 and the other output above it until 50 ns after onset, as in the burst bench. Each probe is one ngspice run with the bench conditions (source, loads, a reset and 100 ns of settling), one run folder and one thread per run, under build/threshold.

The bisection first probes a grid from 1 mV to 960 mV (1, 2, 4, 8, 16, 32, 64, 128, 240, 360, 480, 720 and 960 mV) and then halves the bracket above the largest grid point that fails, to 0.5 mV. So the threshold is the amplitude from which every larger grid point is decided. A design that decides nothing at 960 mV prints "above 960 mV", one that decides at 1 mV prints "1 mV or less", and an output that is already low at onset prints "fires at idle". Where a grid point is decided and the next one up is not, the response is not monotonic, and the threshold carries that band with it (for example "above 960 mV, decided at 480 but not 720 mV"). The table gives both signs and the worse of the two, and below it the worst corner or sample of each kind. ``--corner`` picks corners of signoff/pulse_detector.limits.toml and ``--sample N`` adds mismatch sample N at tt (mos_tt_mismatch with seed N, as signoff numbers its samples). ``--nqs`` puts rfmode=1, the kit's non-quasi-static model, on the devices that the topology names as its signal path, in a copy of the netlist, and the table says which devices it marked.

Bands that are not monotonic are common above 240 mV. The reference latch below decides a positive burst of 600 mV at ff_cold in about 1 ns, but at 720 mV its output falls and rises above VDD/2 again within a nanosecond before it falls for good, because the burst's negative lobe lifts the falling latch node from 0.56 V back to 0.72 V for a moment (a probe at 720 mV on commit 5be1635). That is not a held decision, so it counts as a miss.

tests/test_threshold.py checks the step threshold of the first cut at tt against a separate ngspice deck with a step source, 1 mV above and below it, and a burst threshold of the reference latch at ff_cold (bisected between 240 mV and 600 mV, below its band) against the burst testbench at 1 mV above and below, and the band's top at 720 mV against the same testbench.

Hand budget at ss_hot
---------------------

Each attempt starts with a first-order budget at ss_hot, the corner with the least pair current. The burst period T is 0.667 ns, and one lobe of a sine carries the charge of T/pi = 0.212 ns at full amplitude. The pair's differential current for a differential input A is gm A, so one lobe leaves gm A T/pi of charge between the two latch nodes.

Shot noise of the two pair devices (2qI each, uncorrelated) on two first-order nodes of time constant tau gives a differential charge variance of q I tau. We checked the bound for the pair alone with a short numerical calculation that filters the three-lobe burst and the white noise through one first-order node and takes the best ratio over tau. With a 4 um / 2 um pair device at 0.53 uA (ngspice operating point at ss_hot, gm/ID 18.6 /V at VSB = 0) the lobe carries 63 aC, and the best ratio is 8.2 sigma at tau = 0.2 ns. It falls to 5.8 sigma at 1 ns and 4.5 sigma at 2 ns. Every other device on the latch node and every offset comes off this figure.

Offset is taken from the Pelgrom coefficients of the plan (3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos threshold voltage), each pair's difference referred to the input through its transconductance over the pair's. A static offset Vos drives the latch for the whole node memory tau while a burst drives it for 0.212 ns, so a burst of amplitude A is matched by a static offset of A x 0.212 ns / tau.

The decision also needs slewing. A damped latch's falling node draws at most both pair currents less the damping current, and it must fall to the output stage's trip point within the 3 ns that remain after the build-up.

The first cut
-------------

The first cut (tests/cases/first_cut.toml, equal to designs/pulse_detector.toml at commit a6df545) is the baseline. Its thresholds, from ``tiara-sizer threshold --design tests/cases/first_cut.toml`` at the seven corners and in samples 1 to 10, on commit 9238bfc:

============  ========  ========  ============
Corner        Step pos  Step neg  Burst, worse
============  ========  ========  ============
tt            63.5 mV   63.5 mV   above 240 mV
ss_hot        92.5 mV   92.5 mV   above 240 mV
ss_cold       68.2 mV   68.2 mV   above 240 mV
ff_hot        63.0 mV   63.0 mV   above 240 mV
ff_cold       40.0 mV   40.0 mV   above 240 mV
sf_hot        80.0 mV   80.0 mV   above 240 mV
fs_cold       51.3 mV   51.3 mV   above 240 mV
============  ========  ========  ============

In the ten mismatch samples the worse step threshold spans 46.2 mV to 81.5 mV, no burst up to 240 mV is decided in 3 ns, and sample 7 fires at idle (both thresholds print "fires at idle"). The step thresholds agree with the plan's probe of the first cut (40 to 93 mV).

The rest of this section is the first cut's design note from the time it was the detector, kept as the baseline's record.

Bias
~~~~

Every current is a ratio of IBIAS. The input pair mirrors the diode on IBIAS, and the damping PMOS mirror a PMOS diode fed from a second NMOS mirror of the same diode. In weak inversion the mirrors do not hold their geometric ratios, because the pair's drains sit near 0.8 V while the diode's drain sits at its own gate voltage (about 0.2 V). An ngspice operating point of the first sizing's schematic (a 1 um diode against 5 um per side, mos_tt, 27 C) gave 0.71 uA per side where the geometry gives 0.5 uA, and the same with a 1.2 um diode at ff_hot (mos_ff, 125 C, 1.32 V, 110 nA) gave 0.78 uA per side where the geometry gives 0.37 uA. With the pair cut to 4 fingers of 1 um per side and a 1 um diode, the first sign-off run measured 2.20 uA at ff_hot, so the diode was widened to 1.45 um. The geometric ratio of the pair side to IBIAS is now 2.76.

The damping ratio (damping saturation current over pair-side current) was 1.25 by geometry in the next sizing, with damping devices of 5 um. On the extracted netlist that latch regenerated at idle at ss_cold, ff_cold and fs_cold (OUTP low, LP near 0.47 V at the end of the idle window), although the schematic held at ff_cold. The schematic is exactly symmetric, so it can sit on an unstable balance point, while the extracted latch gets a small kick from its unequal wiring when RST falls. Widening the damping devices to 6.4 um (a geometric ratio of 1.60) holds idle at every corner, as the table below shows. The loop gain is higher at the cold corners because the pair's transconductance per current rises as the temperature falls.

Output stage
~~~~~~~~~~~~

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
~~~~~~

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

Sign-off results
~~~~~~~~~~~~~~~~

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

Why it misses
~~~~~~~~~~~~~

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
~~~~~~~~

The whole sign-off run above took 2 min 12 s of wall time with two cores (4 min 8 s of CPU), of which the spec check (idle, burst and enable, 7 corners and 30 samples) took 131 s. One burst run on the extracted netlist at tt takes 4.3 s and one enable run 6.0 s on one core, because only the bursts take short steps.

Attempt 1: the reference latch at its best
------------------------------------------

designs/study/reference_latch.toml on the topology reference_latch keeps the reference latch (input pair, source link, cross-coupled NMOS and PMOS, damping PMOS, reset PMOS) and changes what the first cut got wrong on paper:

- The latch nodes are small. The cross-coupled NMOS are 0.3 um / 0.2 um, the cross-coupled PMOS and reset PMOS are 0.15 um / 0.13 um, and the damping PMOS are 0.4 um / 0.5 um. An AC current into LP at the idle point gives 3.3 to 3.9 fF of devices at tt, ss_hot and ff_hot (2 to 6 GHz), which leaves 3 fF for wiring inside the 7 fF node.
- The damping mirror is fed from a replica of one pair finger (1 um / 2 um). Its gate is on the IBIAS pin, which sits above the pair's bias gate (VBN) by the drop of IBIAS across a triode NMOS (0.15 um / 4 um, gate on VDD). The replica's current feeds a PMOS diode (0.15 um / 2 um) that the damping devices mirror.
- EN low holds the latch in reset. RSTB is NOR(RST, not EN), so the reset PMOS pull both latch nodes up while RST is high or EN is low, and both reset PMOS share the one RSTB.
- Each latch node drives a skewed inverter (PMOS 0.6 um / 0.13 um, NMOS 0.15 um / 0.5 um) with no static current, then a buffer inverter to the output.

The skewed inverter was chosen over the first cut's biased trip stage after a transient of each stage alone (plain ngspice, not kept) at ss_cold and ff_hot (latch node stepped down in 0.1 ns from its idle level, 5 fF on the output). The inverter trips 0.46 V to 0.68 V below VDD over the corners and takes 0.62 ns at ss_cold and 0.15 ns at ff_hot after a 0.6 V fall. The trip stage is faster only between 0.2 V and 0.45 V of fall, its trip point spreads from 0.1 V below the idle level at ff_hot to 0.45 V at ss_cold, it puts 0.6 um2 of gate on each latch node and it draws a bias current. Neither trips within the 0.3 V to 0.4 V fall that a latch held near a damping ratio of 2 provides.

Hand budget
~~~~~~~~~~~

At ss_hot this sizing idles at 0.32 uA a side with gm/ID 20.3 /V (ngspice operating point), so its pair transconductance is 6.5 uS a side.

==========================================  ==========================================  ================
Quantity                                    Computed as                                 At ss_hot
==========================================  ==========================================  ================
lobe charge at 30 mV                        6.5 uS x 30 mV x 0.212 ns                   41 aC
differential swing on 7 fF                  41 aC / 7 fF                                5.9 mV
pair shot noise over 1 ns of node memory    sqrt(q x 0.32 uA x 1 ns)                    7.2 aC
lobe over pair noise, 1 ns                  41 aC / 7.2 aC                              5.7 sigma
input-referred offset sigma                 pair 1.95 mV, cross NMOS 10.6 mV,           11 mV
                                            damping 2.1 mV, root sum of squares
static offset that matches the burst, 1 ns  30 mV x 0.212 ns / 1 ns                     6.4 mV
net current to fall 0.52 V in 1.5 ns        7 fF x 0.52 V / 1.5 ns                      2.4 uA
current that the pair can give              2 x 0.32 uA, with no damping at all         0.64 uA
==========================================  ==========================================  ================

The offset row refers each pair's threshold difference to the input by its transconductance over the pair's (ngspice operating points at tt of a neighbouring sizing). The cross-coupled NMOS dominate, because at 0.06 um2 each their difference has a sigma of 22.5 mV, and the source link lets it steer 0.47 of the pair's transconductance. The damping PMOS in triode add 4kT gds to each node, about 0.8 of the pair's shot noise at tt.

So attempt 1 is out of reach on three counts at ss_hot. One sigma of offset outweighs a 30 mV burst over a 1 ns memory, the lobe reaches 5.7 sigma of the pair's noise before the damping devices add theirs, and slewing to the inverter's trip takes at least 7 fF x 0.52 V / 0.64 uA = 5.7 ns (2.8 ns on the devices' 3.5 fF alone). The confirming run is the burst testbench at ss_hot below, where the latch difference moves 6.6 mV and nothing is decided.

Results
~~~~~~~

Schematic runs on commit 2bdcffd with the attempt's netlist from ``make study``: ``signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 10 -D schematic=build/study/reference_latch/pulse_detector.spice``, and ``tiara-sizer threshold --design designs/study/reference_latch.toml`` at the seven corners and samples 1 to 10. The first cut's columns come from the same two commands on its own netlist. Idle fires count the outputs low when each burst starts (burst bench) and the fires in the 200 ns after EN rises (enable bench).

=========  ====================  ====================  ============  ==========================  ====================  ==========
Corner     Step threshold        Burst threshold       Decision at   Latch excursion at 30 mV    Idle current          Idle fires
           (first cut, attempt)  (both)                30 mV (both)  (first cut, attempt)        (first cut, attempt)  (both)
=========  ====================  ====================  ============  ==========================  ====================  ==========
tt         63.5 mV, 107.3 mV     above 240 mV          none          1.95 mV, 9.59 mV            0.998 uA, 0.987 uA    0
ss_hot     92.5 mV, 177.0 mV     above 240 mV          none          1.48 mV, 6.57 mV            0.858 uA, 0.846 uA    0
ss_cold    68.2 mV, 94.0 mV      above 240 mV          none          1.72 mV, 7.52 mV            0.715 uA, 0.705 uA    0
ff_hot     63.0 mV, 140.2 mV     above 240 mV          none          2.67 mV, 15.8 mV            1.714 uA, 1.771 uA    0
ff_cold    40.0 mV, 48.0 mV      above 240 mV          none          2.77 mV, 31.5 mV            1.237 uA, 1.228 uA    0
sf_hot     80.0 mV, 141.1 mV     above 240 mV          none          1.56 mV, 7.03 mV            0.916 uA, 0.909 uA    0
fs_cold    51.3 mV, 91.8 mV      above 240 mV          none          2.59 mV, 13.1 mV            1.148 uA, 1.137 uA    0
=========  ====================  ====================  ============  ==========================  ====================  ==========

Both signs gave the same step threshold at every corner, and the table gives the worse. At ff_cold attempt 1 decides the negative 30 mV burst after 18.6 ns (its latch difference moves 71.5 mV), which is outside the 3 ns limit. The enable bench finds no decision to clear, so enable_clear stays unmeasured for both designs.

In the ten mismatch samples at tt:

==========================  =====================  =====================
Figure                      First cut              Attempt 1
==========================  =====================  =====================
step threshold, worse sign  46.2 mV to 81.5 mV     94.8 mV to 130.2 mV
burst threshold             above 240 mV           above 240 mV
samples that fire at idle   1 (sample 7)           0
decisions at 30 mV          none                   none
idle current                0.77 uA to 2.02 uA     0.92 uA to 1.09 uA
latch LP to LN at idle      up to 0.94 V (fired)   up to 50 mV
==========================  =====================  =====================

The first cut's sample 6 draws 2.02 uA at idle, over the 2 uA limit, with both outputs high.

What limits it
~~~~~~~~~~~~~~

Attempt 1 moves its latch nodes five times as far as the first cut for the same burst, but it is deafer to steps, and neither decides a 1 ns burst of 240 mV in 3 ns. The reason is a window that the corners do not share. In sweeps of the damping width, diode length and replica offset (plain ngspice runs of hand-written netlists of this topology at the seven corners, not kept in the repository), idle held only for a damping ratio (damping saturation current over one pair side's current) above about 1.5 to 1.6, while a held decision needs it below 2, because above 2 the damping current outruns both pair currents together and lifts the falling node back. Between those two bounds the node falls only 0.3 V to 0.4 V, short of the inverter's trip. The chosen sizing holds idle at every corner with a damping ratio of 1.63 (ff_cold) to 3.56 (ss_hot), so at six corners a large burst makes the output fall and then lets go.

Two things spread the ratio. The replica offset is a triode drop on IBIAS, so it follows the device's resistance over process and temperature (6.7 mV at ff_cold to 16.3 mV at ss_hot) instead of staying fixed, and no offset from MOS devices alone that holds still over temperature was found. The PMOS mirror from a 2 um diode to 0.5 um damping devices also follows process. A mirror of equal lengths narrowed the spread, but the replica it needed raised the idle current to 2.50 uA at the worst corner. The sizings tried were damping widths of 0.15 um to 0.9 um at 0.5 um length, diode lengths of 0.5 um to 2 um, offset device lengths of 4 um to 22 um, link lengths of 1 um to 30 um, and the first cut's trip stage in place of the inverter. None held idle at every corner and decided a burst at more than one corner.

The offset and slewing rows of the budget rule out 30 mV in 3 ns at ss_hot on their own, whatever the damping, so the next attempt cancels offset, and the last one takes the regeneration current from outside the idle pair current.

The idle figures above come from the benches' own windows, 100 ns of settling and 200 ns after EN rises. A longer run shows that ff_cold is not at rest: in the 1.5 us after EN rises in ``tiara-sizer servo`` (below), the latch difference of attempt 1 grows from zero to 1.2 mV by 0.4 us and fires within 1 us, with no input and no mismatch. So at a damping ratio of 1.63 the latch already sits just past regeneration, and the false-fire bench's 2 us window will catch it.

Attempt 2: the latch with an offset servo
-----------------------------------------

designs/study/offset_servo.toml on the topology offset_servo keeps attempt 1 device for device and adds a slow differential loop that trims the input pair's gate bias:

- A differential pair (0.3 um / 2 um) senses LP and LN. Its tail (0.6 um / 2 um) mirrors the pair's bias diode, about 40 nA at tt, through three series switches on EN, OUTP and OUTN, so the loop stops while EN is low or an output is low, and neither the off time nor a held decision winds it up.
- Its two branch currents run into PMOS diodes (2 um / 0.5 um). One is mirrored into INN and the other is folded through an NMOS mirror (0.3 um / 2 um) out of INN, so INN receives their difference. The charge on the input coupling capacitor holds the trim, and INN's bias device bleeds it towards VBN.
- The latch nodes idle only 30 mV to 50 mV below VDD, so the sense pair is long and narrow and its loads are short and wide. That leaves the sense devices 75 mV to 130 mV of drain to source. With a 1 um / 1 um sense pair and 0.3 um / 2 um loads they had none, and the loop did nothing.
- The input bias devices stay on while EN is low. With their gates on EN, so that the inputs would float and keep the trim through the off time, the operating point with EN low left INP and INN wherever leakage put them (0.71 V and 0.02 V at tt), and the first EN rise fired the latch at tt. Weak keepers (gates on VBN) left ss_cold, ff_cold and fs_cold firing. The trim therefore leaks away through INN's bias device (72 kOhm to 217 kOhm) with a time constant of 0.07 us to 0.22 us once EN falls, so it survives only a short off time.

Hand budget
~~~~~~~~~~~

The loop runs from INN through the pair and the latch to LP - LN and back through the sense pair into INN. We measured its three gains one at a time with DC sweeps at the idle point (plain ngspice decks of this netlist, not kept): the latch gain A from a source in series with one input's bias device to LP - LN, the servo's transconductance G from LP - LN to the current into INN with the servo alone, and INN's bias resistance R_n. C_in is the 1 pF input coupling capacitor.

=============================================  ==========================================  =============================
Quantity                                       Computed as                                 At ss_hot (tt)
=============================================  ==========================================  =============================
latch gain from the pair's gate to LP - LN     DC sweep, A                                 0.51 (1.0)
servo transconductance                         DC sweep of the servo alone, G              0.43 uS (0.68 uS)
INN's bias resistance                          DC sweep, R_n                               217 kOhm (119 kOhm)
loop gain at DC                                G R_n A                                     0.048 (0.081)
latch difference left after the loop           1 / (1 + G R_n A)                           96% (93%)
loop time constant                             R_n C_in / (1 + G R_n A)                    0.21 us (0.11 us)
G for an integrating loop of 30 ns             C_in / (30 ns x A)                          65 uS (33 uS)
servo tail for that G in weak inversion        2 n U_T G, n about 1.3                      5.8 uA (2.2 uA)
servo noise at the burst frequency             sqrt(2q x 30 nA) into 1 kOhm at INN         0.1 nV/sqrt(Hz)
pair noise at its input, for comparison        sqrt(2q x 0.32 uA) / 6.5 uS                 49 nV/sqrt(Hz)
loop bandwidth against the 1.5 GHz burst       1 / (2 pi x 0.21 us)                        0.76 MHz
net current that slews the node                as attempt 1                                0.64 uA against 2.4 uA needed
=============================================  ==========================================  =============================

The latch gain is small because the damping PMOS sit in triode at idle. The pair's current only moves each node within its 30 mV to 50 mV of headroom below VDD, so a trim of the gate bias acts on LP - LN about one for one (0.5 at ss_hot), and the loop has to supply all the gain itself. The servo's noise and its bandwidth cost nothing, since the sense gates draw no current from the latch nodes and the loop is three decades below the burst. Its gates do load the nodes: an AC current into LP at the idle point gives 4.8 fF to 5.5 fF at tt, ss_hot and ff_hot (2 GHz to 6 GHz), against 3.3 fF to 3.9 fF for attempt 1.

The pair also has too little authority over the latch for some samples. A DC sweep of an ideal trim from -120 mV to +120 mV on attempt 1's netlist (plain ngspice, not kept) moves LP - LN at ss_hot between +16 mV, where the raised node meets VDD, and a tipped latch in the other sense. In samples 4 and 7 at tt no trim in that range brings LP - LN to zero. It stays between 31 mV and a tipped latch in sample 4 and between 10.5 mV and 65.5 mV in sample 7, so part of the latch's own offset (the 0.06 um2 cross-coupled NMOS and the damping PMOS) lies beyond any servo on the gate bias.

So attempt 2 is out of reach on the same counts as attempt 1, and the servo does not help on the count that it was meant for. At ss_hot it has a twentieth of the loop gain that would halve the offset, an integrating loop of 30 ns would take about 6 uA, and even a perfect cancellation would leave the nominal corners, where attempt 1 decides no 240 mV burst in 3 ns.

Settling and reach
~~~~~~~~~~~~~~~~~~

``tiara-sizer servo --design FILE`` measures what the loop costs, in three runs per corner with the bench conditions. The first holds EN low for 100 ns and then raises it. The second applies a held step of 240 mV for 15 ns and of -240 mV for another 15 ns, so that the input coupling is left with no charge, then resets the latch. Each reads the settling time of LP - LN, from the EN rise or the end of the reset, until it stays within 1 mV of its value at the end of a 1.5 us window, and a waveform that leaves that band within 0.3 us of the end is not settled. The first run also gives the idle trim (INP - INN at its end) and the fires after EN rises. The third run is a DC sweep of a current of up to 100 nA into INP, which pulls the latch off balance. The largest drop that the servo holds across INN's bias device, in each sense, is its reach, which ends where the servo saturates or the latch tips. The settling limits are the benches' 100 ns of settling after EN rises and the 10 ns re-arm limit after a reset. tests/test_servo.py drives the settling measurement with relaxations of known time constant just inside and just past both limits, and runs the EN deck and the reach sweep through ngspice on a stand-in of known time constant and transconductance.

On attempt 1 the same command shows the latch's own settling with no loop, and a reach of 0.13 mV or less (1.2 mV at ff_hot), which is the measurement's floor.

Results
~~~~~~~

Schematic runs on commit 24cfba8 with the attempt's netlist from ``make study``: ``signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 10 -D schematic=build/study/offset_servo/pulse_detector.spice``, ``tiara-sizer threshold --design designs/study/offset_servo.toml`` and ``tiara-sizer servo`` on both attempts, each at the seven corners and samples 1 to 10. Attempt 1's columns are from the table above. Idle fires are counted as for attempt 1.

=========  ====================  ============  ============  ==========================  ===================  ==========
Corner     Step threshold        Burst         Decision at   Latch excursion at 30 mV    Idle current         Idle fires
           (attempt 1, 2)        threshold     30 mV         (attempt 1, 2)              (attempt 1, 2)       (1, 2)
=========  ====================  ============  ============  ==========================  ===================  ==========
tt         107.3 mV, 110.5 mV    above 240 mV  none          9.59 mV, 6.07 mV            0.987 uA, 1.104 uA   0, 0
ss_hot     177.0 mV, 180.5 mV    above 240 mV  none          6.57 mV, 4.35 mV            0.846 uA, 0.940 uA   0, 0
ss_cold    94.0 mV, 97.0 mV      above 240 mV  none          7.52 mV, 4.93 mV            0.705 uA, 0.772 uA   0, 0
ff_hot     140.2 mV, 143.3 mV    above 240 mV  none          15.8 mV, 9.48 mV            1.771 uA, 2.011 uA   0, 0
ff_cold    48.0 mV, fires        above 240 mV  none          31.5 mV, 12.1 mV            1.228 uA, 1.397 uA   0, 2
sf_hot     141.1 mV, 144.6 mV    above 240 mV  none          7.03 mV, 4.65 mV            0.909 uA, 1.016 uA   0, 0
fs_cold    91.8 mV, 95.0 mV      above 240 mV  none          13.1 mV, 7.18 mV            1.137 uA, 1.280 uA   0, 0
=========  ====================  ============  ============  ==========================  ===================  ==========

At ff_cold attempt 2 fires within 0.2 us of EN rising, inside the enable bench's window, and an output is already low at one of the burst bench's onsets, so the threshold command prints "fires at idle" there. At ff_hot it draws 2.011 uA, over the 2 uA limit.

In the ten mismatch samples at tt:

==========================  =====================  =====================
Figure                      Attempt 1              Attempt 2
==========================  =====================  =====================
step threshold, worse sign  94.8 mV to 130.2 mV    99.5 mV to 131.5 mV
burst threshold             above 240 mV           above 240 mV
samples that fire at idle   0                      0
decisions at 30 mV          none                   none
idle current                0.92 uA to 1.09 uA     0.90 uA to 1.37 uA
latch LP - LN at idle       -24.7 mV to 49.6 mV    -24.0 mV to 46.7 mV
==========================  =====================  =====================

What the loop costs, from ``tiara-sizer servo``:

=================================================  =====================  =====================
Figure                                             Attempt 1              Attempt 2
=================================================  =====================  =====================
settling after EN rises, corners except ff_cold    0 ns                   0 ns to 125.6 ns
settling after EN rises, samples                   10.3 ns to 28.0 ns     10.5 ns to 249.5 ns
settling after a reset, corners except ff_cold     1.9 ns to 179.4 ns     0 ns to 156.7 ns
settling after a reset, samples                    81.4 ns to 167.8 ns    20.0 ns to 119.9 ns
ff_cold after EN rises                             fires within 1 us      fires within 0.2 us
idle trim, worst sample                            none                   2.55 mV (sample 2)
that trim against the reach in its sense           none                   82% of 3.09 mV
=================================================  =====================  =====================

The settling limit after EN rises is met at six corners by attempt 1 and at five by attempt 2 (fs_cold takes 125.6 ns), and in all ten and six of the ten samples. The 10 ns after a reset is met only at ss_hot and sf_hot by attempt 1 and at ss_hot, ff_hot and sf_hot by attempt 2. Attempt 1 has no loop, so its reset figures show that the latch and the input network set the time after a reset, not the servo.

What it shows
~~~~~~~~~~~~~

Cancelling offset does not open the window between deaf and unstable for this latch. The servo trims at most 2.55 mV and leaves the largest idle latch difference at 46.7 mV against 49.6 mV, because its loop gain is 0.05 to 0.08 and its reach is a few millivolts. Raising the loop gain does not help either. We ran ``tiara-sizer servo`` on a variant whose INN bias device is made weak (0.15 um / 1 um with its gate on VBN, so that the loop integrates, in a netlist edited by hand and not kept). Its idle trims grew to 3.6 mV to 74 mV, and at the nominal corners, with no mismatch at all, it left LP - LN at -3.4 mV to -13.4 mV, because the servo's own systematic offset (its folded branch against its direct one) now sets the latch difference. In the samples LP - LN stayed within -28 mV to +19 mV, better than 47 mV, but settling after EN rises took up to 1.17 us, or longer than the 1.5 us window in four runs, ff_cold still fired, and in 8 of the 17 step runs the decision no longer held until the reset.

The window is set by the damping ratio's spread over the corners, not by mismatch. Without any mismatch, attempt 1 already sits past regeneration at ff_cold and far from it at the other corners (a latch gain of 0.5 to 1.5), so there is no corner where removing offset would let the latch sit closer. What the servo adds is 0.07 uA to 0.24 uA of idle current, 1.5 fF on each latch node, which cuts the latch excursion at 30 mV by a third or more, and a fire at ff_cold inside the enable bench's window. The next attempt separates the trigger from the polarity decision and takes the regeneration current from outside the idle pair current.

Attempt 3: the burst-triggered latch
------------------------------------

designs/study/triggered_latch.toml on the topology triggered_latch separates the trigger from the hold. A damped latch senses the burst, and once one of its nodes has fallen far enough a trigger switches on a current that pulls that node the rest of the way down and holds the decision:

- The input pair is 2 um / 0.4 um a device and the cross-coupled NMOS are 1 um / 0.3 um, so every device that carries the burst at idle meets the channel-length rule (below). The source link and the steering of both pair currents into the falling node are the reference latch's. The cross-coupled PMOS are gone, because the trigger holds the decision.
- The damping PMOS are mirrored from a replica of one pair finger whose gate is on IBIAS, the pair's own gate bias, with no offset device. Each damping device is 8 fingers of the diode's 0.15 um / 0.5 um, so its current is a finger count times the replica's. A damping device alone at the design's VBP with 0.6 V on its drain, against the pair-side current of the design's operating point (plain ngspice, not kept), gives a damping ratio of 3.74 to 4.08 at six corners. ss_cold was not read this way, because its operating point converges to a decided latch.
- Each latch node drives the gate of a trigger PMOS (1.2 um / 0.13 um) from VDD. Its drain, the trigger node TP or TN, is held near ground by a sink mirrored from IBIAS, so at idle the trigger carries nothing. When the latch node has fallen by about a PMOS threshold, the trigger node rises and switches on its booster (0.6 um / 0.2 um), which pulls the same latch node to ground, so the trigger regenerates. The booster's current flows only after the trigger has fired and until RST rises or EN falls.
- The two trigger nodes inhibit each other through a cross-coupled NMOS pair, so only one side can fire. Without it an earlier sizing let both outputs fall at ff_hot and ff_cold for bursts of 480 mV and more, because a large burst's negative lobe tips the other side too.
- Each output is an inverter off its trigger node, so the outputs draw no current at idle. RSTB (low while RST is high or EN is low) pulls both latch nodes up through 0.6 um reset PMOS and opens the boosters' common source switch, and its complement pulls both trigger nodes down.

The trigger is the plainest form of the plan's option (b), off at idle rather than near its firing point. The forms that sat near their firing point all failed to hold idle over the corners and in mismatch with any sizing tried, in some thousands of threshold probes on hand-written netlists (plain ngspice, not kept): latch nodes held one threshold below VDD by diode loads with a current limiter, so that a mirrored sense PMOS sat at its firing point, with and without cross-coupled PMOS and per-side boosters; a trigger gate AC-coupled to the latch node through an accumulation-mode PMOS and biased from a replica; and a pair fed from a tail current source. The diode-loaded forms draw their threshold from a ratio of a mirrored current to a limiter's current, and that ratio moved by more than the margin between idle fires and no decision at all from one corner to another. The tail current source holds the pair current over the corners, but it caps the current that a large burst can steer into the falling node at the tail current, so with a damping ratio above 2 no burst up to 960 mV tipped the latch, and every lower ratio tried fired at idle at three or more corners.

Hand budget at ss_hot
~~~~~~~~~~~~~~~~~~~~~

The budget is the plan's, at ss_hot with 0.53 uA a side and a gm/ID of 19 to 23 /V, before any sizing. The signal and noise figures come from the short numerical calculation described under "Hand budget at ss_hot" above (not kept), run for both options: the differential charge of a 30 mV burst filtered by one first-order node against the shot noise of both pair devices on the same node, and the rise of the pair's total current over the 1 ns burst against the shot noise of both devices over 1 ns.

=============================================  ===============================  ===============================
Line                                           (a) common-mode rise             (b) differential current past
                                                                                a threshold current
=============================================  ===============================  ===============================
signal of a 30 mV burst                        2.0% to 3.0% rise a side, 22     first lobe on a 0.18 ns node,
                                               to 32 aC over the burst          33 to 39 aC (lobe 64 to 78 aC)
pair shot noise                                13 aC over 1 ns                  3.9 aC over 0.18 ns
signal over pair noise                         1.7 to 2.4 sigma                 8.4 to 10.2 sigma
with triode damping (0.4 to 0.8 of the         1.2 to 2.1 sigma                 6.3 to 8.6 sigma
pair's variance)
with saturated damping at gm/ID 5 /V (0.23)    1.5 to 2.2 sigma                 7.6 to 9.2 sigma
input pole, 4 fF of pair gate on 1 kOhm        40 GHz, 0.1% loss                40 GHz, 0.1% loss
offset after a cancellation that trims each    no polarity offset, but the      about 2.2 mV input-referred
damping current (4 um2 PMOS sense devices)     trigger threshold is 2 sigma     sigma against 0.5 mV allowed
damping ratio over corners and mismatch        not used                         4.5 sigma of pair and damping
                                                                                mismatch is about 50% of the
                                                                                ratio, the band 1.65 to 2 is 20%
time: build-up                                 1.0 ns                           1.0 ns
time: trigger's own fall (0.22 V on 3 fF)      not reached                      1.25 ns at the full 0.53 uA
time: slewing (7 fF, 0.52 V, 3 uA)             1.2 ns                           1.2 ns
time: output stage                             0.3 ns                           0.3 ns
total                                          3.5 ns                           3.75 ns
=============================================  ===============================  ===============================

The allowed offset follows from the plan's rule that twice 4.5 sigma of offset plus 7 sigma of noise must stay below the burst's drive. With 9.3 sigma at 30 mV (gm/ID 21 /V), one sigma of noise is worth 3.2 mV of burst, and a static offset on the 0.18 ns node is worth 1.67 times its value in burst amplitude, which leaves 0.5 mV of offset sigma at the input. A per-side loop that trims each damping current to its own pair current leaves the mismatch of its sense devices, 1.1 mV of gate drive for 4 um2 PMOS, which is 2.5% of the damping current or 2.2 mV at the input.

Option (b) has the larger margin, so attempt 3 is built on it. It cannot reach 8.4 sigma at ss_hot. The pair alone gives 8.4 to 10.2 sigma, the damping devices take 0.8 to 2.6 sigma of that, and the offset that a cancellation leaves is four times what the remaining margin allows. Nor can it meet 3 ns at ss_hot: with the plan's 0.22 V of fall before the switch conducts, the trigger's line alone is 1.25 ns at the full pair current, and the four lines add up to 3.75 ns. The regeneration that feeds the switched current back shortens the trigger's line only after the switch conducts. So attempt 3 is out of reach, and it is sized for its best burst threshold so that the record has a measured figure.

Results
~~~~~~~

Schematic runs of the attempt's netlist from ``make study`` (build/study/triggered_latch/pulse_detector.spice) on commit b5062a0:

- ``signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 10 -D schematic=build/study/triggered_latch/pulse_detector.spice``.
- ``tiara-sizer threshold --design designs/study/triggered_latch.toml`` at the seven corners and samples 1 to 10.
- A bisection of the burst threshold from 1 mV to 960 mV with ``tiara_sizer.threshold.bisect`` on the same probe decks, with 360, 480, 720 and 960 mV added to the grid (a script, not kept), because the threshold command stops at 240 mV.
- ``tiara-sizer trigger --design designs/study/triggered_latch.toml --amplitude 900`` at the seven corners.
- The burst and enable benches with the amplitude changed to 900 mV in copies of the decks (not kept), run through ``signoff sim`` at the seven corners and samples 1 to 10.
- ``tiara-sizer channel --design designs/study/triggered_latch.toml``.

=========  ===============  ===============  ============  ==============  =======  ==========
Corner     Step threshold   Burst threshold  Decision at   Latch           Idle     Idle fires
           (attempt 1, 3)   (attempt 3)      30 mV         excursion at    current
                                                           30 mV
=========  ===============  ===============  ============  ==============  =======  ==========
tt         107.3, 119.8 mV  445.8 mV         none          2.50 mV         0.763    0
ss_hot     177.0, 148.6 mV  602.3 mV         none          1.78 mV         0.656    0
ss_cold    94.0, 103.0 mV   420.0 mV         none          1.93 mV         0.487    0
ff_hot     140.2, 129.3 mV  474.8 mV         none          3.78 mV         1.582    0
ff_cold    48.0, 103.0 mV   346.9 mV         none          3.60 mV         0.957    0
sf_hot     141.1, 145.1 mV  542.3 mV         none          1.88 mV         0.733    0
fs_cold    91.8, 102.5 mV   375.9 mV         none          3.40 mV         0.867    0
=========  ===============  ===============  ============  ==============  =======  ==========

Idle currents are in uA. Both signs gave the same thresholds at every corner, and the table gives the worse. Idle fires count the outputs low when each burst starts (burst bench) and the fires in the 200 ns after EN rises (enable bench). The threshold command of that commit stopped at 240 mV, so these burst thresholds come from the script above. The choice below measures every attempt with the command's grid to 960 mV.

In the ten mismatch samples at tt the worse step threshold spans 94.2 mV to 150.3 mV and the worse burst threshold 425.6 mV to 488.4 mV (sample 4). No sample fires at idle, none decides a 30 mV burst, and the idle current spans 0.62 uA to 1.01 uA.

At 900 mV both polarities are decided and held until the reset at every corner and in every sample, in 0.29 ns (ff_cold) to 0.81 ns (ss_hot), and 0.37 ns to 0.41 ns in the samples. The enable bench at 900 mV counts no fire after EN rises, decides both signs 5 ns after EN rises in 0.29 ns to 0.84 ns, and clears both outputs within 0.22 ns to 0.49 ns of EN falling, so its three rows are met at every corner. The trigger's split of the decision at 900 mV:

=========  ===========  ============  =======  ============
Corner     Latch fall   Trigger       Output   Decision
           (0.1 V)      (to VDD/2)    stage
=========  ===========  ============  =======  ============
tt         0.169 ns     0.142 ns      0.074    0.385 ns
ss_hot     0.216 ns     0.405 ns      0.187    0.807 ns
ss_cold    0.153 ns     0.149 ns      0.109    0.411 ns
ff_hot     0.193 ns     0.165 ns      0.058    0.416 ns
ff_cold    0.144 ns     0.099 ns      0.045    0.289 ns
sf_hot     0.215 ns     0.248 ns      0.121    0.583 ns
fs_cold    0.145 ns     0.113 ns      0.053    0.311 ns
=========  ===========  ============  =======  ============

The latch fall is the time from onset until the deciding latch node is 0.1 V below its idle level, the trigger is the time from there until the trigger node passes VDD/2, and the output stage the time from there until the output passes VDD/2 (all in ns). tests/test_trigger.py holds the split against ngspice's own measures of the same run at tt.

After EN rises, 2 us with no input at ff_cold, ss_cold, tt, ff_hot and fs_cold and in samples 1 to 10 at tt (plain ngspice with EN low for 100 ns, not kept) leave both outputs above 99% of VDD throughout. The largest latch difference in the samples is 7.0 mV (sample 7), and 0.0 mV at the corners.

Halving one damping device (4 fingers against 8, in a design file edited for the check and not kept) fires the latch at idle at ff_hot and fs_cold and in samples 6, 8 and 9, so the halved-damping fault has a failure to catch. With 6 fingers on both sides sample 9 of 30 fires, and with 5 fingers three of 30, while 7 and 8 fingers hold idle in all 30, so the chosen 8 fingers sit one finger above the last count that fired.

The channel-length rule at ss_hot (``tiara-sizer channel``):

=========  ===========  ========  ============  ================  =====  =====
Device     Size         Idle      Quasi-static  Non-quasi-static  Ratio  Rule
=========  ===========  ========  ============  ================  =====  =====
input_p    2 / 0.4 um   0.228 uA  5.217 uS      5.076 uS          0.973  pass
cross_n_p  1 / 0.3 um   0.228 uA  5.161 uS      5.080 uS          0.984  pass
=========  ===========  ========  ============  ================  =====  =====

The N side gives the same figures. The trigger and booster are off at idle and so carry no signal for the rule to hold. The first cut and attempts 1 and 2 keep 0.47 to 0.49 of their pairs' Re(Y21) at ss_hot.

What it shows
~~~~~~~~~~~~~

Separating the trigger from the hold gives the study its first design that decides a 1 ns burst within 3 ns at every corner and in every sample, with the idle current inside the limit (1.58 uA at ff_hot) and no fire in 2 us, and with a signal path that the quasi-static extraction can be trusted on. It does so far from 30 mV. Its worst burst threshold is 602.3 mV at ss_hot, where the pair's shot noise would allow 8.4 sigma at 27 mV on an ideal first-order node (9.3 sigma at 30 mV with gm/ID 21 /V), so attempt 3 sits about 22 times above the bound. The latch moves its nodes by only 1.8 mV to 3.8 mV for a 30 mV burst, because its damping ratio of about 3.9 keeps the nodes within about 20 mV of VDD, where the trigger PMOS needs about 0.3 V of fall. Lower ratios fire in mismatch, and the ratio cannot be lowered without an offset cancellation that this attempt does not have.

The choice
----------

The four designs are ranked by their 1 ns burst threshold with the kit's non-quasi-static model on the signal path (``tiara-sizer threshold --nqs``), at the worst of the seven corners and samples 1 to 10. Ties go to the shorter decision time at 30 mV, and then to the larger latch excursion at 30 mV over the output stage's trip fall, taken at the corner where that ratio is least (``tiara-sizer trip --nqs --amplitude 30``). The trip fall is how far a latch node must fall from its idle level before its output passes VDD/2. The trip command reads it from a 2 us ramp of the node, forced from its idle level to 0 V after the reset and the settling, so for attempt 3 it includes the trigger PMOS and its sink. tests/test_trip.py holds the trip level of attempt 1 at tt, on both sides, within 5 mV of a DC sweep of its two output inverters alone. Every design has the same four devices on its signal path (the input pair and the cross-coupled NMOS). The netlist copy with rfmode=1 on them also sets reltol to 1e-4, because at the default the non-quasi-static model stopped attempt 3 at its regeneration with "timestep too small".

The runs were made on commits 8f49767 to 1ffa64f, with the designs unchanged. The decks of those commits differ only in the reltol of the non-quasi-static copy (from d65edfa) and in the twelve digits that wrdata writes (from 1ffa64f, after the reference latch's non-quasi-static run in sample 7 wrote two time points that read as equal).

- ``tiara-sizer threshold --design FILE`` with and without ``--nqs``, at the seven corners and samples 1 to 10, for tests/cases/first_cut.toml and the three study designs.
- ``tiara-sizer trip --amplitude 30 --design FILE`` with and without ``--nqs``, at the seven corners.
- ``signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 10`` on each design's netlist.

=====  ==========  =====================  ===========  =========================  =====================
Rank   Design      Burst threshold,       Decision at  Least excursion over trip  Burst threshold,
                   non-quasi-static,      30 mV        fall, non-quasi-static     quasi-static, worst
                   worst                                                          
=====  ==========  =====================  ===========  =========================  =====================
1      attempt 3   623.4 mV (ss_hot)      none         0.0045 (ss_cold)           602.3 mV (ss_hot)
2      attempt 1   above 960 mV           none         0.0046 (ss_hot)            above 960 mV
3      first cut   above 960 mV (ss_hot)  none         0.0031 (ss_cold)           fires at idle
                                                                                  (sample 7)
4      attempt 2   fires at idle          none         fires at idle (ff_cold)    fires at idle
                   (ff_cold)                                                      (ff_cold)
=====  ==========  =====================  ===========  =========================  =====================

The burst thresholds (worse sign) at each corner, non-quasi-static first and quasi-static in brackets:

==========  =========================  =========================  =========================  ===================
Corner      First cut                  Attempt 1                  Attempt 2                  Attempt 3
==========  =========================  =========================  =========================  ===================
tt          747.2 (633.7) mV           above 960 mV               above 960 mV               461.2 (445.8) mV
ss_hot      above 960 (868.6) mV       above 960 mV               above 960 mV               623.4 (602.3) mV
ss_cold     685.8 (585.5) mV           above 960 mV               above 960 mV               436.9 (420.0) mV
ff_hot      839.1 (697.0) mV           above 960 mV               above 960 mV               488.0 (474.8) mV
ff_cold     553.1 (477.2) mV           460.8 (725.2) mV           fires at idle              359.5 (346.9) mV
sf_hot      951.6 (781.4) mV           above 960 mV               above 960 mV               558.3 (542.3) mV
fs_cold     606.1 (522.2) mV           above 960 mV               above 960 mV               390.9 (375.9) mV
samples     749.1 to 782.3 (637.5 to   above 960 mV but 959.1     above 960 mV but 943.6     436.4 to 508.6
            682.5, 7 fires at idle)    (3 at 905.6, 6 at 959.1)   (3 at 893.4, 6 at 947.8)   (425.6 to 488.4)
==========  =========================  =========================  =========================  ===================

Attempt 1's quasi-static threshold at ff_cold carries a band: it decides at 480 mV but not at 720 mV, and from 725.2 mV on again. With the non-quasi-static pair the band is gone. Its sample 6 decides at 959.1 mV with both models, and samples 3 and 9 decide one sign only (931.9 mV and 745.8 mV non-quasi-static).

The rows that the schematic runs measure, from the benches at the seven corners and in samples 1 to 10 on the quasi-static netlist:

==========  ==================  ==================  ================  ============  =============  =================
Design      Idle current,       Idle current,       Polarity and      enable_fires  Enable         enable_clear
            corners             samples             decision at                     decision
                                                    30 mV                                          
==========  ==================  ==================  ================  ============  =============  =================
first cut   0.715 to 1.714 uA   0.772 to 2.020 uA   none decided,     0, and 1 in   none decided,  nothing to clear
                                                    20 ns             a sample      20 ns
attempt 1   0.705 to 1.771 uA   0.917 to 1.094 uA   none decided,     0             none decided,  nothing to clear
                                                    20 ns                           20 ns
attempt 2   0.772 to 2.011 uA   0.904 to 1.369 uA   none decided,     1 (ff_cold)   none decided,  nothing to clear
                                                    20 ns                           20 ns
attempt 3   0.487 to 1.582 uA   0.618 to 1.005 uA   none decided,     0             none decided,  nothing to clear
                                                    20 ns                           20 ns
==========  ==================  ==================  ================  ============  =============  =================

Attempt 2 misses the idle limit at ff_hot (2.011 uA) and the first cut in one sample (2.020 uA, with both outputs high). The benches were also run on the non-quasi-static copies. There the EN edge of the enable bench stopped ngspice with "timestep too small" at two or three corners for attempts 1, 2 and 3, and at the start of two samples' burst runs for attempt 3, even at reltol 1e-4, so those runs are not used. The threshold and trip runs, whose decks have no EN edge, all finished.

So attempt 3, designs/study/triggered_latch.toml, is the first of the ranking and becomes the detector. It is the only design with a finite burst threshold at every corner and in every sample on both models, and its short signal path loses only 3.5% to the non-quasi-static model at ss_hot (602.3 mV to 623.4 mV), as the channel rule's ratios of 0.973 and 0.984 predict. The three designs with 2 um pairs lose much more. Their latch excursions at 30 mV fall to 0.25 to 0.67 of the quasi-static figure over the corners (attempt 1 at tt from 9.59 mV to 3.20 mV, the first cut from 1.95 mV to 1.21 mV), while attempt 3's stay within 0.98 to 1.05 of it, so attempt 1's fourfold lead in excursion over attempt 3 at tt shrinks to 3.20 mV against 2.57 mV, and the first cut's burst threshold at ss_hot moves from 868.6 mV to above 960 mV. Attempt 1 and the first cut tie above 960 mV with no decision at 30 mV, and attempt 1 ranks second on its excursion ratio of 0.0046 at ss_hot against the first cut's 0.0031 at ss_cold. Attempt 2 fires at idle at ff_cold and ranks last.

No attempt decides a 30 mV burst within 3 ns, so the polarity and decision rows stay open, and the study is the record of the three attempts. At ss_hot attempt 3's threshold of 623.4 mV is 23 times the 27 mV at which the pair's shot noise allows 8.4 sigma on an ideal first-order node. The gap is the one that attempt 3's budget foresaw: the damping ratio that holds idle in mismatch keeps the latch nodes within about 20 mV of VDD, where the trigger needs about 0.3 V of fall (0.275 V at ss_hot in the trip runs).

In mismatch the non-quasi-static runs are not the same samples as the quasi-static ones. A device with rfmode=1 draws other values of the kit's mismatch parameters under the same seed, while the devices around it keep theirs (an operating point of three devices at seed 7 with rfmode 0 and 1 on the middle one, plain ngspice, not kept). The ten samples of each model are therefore two draws of the same distribution. The first cut's quasi-static sample 7, which fires at idle, is one sample that the non-quasi-static draw does not contain.
