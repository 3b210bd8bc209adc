"""Connectivity of the detector's topologies; sizes come from the design file."""

from dataclasses import dataclass

CELL = "pulse_detector"

# subcircuit port order, shared by every topology so that every bench runs on each
PORTS = ("INP", "INN", "OUTP", "OUTN", "RST", "EN", "IBIAS", "VDD", "VSS")

PORT_DIRECTIONS = {
    "INP": "input", "INN": "input", "RST": "input", "EN": "input", "IBIAS": "input",
    "OUTP": "output", "OUTN": "output",
    "VDD": "inout", "VSS": "inout",
}

# latch nodes, which every bench probes; with a topology's trigger nodes, labelled in the layout's top cell
LATCH_NODES = ("LP", "LN")


class TopologyError(Exception):
    pass


@dataclass(frozen=True)
class Connection:
    name: str
    kind: str  # nmos or pmos
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Topology:
    name: str
    about: str
    # (title, connections) in schematic column order
    groups: tuple
    # devices that the burst drives before the decision, held to the channel-length rule
    signal_path: tuple = ()
    # nets that rise when a trigger fires, positive side first
    trigger_nodes: tuple = ()

    @property
    def probed(self) -> tuple:
        """Inner nets that benches probe."""
        return LATCH_NODES + self.trigger_nodes

    @property
    def devices(self) -> tuple:
        return tuple(connection for _, connections in self.groups for connection in connections)

    def nets(self) -> set:
        return {net for connection in self.devices
                for net in (connection.drain, connection.gate, connection.source, connection.bulk)}


# groups that the reference latch's topologies share
INPUT_PAIR = ("input pair and enable", (
    Connection("input_p", "nmos", "DP", "INP", "TAIL", "VSS"),
    Connection("input_n", "nmos", "DN", "INN", "TAIL", "VSS"),
    Connection("enable", "nmos", "TAIL", "EN", "VSS", "VSS"),
    Connection("link", "nmos", "DP", "VDD", "DN", "VSS"),
))

LATCH = ("latch", (
    Connection("cross_n_p", "nmos", "LP", "LN", "DP", "VSS"),
    Connection("cross_n_n", "nmos", "LN", "LP", "DN", "VSS"),
    Connection("cross_p_p", "pmos", "LP", "LN", "VDD", "VDD"),
    Connection("cross_p_n", "pmos", "LN", "LP", "VDD", "VDD"),
    Connection("damping_p", "pmos", "LP", "VBP", "VDD", "VDD"),
    Connection("damping_n", "pmos", "LN", "VBP", "VDD", "VDD"),
))

# the pair and the devices that steer its current into the falling latch node
PAIR_AND_STEERING = ("input_p", "input_n", "cross_n_p", "cross_n_n")

FIRST_CUT = Topology(
    name="first_cut",
    about="reference latch with a biased PMOS trip stage on each latch node",
    signal_path=PAIR_AND_STEERING,
    groups=(
        INPUT_PAIR,
        LATCH,
        ("reset", (
            Connection("reset_p", "pmos", "LP", "RSTB", "VDD", "VDD"),
            Connection("reset_n", "pmos", "LN", "RSTB", "VDD", "VDD"),
            Connection("reset_inverter_up", "pmos", "RSTB", "RST", "VDD", "VDD"),
            Connection("reset_inverter_down", "nmos", "RSTB", "RST", "VSS", "VSS"),
        )),
        ("bias", (
            Connection("bias_diode", "nmos", "IBIAS", "IBIAS", "VSS", "VSS"),
            Connection("bias_mirror", "nmos", "VBP", "IBIAS", "VSS", "VSS"),
            Connection("damping_diode", "pmos", "VBP", "VBP", "VDD", "VDD"),
            Connection("input_bias_p", "nmos", "INP", "VDD", "IBIAS", "VSS"),
            Connection("input_bias_n", "nmos", "INN", "VDD", "IBIAS", "VSS"),
        )),
        ("output stage", (
            Connection("trip_p", "pmos", "SP", "LP", "VDD", "VDD"),
            Connection("trip_n", "pmos", "SN", "LN", "VDD", "VDD"),
            Connection("trip_load_p", "nmos", "SP", "IBIAS", "VSS", "VSS"),
            Connection("trip_load_n", "nmos", "SN", "IBIAS", "VSS", "VSS"),
            Connection("output_up_p", "pmos", "OUTP", "SP", "VDD", "VDD"),
            Connection("output_up_n", "pmos", "OUTN", "SN", "VDD", "VDD"),
            Connection("output_down_p", "nmos", "OUTP", "SP", "VSS", "VSS"),
            Connection("output_down_n", "nmos", "OUTN", "SN", "VSS", "VSS"),
        )),
    ),
)

