Pulse detector
==============

The detector is the burst-triggered latch that the topology study chose (attempt 3 in doc/topology_study.rst, which gives its reasoning, its hand budget and its sizing). designs/pulse_detector.toml holds it with the study's sizes, except that the boosters' common source switch is two fingers of 0.6 um instead of one of 1.0 um, so that each half of the layout holds one finger beside its booster in one strip. It holds its idle current at every corner and keeps its wiring within the layout's budgets, but it decides no 30 mV burst, on the schematic or after extraction. After extraction no output fires in 2 us of idle noise at any corner, but two of the 30 mismatch samples fire when the reset re-arms them from a held decision.

A damped latch senses the burst. The input pair's drains feed the sources of a cross-coupled NMOS pair and are joined by a source link, so the falling latch node draws both pair currents, and damping PMOS hold both latch nodes near VDD at idle. Each latch node drives the gate of a trigger PMOS whose drain (the trigger node TP or TN) a sink holds near ground. Once a latch node has fallen by about a PMOS threshold, its trigger node rises and switches on a booster that pulls the same latch node to ground, the trigger nodes inhibit each other, and an inverter off the trigger node drives the output low. RST, or EN low, pulls both latch nodes up and both trigger nodes down.

Ports
-----

=========  =========  ==========================================================================
Port       Direction  Description
=========  =========  ==========================================================================
INP, INN   input      RF input, AC-coupled by the stage before, biased inside from IBIAS
OUTP       output     falls for a burst whose first lobe has INP above INN
OUTN       output     falls for a burst of the other sign
RST        input      high clears both outputs and re-arms the latch
EN         input      high enables the detector, low cuts the pair current and holds the latch in reset
IBIAS      input      reference current into the pin, 100 nA nominal
VDD, VSS   supply     1.2 V nominal
=========  =========  ==========================================================================

The latch nodes LP and LN are labelled on Metal2 in the layout's top cell, so the testbenches can probe them in every run, but they are not ports.

Layout
------

.. image:: pulse_detector_layout.png
   :width: 350

The rows run from the inputs at the bottom to the outputs and the reset logic at the top (21.96 um by 35.83 um, 787 um2). From the bottom: the input bias devices, whose far ends share a bar along the bottom edge, the enable switch, the input pair (one strip whose two devices meet on a shared source, with a dummy at each end), the source link and the cross-coupled NMOS. Above them an NWell holds the damping PMOS in two rows that face each other with their gate heads joined, and a row with the reset and trigger PMOS. Above the NWell are the boosters with their switch, the trigger's sinks, inhibit and reset NMOS, and the output NMOS, then a second NWell with the output PMOS and the logic PMOS, and the logic NMOS under the top tie. The bias devices sit left of the boosters.

Each latch half is one column of strips, the mirror image of the other about the vertical axis. A latch node runs on a Metal2 trunk 1.4 um from the axis, from the cross-coupled NMOS to its booster, and lands directly on the drains of the cross-coupled NMOS, the reset PMOS and the booster. The trigger node has its own trunk 2.43 um from the axis, from the trigger PMOS up to the output stage, so the two trunks run side by side only between the trigger and the booster. The cross-coupled gates are fed across the axis on Metal3, one bar above the gate heads and one at the contact row. RSTB runs down the axis on Metal4 from the NOR to the reset PMOS, with the boosters' switch and the reset PMOS gated from GatPoly bars that cross the axis, and RSTX comes down the axis on Metal3 to the trigger's reset. EN runs down both sides to the enable switch, so it never passes the cross-coupled pair on the axis. The only parts near the latch that are not mirrored are the bias devices and the damping diode, whose nets do not switch.

The wiring budgets are the plan's, with the trigger nodes in place of the first cut's trip stage nodes. The table BUDGETS in tiara_sizer/parasitics.py holds them, and ``tiara-sizer parasitics --check`` reads them against the extracted netlist. Against the first cut's generic channel routing, the wiring changed as below. The first cut's figures come from ``signoff run signoff/pulse_detector.toml --only drc,lvs,pex`` on commit a596fdc, the last with the first cut as the detector. The detector's come from the sign-off run under "Results". Both sets were read with ``tiara-sizer parasitics``.

