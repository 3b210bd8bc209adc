Pulse detector
==============

The detector is the burst-triggered latch that the topology study chose (attempt 3 in doc/topology_study.rst, which gives its reasoning, its hand budget and its sizing). designs/pulse_detector.toml holds it with the study's sizes, with two changes. The boosters' common source switch is two fingers of 0.6 um instead of one of 1.0 um, so that each half of the layout holds one finger beside its booster in one strip. And a PMOS capacitor (one finger of 4 um by 2 um, about 80 fF) joins the damping devices' gate bias VBP to VDD, so that the reset's kick on VBP cannot weaken the damping while the latch re-arms (the topology decoupled_triggered_latch, described in "Samples 12 and 30, and the damping bias's capacitor" below). It holds its idle current at every corner and keeps its wiring within the layout's budgets, but it decides no 30 mV burst, on the schematic or after extraction. After extraction no output fires in 2 us of idle noise at any corner, in the 30 mismatch samples of the sign-off or in a further draw of 100 samples. Before the capacitor, two of the 30 samples fired when the reset re-armed them from a held decision.

A damped latch senses the burst. The input pair's drains feed the sources of a cross-coupled NMOS pair and are joined by a source link, so the falling latch node draws both pair currents, and damping PMOS hold both latch nodes near VDD at idle. Each latch node drives the gate of a trigger PMOS whose drain (the trigger node TP or TN) a sink holds near ground. Once a latch node has fallen by about a PMOS threshold, its trigger node rises and switches on a booster that pulls the same latch node to ground, the trigger nodes inhibit each other, and an inverter off the trigger node drives the output low. RST, or EN low, pulls both latch nodes up and both trigger nodes down.

The input pair has no tail current source (its sources reach ground through the enable switch) and idles in weak inversion, so both pair currents follow the inputs' common mode exponentially while the damping current stays fixed. A common-mode step at the inputs can fire an output, so the stage before must hold its output common mode steady while EN is high.

IBIAS also biases INP and INN, through two long NMOS, so after power-up the reference current must first charge the input coupling capacitors to that bias, and until then the damping is weak. EN must therefore be held low for 15 us after the supply starts to rise. With 1 pF per side the inputs come within 5 mV of their bias 8.7 us after the start of a 1 us ramp at ss_cold, the slowest corner, and this time grows in proportion to the coupling capacitance. A reset given before that can be followed by a fire, and without a reset an output can come up low.

Ports
-----