# groups of the study attempts
RESET_WITH_ENABLE = ("reset, low while RST is high or EN is low", (
    Connection("reset_p", "pmos", "LP", "RSTB", "VDD", "VDD"),
    Connection("reset_n", "pmos", "LN", "RSTB", "VDD", "VDD"),
    Connection("enable_inverter_up", "pmos", "ENB", "EN", "VDD", "VDD"),
    Connection("enable_inverter_down", "nmos", "ENB", "EN", "VSS", "VSS"),
    Connection("reset_nor_up_reset", "pmos", "RSTM", "RST", "VDD", "VDD"),
    Connection("reset_nor_up_enable", "pmos", "RSTB", "ENB", "RSTM", "VDD"),
    Connection("reset_nor_down_reset", "nmos", "RSTB", "RST", "VSS", "VSS"),
    Connection("reset_nor_down_enable", "nmos", "RSTB", "ENB", "VSS", "VSS"),
))

INVERTER_OUTPUTS = ("output stage", (
    Connection("output_up_p", "pmos", "XP", "LP", "VDD", "VDD"),
    Connection("output_down_p", "nmos", "XP", "LP", "VSS", "VSS"),
    Connection("output_up_n", "pmos", "XN", "LN", "VDD", "VDD"),
    Connection("output_down_n", "nmos", "XN", "LN", "VSS", "VSS"),
    Connection("buffer_up_p", "pmos", "OUTP", "XP", "VDD", "VDD"),
    Connection("buffer_down_p", "nmos", "OUTP", "XP", "VSS", "VSS"),
    Connection("buffer_up_n", "pmos", "OUTN", "XN", "VDD", "VDD"),
    Connection("buffer_down_n", "nmos", "OUTN", "XN", "VSS", "VSS"),
))


REPLICA_BIAS = ("bias and replica", (
    Connection("bias_offset", "nmos", "IBIAS", "VDD", "VBN", "VSS"),
    Connection("bias_diode", "nmos", "VBN", "VBN", "VSS", "VSS"),
    Connection("input_bias_p", "nmos", "INP", "VDD", "VBN", "VSS"),
    Connection("input_bias_n", "nmos", "INN", "VDD", "VBN", "VSS"),
    Connection("replica", "nmos", "VBP", "IBIAS", "VSS", "VSS"),
    Connection("damping_diode", "pmos", "VBP", "VBP", "VDD", "VDD"),
))

# The first study attempt: the same latch with small latch nodes, EN holding it in
# reset, the damping mirror fed from a replica of a pair finger whose gate sits a
# triode drop above the pair's, and a skewed inverter straight off each latch node.
REFERENCE_LATCH = Topology(
    name="reference_latch",
    about="reference latch with small latch nodes, a replica-biased damping mirror and skewed inverters",
    signal_path=PAIR_AND_STEERING,
    groups=(INPUT_PAIR, LATCH, RESET_WITH_ENABLE, REPLICA_BIAS, INVERTER_OUTPUTS),
)