==========================  ===============  ===============  =========================
Net or pair                 First cut        Detector         Budget
==========================  ===============  ===============  =========================
LP, LN total                16.86, 20.77 fF  2.91, 2.96 fF    3 fF each
LP to LN                    3.24 fF          0.42 fF          0.5 fF
RSTB to LP, LN              0.45, 2.87 fF    0.045, 0.039 fF  within 0.02 fF
RST to LP, LN               0.16, 1.49 fF    0.000, 0.000 fF  within 0.02 fF
OUTN to INP, OUTP to INN    9.15, 0.02 fF    0.000, 0.000 fF  0.5 fF each
RST to INP, INN             3.56, 0.004 fF   0.000, 0.000 fF  0.5 fF each
IBIAS to INP, INN           0.72, 16.09 fF   0.037, 0.035 fF  within 0.2 fF
EN to IBIAS                 5.96 fF          0.27 fF          0.5 fF
INP, INN total              36.4, 39.2 fF    1.42, 1.42 fF    within 0.3 fF
DP, DN total                8.19, 7.67 fF    1.07, 1.08 fF    within 0.3 fF
==========================  ===============  ===============  =========================

The check holds all 220 items. The closest to their budgets are LN's total (2.956 fF), LP to LN (0.422 fF), EN to IBIAS (0.271 fF), the coupling of the trigger nodes to BE (0.120 fF apart) and FS into the latch nodes (0.009 fF apart).

The kit's Magic extraction rules give 31 to 40 aF of fringe for every micron of a wire's edge on Metal1 to Metal3, against 18 aF/um2 of area on Metal2, so a latch node's wiring is set by the length of its edges, and a higher metal barely helps. The layout reached the budget in the steps below, each measured with ``signoff run signoff/pulse_detector.toml --only drc,lvs,pex`` and ``tiara-sizer parasitics`` on its own layout.

===============================================================================  ========  ========
Step                                                                             LP total  LN total
===============================================================================  ========  ========
first floorplan                                                                  3.83 fF   3.84 fF
trigger column 0.3 um out, so the latch trunk no longer runs over its VDD drain  3.64 fF   3.67 fF
damping rows facing across one VDD bar, boosters one row gap above the trigger   3.45 fF   3.49 fF
reset PMOS in the trigger's row                                                  3.27 fF   3.31 fF
latch trunk on Metal3 (not kept)                                                 3.24 fF   3.28 fF
damping rows facing each other at their joined gate heads instead                3.21 fF   3.25 fF
latch trunk 0.2 um nearer the axis, clear of the damping rows' VDD drains        3.18 fF   3.21 fF
latch trunk stepped out around the cross-coupled gates (not kept)                3.15 fF   3.19 fF
both damping rows supplied from the trigger row's bar across the joined heads    3.02 fF   3.06 fF
reset PMOS as mirrored strips with their drains under the latch trunks           2.99 fF   3.03 fF
narrower supply bars and row gaps                                                2.98 fF   3.02 fF
no Metal1 pad on a via that lands on a drain's stub                              2.91 fF   2.96 fF
===============================================================================  ========  ========

Testbenches
-----------

Every testbench starts with a 1 ns RST pulse and 100 ns of settling, feeds the block from {vdd} and takes IBIAS from the same supply. The source is differential, 1 kOhm per side and AC-coupled through 1 pF per side, and each output carries 5 fF.

==========  ==================================================================================================
Bench       What it does
==========  ==================================================================================================
idle        averages the supply current over 100 ns with EN high and no input
burst       a positive 1 ns, 1.5 GHz burst of 30 mV peak, a reset 50 ns after its onset, 100 ns of settling, then a negative burst and its reset
enable      EN low for 100 ns, then 200 ns of EN high with no input, then two EN cycles that each hold a burst 5 ns after EN rises and drop EN 20 ns after its onset
false_fire  2 us with no burst and with trnoise sized from .noise at the latch nodes, after a reset that re-arms the latch from both decisions held
==========  ==================================================================================================

