import re

import pytest

from support import bench_run

# The reset that re-arms the latch from both decisions held lifts the damping bias VBP through the
# damping devices' drain-gate capacitance. The idle bench from that start, with VBP's peak after the
# reset and its level at the end of the run beside the bench's own figures.
HELD = ".ic v(xdut.tp)={vdd} v(xdut.tn)={vdd}\n"
KICK = """\
meas tran vbp_peak max v(xdut.vbp) from=0.1n to=201n
meas tran vbp_end find v(xdut.vbp) at=201n
let kick_mv = (vbp_peak - vbp_end) * 1e3
echo "kick_mv = $&kick_mv"
"""


def kick(netlist, folder):
    def edit(text):
        for old, new in (("Xdut ", HELD + "Xdut "), (".endc", KICK + ".endc")):
            assert text.count(old) == 1, old
            text = text.replace(old, new)
        return text

    bench_run("idle.sp", netlist, folder, edit=edit)
    log = (folder / "run.log").read_text()
    found = re.findall(r"^kick_mv = (\S+)$", log, re.MULTILINE)
    assert len(found) == 1, log
    return float(found[0])


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, design_netlist):
    """The committed design's schematic netlist, and a copy without the damping bias's capacitor."""
    work = tmp_path_factory.mktemp("kick")
    lines = design_netlist.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("XMdamping_decap ")]
    assert len(kept) == len(lines) - 1
    bare = work / "without_capacitor.spice"
    bare.write_text("".join(kept))
    return work, design_netlist, bare


def test_the_capacitor_holds_the_reset_kick_on_the_damping_bias_small(netlists):
    # at tt the kick is 14.7 mV with the capacitor and 138.7 mV without it on the schematic, and 18.6 and
    # 125.5 mV on the extracted netlist (pulse_detector.rst, "Samples 12 and 30, and the damping bias's capacitor")
    work, netlist, bare = netlists
    with_capacitor = kick(netlist, work / "with")
    without = kick(bare, work / "without")
    assert 0 < with_capacitor < 30, with_capacitor
    assert without > 80, without