# The second study attempt: the reference latch of attempt 1 with a slow differential
# loop that trims the input pair's gate bias. A differential pair senses LP and LN, and
# its two branch currents, one of them folded through an NMOS mirror, push into and
# pull out of INN, whose charge on the input coupling capacitor holds the trim. The
# loop runs only while EN, OUTP and OUTN are all high, so a held decision and the off
# time of a duty cycle do not wind it up. The input bias devices stay on while EN is
# low, because inputs left floating come up anywhere at power-up, so the trim leaks
# away through them within a fraction of a microsecond.
OFFSET_SERVO = Topology(
    name="offset_servo",
    about="reference latch with a slow differential loop that trims the input pair's gate bias",
    signal_path=PAIR_AND_STEERING,
    groups=(
        INPUT_PAIR,
        LATCH,
        RESET_WITH_ENABLE,
        REPLICA_BIAS,
        INVERTER_OUTPUTS,
        ("offset servo, running while EN, OUTP and OUTN are high", (
            Connection("servo_tail", "nmos", "SQ", "VBN", "VSS", "VSS"),
            Connection("servo_run_enable", "nmos", "SR", "EN", "SQ", "VSS"),
            Connection("servo_run_p", "nmos", "SS", "OUTP", "SR", "VSS"),
            Connection("servo_run_n", "nmos", "ST", "OUTN", "SS", "VSS"),
            Connection("servo_sense_p", "nmos", "SA", "LP", "ST", "VSS"),
            Connection("servo_sense_n", "nmos", "SB", "LN", "ST", "VSS"),
            Connection("servo_load_p", "pmos", "SA", "SA", "VDD", "VDD"),
            Connection("servo_load_n", "pmos", "SB", "SB", "VDD", "VDD"),
            Connection("servo_push", "pmos", "INN", "SB", "VDD", "VDD"),
            Connection("servo_fold", "pmos", "SC", "SA", "VDD", "VDD"),
            Connection("servo_fold_diode", "nmos", "SC", "SC", "VSS", "VSS"),
            Connection("servo_pull", "nmos", "INN", "SC", "VSS", "VSS"),
        )),
    ),
)

TRIGGERED_BIAS = ("bias and replica", (
    Connection("bias_diode", "nmos", "IBIAS", "IBIAS", "BE", "VSS"),
    Connection("bias_enable", "nmos", "BE", "VDD", "VSS", "VSS"),
    Connection("input_bias_p", "nmos", "INP", "VDD", "IBIAS", "VSS"),
    Connection("input_bias_n", "nmos", "INN", "VDD", "IBIAS", "VSS"),
    Connection("replica", "nmos", "VBP", "IBIAS", "BE", "VSS"),
    Connection("damping_diode", "pmos", "VBP", "VBP", "VDD", "VDD"),
))

TRIGGER_OUTPUTS = ("output stage", (
    Connection("output_up_p", "pmos", "OUTP", "TP", "VDD", "VDD"),
    Connection("output_down_p", "nmos", "OUTP", "TP", "VSS", "VSS"),
    Connection("output_up_n", "pmos", "OUTN", "TN", "VDD", "VDD"),
    Connection("output_down_n", "nmos", "OUTN", "TN", "VSS", "VSS"),
))

