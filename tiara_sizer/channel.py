"""Channel-length rule: quasi-static and non-quasi-static Re(Y21) of the signal path at 1.5 GHz."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tiara_sizer import measure, netlist, threshold, topology
from tiara_sizer.design import Design, Device
from tiara_sizer.threshold import SETTLE, Corner

FREQUENCY = 1.5e9

# largest fraction of the quasi-static Re(Y21) that the non-quasi-static model may lose or gain
LIMIT = 0.10

DEFAULT_CORNER = "ss_hot"

# a device that carries less than this at idle has no signal for the rule to hold
OFF_CURRENT_UA = 1e-3

RFMODES = (0, 1)
TERMINALS = ("drain", "gate", "source", "bulk")
FIGURES = ("current_ua", "y21_us")

# bench nodes of the detector's ports, in the order of the bench's Xdut line
PORT_NODES = dict(zip(topology.PORTS, next(line for line in threshold.BENCH if line.startswith("Xdut")).split()[1:-1]))


class ChannelError(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    drain: float
    gate: float
    source: float
    bulk: float


@dataclass(frozen=True)
class Response:
    current_ua: float
    y21_us: float


@dataclass(frozen=True)
class Row:
    device: Device
    current_ua: float
    quasi_static_us: float
    non_quasi_static_us: float

    @property
    def ratio(self) -> float:
        return self.non_quasi_static_us / self.quasi_static_us

    @property
    def passed(self) -> bool:
        return abs(self.ratio - 1) <= LIMIT


class Simulator(threshold.Simulator):
    def __init__(self, pdk_root=None):
        try:
            super().__init__(pdk_root)
        except threshold.ThresholdError as error:
            raise ChannelError(str(error)) from None

    def run(self, folder: Path, text: str, name: str):
        try:
            self.run_deck(folder, text, name)
        except threshold.ThresholdError as error:
            raise ChannelError(str(error)) from None


# signal path

def signal_path(loaded: Design) -> list[Device]:
    chosen = loaded.topology
    names = list(chosen.signal_path)
    if not names:
        raise ChannelError(f"the topology {chosen.name} names no signal path")

    known = {connection.name for connection in chosen.devices}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise ChannelError(f"the signal path of the topology {chosen.name} names {', '.join(unknown)}, "
                           f"not a device of it")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ChannelError(f"the signal path of the topology {chosen.name} names {', '.join(repeated)} twice")
    return [loaded.devices[name] for name in names]


# bias of the design at idle

def net_vector(net: str) -> str | None:
    """The vector that holds a net's voltage in the bench, or None for a supply rail."""
    if net in ("VDD", "VSS"):
        return None
    if net in PORT_NODES:
        return f"v({PORT_NODES[net]})"
    return f"v(xdut.{net.lower()})"


