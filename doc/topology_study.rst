Topology study
==============

The first cut decides no 30 mV burst, so the detector's topology is chosen by comparing three attempts on measured figures. Every attempt keeps the cell name pulse_detector, its ports and the bench conditions, so every testbench runs on each of them. Each attempt is a design file under designs/study/ that names its topology, and tiara_sizer/topology.py holds the connectivity of every topology by name. designs/pulse_detector.toml stays the first cut until the study has chosen.

An attempt is netlisted with ``make study`` (into build/study/NAME) and simulated with the sign-off configuration pointed at it::

    signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 10 \
        -D schematic=build/study/reference_latch/pulse_detector.spice

Thresholds
----------

``tiara-sizer threshold --design FILE`` measures two thresholds for each sign by bisection. The step threshold is the smallest held differential step at the source that is decided correctly within 20 ns. The burst threshold is the smallest 1 ns, 1.5 GHz burst that is decided correctly within 3 ns. In both cases the correct output must stay below VDD/2 and the other output above it until 50 ns after onset, as in the burst bench. Each probe is one ngspice run with the bench conditions (source, loads, a reset and 100 ns of settling), one run folder and one thread per run, under build/threshold.

The bisection first probes a grid from 1 mV to 240 mV (1, 2, 4, 8, 16, 32, 64, 128 and 240 mV), so a response that is not monotonic in amplitude stops the measurement with an error, and then halves the bracket to 0.5 mV. A design that decides nothing at 240 mV prints "above 240 mV", one that decides at 1 mV prints "1 mV or less", and an output that is already low at onset prints "fires at idle". The table gives both signs and the worse of the two. ``--corner`` picks corners of signoff/pulse_detector.limits.toml and ``--sample N`` adds mismatch sample N at tt (mos_tt_mismatch with seed N, as signoff numbers its samples).

The non-monotonic case is not hypothetical. The reference latch below decides a positive burst of 480 mV at ff_cold but not one of 720 mV, because the larger burst pulls the latch node down fast enough to fall, and then the damping current lifts it back before the reset.

tests/test_threshold.py checks the step threshold of the first cut at tt against a separate ngspice deck with a step source, 1 mV above and below it, and a burst threshold of the reference latch at ff_cold (bisected between 240 mV and 600 mV, because no design decides a burst inside the range) against the burst testbench at 1 mV above and below.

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

=========  ====================  ====================  ============  ==========================  ===================  ==========
Corner     Step threshold        Burst threshold       Decision at   Latch excursion at 30 mV    Idle current         Idle fires
           (first cut, attempt)  (both)                30 mV (both)  (first cut, attempt)        (first cut, attempt) (both)
=========  ====================  ====================  ============  ==========================  ===================  ==========
tt         63.5 mV, 107.3 mV     above 240 mV          none          1.95 mV, 9.59 mV            0.998 uA, 0.987 uA   0
ss_hot     92.5 mV, 177.0 mV     above 240 mV          none          1.48 mV, 6.57 mV            0.858 uA, 0.846 uA   0
ss_cold    68.2 mV, 94.0 mV      above 240 mV          none          1.72 mV, 7.52 mV            0.715 uA, 0.705 uA   0
ff_hot     63.0 mV, 140.2 mV     above 240 mV          none          2.67 mV, 15.8 mV            1.714 uA, 1.771 uA   0
ff_cold    40.0 mV, 48.0 mV      above 240 mV          none          2.77 mV, 31.5 mV            1.237 uA, 1.228 uA   0
sf_hot     80.0 mV, 141.1 mV     above 240 mV          none          1.56 mV, 7.03 mV            0.916 uA, 0.909 uA   0
fs_cold    51.3 mV, 91.8 mV      above 240 mV          none          2.59 mV, 13.1 mV            1.148 uA, 1.137 uA   0
=========  ====================  ====================  ============  ==========================  ===================  ==========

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
