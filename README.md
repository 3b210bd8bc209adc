# tiara-sizer

tiara-sizer sizes low-power pulse detectors on IHP SG13G2 (sg13_lv_nmos and sg13_lv_pmos at 1.2 V) and takes each design through layout to extracted sign-off. The first block is the peak-polarity detector of a duty-cycled UWB impulse receiver, after "Ultra-Low-Power UWB Impulse Radio Design" (section 3.6 and section 4.13.3).

## The detector

The detector is a regenerative latch that is held just short of regeneration. An NMOS input pair in weak inversion feeds the sources of a cross-coupled NMOS pair, and a source link (a long triode NMOS) joins the two pair drains. A cross-coupled PMOS pair closes the latch, and two damping PMOS, biased from IBIAS, keep both latch nodes (LP and LN) near VDD while no signal is present. A burst raises the pair current, the loop gain passes one, and the polarity of the burst decides which latch node falls. Each latch node drives a PMOS trip device with a mirrored load, which trips about 0.1 to 0.2 V below the node's idle level, and an inverter buffers it to a CMOS output. RST pulls both latch nodes back to VDD.

This first cut holds its idle current at every corner but decides no 30 mV burst (doc/pulse_detector.rst gives its measured results and why it misses). A study of three topologies replaces it (doc/topology_study.rst): the reference latch at its best, the same latch with an offset servo, and a burst-triggered latch. Each attempt is a design file under designs/study/ that names its topology, and tiara_sizer/topology.py keeps every topology's connectivity by name. The study chose the burst-triggered latch (designs/study/triggered_latch.toml), which decides a 1 ns burst within 3 ns from 623.4 mV at ss_hot with its signal path non-quasi-static (the runs of "The choice" in doc/topology_study.rst) and no 30 mV burst, and which becomes the detector together with its layout.

| Port | Direction | Description |
|---|---|---|
| INP, INN | input | RF input, AC-coupled outside, biased inside from IBIAS |
| OUTP | output | falls for a burst whose first lobe has INP above INN |
| OUTN | output | falls for a burst of the other sign |
| RST | input | high clears both outputs and re-arms the latch |
| EN | input | high enables the input pair |
| IBIAS | input | reference current into the pin, 100 nA nominal |
| VDD, VSS | supply | 1.2 V nominal |

The latch nodes LP and LN are labelled on metal in the layout's top cell, so the testbenches can probe them, but they are not ports.

The device sizes are kept in designs/pulse_detector.toml. The schematic in xschem/ and the layout are both written from it by `tiara-sizer`, so a sizing change shows as a diff of the design file and the schematic.

## Building and testing

Run the main job from the repository's root:

    make

It installs the package, writes the schematic and netlists it with xschem into build/xschem/pulse_detector.spice (the LVS reference and the simulated schematic), netlists each study design into build/study/NAME, and draws build/gds/pulse_detector.gds with klayout.db from the project's own primitives. `make schematic` rewrites the committed schematics in xschem/ and xschem/study/.

Run the tests with:

    make test

Sign-off needs the `signoff` command installed on the machine, which runs the kit's DRC, LVS against the xschem netlist, parasitic extraction, and the testbenches in benches/ on the extracted netlist at every corner:

    signoff run signoff/pulse_detector.toml

Only a run whose last line is SIGNOFF PASS is signed off. The testbenches are plain ngspice decks: idle, burst and enable. The burst and enable decks write their waveforms into the run folder, and `tiara-sizer measure burst` (or `enable`) reads them there and prints the figures, as each bench's `post` step in signoff/pulse_detector.toml. A row that is not met yet is listed with its reason in signoff/pending, and .ci/run prints that list after the sign-off run.

`tiara-sizer channel --design FILE [--corner NAME]` holds the signal path of a design (the devices that its topology names) to the channel-length rule: at the device's idle bias in the design, the kit's non-quasi-static model (rfmode=1) must give the real part of the transadmittance at 1.5 GHz within 10% of the quasi-static model's, at ss_hot by default. `tiara-sizer trigger --design FILE --amplitude MV` splits the decision time of a triggered latch into the latch node's first 0.1 V of fall, the trigger and the output stage, in runs under build/trigger.

The benches run on a study design's schematic with `signoff sim signoff/pulse_detector.toml burst --schematic -D schematic=build/study/NAME/pulse_detector.spice`. `tiara-sizer threshold --design FILE [--corner NAME] [--sample N] [--nqs]` bisects the smallest held step decided within 20 ns and the smallest 1 ns burst decided within 3 ns, for both signs, from 1 mV to 960 mV, in ngspice runs of its own under build/threshold. `--nqs` puts the kit's non-quasi-static model on the topology's signal path. `tiara-sizer trip --design FILE --amplitude MV [--nqs]` measures how far each latch node must fall from its idle level before its output passes VDD/2 (the trip fall, from a slow ramp of the forced node), and the latch excursion of a burst over that fall. `tiara-sizer servo --design FILE` measures an offset servo in runs under build/servo: how long the latch difference LP - LN takes to settle within 1 mV after EN rises and after a reset that follows a decision, the trim it holds at idle, and how far it can move INN while a DC current into INP pulls the latch off balance.

The tools come with the machine: xschem, ngspice, KLayout (with its Python module), Magic, Netgen and the IHP SG13G2 PDK under $PDK_ROOT. `make` installs the Python package and pytest with pip.

## Layout

tiara_sizer/layout/rules.py holds the kit's layout rules that the primitives use, each named by its rule in the SG13G2 Layout Rules. tiara_sizer/layout/primitives.py draws a MOS strip (fingers, contacted gate heads, optional dummies), tap rings, via stacks and routes, and tiara_sizer/layout/floorplan.py places and routes the detector. NMOS devices sit in one row inside a substrate-tap ring and PMOS devices in a second row inside an NWell with an NWell-tap ring. The input pair and the damping pair are interdigitated in units of two fingers (ABBA) with dummies, and both rows are centred on the pair. The matched devices of the two latch halves are mirrored about that axis, and the unmatched bias, enable and link devices sit at the row ends. Each row has a routing channel above and below it, with one track per net, and Metal4 links join a net's tracks in different channels. No kit PCell or cell is used.