# The third study attempt: a damped latch whose falling node switches on a trigger,
# and the trigger's current pulls that node the rest of the way down. The latch keeps
# the reference latch's steering (pair, source link, cross-coupled NMOS) but not its
# cross-coupled PMOS. Its damping is mirrored from a replica of one pair finger at the
# pair's gate bias through fingers as wide as the diode's, so the damping ratio is a
# finger count at every corner. Each trigger PMOS is off at idle with its gate on a
# latch node. Its drain node holds the decision: a mirrored sink keeps it low at idle,
# the other side's trigger node pulls it low once that side has decided, and its
# booster keeps the latch node down until RST rises or EN falls. The trigger and
# booster carry no current at idle, so they stay out of the signal path that the
# channel rule holds.
TRIGGERED_LATCH = Topology(
    name="triggered_latch",
    about="damped latch whose falling node switches on a trigger that pulls it down and holds the decision",
    signal_path=PAIR_AND_STEERING,
    trigger_nodes=("TP", "TN"),
    groups=(
        INPUT_PAIR,
        ("latch, damped, NMOS steering only", (
            Connection("cross_n_p", "nmos", "LP", "LN", "DP", "VSS"),
            Connection("cross_n_n", "nmos", "LN", "LP", "DN", "VSS"),
            Connection("damping_p", "pmos", "LP", "VBP", "VDD", "VDD"),
            Connection("damping_n", "pmos", "LN", "VBP", "VDD", "VDD"),
        )),
        ("trigger and booster", (
            Connection("trigger_p", "pmos", "TP", "LP", "VDD", "VDD"),
            Connection("trigger_n", "pmos", "TN", "LN", "VDD", "VDD"),
            Connection("trigger_sink_p", "nmos", "TP", "IBIAS", "BE", "VSS"),
            Connection("trigger_sink_n", "nmos", "TN", "IBIAS", "BE", "VSS"),
            Connection("inhibit_p", "nmos", "TP", "TN", "VSS", "VSS"),
            Connection("inhibit_n", "nmos", "TN", "TP", "VSS", "VSS"),
            Connection("boost_p", "nmos", "LP", "TP", "FS", "VSS"),
            Connection("boost_n", "nmos", "LN", "TN", "FS", "VSS"),
            Connection("boost_switch", "nmos", "FS", "RSTB", "VSS", "VSS"),
        )),
        RESET_WITH_ENABLE,
        ("trigger reset", (
            Connection("reset_inverter_up", "pmos", "RSTX", "RSTB", "VDD", "VDD"),
            Connection("reset_inverter_down", "nmos", "RSTX", "RSTB", "VSS", "VSS"),
            Connection("reset_trigger_p", "nmos", "TP", "RSTX", "VSS", "VSS"),
            Connection("reset_trigger_n", "nmos", "TN", "RSTX", "VSS", "VSS"),
        )),
        TRIGGERED_BIAS,
        TRIGGER_OUTPUTS,
    ),
)

# The detector: the third attempt with a PMOS capacitor from the damping bias to VDD.
# A reset pulls the fallen latch node up by a full VDD, and the damping devices'
# gate-drain capacitance carries that step onto VBP (about 130 mV at tt without the
# capacitor). The damping current then sags for some 20 ns after the reset, while the
# latch nodes are still settling, and in mismatch sample 30 one node fell past its
# trip level. The capacitor holds the kick to about a seventh. Its gate sits about a
# threshold below VDD, so the capacitance is that of a device near inversion and
# follows the corner.
DECOUPLED_TRIGGERED_LATCH = Topology(
    name="decoupled_triggered_latch",
    about="the burst-triggered latch with its damping bias decoupled to VDD against the reset's kick",
    signal_path=PAIR_AND_STEERING,
    trigger_nodes=("TP", "TN"),
    groups=TRIGGERED_LATCH.groups[:-2] + (
        (TRIGGERED_BIAS[0], TRIGGERED_BIAS[1] + (Connection("damping_decap", "pmos", "VDD", "VBP", "VDD", "VDD"),)),
        TRIGGER_OUTPUTS,
    ),
)

TOPOLOGIES = {topology.name: topology for topology in (FIRST_CUT, REFERENCE_LATCH, OFFSET_SERVO, TRIGGERED_LATCH,
                                                      DECOUPLED_TRIGGERED_LATCH)}


def get(name: str) -> Topology:
    if name not in TOPOLOGIES:
        raise TopologyError(f"unknown topology {name!r}, expected one of {', '.join(sorted(TOPOLOGIES))}")
    return TOPOLOGIES[name]