The burst and enable decks write their waveforms and their own timing into the run folder, and ``tiara-sizer measure`` (tiara_sizer/measure.py) reads them after each run and prints the figures. A decision is the correct output falling through VDD/2 within 20 ns of onset. Polarity needs both outputs high at onset, the correct output below VDD/2 from its fall until the reset, and the other output above VDD/2 from onset to the reset. We hold the reset until 50 ns after onset, which is stricter than the 20 ns that the plan asks for, so that an output which dips and recovers cannot pass. A burst that leaves the correct output high, or one that finds an output already low at onset, prints the 20 ns window as its decision time. The bench also prints the largest rise of the latch difference in the decided sense (LN - LP for a positive burst) during the window, so a miss shows how far the latch moved.

The enable bench counts as fires every output that is low when EN rises and every falling edge in the 200 ns after it. Its decision time counts only a decision of the correct polarity that holds until EN falls, and clear_ok needs such a decision and both outputs above VDD/2 within 5 ns of EN falling. These three rows (enable_fires, enable_decision_time, enable_clear) are the project's own, in signoff/pulse_detector.toml.

The false-fire bench
~~~~~~~~~~~~~~~~~~~~

Transient noise in ngspice carries no device noise, so the bench puts the block's noise back at its input. Two white trnoise sources drive the source resistors, one differential and one common mode, each a unit trnoise (1 V rms a sample, a new sample every 0.2 ns) through a gain that the bench sets from .noise. The deck first runs .noise at the idle operating point from each source to each of two outputs, the latch difference LP - LN and the latch common mode (LP + LN)/2, from 1 MHz to 10 GHz, and writes the four spectra into its run folder. ``tiara-sizer trnoise`` (tiara_sizer/trnoise.py) then solves for the two source densities that make the transient variance at both outputs equal to the integrated .noise output there. Each coefficient of that 2 x 2 system is a squared gain from a source to an output, integrated with the weight sinc^4(f x 0.2 ns), because ngspice draws trnoise as samples joined by straight lines. The command writes the gains as an ngspice script, which the deck sources before its transient. If sizing fails, no script is written, and sourcing the missing script stops ngspice, so the run fails rather than running without noise. Matching both outputs matters because the trigger fires on one node's fall, and each node sees its common mode plus half its difference. A strongly unbalanced latch, such as the faulted layout below, can leave the system without positive densities. Each source is then sized to its own output alone, which puts more noise on the latch than .noise predicts, and the bench prints noise_joint = 0.

The source resistors are noisy in .noise, so the injected noise stands for theirs too. For the .noise runs the trigger nodes are clamped to ground, because the latch is bistable and an unclamped operating point can land on a decision. At idle the trigger nodes sit within a millivolt of ground, so the clamp does not move the operating point.

The transient starts with both trigger nodes held high (an .ic on TP and TN), so both decisions are held when the first reset comes, and the noise stays off until the reset and the 100 ns of settling are over. A reset must re-arm the latch from any state that it can hold, and this start keeps the result from depending on which state the simulator's operating point happens to find. The other benches start from that operating point, which was this same double decision at tt in our runs and a single decision in some mismatch samples.

A fire is an output already at or below VDD/2 when the window opens, or any fall of an output through VDD/2 inside the 2 us window. After the transient the deck forces each latch node through a DC sweep, with the other side's trigger node clamped, and reads the level at which its output passes VDD/2. The trip fall is the node's level at the window's opening less that trip level. ``tiara-sizer measure false_fire`` prints, beside the fires, the largest fall of each node in the window, its trip fall, the least margin between them (margin_mv), the least trip fall over the node's sigma from .noise (margin_sigma), the two densities, and the rms that the transient reached against the rms that .noise predicts (rms_ratio_diff and rms_ratio_common). It refuses a run whose noise sources carried more than 10% more or less than their densities set.

