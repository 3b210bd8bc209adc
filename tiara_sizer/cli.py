import argparse
import dataclasses
import sys
from pathlib import Path

from tiara_sizer import (channel, design, false_fire, jitter, measure, netlist, parasitics, powerup, schematic, servo,
                         threshold, trigger, trip, trnoise)

DEFAULT_DESIGN = "designs/pulse_detector.toml"
DEFAULT_LIMITS = "signoff/pulse_detector.limits.toml"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tiara-sizer", description="Size the pulse detector and write its views.")
    commands = parser.add_subparsers(dest="command", required=True)

    schematic_command = commands.add_parser("schematic", help="write the xschem schematic and symbol")
    schematic_command.add_argument("--design", default=DEFAULT_DESIGN, help=f"design file (default {DEFAULT_DESIGN})")
    schematic_command.add_argument("--out", default="xschem", help="output folder (default xschem)")
    schematic_command.set_defaults(run=lambda arguments: write_schematic(arguments.design, arguments.out))

    netlist_command = commands.add_parser("netlist", help="write the schematic and netlist it with xschem")
    netlist_command.add_argument("--design", default=DEFAULT_DESIGN, help=f"design file (default {DEFAULT_DESIGN})")
    netlist_command.add_argument("--out", default="build/xschem", help="output folder (default build/xschem)")
    netlist_command.set_defaults(run=lambda arguments: write_netlist(arguments.design, arguments.out))

    layout_command = commands.add_parser("layout", help="draw the layout as GDS")
    layout_command.add_argument("--design", default=DEFAULT_DESIGN, help=f"design file (default {DEFAULT_DESIGN})")
    layout_command.add_argument("--out", default="build/gds/pulse_detector.gds", help="GDS file to write")
    layout_command.set_defaults(run=lambda arguments: write_layout(arguments.design, arguments.out))

    measure_command = commands.add_parser("measure", help="print a testbench's figures from the waveforms of its run")
    measure_command.add_argument("bench", choices=sorted(BENCH_FIGURES), help="the testbench")
    measure_command.add_argument("--dir", help="the run folder (default $SIGNOFF_DIR)")
    measure_command.set_defaults(run=lambda arguments: print_figures(arguments.bench, arguments.dir))

    for name, about, default_work, run in (
            ("threshold", "bisect the step and burst thresholds of both signs on the schematic netlist",
             "build/threshold", print_thresholds),
            ("servo", "settling and reach of an offset servo on the schematic netlist", "build/servo", print_servo),
            ("trigger", "split a triggered latch's decision time into latch fall, trigger and output stage",
             "build/trigger", print_trigger),
            ("trip", "the output stage's trip fall and a burst's latch excursion over it", "build/trip", print_trip)):
        corner_command = commands.add_parser(name, help=about)
        corner_command.add_argument("--design", default=DEFAULT_DESIGN, help=f"design file (default {DEFAULT_DESIGN})")
        corner_command.add_argument("--corner", action="append", help="corner name, repeated or with commas "
                                    "(default every corner of the limits file)")
        corner_command.add_argument("--sample", action="append", type=int, default=[],
                                    help="a mismatch sample at tt with this seed, repeated for more")
        corner_command.add_argument("--limits", default=DEFAULT_LIMITS, help=f"corners (default {DEFAULT_LIMITS})")
        corner_command.add_argument("--work", default=default_work, help=f"run folders (default {default_work})")
        corner_command.add_argument("-j", "--jobs", type=int, default=threshold.default_jobs(),
                                    help="ngspice runs at once (default the cores less one)")
        if name in ("threshold", "trip"):
            corner_command.add_argument("--nqs", action="store_true",
                                        help="the kit's non-quasi-static model (rfmode=1) on the topology's "
                                             "signal-path devices")
        if name == "threshold":
            corner_command.add_argument("--netlist", help="simulate this netlist of the cell instead of the design's "
                                        "schematic, for example the extracted one that the sign-off run leaves")
        if name in ("trigger", "trip"):
            corner_command.add_argument("--amplitude", type=float, required=True,
                                        help="burst amplitude between INP and INN at the source, in mV")
        corner_command.set_defaults(run=run)

    channel_command = commands.add_parser("channel", help="hold the signal path to the channel-length rule, "
                                          "quasi-static against non-quasi-static Re(Y21) at 1.5 GHz")
    channel_command.add_argument("--design", default=DEFAULT_DESIGN, help=f"design file (default {DEFAULT_DESIGN})")
    channel_command.add_argument("--corner", default=channel.DEFAULT_CORNER,
                                 help=f"corner name (default {channel.DEFAULT_CORNER})")
    channel_command.add_argument("--limits", default=DEFAULT_LIMITS, help=f"corners (default {DEFAULT_LIMITS})")
    channel_command.add_argument("--work", default="build/channel", help="run folders (default build/channel)")
    channel_command.add_argument("-j", "--jobs", type=int, default=threshold.default_jobs(),
                                 help="ngspice runs at once (default the cores less one)")
    channel_command.set_defaults(run=print_channel)

    trnoise_command = commands.add_parser("trnoise", help="size the false-fire deck's trnoise sources from the "
                                          ".noise spectra in its run folder")
    trnoise_command.add_argument("--step", type=float, required=True, help="trnoise step in seconds")
    trnoise_command.add_argument("--dir", default=".", help="the run folder (default the current folder)")
    trnoise_command.set_defaults(run=size_trnoise)

    parasitics_command = commands.add_parser("parasitics", help="wiring capacitance of the extracted netlist by net "
                                             "and by pair, optionally held to the wiring budgets")
    parasitics_command.add_argument("--netlist", default=parasitics.DEFAULT_NETLIST,
                                    help=f"extracted netlist (default {parasitics.DEFAULT_NETLIST})")
    parasitics_command.add_argument("--check", action="store_true",
                                    help="hold the figures to the wiring budgets and exit 1 on a miss")
    parasitics_command.set_defaults(run=print_parasitics)

    arguments = parser.parse_args(argv)

    try:
        return arguments.run(arguments)
    except design.DesignError as error:
        print(error, file=sys.stderr)
        return 2