def bias_deck(corner: Corner, netlist_path: Path, models: Path, vectors) -> str:
    # a transient from reset rather than .op, because the latch has more than one DC solution
    lines = [
        *threshold.preamble(f"channel rule bias, idle and enabled, at {corner.label}", corner, netlist_path, models),
        *threshold.IDLE,
        "",
        ".control",
        *threshold.RUN_SETTINGS,
        f"tran 100p {SETTLE:g}",
        f"wrdata bias.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_bias(folder, nets, vdd: float) -> dict:
    """Each net's voltage at the end of the bias run."""
    vectors = sorted({net_vector(net) for net in nets} - {None})
    try:
        waves = measure.read_waveforms(Path(folder) / "bias.txt", vectors)
    except measure.MeasureError as error:
        raise ChannelError(str(error)) from None
    if waves.time[-1] < SETTLE * (1 - 1e-6):
        raise ChannelError(f"{folder}: the run ends at {waves.time[-1] * 1e9:.3f} ns, before {SETTLE * 1e9:g} ns")

    rails = {"VDD": vdd, "VSS": 0.0}
    return {net: rails[net] if net_vector(net) is None else float(waves[net_vector(net)][-1]) for net in nets}


def design_bias(simulator: Simulator, corner: Corner, netlist_path: Path, nets, folder) -> dict:
    vectors = sorted({net_vector(net) for net in nets} - {None})
    simulator.run(folder, bias_deck(corner, Path(netlist_path).resolve(), simulator.models, vectors), "bias")
    return read_bias(folder, nets, corner.vdd)


def device_bias(device: Device, voltages: dict) -> Bias:
    return Bias(**{terminal: voltages[getattr(device, terminal)] for terminal in TERMINALS})


# one device at 1.5 GHz

def device_deck(corner: Corner, models: Path, device: Device, bias: Bias, rfmode: int) -> str:
    if rfmode not in RFMODES:
        raise ChannelError(f"rfmode must be 0 or 1, got {rfmode}")
    if device.kind not in ("nmos", "pmos"):
        raise ChannelError(f"{device.name}: unknown kind {device.kind}")

    # ngspice gives i(Vdrain) as the current into the source's positive node, out of the
    # drain, so Re(Y21) is its negative for both kinds and an NMOS drain current too
    current = "-i(vdrain)" if device.kind == "nmos" else "i(vdrain)"
    lines = [
        f"* channel rule, {device.name} with rfmode={rfmode} at {corner.label}",
        *threshold.header(corner, models),
        "",
        f"Vdrain drain 0 {bias.drain:.6g}",
        f"Vgate gate 0 dc {bias.gate:.6g} ac 1",
        f"Vsource source 0 {bias.source:.6g}",
        f"Vbulk bulk 0 {bias.bulk:.6g}",
        f"Xdevice drain gate source bulk sg13_lv_{device.kind} w={device.w:g}u l={device.l:g}u "
        f"ng={device.fingers} m={device.multiplier} rfmode={rfmode}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        f"let current_ua = {current} * 1e6",
        'echo "current_ua = $&current_ua" > figures.txt',
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "let y21_us = -real(i(vdrain)) * 1e6",
        'echo "y21_us = $&y21_us" >> figures.txt',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_figures(path, expected=FIGURES) -> dict:
    """The 'name = number' lines of a run, every expected name exactly once and nothing else."""
    path = Path(path)
    lines = measure.read_lines(path, ChannelError)

    figures = {}
    for number, line in enumerate(lines, start=1):
        name, equals, value = line.strip().partition(" = ")
        if not equals or name not in expected or not measure.NUMBER.fullmatch(value):
            raise ChannelError(f"{path}:{number}: expected 'name = number' for one of {', '.join(expected)}, "
                               f"got {line.strip()!r}")
        if name in figures:
            raise ChannelError(f"{path}:{number}: {name} given twice")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise ChannelError(f"{path}:{number}: {name} is not finite")

    missing = [name for name in expected if name not in figures]
    if missing:
        raise ChannelError(f"{path}: missing {', '.join(missing)}")
    return figures


def response(simulator: Simulator, corner: Corner, device: Device, bias: Bias, rfmode: int, folder) -> Response:
    folder = Path(folder)
    simulator.run(folder, device_deck(corner, simulator.models, device, bias, rfmode), "device")
    figures = read_figures(folder / "figures.txt")
    return Response(figures["current_ua"], figures["y21_us"])


def judge(device: Device, quasi_static: Response, non_quasi_static: Response) -> Row:
    if abs(quasi_static.current_ua) < OFF_CURRENT_UA:
        raise ChannelError(f"{device.name}: {quasi_static.current_ua * 1e3:.3g} nA at its idle bias, so it is off "
                           f"and carries no signal for the rule to hold")
    if not quasi_static.y21_us > 0:
        raise ChannelError(f"{device.name}: the quasi-static Re(Y21) is {quasi_static.y21_us:g} uS, "
                           f"so the device carries no signal at its bias")
    return Row(device, quasi_static.current_ua, quasi_static.y21_us, non_quasi_static.y21_us)


def compare(simulator: Simulator, corner: Corner, device: Device, bias: Bias, folder) -> Row:
    """One device at one bias with both models, in folder/rfmode_0 and folder/rfmode_1."""
    folder = Path(folder)
    quasi_static, non_quasi_static = (response(simulator, corner, device, bias, rfmode, folder / f"rfmode_{rfmode}")
                                      for rfmode in RFMODES)
    return judge(device, quasi_static, non_quasi_static)


# the whole signal path of a design

def check(loaded: Design, corner: Corner, work, jobs: int = 1, pdk_root=None, source=None) -> list[Row]:
    """Every signal-path device at its idle bias in the design, with runs under work/CORNER."""
    devices = signal_path(loaded)
    simulator = Simulator(pdk_root)
    folder = Path(work) / corner.label

    target = netlist.write(loaded, folder / "xschem", source or loaded.path.as_posix(), simulator.pdk_root)
    nets = sorted({getattr(device, terminal) for device in devices for terminal in TERMINALS})
    voltages = design_bias(simulator, corner, target, nets, folder / "bias")

    tasks = [(device, rfmode) for device in devices for rfmode in RFMODES]

    def one(task):
        device, rfmode = task
        return response(simulator, corner, device, device_bias(device, voltages), rfmode,
                        folder / "devices" / device.name / f"rfmode_{rfmode}")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        responses = dict(zip(tasks, pool.map(one, tasks)))

    return [judge(device, responses[(device, 0)], responses[(device, 1)]) for device in devices]


def table(rows) -> str:
    columns = ("device", "kind", "w um", "l um", "fingers", "m", "id uA", "qs uS", "nqs uS", "nqs/qs", "rule")
    lines = [[row.device.name, row.device.kind, f"{row.device.w:g}", f"{row.device.l:g}",
              str(row.device.fingers), str(row.device.multiplier), f"{row.current_ua:.3f}", f"{row.quasi_static_us:.3f}", f"{row.non_quasi_static_us:.3f}",
              f"{row.ratio:.3f}", "pass" if row.passed else "FAIL"] for row in rows]
    return measure.text_table(columns, lines)


def summary(rows, corner: Corner) -> str:
    passed = sum(row.passed for row in rows)
    return (f"{passed} of {len(rows)} signal-path devices within {LIMIT:.0%} of the quasi-static Re(Y21) "
            f"at {FREQUENCY / 1e9:g} GHz at {corner.label}")