tests/test_trnoise.py holds the sizing to a hand integration of a committed set of spectra (tests/cases/false_fire, with its generator) within 0.5%, which is tight enough to see a missing sinc^4 weight (5.7% in the differential density), a step off by a factor of two either way (2.4% and 4.7%) or a band cut at 1 GHz. tests/test_false_fire_ngspice.py runs the bench at tt on the committed design's schematic, with its window stretched to 4 us so that the spread of the reached rms falls by a factor of 1.4. It checks the reached rms against .noise within 10%, the integrated noise and the falls and rms against ngspice's own integral and measures of the same run, and each trip fall against the 2 us ramp of ``tiara-sizer trip``, whose trip fall comes out 0 to 30 mV larger because the trigger node lags the ramp near its trip.

The burst is a sine drawn as a PWL source with 48 points a period, whose corners are breakpoints for ngspice. Only the burst then takes short steps. In a comparison on the schematic at tt (this deck against one with an exact sine from a B-source and 5 ps steps) the latch excursion agreed within 0.2%, and the run took a fifth of the time that 10 ps steps take. tests/test_burst_ngspice.py compares the measured decision times and latch excursion with ngspice's own ``meas`` of the same run (the first cut at 480 mV and tt, where it decides).

Results
-------

The runs are on commit 96625dd. The sign-off run is ``signoff run signoff/pulse_detector.toml`` (signoff 1.6c) in .ci/run on a clean clone, on the extracted netlist. The schematic runs are ``signoff sim signoff/pulse_detector.toml idle burst enable --schematic --samples 10``. The thresholds come from ``tiara-sizer threshold`` on the schematic and ``tiara-sizer threshold --netlist build/signoff/pulse_detector/netlists/pulse_detector.spice`` on the same run's extraction, at the seven corners. The excursion is the latch's movement for a 30 mV burst, the smaller of the two signs. No 30 mV burst is decided at any corner on either netlist, so polarity is 0 and every decision time is the 20 ns window.

=========  ===============  ===============  ===============  ==================  ==================
Corner     Idle current     Excursion        Excursion        Burst threshold     Step threshold
           (extracted,      (schematic)      (extracted)      (schematic,         (schematic,
           schematic)                                         extracted)          extracted)
=========  ===============  ===============  ===============  ==================  ==================
tt         0.764, 0.763 uA  2.50 mV          1.68 mV          445.8, 497.3 mV     119.8, 126.2 mV
ss_hot     0.656, 0.661 uA  1.79 mV          1.10 mV          601.9, 676.4 mV     148.6, 158.2 mV
ss_cold    0.487, 0.487 uA  1.93 mV          1.24 mV          420.0, 473.0 mV     103.0, 112.5 mV
ff_hot     1.567, 1.567 uA  3.74 mV          2.66 mV          475.3, 520.3 mV     129.3, 135.9 mV
ff_cold    0.945, 0.957 uA  3.60 mV          2.56 mV          346.9, 384.4 mV     103.0, 107.3 mV
sf_hot     0.733, 0.733 uA  1.88 mV          1.18 mV          542.3, 603.8 mV     145.1, 151.2 mV
fs_cold    0.857, 0.867 uA  3.40 mV          2.37 mV          375.9, 421.9 mV     102.5, 109.0 mV
=========  ===============  ===============  ===============  ==================  ==================

The idle current after extraction agrees with the schematic's within 1.3% at every corner, and its worst, 1.567 uA at ff_hot, is under the 2 uA limit. The wiring costs the burst what the budget allows. The latch moves 0.61 to 0.71 times as far as on the schematic, and the burst threshold rises by 10 to 13%, to 676.4 mV at ss_hot. After extraction the two signs differ by 0.9 to 1.0 mV in burst threshold and by 0.5 mV or less in step threshold, where the bisection resolves 0.5 mV, so the layout's residual imbalance is small beside the thresholds.

In the 30 mismatch samples at tt on the extracted netlist no sample decides either burst, and the latch moves by 0.20 to 2.40 mV. In sample 30 an output is already low at the onset of a burst, so that sample fires at idle. On the schematic, samples 1 to 10 move the latch by 1.84 to 3.23 mV, with no output low at any onset. The extraction draws the kit's mismatch once for each finger of a device, while the schematic draws it once for the device, so the same seed gives other samples of the same distribution, and sample numbers do not pair across the two netlists.

