Pulse detector
==============

The detector is the burst-triggered latch that the topology study chose (attempt 3 in doc/topology_study.rst, which gives its reasoning, its hand budget and its sizing). designs/pulse_detector.toml holds it with the study's sizes, except that the boosters' common source switch is two fingers of 0.6 um instead of one of 1.0 um, so that each half of the layout holds one finger beside its booster in one strip. It holds its idle current at every corner and keeps its wiring within the layout's budgets, but it decides no 30 mV burst, on the schematic or after extraction.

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

Run time
--------

A clean clone of commit 94a1faa (the layout and benches of 96625dd) ran the whole of .ci/run held to two cores (``taskset -c 0,1``) in 6 min 10 s of wall time on this machine. The tests took 2 min 24 s, and the sign-off's spec check (idle, burst and enable at seven corners and in 30 samples on the extracted netlist) took 210 s, with DRC at 22 s. With all eight cores the same run on 96625dd took 3 min 26 s. CI must end within 60 minutes on two cores. The threshold runs of the table above are not part of CI.
