"""Reader for the design file: device sizes on the topology's connectivity."""

import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tiara_sizer import topology

# kit minimums in nm: Activ width (Act.a), GatPoly width (Gat.a)
MIN_FINGER_W_NM = 150
MIN_L_NM = 130

# manufacturing grid
GRID_NM = 5

DEVICE_FIELDS = ("w", "l", "fingers", "multiplier")
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    fingers: int
    multiplier: int

    @property
    def finger_w(self) -> float:
        return self.w / self.fingers


@dataclass(frozen=True)
class Design:
    path: Path
    cell: str
    topology: topology.Topology
    ibias_na: float
    devices: dict[str, Device]


def read_toml(path: Path, error_type=None) -> dict:
    """The file's TOML, or error_type naming the file when it is unreadable or garbled."""
    error_type = error_type or DesignError
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise error_type(f"{path}: cannot read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise error_type(f"{path}: bad TOML: {error}") from None


def load(path) -> Design:
    path = Path(path)
    reader = _Reader(path)
    data = read_toml(path)

    detector = reader.table(data, "detector")
    cell = reader.cell(detector, "detector.cell")
    chosen = reader.named_topology(detector, "detector.topology")
    ibias_na = reader.positive(detector, "detector.ibias_na")

    tables = reader.table(data, "devices")
    known = {connection.name for connection in chosen.devices}
    for name in tables:
        if name not in known:
            reader.fail(f"devices.{name}", f"unknown device, not in the topology {chosen.name}")

    devices = {}
    for connection in chosen.devices:
        devices[connection.name] = reader.device(tables, connection)

    return Design(path=path, cell=cell, topology=chosen, ibias_na=ibias_na, devices=devices)


class _Reader:
    def __init__(self, path: Path):
        self.path = path

    def fail(self, field: str, problem: str):
        raise DesignError(f"{self.path}: {field}: {problem}")

    def get(self, table: dict, field: str):
        key = field.rpartition(".")[2]
        if key not in table:
            self.fail(field, "missing")
        return table[key]

    def table(self, table: dict, field: str) -> dict:
        if field not in table:
            self.fail(field, "missing table")
        value = table[field]
        if not isinstance(value, dict):
            self.fail(field, f"must be a table, got {_show(value)}")
        return value

    def cell(self, table: dict, field: str) -> str:
        value = self.get(table, field)
        if not isinstance(value, str) or not CELL_NAME.fullmatch(value):
            self.fail(field, f"must be a cell name (a letter, then letters, digits or _), got {_show(value)}")
        return value

    def named_topology(self, table: dict, field: str) -> topology.Topology:
        value = self.get(table, field)
        if not isinstance(value, str):
            self.fail(field, f"must be a topology name, got {_show(value)}")
        try:
            return topology.get(value)
        except topology.TopologyError as error:
            self.fail(field, str(error))

    def positive(self, table: dict, field: str) -> float:
        value = self.get(table, field)
        if not _is_number(value) or not value > 0:
            self.fail(field, f"must be a positive number, got {_show(value)}")
        if not math.isfinite(value):
            self.fail(field, f"must be finite, got {_show(value)}")
        return float(value)

    def count(self, table: dict, field: str) -> int:
        value = self.get(table, field)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            self.fail(field, f"must be an integer >= 1, got {_show(value)}")
        return value

    def device(self, tables: dict, connection: topology.Connection) -> Device:
        prefix = f"devices.{connection.name}"
        if connection.name not in tables:
            self.fail(prefix, "missing")
        entry = tables[connection.name]
        if not isinstance(entry, dict):
            self.fail(prefix, f"must be a table, got {_show(entry)}")
        for key in entry:
            if key not in DEVICE_FIELDS:
                self.fail(f"{prefix}.{key}", f"unknown field, expected one of {', '.join(DEVICE_FIELDS)}")

        w = self.positive(entry, f"{prefix}.w")
        l = self.positive(entry, f"{prefix}.l")
        fingers = self.count(entry, f"{prefix}.fingers")
        multiplier = self.count(entry, f"{prefix}.multiplier")

        finger_w = w / fingers
        if not _on_grid(finger_w):
            self.fail(f"{prefix}.w", f"finger width {_um(finger_w)} um (w / fingers) is off the 5 nm grid")
        if round(finger_w * 1000) < MIN_FINGER_W_NM:
            self.fail(f"{prefix}.w", f"finger width {_um(finger_w)} um (w / fingers) is under the "
                                     f"{MIN_FINGER_W_NM / 1000} um minimum of rule Act.a")
        if not _on_grid(l):
            self.fail(f"{prefix}.l", f"{_um(l)} um is off the 5 nm grid")
        if round(l * 1000) < MIN_L_NM:
            self.fail(f"{prefix}.l", f"{_um(l)} um is under the {MIN_L_NM / 1000} um minimum of rule Gat.a")

        return Device(
            name=connection.name, kind=connection.kind,
            drain=connection.drain, gate=connection.gate,
            source=connection.source, bulk=connection.bulk,
            w=w, l=l, fingers=fingers, multiplier=multiplier,
        )


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _on_grid(value: float) -> bool:
    steps = value * 1000 / GRID_NM
    return abs(steps - round(steps)) < 1e-6


def _um(value: float) -> str:
    return f"{value:.6g}"


def _show(value) -> str:
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, dict):
        return "a table"
    if isinstance(value, list):
        return "an array"
    return str(value)
