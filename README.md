# tiara-sizer

tiara-sizer sizes low-power pulse detectors on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) and takes each design through layout to extracted sign-off. The first block is the peak-polarity detector of a duty-cycled UWB impulse receiver, after "Ultra-Low-Power UWB Impulse Radio Design" (section 3.6 and section 4.13.3).

## The detector

The detector is a damped latch whose falling node switches on a trigger that pulls it the rest of the way down and holds the decision. An NMOS input pair in weak inversion feeds the sources of a cross-coupled NMOS pair, and a source link (a long triode NMOS) joins the two pair drains, so the falling latch node draws both pair currents. Damping PMOS, mirrored from a replica of one pair finger, hold both latch nodes (LP and LN) near VDD at idle, and a PMOS capacitor from their gate bias to VDD keeps the reset's kick from weakening them while the latch re-arms. Each latch node drives the gate of a trigger PMOS whose drain (TP or TN) a sink holds near ground. Once a latch node has fallen by about a PMOS threshold, its trigger node rises, switches on a booster that pulls the same latch node to ground and inhibits the other side, and an inverter off the trigger node drives the output low. RST, or EN low, pulls both latch nodes back to VDD and both trigger nodes to ground.

A study of three topologies chose this one, the burst-triggered latch, over the hand-sized first cut (doc/topology_study.rst, where each attempt is a design file under designs/study/ and tiara_sizer/topology.py keeps every topology's connectivity by name). The detector is the study's attempt 3 with that capacitor added (the topology decoupled_triggered_latch). It holds its idle current at every corner but decides no 30 mV burst. doc/pulse_detector.rst gives its layout, its wiring and its results after extraction.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | RF input, AC-coupled outside, biased inside from IBIAS. A common-mode step at the inputs can fire an output, so the stage before must hold its output common mode steady while EN is high |
| OUTP | output | falls for a flat-envelope burst (the testbenches' unit burst) whose first lobe has INP above INN. Under a raised-cosine envelope the output of the larger middle lobe falls, or neither does |
| OUTN | output | falls for a burst of the other sign |
| RST | input | high clears both outputs and re-arms the latch. A reset within 15 us of power-up, before IBIAS has charged the input coupling capacitors, can be followed by a fire |
| EN | input | high enables the detector, low cuts the pair current and holds the latch in reset. After power-up it must stay low for 15 us, while IBIAS charges the input coupling capacitors (8.7 us at ss_cold with 1 pF per side, in proportion to that capacitance), or an output can come up low |
| IBIAS | input | reference current into the pin, 100 nA nominal |
| VDD, VSS | supply | 1.2 V nominal |

The latch nodes LP and LN are labelled on metal in the layout's top cell, so the testbenches can probe them, but they are not ports.

The device sizes are kept in designs/pulse_detector.toml. The schematic in xschem/ and the layout are both written from it by `tiara-sizer`, so a sizing change shows as a diff of the design file and the schematic.

## Building and testing

Run the main job from the repository's root:

    make

It installs the package, writes the schematic and netlists it with xschem into build/xschem/pulse_detector.spice (the LVS reference and the simulated schematic), netlists each study design into build/study/NAME, and draws build/gds/pulse_detector.gds with klayout.db from the project's own primitives. `make picture` redraws doc/pulse_detector_layout.png from that layout. `make schematic` rewrites the committed schematics in xschem/ and xschem/study/.

Run the tests with:

    make test

Sign-off needs the `signoff` command installed on the machine, which runs the kit's DRC, LVS against the xschem netlist, parasitic extraction, and the testbenches in benches/ on the extracted netlist at every corner:

    signoff run signoff/pulse_detector.toml

Only a run whose last line is SIGNOFF PASS is signed off. The testbenches are plain ngspice decks: idle, burst, enable, false_fire, rearm, jitter, powerup and powerup_reset. Every deck but idle writes its waveforms into the run folder, and `tiara-sizer measure burst` (or `enable`, `false_fire`, `rearm`, `jitter`, `powerup`, `powerup_reset`) reads them there and prints the figures, as each bench's `post` step in signoff/pulse_detector.toml. The decks share the unit burst (benches/unit_burst.sp, written by `python3 -m tiara_sizer.burst`), the noise sources of the false-fire and jitter benches (benches/noise_sources.sp and benches/noise_sizing.ngs), and the margin amplitude of 850 mV (benches/margin_amplitude.sp), the burst amplitude at which the detector is known to decide, which the rows that test re-arm, enable, power-up and the spread of decision times use. The two power-up decks ramp the supply and IBIAS from 0 V. powerup holds EN low for the 15 us that the EN row asks for and then checks for fires and decisions, and powerup_reset shows the fire that can follow a reset given too early (the stretch row powerup_early_reset_fires). A row that is not met yet is listed with its reason in signoff/pending, and .ci/run prints that list after the sign-off run.

The false_fire deck runs .noise from a differential and a common-mode source to the latch nodes, then calls `tiara-sizer trnoise --step S` in its run folder. That command reads the four spectra, sizes the deck's two trnoise sources so that the transient noise at the latch nodes equals what .noise predicts there, and writes an ngspice script that the deck sources before its 2 us transient. The signoff configuration also plants the halved-damping fault (tests/faults/halved_damping.py, a deliberate test bug applied to a copy of the built layout), which the false_fire row must catch.

`tiara-sizer channel --design FILE [--corner NAME]` holds the signal path of a design (the devices that its topology names) to the channel-length rule: at the device's idle bias in the design, the kit's non-quasi-static model (rfmode=1) must give the real part of the transadmittance at 1.5 GHz within 10% of the quasi-static model's, at ss_hot by default. `tiara-sizer trigger --design FILE --amplitude MV` splits the decision time of a triggered latch into the latch node's first 0.1 V of fall, the trigger and the output stage, in runs under build/trigger.

The benches run on a study design's schematic with `signoff sim signoff/pulse_detector.toml burst --schematic -D schematic=build/study/NAME/pulse_detector.spice`. `tiara-sizer threshold --design FILE [--corner NAME] [--sample N] [--nqs] [--netlist FILE]` bisects the smallest held step decided within 20 ns and the smallest 1 ns burst decided within 3 ns, for both signs, from 1 mV to 960 mV, in ngspice runs of its own under build/threshold. `--nqs` puts the kit's non-quasi-static model on the topology's signal path, and `--netlist` simulates another netlist of the cell, such as the extracted one. `tiara-sizer trip --design FILE --amplitude MV [--nqs]` measures how far each latch node must fall from its idle level before its output passes VDD/2 (the trip fall, from a slow ramp of the forced node), and the latch excursion of a burst over that fall. `tiara-sizer servo --design FILE` measures an offset servo in runs under build/servo: how long the latch difference LP - LN takes to settle within 1 mV after EN rises and after a reset that follows a decision, the trim it holds at idle, and how far it can move INN while a DC current into INP pulls the latch off balance.

The tools come with the machine: xschem, ngspice, KLayout (with its Python module), Magic, Netgen and the IHP SG13G2 PDK under $PDK_ROOT. `make` installs the Python package and pytest with pip.

## Layout

tiara_sizer/layout/rules.py holds the kit's layout rules that the primitives use, each named by its rule in the SG13G2 Layout Rules. tiara_sizer/layout/primitives.py draws a MOS strip (a gate length per finger, contacted or bare gate heads, and Activ pads around the contacts of a finger narrower than 0.3 um) and a tie, and tiara_sizer/layout/floorplan.py places and routes the detector. The rows run from the inputs at the bottom to the outputs and the reset logic at the top. Each latch half is one column of strips, mirrored about a vertical axis, with the latch node and the trigger node each on a vertical trunk. RSTB runs down the axis as one trunk, and EN reaches the enable switch through two trunks at the sides. No kit PCell or cell is used.

`tiara-sizer parasitics` reads the extracted netlist that the sign-off run leaves in build/signoff/pulse_detector/netlists/ and prints the wiring capacitance of every net and of every pair of nets. With `--check` it holds them against the wiring budgets (the table BUDGETS in tiara_sizer/parasitics.py), prints each miss with its figure and its budget, and exits non-zero. .ci/run runs the check after the sign-off run.