def write_schematic(design_path: str, out_dir: str) -> int:
    loaded = design.load(design_path)
    try:
        written = schematic.write(loaded, out_dir, shown_path(design_path))
    except (OSError, schematic.SchematicError) as error:
        print(f"tiara-sizer schematic: {error}", file=sys.stderr)
        return 1
    for target in written:
        print(target)
    return 0


def write_netlist(design_path: str, out_dir: str) -> int:
    loaded = design.load(design_path)
    try:
        target = netlist.write(loaded, out_dir, shown_path(design_path))
    except (OSError, netlist.NetlistError) as error:
        print(f"tiara-sizer netlist: {error}", file=sys.stderr)
        return 1
    print(target)
    return 0


def select_corners(arguments) -> list:
    """Corners and mismatch samples that a threshold or servo command was asked for."""
    known = threshold.load_corners(arguments.limits)
    names = [name for given in (arguments.corner or []) for name in given.split(",") if name]
    if not arguments.corner:
        names = [] if arguments.sample else list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise threshold.ThresholdError(f"unknown corner {', '.join(unknown)}, expected one of {', '.join(known)}")
    if "tt" not in known and arguments.sample:
        raise threshold.ThresholdError("mismatch samples need the corner tt")
    if any(seed < 1 for seed in arguments.sample):
        raise threshold.ThresholdError("mismatch samples are numbered from 1")
    corners = [known[name] for name in names]
    corners += [dataclasses.replace(known["tt"], seed=seed) for seed in arguments.sample]

    # a corner given twice would run twice in the same folders at once
    labels = [corner.label for corner in corners]
    repeated = sorted({label for label in labels if labels.count(label) > 1})
    if repeated:
        raise threshold.ThresholdError(f"given more than once: {', '.join(repeated)}")
    if not corners:
        raise threshold.ThresholdError("no corner given")
    return corners