=========  =========  ==========================================================================
Port       Direction  Description
=========  =========  ==========================================================================
INP, INN   input      RF input, AC-coupled by the stage before, biased inside from IBIAS. Its common mode must stay steady while EN is high (see above)
OUTP       output     falls for a flat-envelope burst (the testbenches' unit burst) whose first lobe has INP above INN. Under a raised-cosine envelope the output of the larger middle lobe falls, or neither does
OUTN       output     falls for a burst of the other sign
RST        input      high clears both outputs and re-arms the latch. A reset within 15 us of power-up, before the inputs have charged, can be followed by a fire
EN         input      high enables the detector, low cuts the pair current and holds the latch in reset. After power-up it must stay low for 15 us (see above)
IBIAS      input      reference current into the pin, 100 nA nominal
VDD, VSS   supply     1.2 V nominal
=========  =========  ==========================================================================

The latch nodes LP and LN are labelled on Metal2 in the layout's top cell, so the testbenches can probe them in every run, but they are not ports.

Layout
------

.. image:: pulse_detector_layout.png
   :width: 350

The rows run from the inputs at the bottom to the outputs and the reset logic at the top (21.96 um by 35.83 um, 787 um2). From the bottom: the input bias devices, whose far ends share a bar along the bottom edge, the enable switch, the input pair (one strip whose two devices meet on a shared source, with a dummy at each end), the source link and the cross-coupled NMOS. Above them an NWell holds the damping PMOS in two rows that face each other with their gate heads joined, and a row with the reset and trigger PMOS. A tongue of that NWell reaches down the left side of the pair, the source link and the cross-coupled NMOS, where region D is narrow, and holds the damping bias's capacitor with its own stretch of the left NWell tie. Its gate meets VBP's trunk beside the damping rows, and its diffusions reach the tie on Metal1. A row of its own between the cross-coupled NMOS and the damping rows was tried first. It lengthened the latch trunks by 2.4 um, and LP and LN reached 3.25 and 3.28 fF against their 3 fF budget (``tiara-sizer parasitics --check`` on that layout, not kept). Above the NWell are the boosters with their switch, the trigger's sinks, inhibit and reset NMOS, and the output NMOS, then a second NWell with the output PMOS and the logic PMOS, and the logic NMOS under the top tie. The bias devices sit left of the boosters.

Each latch half is one column of strips, the mirror image of the other about the vertical axis. A latch node runs on a Metal2 trunk 1.4 um from the axis, from the cross-coupled NMOS to its booster, and lands directly on the drains of the cross-coupled NMOS, the reset PMOS and the booster. The trigger node has its own trunk 2.43 um from the axis, from the trigger PMOS up to the output stage, so the two trunks run side by side only between the trigger and the booster. The cross-coupled gates are fed across the axis on Metal3, one bar above the gate heads and one at the contact row. RSTB runs down the axis on Metal4 from the NOR to the reset PMOS, with the boosters' switch and the reset PMOS gated from GatPoly bars that cross the axis, and RSTX comes down the axis on Metal3 to the trigger's reset. EN runs down both sides to the enable switch, so it never passes the cross-coupled pair on the axis. The only parts near the latch that are not mirrored are the bias devices, the damping diode and the damping bias's capacitor, whose nets do not switch.

The wiring budgets are the plan's, with the trigger nodes in place of the first cut's trip stage nodes. The table BUDGETS in tiara_sizer/parasitics.py holds them, and ``tiara-sizer parasitics --check`` reads them against the extracted netlist. Against the first cut's generic channel routing, the wiring changed as below. The first cut's figures come from ``signoff run signoff/pulse_detector.toml --only drc,lvs,pex`` on commit a596fdc, the last with the first cut as the detector. The detector's come from the sign-off run under "Results". Both sets were read with ``tiara-sizer parasitics``.

==========================  ===============  ===============  =========================
Net or pair                 First cut        Detector         Budget
==========================  ===============  ===============  =========================
LP, LN total                16.86, 20.77 fF  2.92, 2.95 fF    3 fF each
LP to LN                    3.24 fF          0.42 fF          0.5 fF
RSTB to LP, LN              0.45, 2.87 fF    0.045, 0.039 fF  within 0.02 fF
RST to LP, LN               0.16, 1.49 fF    0.000, 0.000 fF  within 0.02 fF
OUTN to INP, OUTP to INN    9.15, 0.02 fF    0.000, 0.000 fF  0.5 fF each
RST to INP, INN             3.56, 0.004 fF   0.000, 0.000 fF  0.5 fF each
IBIAS to INP, INN           0.72, 16.09 fF   0.037, 0.035 fF  within 0.2 fF
EN to IBIAS                 5.96 fF          0.27 fF          0.5 fF
INP, INN total              36.4, 39.2 fF    1.42, 1.42 fF    within 0.3 fF
DP, DN total                8.19, 7.67 fF    1.08, 1.08 fF    within 0.3 fF
==========================  ===============  ===============  =========================

The check holds all 220 items. The closest to their budgets are LN's total (2.954 fF), LP to LN (0.422 fF), EN to IBIAS (0.271 fF), the coupling of the trigger nodes to BE (0.120 fF apart) and FS into the latch nodes (0.009 fF apart).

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
damping bias's capacitor in a row under the damping rows (not kept)              3.25 fF   3.28 fF
damping bias's capacitor in a tongue of the NWell beside region D instead        2.92 fF   2.95 fF
===============================================================================  ========  ========

Testbenches
-----------

Every testbench but the two power-up benches starts with a 1 ns RST pulse and 100 ns of settling. Each feeds the block from {vdd} and takes IBIAS from the same supply. The source is differential, 1 kOhm per side and AC-coupled through 1 pF per side, and each output carries 5 fF.

=============  ==================================================================================================
Bench          What it does
=============  ==================================================================================================
idle           averages the supply current over 100 ns with EN high and no input
burst          a positive 1 ns, 1.5 GHz burst of 30 mV peak, a reset 50 ns after its onset, 100 ns of settling, then a negative burst and its reset, then the same pair at the margin amplitude
enable         EN low for 100 ns, then 200 ns of EN high with no input, then four EN cycles that each hold a burst 5 ns after EN rises and drop EN 20 ns after its onset, one of each sign at 30 mV and then at the margin amplitude
false_fire     2 us with no burst and with trnoise sized from .noise at the latch nodes, after a reset that re-arms the latch from both decisions held
rearm          after 200 ns of settling, a negative burst at the margin amplitude and one at 30 mV from idle, then a positive burst at the margin amplitude reset 5 ns after its onset and 300 ns of quiet, then twice a positive burst reset 5 ns after its onset and a negative burst 10 ns after that reset, at the margin amplitude and at 30 mV
powerup        the supply and IBIAS ramped from 0 V in 1 us with EN low, EN raised 15 us after the ramp starts, 2 us with no input, then a burst of each sign at the margin amplitude, each reset 50 ns after its onset
powerup_reset  the supply, IBIAS and EN ramped together from 0 V in 1 us, a reset 200 ns after the ramp, then 2 us with no input
jitter         20 positive bursts at 30 mV and then 20 at the margin amplitude, 31.1 ns apart, each reset 20 ns after its onset, with the false-fire bench's noise sources
=============  ==================================================================================================

The margin amplitude is 850 mV, the burst amplitude at which the detector is known to decide. It was fixed once, when the chosen detector was built, at 1.25 times the extracted netlist's 1 ns burst threshold at ss_hot (676.4 mV on commit 96625dd) rounded up to 10 mV, and it does not move. benches/margin_amplitude.sp sets it, and every deck that applies it includes that file. While no 30 mV burst is decided, the rows that test something other than sensitivity (the re-arm, the decision after EN rises, the clearing when EN falls, the decision after power-up and the spread of decision times) use it, so that they test a decision that exists. The decks also share the unit burst (benches/unit_burst.sp, written by ``python3 -m tiara_sizer.burst``).

Every deck but idle writes its waveforms and its own timing into the run folder, and ``tiara-sizer measure`` (tiara_sizer/measure.py, tiara_sizer/false_fire.py, tiara_sizer/jitter.py and tiara_sizer/powerup.py) reads them after each run and prints the figures. A decision is the correct output falling through VDD/2 within 20 ns of onset. Polarity needs both outputs high at onset, the correct output below VDD/2 from its fall until the reset, and the other output above VDD/2 from onset to the reset. We hold the reset until 50 ns after onset, which is stricter than the 20 ns that the plan asks for, so that an output which dips and recovers cannot pass. A burst that leaves the correct output high, or one that finds an output already low at onset, prints the 20 ns window as its decision time. The bench also prints the largest rise of the latch difference in the decided sense (LN - LP for a positive burst) during the window, so a miss shows how far the latch moved. The margin pair gives decision_margin_ns, the worse of its two signs, held by the project's rows decision_time_margin (every corner) and decision_time_margin_mismatch (the 30 samples). A wrong or lost decision there prints the window.

The enable bench counts as fires every output that is low when EN rises and every falling edge in the 200 ns after it. Its decision times count only a decision of the correct polarity that holds until EN falls, at 30 mV (decision_ns) and at the margin amplitude (decision_margin_ns). clear_ok needs both outputs above VDD/2 within 5 ns of EN falling in every cycle, and a correct decision before that in the two cycles at the margin amplitude, so the row clears a decision that exists. These four rows (enable_fires, enable_decision_time, enable_decision_time_margin, enable_clear) are the project's own, in signoff/pulse_detector.toml.

The false-fire bench
~~~~~~~~~~~~~~~~~~~~

Transient noise in ngspice carries no device noise, so the bench puts the block's noise back at its input. Two white trnoise sources drive the source resistors, one differential and one common mode, each a unit trnoise (1 V rms a sample, a new sample every 0.2 ns) through a gain that the bench sets from .noise. The deck first runs .noise at the idle operating point from each source to each of two outputs, the latch difference LP - LN and the latch common mode (LP + LN)/2, from 1 MHz to 10 GHz, and writes the four spectra into its run folder. ``tiara-sizer trnoise`` (tiara_sizer/trnoise.py) then solves for the two source densities that make the transient variance at both outputs equal to the integrated .noise output there. Each coefficient of that 2 x 2 system is a squared gain from a source to an output, integrated with the weight sinc^4(f x 0.2 ns), because ngspice draws trnoise as samples joined by straight lines. The command writes the gains as an ngspice script, which the deck sources before its transient. If sizing fails, no script is written, and sourcing the missing script stops ngspice, so the run fails rather than running without noise. Matching both outputs matters because the trigger fires on one node's fall, and each node sees its common mode plus half its difference. A strongly unbalanced latch, such as the faulted layout below, can leave the system without positive densities. Each source is then sized to its own output alone, which puts more noise on the latch than .noise predicts, and the bench prints noise_joint = 0.

The source resistors are noisy in .noise, so the injected noise stands for theirs too. For the .noise runs the trigger nodes are clamped to ground, because the latch is bistable and an unclamped operating point can land on a decision. At idle the trigger nodes sit within a millivolt of ground, so the clamp does not move the operating point.

The transient starts with both trigger nodes held high (an .ic on TP and TN), so both decisions are held when the first reset comes, and the noise stays off until the reset and the 100 ns of settling are over. A reset must re-arm the latch from any state that it can hold, and this start keeps the result from depending on which state the simulator's operating point happens to find. The other benches start from that operating point, which was this same double decision at tt in our runs and a single decision in some mismatch samples.

A fire is an output already at or below VDD/2 when the window opens, or any fall of an output through VDD/2 inside the 2 us window. After the transient the deck forces each latch node through a DC sweep, with the other side's trigger node clamped, and reads the level at which its output passes VDD/2. The trip fall is the node's level at the window's opening less that trip level. ``tiara-sizer measure false_fire`` prints, beside the fires, the largest fall of each node in the window, its trip fall, the least margin between them (margin_mv), the least trip fall over the node's sigma from .noise (margin_sigma), the two densities, and the rms that the transient reached against the rms that .noise predicts (rms_ratio_diff and rms_ratio_common). It refuses a run whose noise sources carried more than 10% more or less than their densities set.

tests/test_trnoise.py holds the sizing to a hand integration of a committed set of spectra (tests/cases/false_fire, with its generator) within 0.5%, which is tight enough to see a missing sinc^4 weight (5.7% in the differential density), a step off by a factor of two either way (2.4% and 4.7%) or a band cut at 1 GHz. tests/test_false_fire_ngspice.py runs the bench at tt on the committed design's schematic, with its window stretched to 4 us so that the spread of the reached rms falls by a factor of 1.4. It checks the reached rms against .noise within 10%, the integrated noise and the falls and rms against ngspice's own integral and measures of the same run, and each trip fall against the 2 us ramp of ``tiara-sizer trip``, whose trip fall comes out 0 to 30 mV larger because the trigger node lags the ramp near its trip.

The burst is a sine drawn as a PWL source with 48 points a period, whose corners are breakpoints for ngspice. Only the burst then takes short steps. In a comparison on the schematic at tt (this deck against one with an exact sine from a B-source and 5 ps steps) the latch excursion agreed within 0.2%, and the run took a fifth of the time that 10 ps steps take. tests/test_burst_ngspice.py compares the measured decision times and latch excursion with ngspice's own ``meas`` of the same run (the first cut at 480 mV and tt, where it decides).

The rearm bench
~~~~~~~~~~~~~~~

A reset must put the detector back where a burst finds it at idle, and a second burst must not find it slower. The bench resets 5 ns after the onset of a positive burst at the margin amplitude, and ``tiara-sizer measure rearm`` counts from the reset's rising edge (RST through VDD/2) until, after RST has fallen through VDD/2, every condition below holds to the end of a 100 ns span. The idle levels are read at that burst's onset, more than 400 ns after the last reset that followed a decision.

===========  =============================================  =============
Condition    Holds when                                     Figure
===========  =============================================  =============
outputs      OUTP and OUTN above 90% of VDD                 outputs_ns
latch        LP and LN each within 1 mV of idle             latch_ns
difference   LP - LN within 0.5 mV of its idle difference   difference_ns
trigger      TP and TN each within 20 mV of idle            trigger_ns
bias         VBP within 1 mV of idle                        bias_ns
===========  =============================================  =============

rearm_ns is the latest of the five. While RST is high the reset holds both latch nodes near VDD, within 20 mV of their idle levels, so the count starts no earlier than RST's fall, and the tolerances are tight enough to fail. The LP - LN band is half the 1.1 mV that a 30 mV burst moves the extracted latch at ss_hot. A first burst that is not decided before the reset prints the span (100 ns), because a detector that never fired has not shown that it re-arms.

A burst of the other sign then comes 10 ns after the reset's rising edge of a second positive burst. second_ok is 1 when that first burst was decided, and the second is decided correctly within 3 ns and no more than 10% slower than the same burst from idle, which the bench applies first, after its settling. The bench repeats the pair with a 30 mV second burst and prints second_ok_30mv beside the row.

tests/test_rearm.py holds each tolerance with a case just inside and one just past it (an output at 91% and 89% of VDD, a latch node 0.9 and 1.1 mV from idle, LP - LN 0.4 and 0.6 mV from its idle difference, TP 19 and 21 mV, VBP 0.9 and 1.1 mV), a re-arm time of 9.9 and 10.1 ns, a run whose conditions all hold while RST is high (the count gives the pulse's 1.05 ns), second decisions 9% and 11% slower than from idle, an undecided first burst, and missing or garbled runs. tests/test_rearm_ngspice.py runs the bench at tt on the committed design's schematic and compares the re-arm time, the second decision and the decision from idle with ngspice's own measures of the same run.

The jitter bench
~~~~~~~~~~~~~~~~

The jitter bench uses the false-fire bench's noise sources and their sizing (benches/noise_sources.sp and benches/noise_sizing.ngs, shared by both decks). The noise opens 10 ns before the first burst and runs to the end. Each burst is reset at the end of its 20 ns window and followed by 10 ns of rest. ``tiara-sizer measure jitter`` prints the rms of the decision times about their mean, over the 20 bursts at 30 mV (rms_ps, the stretch row decision_jitter) and over the 20 at the margin amplitude (rms_margin_ps). A group with a burst that is not decided correctly prints the window, 20000 ps. It refuses a run whose noise sources did not carry the rms that their densities set, like the false-fire bench. tests/test_jitter.py holds the spread to a hand calculation.

The power-up benches
~~~~~~~~~~~~~~~~~~~~

The other benches start from ngspice's operating point, in which the input coupling capacitors already hold their charge. The two power-up benches start from 0 V instead. The supply and the reference current rise together in 1 us, and the source is the one above, with its DC at 0 V. The inputs' bias is read from an operating point at full supply before the transient.

The powerup bench follows the procedure above, with EN low until 15 us after the ramp starts. ``tiara-sizer measure powerup`` prints the time from the start of the ramp until both inputs stay within 5 mV of their bias up to EN's rise (inputs_settled_us, which prints 15 us if they never do), the fires in the 2 us after EN rises, counted as in the enable bench (fires, held by the project's row powerup_fires at 0), and then the worse decision time of a burst of each sign at the margin amplitude (decision_margin_ns, held by powerup_decision_time_margin at 3 ns, which prints the window for a wrong or lost decision). The powerup_reset bench shows what the procedure avoids. EN rises with the supply, and a reset comes 200 ns after the ramp. It prints the outputs already low when the reset comes (low_before_reset), how far the inputs still are from their bias then (inputs_from_bias_mv), the fires in the 2 us after the reset and the time of the first from the reset's fall (first_fire_us, 2 us when there is none). It has no row.

Both decks bound ngspice's step at 2 ns, because most of their 3 to 17 us is quiet, and the bursts' PWL corners still force short steps where the decisions are made. They print their timing with ``print`` at ten digits, because ``echo`` keeps six, which is 10 ps at 17 us. tests/test_powerup.py holds the measures with synthetic runs. tests/test_powerup_ngspice.py runs both benches at tt on the committed design's schematic and compares the settling of the inputs, the two decisions and the first fire after the early reset with ngspice's own measures of the same runs. It also holds the settling to a hand calculation: the reference, ramping with the supply, has delivered I (t - 0.5 us) by the time t, and the test asks that the inputs settle 1.0 to 1.4 times later than that charge reaches 2 pF times their bias, later because the bias diode takes a growing share of IBIAS as the inputs approach it.

Results
-------

The runs are on commit 4cbb7d4, the detector with its damping bias's capacitor. The sign-off run is ``signoff run signoff/pulse_detector.toml`` (signoff 1.6c) on the extracted netlist. The schematic runs are ``signoff sim signoff/pulse_detector.toml idle burst --schematic --samples 10``. The thresholds come from ``tiara-sizer threshold`` on the schematic and ``tiara-sizer threshold --netlist`` on the sign-off run's extraction, at the seven corners. The excursion is the latch's movement for a 30 mV burst, the smaller of the two signs. No 30 mV burst is decided at any corner on either netlist, so polarity is 0 and every decision time is the 20 ns window. The same table for commit 96625dd, before the capacitor, had excursions within 0.05 mV of these, burst thresholds 3 to 6% higher (601.9 and 676.4 mV at ss_hot), step thresholds 0.7 to 6.4% higher, and idle currents within 0.012 uA. The idle bench averages from 100 to 200 ns after its reset, and the two largest idle differences are settling in that window: at fs_cold on the extracted netlist the capacitor's slow tail (below) reads 12 nA high, and at ff_cold on the schematic the design before the capacitor read 0.957 uA against the 0.945 uA that it reaches after 3 us (plain ngspice, not kept), while the design with the capacitor reads 0.945 uA in both windows.

=========  ===============  ===============  ===============  ==================  ==================
Corner     Idle current     Excursion        Excursion        Burst threshold     Step threshold
           (extracted,      (schematic)      (extracted)      (schematic,         (schematic,
           schematic)                                         extracted)          extracted)
=========  ===============  ===============  ===============  ==================  ==================
tt         0.764, 0.763 uA  2.50 mV          1.68 mV          422.3, 476.2 mV     115.7, 120.8 mV
ss_hot     0.656, 0.661 uA  1.79 mV          1.10 mV          574.2, 655.3 mV     142.4, 153.8 mV
ss_cold    0.487, 0.487 uA  1.93 mV          1.24 mV          400.3, 454.2 mV     97.8, 105.3 mV
ff_hot     1.567, 1.567 uA  3.74 mV          2.66 mV          447.2, 496.4 mV     128.4, 134.6 mV
ff_cold    0.945, 0.945 uA  3.55 mV          2.56 mV          326.2, 365.6 mV     100.8, 104.5 mV
sf_hot     0.733, 0.738 uA  1.89 mV          1.18 mV          514.7, 584.1 mV     140.7, 148.6 mV
fs_cold    0.869, 0.867 uA  3.40 mV          2.41 mV          353.9, 400.3 mV     98.8, 104.0 mV
=========  ===============  ===============  ===============  ==================  ==================

The idle current after extraction agrees with the schematic's within 0.8% at every corner, and its worst, 1.567 uA at ff_hot, is under the 2 uA limit. The wiring costs the burst what the budget allows. The latch moves 0.61 to 0.72 times as far as on the schematic, and the burst threshold rises by 11 to 14%, to 655.3 mV at ss_hot. After extraction the two signs differ by 0.4 to 1.0 mV in burst threshold and by 0.5 mV or less in step threshold, where the bisection resolves 0.5 mV, so the layout's residual imbalance is small beside the thresholds.

In the 30 mismatch samples at tt on the extracted netlist no sample decides either burst, the latch moves by 1.02 to 2.89 mV, and no output is low at a burst's onset. Before the capacitor an output of sample 30 was already low at a burst's onset, after the bench's opening reset. On the schematic, samples 1 to 10 move the latch by 1.85 to 3.23 mV, with no output low at any onset. The extraction draws the kit's mismatch once for each finger of a device, while the schematic draws it once for the device, so the same seed gives other samples of the same distribution, and sample numbers do not pair across the two netlists.

The enable bench finds no fire in the 200 ns after EN rises at any corner on the extracted netlist (on the schematic, the run on commit 96625dd found none either), and no decision at 30 mV. The layout's bounding box is 787 um2, against 10000 um2.

The margin amplitude
~~~~~~~~~~~~~~~~~~~~

The figures of this section and the next two come from the sign-off run ``signoff run signoff/pulse_detector.toml`` on commit cbaa1fd (signoff 1.6c), on the extracted netlist. Before any row relied on the margin amplitude, the burst bench ran at 850 mV at every corner and in the 30 samples, because a burst threshold's band need not be monotonic above it. Every run decided both signs with the correct polarity, held until the reset.

=========  ====================  ====================  ============
Corner     Burst bench (ns)      Enable bench (ns)     EN clear
           positive, negative    positive, negative    (ns)
=========  ====================  ====================  ============
tt         0.522, 0.519          0.528, 0.526          0.48
ss_hot     1.209, 1.203          1.223, 1.218          0.79
ss_cold    0.527, 0.524          0.533, 0.530          0.76
ff_hot     0.567, 0.564          0.572, 0.569          0.38
ff_cold    0.340, 0.339          0.341, 0.340          0.33
sf_hot     0.968, 0.959          1.000, 0.991          0.60
fs_cold    0.379, 0.378          0.381, 0.380          0.41
=========  ====================  ====================  ============

decision_time_margin is met at every corner, the worst being 1.21 ns at ss_hot, where 850 mV is 1.30 times the extracted threshold. In the 30 samples the margin pair is decided in 0.46 to 0.63 ns (the worse sign 0.47 to 0.63 ns, sample 17 the slowest), so decision_time_margin_mismatch is met too. 5 ns after EN rises the detector decides as fast as in the burst bench, within 32 ps (sf_hot, the largest difference), so enable_decision_time_margin is met, and when EN falls both outputs are high again within 0.79 ns (ss_hot) at every corner, so enable_clear is met on a decision that exists. enable_decision_time at 30 mV stays in signoff/pending.

Re-arm
~~~~~~

The detector re-arms in 35.5 ns (ff_hot) to 48.4 ns (ss_cold), against the 10 ns of rearm_time, so that row stays in signoff/pending. The outputs are above 90% of VDD as soon as RST has fallen, 1.05 ns after its rising edge, the trigger nodes are back within 20 mV by 3.5 ns and the latch nodes within 1 mV by 7.6 ns. What takes longer is the damping bias, and at the cold fast corners the latch's difference. Times are in ns from the reset's rising edge, and the last column gives the second burst's decision time beside the same burst's from idle.

=========  =======  =======  ======  ==========  =======  =====  ==============
Corner     Re-arm   Outputs  Latch   Difference  Trigger  Bias   Second burst,
                                                                 from idle
=========  =======  =======  ======  ==========  =======  =====  ==============
tt         41.0     1.05     4.4     9.6         1.6      41.0   0.518, 0.520
ss_hot     43.5     1.05     7.5     1.1         1.9      43.5   1.201, 1.206
ss_cold    48.4     1.05     7.6     1.1         2.0      48.4   0.523, 0.525
ff_hot     35.5     1.05     3.0     13.6        3.0      35.5   0.562, 0.565
ff_cold    42.4     1.05     6.5     42.4        1.1      35.4   0.338, 0.340
sf_hot     43.3     1.05     6.1     1.1         3.5      43.3   0.958, 0.964
fs_cold    44.3     1.05     2.2     44.3        1.1      36.9   0.377, 0.378
=========  =======  =======  ======  ==========  =======  =====  ==============

At the reset's rising edge VBP dips by 6.5 to 8.9 mV for a fraction of a nanosecond, and 10 ns later it sits 1.8 to 2.4 mV above its idle level, from which it returns with a time constant of about 40 ns (at tt 2.15 mV at 10 ns, 1.02 mV at 40 ns). VBP is the gate of the damping devices, and only the damping mirror's diode on the replica's 0.1 uA pulls it back, against the 80 fF of the capacitor that keeps samples 12 and 30 quiet. Meeting 10 ns needs VBP within 1 mV at 10 ns, so a step two to three times smaller or a recovery about four times faster. At ff_cold and fs_cold LP - LN is still 0.8 mV from its idle difference 10 ns after the reset and 0.5 mV at 40 ns. This change measures the re-arm and does not change the detector.

The burst of the other sign 10 ns after the reset is decided at every corner, 0.3 to 0.6% faster than the same burst from idle, so rearm_second_burst is met. A 30 mV burst in the same place is not decided, as from idle (second_ok_30mv is 0 at every corner).

Jitter
~~~~~~

No 30 mV burst is decided, so decision_jitter prints the 20 ns window, 20000 ps, at every corner, and the stretch row is unmet. At the margin amplitude every corner decides all 20 bursts. The spread is in ps, the mean in ns.

=========  ======  ===============  ===========
Corner     30 mV   Margin ampl.     Mean at the
           (rms)   (rms)            margin ampl.
=========  ======  ===============  ===========
tt         20000   27.3             0.537
ss_hot     20000   37.6             1.205
ss_cold    20000   12.8             0.521
ff_hot     20000   22.1             0.568
ff_cold    20000   4.7              0.343
sf_hot     20000   64.8             0.943
fs_cold    20000   5.9              0.380
=========  ======  ===============  ===========

The spread is largest at ss_hot and sf_hot, where the decision is slowest and the noise densities are highest. trnoise draws afresh on every run, so these figures move from run to run: twelve more runs at sf_hot on the same extracted netlist (plain ngspice, not kept) gave 47.5 to 85.0 ps. One earlier sign-off run, on commit 4bfb82d, lost its sf_hot jitter run to ngspice's "timestep too small" 0.5 ns after a reset, so the stretch row printed "not measured" there. The 24 runs at sf_hot that followed, half of them with ngspice's gear integration, all finished, so the deck keeps the default integration.

Power-up
~~~~~~~~

These figures come from ``signoff sim signoff/pulse_detector.toml powerup powerup_reset`` on commit 82e0fb3 (signoff 1.6c), on the extracted netlist. With EN held low for 15 us, no output fires at any corner in the 2 us after EN rises, and the margin pair that follows is decided in 0.34 (ff_cold) to 1.21 ns (ss_hot), within 2 ps of the burst bench's decisions from a settled operating point in the sign-off run on commit 04d5251. So powerup_fires and powerup_decision_time_margin are met. The inputs settle 2.3 us (ff_hot) to 8.7 us (ss_cold) after the ramp starts, which leaves 6.3 us of the hold at the slowest corner. Times of settling and fires are in us from the start of the ramp and from the reset's fall, decisions in ns.

=========  =======  =====  ============  ==============  ===============  =====  ==========
Corner     Inputs   Fires  Decision,     Early reset:    Inputs from      Fires  First fire
           settled         pos, neg      outputs low     bias at reset
                                         before it       (mV)
=========  =======  =====  ============  ==============  ===============  =====  ==========
tt         5.67     0      0.523, 0.520  1               149.2            1      0.45
ss_hot     6.03     0      1.210, 1.204  1               110.7            0      none
ss_cold    8.66     0      0.527, 0.525  1               272.4            0      none
ff_hot     2.33     0      0.567, 0.564  2               22.5             0      none
ff_cold    4.79     0      0.340, 0.339  1               152.1            2      0.77
sf_hot     5.27     0      0.968, 0.960  2               84.0             0      none
fs_cold    5.39     0      0.380, 0.379  1               178.9            1      1.46
=========  =======  =====  ============  ==============  ===============  =====  ==========

Without the hold, at every corner an output is already low 200 ns after the ramp, before any reset, and after the reset an output falls again within 2 us at tt, ff_cold and fs_cold, so the stretch row powerup_early_reset_fires is unmet there. With EN raised 200 ns after the ramp instead of at 15 us (a copy of the powerup deck with hold=1.2u on the same netlist, not kept), outputs fire in the idle span at tt, ff_cold and fs_cold, and the positive margin burst is not decided correctly at those corners and at ss_cold, so both rows fail. A 1 ns ramp in place of the 1 us one (a copy of the deck on the extracted netlist of commit ed261c4, which has the same layout, not kept) gives no fire and the same decisions within 1 ps, with the inputs settled 2.0 to 8.3 us after the ramp. The settling time follows the coupling capacitance. With 0.5, 1 and 2 pF per side it is 2.86, 5.67 and 11.27 us at tt (copies of the deck on the extracted netlist of commit ed261c4, with the hold raised to 30 us for 2 pF, not kept).

False fire
~~~~~~~~~~

The false-fire runs are the sign-off run ``signoff run signoff/pulse_detector.toml`` on commit 4cbb7d4 (signoff 1.6c), on the extracted netlist of the detector with its damping bias's capacitor. No output fires at any corner. Falls and trip falls are in mV, densities in nV/rtHz, and the last two columns give the rms that the transient reached over the rms that .noise predicts, for the latch difference and the common mode. The trip falls of LP and LN agree to 0.1 mV at every corner, and the table gives the smaller margin of the two nodes.

=======  =====  ==========  =========  ======  =======  ==============  ===========
Corner   Fires  Falls       Trip fall  Margin  Margin   Densities       Reached
                (LP, LN)                       (sigma)  (diff, common)  over .noise
=======  =====  ==========  =========  ======  =======  ==============  ===========
tt       0      4.31, 4.98  291.2      286.2   265      275, 140        1.08, 1.03
ss_hot   0      5.35, 5.52  253.7      248.2   200      375, 196        1.08, 1.04
ss_cold  0      4.26, 5.16  430.5      425.3   437      307, 141        1.12, 1.05
ff_hot   0      5.58, 4.77  119.6      114.1   96       228, 126        1.02, 1.02
ff_cold  0      5.39, 4.28  293.6      288.2   306      197, 98         1.05, 1.00
sf_hot   0      6.37, 6.40  134.4      128.0   107      375, 199        1.10, 1.07
fs_cold  0      4.57, 4.52  399.5      394.9   411      202, 99         1.01, 1.04
=======  =====  ==========  =========  ======  =======  ==============  ===========

Noise takes the latch nodes down by at most 6.4 mV in 2 us, against trip falls of 120 mV (ff_hot) to 430 mV (ss_cold), so the margin is 96 to 437 sigma of each node's noise from .noise. The false_fire row is met at every corner, and with so wide a margin the row does not depend on the trnoise draw. The trip fall is smallest at the hot corners, where the trigger PMOS conducts at a smaller gate drive. The trip falls and margins are within 1.0 mV of the same run on commit b46d834, before the capacitor, and the falls differ by up to 1.5 mV between the two runs, because trnoise draws differ from run to run.

None of the 30 mismatch samples fires, so false_fire_mismatch is met. Their falls are 3.3 to 7.3 mV, their trip falls 265 to 322 mV, their margins 259 to 300 mV (196 to 284 sigma), and their densities 171 to 449 nV/rtHz differential and 81 to 232 nV/rtHz common mode. The further draw of 100 samples below holds too.

In the 37 runs, the transient reaches 0.983 to 1.126 times the rms that .noise predicts (1.048 on average), in both the difference and the common mode. The excess is the input pair's own square-law response to the wideband source, which a linear .noise cannot see. A 10 us run at tt with both sources at half their densities (plain ngspice, before the capacitor, not kept) reached 0.99 and 1.01 of the halved prediction, against 1.06 and 1.06 in a 10 us run at the full densities. The plan asks for a match within 10%. tests/test_false_fire_ngspice.py holds that at tt, but ss_cold reached 1.12 in the difference here, sample 13 reached 1.12 in the difference and 1.13 in the common mode, and sample 17 reached 1.12 in the common mode, which is outside it. The error adds noise to the latch rather than taking it away.

Samples 12 and 30, and the damping bias's capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the capacitor (the sign-off run on commit b46d834), samples 12 and 30 fired once each in the false-fire bench, and false_fire_mismatch failed. Both fired in the re-arm that opens the bench, not at idle. Started from idle instead (the same deck with both trigger nodes held low at the start, plain ngspice, not kept), sample 30 held for the whole 2 us with 268 mV of margin. When the reset pulls both latch nodes up from their held decisions, each node swings 1.2 V, and the drain-gate capacitance of the 16 damping fingers lifts their common gate VBP. At tt without mismatch VBP went from 0.760 V to 0.886 V. The damping devices are near weak inversion, so a rise of 126 mV cuts their current several times, and the damping mirror's diode needed about 20 ns to pull VBP back on the replica's 0.1 uA. In that time each latch node dipped toward its trip level, by 56 mV at tt without mismatch. We measured that dip with the trigger nodes clamped after the reset (so that nothing can regenerate) in samples 1 to 30 (plain ngspice on the extracted netlist of commit 4de3d49, not kept). The margin between the dip and the trip level was 235 mV without mismatch, and 184 mV on average over the 60 latch nodes of the samples, with a spread of 91 mV. Sample 30's LP dipped to 0.812 V against its trip level of 0.899 V, and sample 12's LN to 0.825 V against 0.903 V, both about 3.5 sigma of that spread below nominal. Three more samples (5, 7 and 9) dipped 5 to 44 mV past their trip level in that run, but recovered before their trigger nodes rose far enough to fire.

To find which devices take sample 30 over the edge, we copied its threshold, mobility, width and length draws onto chosen devices of an otherwise nominal extracted netlist (plain ngspice, not kept). With all of them it fired. With the draws of the input pair alone, of the damping fingers alone or of the damping mirror (its diode and the replica) alone it held, and so it did with all draws but any one of those three groups. The cross-coupled NMOS did not matter. At sample 30's idle operating point its LP side carried 313 nA against 258 nA on LN (the pair's LP fingers sit 3.0 and 5.3 mV below nominal threshold, its LN fingers 0.6 and 4.6 mV above), its VBP sat 9 mV above that of sample 29, and its LP idled 11 mV lower than LN. The latch's quiet condition held at idle (sample 30 held from an idle start), so the fire needed the re-arm, and in it the pair's imbalance, a weaker damping side and a high damping bias from the replica and the damping mirror added up while the reset's kick held VBP up.