The enable bench finds no fire in the 200 ns after EN rises at any corner on either netlist, and no decision at 30 mV, so enable_clear has nothing to clear. The layout's bounding box is 787 um2, against 10000 um2.

The plan fixes the amplitude of the decision_time_margin row once the chosen detector is built, at 1.25 times its worst-corner burst threshold rounded up to 10 mV. From the extracted netlist's 676.4 mV at ss_hot, that is 850 mV. The row itself is not built yet, and signoff/pending says so beside the wrong-length fault that it serves.

False fire
~~~~~~~~~~

The false-fire runs are the sign-off run ``signoff run signoff/pulse_detector.toml`` on commit b46d834 (signoff 1.6c), on the extracted netlist. No output fires at any corner. Falls and trip falls are in mV, densities in nV/rtHz, and the last two columns give the rms that the transient reached over the rms that .noise predicts, for the latch difference and the common mode. The trip falls of LP and LN agree to 0.1 mV at every corner, and the table gives the smaller margin of the two nodes.

=========  =====  ===========  =========  ======  ======  ==============  ===========
Corner     Fires  Falls        Trip fall  Margin  Margin  Densities       Reached
                  (LP, LN)                        (sigma) (diff, common)  over .noise
=========  =====  ===========  =========  ======  ======  ==============  ===========
tt         0      4.84, 5.39   291.6      286.2   264     275, 143        1.06, 1.06
ss_hot     0      6.46, 5.75   254.4      248.0   199     375, 198        1.06, 1.02
ss_cold    0      6.53, 4.76   431.1      424.5   435     307, 146        1.11, 1.08
ff_hot     0      5.83, 6.60   119.9      113.3   95      228, 128        1.00, 1.03
ff_cold    0      3.91, 4.51   293.7      289.2   304     197, 101        1.02, 1.04
sf_hot     0      5.47, 7.54   134.9      127.4   107     375, 200        1.05, 1.02
fs_cold    0      4.76, 4.80   399.7      394.9   408     202, 103        1.05, 1.04
=========  =====  ===========  =========  ======  ======  ==============  ===========

Noise takes the latch nodes down by at most 7.5 mV in 2 us, against trip falls of 120 mV (ff_hot) to 431 mV (ss_cold), so the margin is 95 to 435 sigma of each node's noise from .noise. The false_fire row is met at every corner, and with so wide a margin the row does not depend on the trnoise draw. The trip fall is smallest at the hot corners, where the trigger PMOS conducts at a smaller gate drive.

In 28 of the 30 mismatch samples nothing fires. Their falls are 4.0 to 8.0 mV, their trip falls 268 to 313 mV, their margins 262 to 297 mV (222 to 284 sigma), and their densities 199 to 354 nV/rtHz differential and 104 to 184 nV/rtHz common mode. Samples 12 and 30 fire once each, so false_fire_mismatch is not met and stays in signoff/pending.

In the 35 runs that do not fire, the transient reaches 0.995 to 1.111 times the rms that .noise predicts (1.043 on average), in both the difference and the common mode. The excess is the input pair's own square-law response to the wideband source, which a linear .noise cannot see. A 10 us run at tt with both sources at half their densities (plain ngspice, not kept) reached 0.99 and 1.01 of the halved prediction, against 1.06 and 1.06 in a 10 us run at the full densities. The plan asks for a match within 10%. tests/test_false_fire_ngspice.py holds that at tt, but at ss_cold this run reached 1.11 in the difference, which is outside it. The error adds noise to the latch rather than taking it away.

Samples 12 and 30
~~~~~~~~~~~~~~~~~