def run_on_corners(arguments, command, measure_all, table) -> int:
    loaded = design.load(arguments.design)
    work = Path(arguments.work) / Path(arguments.design).stem
    try:
        names = []
        if getattr(arguments, "nqs", False):
            names = [device.name for device in channel.signal_path(loaded)]
        corners = select_corners(arguments)
        given = getattr(arguments, "netlist", None)
        if given and names:
            raise threshold.ThresholdError("--nqs marks devices by their schematic names, so it needs the "
                                           "schematic netlist, not --netlist")
        target = Path(given) if given else netlist.write(loaded, work / "xschem", shown_path(arguments.design))
        if names:
            target = netlist.with_rfmode(target, names, target.with_name(f"{target.stem}_nqs.spice"))
        runner = threshold.Runner(target, work)
        rows = measure_all(runner, corners, arguments.jobs)
        text = table(rows, names) if names else table(rows)
    except (OSError, netlist.NetlistError, threshold.ThresholdError, channel.ChannelError) as error:
        print(f"tiara-sizer {command}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


def print_thresholds(arguments) -> int:
    return run_on_corners(arguments, "threshold", threshold.measure_all, threshold.table)


def print_servo(arguments) -> int:
    return run_on_corners(arguments, "servo", servo.measure_all, servo.table)


def print_channel(arguments) -> int:
    loaded = design.load(arguments.design)
    work = Path(arguments.work) / Path(arguments.design).stem
    try:
        known = threshold.load_corners(arguments.limits)
        if arguments.corner not in known:
            raise threshold.ThresholdError(f"unknown corner {arguments.corner}, expected one of {', '.join(known)}")
        corner = known[arguments.corner]
        rows = channel.check(loaded, corner, work, arguments.jobs, source=shown_path(arguments.design))
    except (OSError, netlist.NetlistError, threshold.ThresholdError, channel.ChannelError) as error:
        print(f"tiara-sizer channel: {error}", file=sys.stderr)
        return 1
    print(channel.table(rows))
    print(channel.summary(rows, corner))
    return 0 if all(row.passed for row in rows) else 1


def print_trigger(arguments) -> int:
    loaded = design.load(arguments.design)
    nodes = loaded.topology.trigger_nodes
    if not nodes:
        print(f"tiara-sizer trigger: the topology {loaded.topology.name} names no trigger nodes", file=sys.stderr)
        return 1
    if not arguments.amplitude > 0:
        print(f"tiara-sizer trigger: the amplitude must be positive, got {arguments.amplitude:g} mV", file=sys.stderr)
        return 1
    amplitude = arguments.amplitude * 1e-3

    def measure_all(runner, corners, jobs):
        return trigger.measure_all(runner, nodes, corners, amplitude, jobs)

    try:
        return run_on_corners(arguments, "trigger", measure_all, trigger.table)
    except trigger.TriggerError as error:
        print(f"tiara-sizer trigger: {error}", file=sys.stderr)
        return 1


def print_trip(arguments) -> int:
    if not arguments.amplitude > 0:
        print(f"tiara-sizer trip: the amplitude must be positive, got {arguments.amplitude:g} mV", file=sys.stderr)
        return 1
    amplitude = arguments.amplitude * 1e-3

    def measure_all(runner, corners, jobs):
        return trip.measure_all(runner, corners, amplitude, jobs)

    try:
        return run_on_corners(arguments, "trip", measure_all, trip.table)
    except trip.TripError as error:
        print(f"tiara-sizer trip: {error}", file=sys.stderr)
        return 1


def write_layout(design_path: str, out_path: str) -> int:
    # klayout is imported here so the other commands run without it
    from tiara_sizer.layout import floorplan, primitives

    loaded = design.load(design_path)
    target = Path(out_path)
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        box = floorplan.write(loaded, target)
    except (OSError, primitives.LayoutError) as error:
        print(f"tiara-sizer layout: {error}", file=sys.stderr)
        return 1
    print(f"{target} ({box.width():.2f} um x {box.height():.2f} um)")
    return 0


def print_parasitics(arguments) -> int:
    try:
        wiring = parasitics.read(arguments.netlist)
        print(parasitics.tables(wiring))
        if not arguments.check:
            return 0
        items = parasitics.check(wiring)
    except parasitics.ParasiticsError as error:
        print(f"tiara-sizer parasitics: {error}", file=sys.stderr)
        return 2
    print()
    print(parasitics.summary(items))
    return 0 if all(item.held for item in items) else 1


def size_trnoise(arguments) -> int:
    try:
        sizing = trnoise.run(arguments.dir, arguments.step)
    except trnoise.NoiseError as error:
        print(f"tiara-sizer trnoise: {error}", file=sys.stderr)
        return 1
    for mode in trnoise.MODES:
        print(f"trnoise {mode}: {sizing.density[mode] * 1e9:.2f} nV/rtHz for {sizing.noise_rms[mode] * 1e6:.1f} uV rms "
              f"at the latch")
    return 0


BENCH_FIGURES = {
    "burst": lambda folder: measure.burst_figures(folder)[0],
    "enable": lambda folder: measure.enable_figures(folder)[0],
    "rearm": lambda folder: measure.rearm_figures(folder)[0],
    "jitter": jitter.figures,
    "false_fire": false_fire.figures,
    "powerup": powerup.figures,
    "powerup_reset": powerup.reset_figures,
}


def print_figures(bench: str, folder) -> int:
    try:
        figures = BENCH_FIGURES[bench](measure.run_folder(folder))
        lines = [measure.format_figure(name, value) for name, value in figures.items()]
    except measure.MeasureError as error:
        print(f"tiara-sizer measure {bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def shown_path(path: str) -> str:
    # The header names the design relative to the working folder, so the
    # committed files and the rebuilt ones match whichever way it was given.
    resolved = Path(path).resolve()
    try:
        return resolved.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


if __name__ == "__main__":
    sys.exit(main())