The change stiffens VBP against the kick. A PMOS capacitor of one 4 um by 2 um finger joins VBP to VDD, with its source, drain and body on VDD, so VBP keeps following VDD as the damping devices' gate-source voltage needs. At its gate bias of 0.76 V at tt it gives 80 fF (61 fF at ss_cold to 89 fF at the fast corners with the gate held at 0.76 V, from an AC run of the device alone in plain ngspice, not kept), and the kick falls about 6.8 times, which on a linear reading puts VBP's own capacitance near 14 fF. The size was chosen on the extracted netlist of commit 4de3d49 with the capacitor added as one more netlist line (plain ngspice, not kept), on the dip margin of seeds 1 to 30 and 1001 to 1100. A quarter of the area (two fingers of 1 um by 1 um) left sample 30's LP only 62 mV of margin, and four fingers of 1 um by 2 um gave 284 mV on average with a spread of 13 mV over those seeds, the least 227 mV. A larger capacitor holds VBP longer after the kick, which the rearm row's damping bias tolerance counts (below), so the capacitor is no larger. The layout draws the same area as one finger of 4 um by 2 um, which fits the corner beside region D. A device that cancels the kick instead (PMOS with source and drain on the trigger node and gate on VBP, which fall while the latch nodes rise) cut the kick only to 28 mV at tt in the same probe, and with it the halved-damping fault below held at tt, ss_cold and ff_hot.