Both samples fire in the re-arm that opens the bench, not at idle. Started from idle instead (the same deck with both trigger nodes held low at the start, plain ngspice, not kept), sample 30 holds for the whole 2 us with 268 mV of margin. When the reset pulls both latch nodes up from their held decisions, each node swings 1.2 V, and the drain-gate capacitance of the 16 damping fingers lifts their common gate VBP. At tt without mismatch VBP goes from 0.760 V to 0.886 V. The damping devices are near weak inversion, so a rise of 126 mV cuts their current several times, and the damping mirror's diode needs about 20 ns to pull VBP back on the replica's 0.1 uA. In that time each latch node dips toward its trip level, by 56 mV at tt without mismatch. We measured that dip with the trigger nodes clamped after the reset (so that nothing can regenerate) in samples 1 to 30 (plain ngspice on the extracted netlist, not kept). The margin between the dip and the trip level is 235 mV without mismatch, and 184 mV on average over the 60 latch nodes of the samples with a spread of 91 mV. Sample 30's LP dips to 0.812 V against its trip level of 0.899 V, and sample 12's LN to 0.825 V against 0.903 V, both about 3.5 sigma of that spread below nominal. Three more samples (5, 7 and 9) dip 5 to 44 mV past their trip level in that run, but recover before their trigger nodes rise far enough to fire.

To find which devices take sample 30 over the edge, we copied its threshold, mobility, width and length draws onto chosen devices of an otherwise nominal extracted netlist (plain ngspice, not kept). With all of them it fires. With the draws of the input pair alone, of the damping fingers alone or of the damping mirror (its diode and the replica) alone it holds, and so it does with all draws but any one of those three groups. The cross-coupled NMOS do not matter. At sample 30's idle operating point its LP side carries 313 nA against 258 nA on LN (the pair's LP fingers sit 3.0 and 5.3 mV below nominal threshold, its LN fingers 0.6 and 4.6 mV above), its VBP sits 9 mV above that of sample 29, and its LP idles 11 mV lower than LN.

The change that would fix it stiffens VBP against the reset's kick, for example with a decoupling capacitor from VBP to VDD several times VBP's own capacitance, so that the damping keeps most of its current through the re-arm. Such a change must still leave the halved-damping fault caught, which the next paragraph shows to be a re-arm failure too.

The halved-damping fault
~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/halved_damping.py, a deliberate test bug that the sign-off applies to a copy of the built layout, removes the LP drain contacts from the upper damping row, so four of damping_p's eight fingers float off LP. LVS then fails, and the sign-off simulates the extraction with its labelled nets (LP, LN, TP, TN and the ports). In the same sign-off run the faulted layout fires at six of the seven corners (all but sf_hot, where its LP dips to within 99 mV of its trip), and the faults check counts the fault as caught by false_fire. A plain ngspice run of the same fault, made by deleting the four fingers from the extracted netlist (not kept), also fired at sf_hot. From an idle start the faulted layout holds at every corner, with 75 to 397 mV of margin. Halving one damping device takes its side's damping ratio from about 3.9 to about 1.95, still above the ratio of about 1.65 at which the study's attempt 1 fired at idle. So the fault is caught through the re-arm that opens the bench, like samples 12 and 30, and not at idle as the design review's finding 3 expected.

Run time
--------

The false-fire bench dominates CI. A clean clone of commit 00b8ce2 ran the whole of .ci/run held to two cores (``taskset -c 0,1``) in 42 min 7 s of wall time on this machine, against the 60 minutes that CI may take. The tests took 4 min 26 s, and the sign-off's spec check took 1916 s. Idle, burst and enable take about 210 s of that, as before, which leaves about 92 s of wall time on each core for each of the 37 false-fire runs on the extracted netlist. The faults check took 329 s for the seven false-fire runs on the faulted layout. The sign-off as a whole took about 38 minutes of the run, three more than the 35 minutes that the plan's CI budget gives it, while the whole run stayed 18 minutes inside its 60. Most of a false-fire run is the 2 us transient, in which every 0.2 ns trnoise sample is a breakpoint that ngspice steps up to in four or five steps, 46,000 points in all. With all eight cores, the sign-off alone took 10 min 8 s on commit b46d834.

An earlier clean clone, of commit 94a1faa (the layout and benches of 96625dd, before the false-fire bench), ran .ci/run on two cores in 6 min 10 s. The threshold runs of the tables above are not part of CI.