The figures below are plain ngspice runs (not kept) of the same clamped-dip deck on the extracted netlists of commit 4de3d49 (before) and commit 4cbb7d4 (after), whose layout the sign-off run above extracted. The kick is VBP's peak over its level 400 ns after the reset, the dip margin is the least of the two latch nodes' margins, and the settling time runs from the RST rising edge until VBP stays within 1 mV of its level at 400 ns.

=========  ================  ===================  =====================
Corner     Kick on VBP (mV)  Dip margin (mV)      VBP within 1 mV (ns)
           before, after     before, after        before, after
=========  ================  ===================  =====================
tt         125.5, 18.6       235.3, 286.9         36, 119
ss_hot     112.7, 17.5       207.8, 247.0         47, 159
ss_cold    122.9, 15.8       354.5, 425.5         43, 138
ff_hot     125.5, 21.9       86.1, 115.5          28, 96
ff_cold    135.5, 20.1       230.6, 289.2         27, 86
sf_hot     111.8, 18.5       95.7, 128.5          43, 144
fs_cold    140.0, 19.0       322.4, 394.8         29, 95
=========  ================  ===================  =====================

After the change the dip margin at every corner is within 7 mV of the trip fall of the false-fire table, so the re-arm no longer eats into it. Over the 60 latch nodes of samples 1 to 30 the dip margin is 284.0 mV on average with a spread of 14.6 mV (before: 184 and 91 mV). The least is 234.7 mV (sample 11's LN, 3.4 sigma of the spread below the average), and a node would have to sit 19.4 sigma of the spread below the average to fire in the re-arm (before: 2.0 sigma). In the false-fire bench itself the samples keep 259 to 300 mV of margin, 196 to 284 sigma of each node's noise from .noise.

The cost is time. The capacitor slows VBP's return after the kick: VBP comes within 1 mV of its level 86 to 159 ns after the reset, against 27 to 47 ns before. At fs_cold a slower tail remains: VBP is still 0.4 mV below its final level at 500 ns, and the idle bench, which averages from 100 to 200 ns after its reset, reads 0.869 uA there against 0.857 uA before. A 3 us run of the idle deck at fs_cold (plain ngspice, not kept) reached 0.857 uA and VBP within 3 uV of its level without the capacitor. The rearm row asks for VBP within 1 mV of its own level within 10 ns of the reset, which neither the detector before the change (27 to 47 ns) nor after it meets. The rearm bench, which resets from one decision held, finds 35.5 to 48.4 ns after the change ("Re-arm" below).

tests/test_rearm_kick_ngspice.py holds the change on the schematic at tt: the idle bench started from both decisions held, with the committed design the kick on VBP is 14.7 mV and the test asks for less than 30 mV, and with the capacitor's line taken out of the same netlist it is 138.7 mV and the test asks for more than 80 mV.

The further draw
~~~~~~~~~~~~~~~~

Mismatch seeds 20001 to 20100 were run once, after the change, and are used to size nothing: ``signoff sim signoff/pulse_detector.toml false_fire --samples 100 --seed 2 --corner tt`` on commit 4cbb7d4's extracted netlist (signoff 1.6c), which draws sample k with ``.option seed=`` 20000 + k. None of the 100 samples fires. Their margins are 248.2 mV (seed 20072) to 308.2 mV, 183 to 295 sigma of each node's noise from .noise. Their densities are 173 to 434 nV/rtHz differential and 84 to 231 nV/rtHz common mode, and the transient reached 0.987 to 1.144 times the rms of .noise in the difference and 0.976 to 1.116 in the common mode.

Thresholds and idle current
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitor lowers the burst threshold a little. ``tiara-sizer threshold --nqs`` on the schematic gives 597.7 mV at ss_hot, the worst corner, against 623.0 mV on commit 4de3d49, and ``tiara-sizer threshold --netlist`` on the sign-off run's extraction gives 655.3 mV at ss_hot against 676.4 mV on commit 4de3d49's extraction. The same NQS run with 400 ns of settling before the burst instead of 100 ns (the tool's SETTLE changed in a one-off copy, not kept) gave 597.7 mV after and 623.0 mV before, so the fall does not come from a VBP still settling when the burst arrives. Our reading, not tested separately, is that without the capacitor the falling node pulled VBP down through its damping fingers' drain-gate capacitance and so strengthened the damping against the burst. The margin amplitude stays at 850 mV, as the plan fixes it once, which is now 1.30 times the extracted threshold at ss_hot.

The idle current on the extracted netlist is the same as before within 0.1 nA at six corners (1.567 uA at ff_hot, the worst), and 12 nA higher at fs_cold for the settling tail above (0.869 against 0.857 uA, from ``signoff sim signoff/pulse_detector.toml idle --samples 0`` on commit 4de3d49 and the sign-off run on commit 4cbb7d4). The capacitor's own gate current is 7 pA at fs_cold, 10 pA at tt and 121 pA at ff_hot (the device alone at VBP's level, plain ngspice, not kept).

The halved-damping fault
~~~~~~~~~~~~~~~~~~~~~~~~

tests/faults/halved_damping.py, a deliberate test bug that the sign-off applies to a copy of the built layout, removes the LP drain contacts from the upper damping row, so four of damping_p's eight fingers float off LP. LVS then fails, and the sign-off simulates the extraction with its labelled nets (LP, LN, TP, TN and the ports). Halving one damping device takes its side's damping ratio from about 3.9 to about 1.95, still above the ratio of about 1.65 at which the study's attempt 1 fired at idle, so the fault is caught through the re-arm that opens the bench, like samples 12 and 30 were, and not at idle as the design review's finding 3 expected. From an idle start the faulted layout held at every corner before the capacitor, with 75 to 397 mV of margin.

With the capacitor (the sign-off run on commit 4cbb7d4) the faulted layout fires at two of the seven corners, and the faults check counts the fault as caught by false_fire. At fs_cold the faulted latch decides in the re-arm itself, before the noise starts, so its output is already low when the window opens and LP sits 906 mV below its trip level. That catch does not depend on the trnoise draw. At ss_cold LP is still 7.7 mV below its trip level when the window opens, and the output falls inside it. At the other five corners the faulted latch holds, with 75.6 mV (ff_hot) to 262.9 mV (ff_cold) of margin. Before the capacitor (the sign-off run on commit b46d834) it fired at six of the seven corners, all but sf_hot. So the capacitor that keeps the mismatch samples quiet also keeps a halved damping device quiet at most corners. In the sizing probe above, with an ideal 200 fF capacitor in its place the faulted latch held at ss_cold, and with the cancelling devices it held at tt, ss_cold and ff_hot, the corners tried.

Run time
--------

The false-fire bench dominates CI. A clean clone of commit 00b8ce2 ran the whole of .ci/run held to two cores (``taskset -c 0,1``) in 42 min 7 s of wall time on this machine, against the 60 minutes that CI may take. The tests took 4 min 26 s, and the sign-off's spec check took 1916 s. Idle, burst and enable take about 210 s of that, as before, which leaves about 92 s of wall time on each core for each of the 37 false-fire runs on the extracted netlist. The faults check took 329 s for the seven false-fire runs on the faulted layout. The sign-off as a whole took about 38 minutes of the run, three more than the 35 minutes that the plan's CI budget gives it, while the whole run stayed 18 minutes inside its 60. Most of a false-fire run is the 2 us transient, in which every 0.2 ns trnoise sample is a breakpoint that ngspice steps up to in four or five steps, 46,000 points in all. With all eight cores, the sign-off alone took 10 min 8 s on commit b46d834.

The rearm and jitter benches and the margin pair of the burst bench add about 6 minutes. A clean clone of commit 8e24db9, before them, ran .ci/run held to two cores in 46 min 25 s (tests 289 s, the spec check 2072 s and the faults check 408 s), and one of commit 4bfb82d, with them, in 51 min 55 s (tests 309 s, spec 2428 s, faults 362 s), while other runs used the remaining six cores. The jitter bench's transient is 1.36 us long with the same 0.2 ns trnoise step, and each of its seven runs took 73 s on average in that run, against 97 s for a false-fire run. The rearm bench's gaps grew from 100 to 200 ns after that run (commit cbaa1fd), which adds about 30 s of simulation over the seven corners (the rearm runs took 15 s each in that run). The sign-off thus takes about 47 of the 60 minutes, against the 35 that the plan's CI budget gives it, and the whole run stays about 8 minutes inside its 60.

The power-up benches add little. A clean clone of commit eb47eb7, with them, ran .ci/run held to two cores in 39 min 18 s (tests 230 s, spec 1852 s, faults 264 s), and in it each powerup run took about 10 s and each powerup_reset run about 3 s, so about 45 s of wall time on two cores. Another clean clone used the other six cores for the first 17 minutes of that run and the machine was otherwise idle after that, which is why the run was shorter than the one of commit 4bfb82d, which shared the machine throughout.

An earlier clean clone, of commit 94a1faa (the layout and benches of 96625dd, before the false-fire bench), ran .ci/run on two cores in 6 min 10 s. The threshold runs of the tables above are not part of CI.
