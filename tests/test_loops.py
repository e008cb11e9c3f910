import argparse

import numpy
import pytest

from rfmeas import loops


def poles(frequency, gain, pole, count):
    return gain / (1 + 1j * frequency / pole) ** count


def margin_of_poles(gain, count):
    """Phase margin of gain / (1 + s/p)^count, by hand."""
    return 180 - count * numpy.degrees(numpy.arctan(numpy.sqrt(gain ** (2 / count) - 1)))


FREQUENCY = numpy.logspace(3, 11, 8 * 40 + 1)


def test_tian_probe_gives_the_loop_gain_of_a_unilateral_loop():
    # return side: -G times the input side's voltage behind za; input side: zb to ground
    gain, za, zb = 40.0 / (1 + 1j * FREQUENCY / 1e6), 200.0, 5e3 / (1 + 1j * FREQUENCY / 1e8)
    ratio = za / zb
    # unit voltage injection, return side minus input side
    input_volts = -1 / (1 + gain + ratio)
    return_volts = input_volts + 1
    # unit current injection into the input side, and the current that flows into the return side
    shared_volts = za / (1 + gain + ratio)
    into_return = 1 - shared_volts / zb
    found = loops.loop_gain(input_volts, return_volts, into_return)
    assert numpy.allclose(found, gain * zb / (za + zb), rtol=1e-9)


def test_tian_probe_against_two_port_algebra():
    # the rest of the circuit as a two-port seen from the return side (a) and the input side (b)
    rng = numpy.random.default_rng(3)
    y = rng.normal(size=(2, 2)) + 1j * rng.normal(size=(2, 2))
    (y11, y12), (y21, y22) = y

    def solve(volts, amps):
        # unknowns va, vb, j (probe current into a); va - vb = volts; amps injected into b
        matrix = numpy.array([[y11, y12, -1], [y21, y22, 1], [1, -1, 0]])
        return numpy.linalg.solve(matrix, [0, amps, volts])

    va, vb, _ = solve(1, 0)
    _, _, into_return = solve(0, 1)
    expected = (y12 - y21) / (y11 + 2 * y21 + y22)
    assert loops.loop_gain(vb, va, into_return) == pytest.approx(expected, rel=1e-9)


def test_input_side_that_draws_no_current_gives_the_voltage_loop_gain():
    assert loops.loop_gain(numpy.array([2.0]), numpy.array([-6.0]), numpy.array([1.0]))[0] == pytest.approx(3.0)


@pytest.mark.parametrize("gain,count", [(1.5, 3), (30.0, 2), (1000.0, 1)])
def test_margin_of_known_loops(gain, count):
    margin, where = loops.phase_margin(FREQUENCY, poles(FREQUENCY, gain, 1e6, count))
    assert margin == pytest.approx(margin_of_poles(gain, count), abs=0.1)
    assert where == pytest.approx(1e6 * numpy.sqrt(gain ** (2 / count) - 1), rel=0.01)


def test_lag_past_180_degrees_is_a_negative_margin():
    margin, _ = loops.phase_margin(FREQUENCY, poles(FREQUENCY, 27.0, 1e6, 3))
    assert margin == pytest.approx(margin_of_poles(27.0, 3), abs=0.1)
    assert margin < 0


def test_least_margin_over_two_crossings_in_either_order():
    # a loop with a coupling zero crosses 0 dB twice: upward near 10 kHz, downward near 100 MHz
    rising = (1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 1e5)
    for low_pole_count, high_pole_count in ((1, 2), (2, 1)):
        gain = 10 * rising ** low_pole_count / (1 + 1j * FREQUENCY / 1e7) ** high_pole_count
        found = loops.crossings(FREQUENCY, gain)
        assert len(found) == 2
        margin, where = loops.phase_margin(FREQUENCY, gain)
        assert margin == pytest.approx(min(pair[1] for pair in found))
        low_first = found[0][1] < found[1][1]
        assert (where < 1e6) == low_first


def test_loop_that_never_crosses_fails():
    with pytest.raises(loops.NoCrossing):
        loops.phase_margin(FREQUENCY, poles(FREQUENCY, 0.5, 1e6, 2))


def test_broken_sweep_fails():
    with pytest.raises(loops.LoopError):
        loops.phase_margin(FREQUENCY[::-1], poles(FREQUENCY, 10, 1e6, 2))


NETLIST = """* cells
.subckt stage in out gnd
rin in gnd 1e9
g1 out gnd in gnd {gm}
r1 out gnd 1k  $ sets the gain with gm
c1 out gnd 1p
.ends
.subckt ring tap gnd
xa n1 n2 gnd stage
xb n2 n3 gnd stage
xc n3 n1
+ gnd stage
rtap n1 tap 1k
.ends
.subckt pair ref gnd
xone ref gnd ring
xtwo ref gnd ring
.ends
"""


def test_break_copies_the_cells_on_its_path_only():
    opened = loops.open_loop(NETLIST, "pair", ["0", "0"], "xdut", "xtwo.xc.r1:1")
    subcircuits, _ = loops.parse(opened.netlist)
    assert {"stage", "ring", "pair", "ring_loop", "stage_loop"} <= set(subcircuits)
    assert "xtwo ref gnd ring_loop" in subcircuits["pair"].lines
    assert "xone ref gnd ring" in subcircuits["pair"].lines
    assert "xc n3 n1 gnd stage_loop" in subcircuits["ring_loop"].lines
    assert "r1 loop_return gnd 1k" in subcircuits["stage_loop"].lines
    assert "r1 out gnd 1k" in subcircuits["stage"].lines
    # the input side is the net out of the copy, which is n1 of ring xtwo
    assert opened.input_node == "xdut.xtwo.n1"
    assert opened.return_node == "xdut.xtwo.xc.loop_return"


def test_break_at_a_port_takes_the_outer_net():
    opened = loops.open_loop(NETLIST, "pair", ["top_ref", "0"], "xdut", "xone:1")
    assert opened.input_node == "top_ref"
    assert opened.return_node == "xdut.loop_return"


@pytest.mark.parametrize("spec", ["xtwo.xc.r9:1", "xthree.xc.r1:1", "xtwo.xc.r1:3", "xtwo.xc.r1", "xtwo.xc.r1:2", "xtwo.xc.g1:1"])
def test_bad_break_fails(spec):
    # r9 and xthree are missing, r1 has two terminals, a spec needs its terminal, r1's second is ground,
    # and a g element is not broken
    with pytest.raises(loops.LoopError):
        loops.open_loop(NETLIST, "pair", ["0", "0"], "xdut", spec)


def test_element_named_by_model_and_nets_breaks_as_by_name():
    by_name = loops.open_loop(NETLIST, "pair", ["0", "0"], "xdut", "xtwo.xc.r1:1")
    # the nets in either order, the terminal by its net, and the extracted order of the nodes swapped
    swapped = NETLIST.replace("r1 out gnd 1k", "xr1 gnd out gnd rppd")
    for spec in ("xtwo.xc.rppd(out,gnd):out", "xtwo.xc.rppd(gnd,out):out"):
        opened = loops.open_loop(swapped, "pair", ["0", "0"], "xdut", spec)
        assert opened.input_node == by_name.input_node
        assert opened.return_node == by_name.return_node
        subcircuits, _ = loops.parse(opened.netlist)
        assert "xr1 gnd loop_return gnd rppd" in subcircuits["stage_loop"].lines


@pytest.mark.parametrize("spec,reason", [
    ("xtwo.xc.rppd(out,gnd):out", "has 2 elements"),
    ("xtwo.xc.rppd(out,in):out", "no element"),
    ("xtwo.xc.rsil(out,gnd):out", "no element"),
    ("xtwo.xc.rppd(out,gnd):in", "0 terminals on net in"),
])
def test_element_by_nets_that_is_missing_or_ambiguous_fails(spec, reason):
    netlist = NETLIST.replace("r1 out gnd 1k", "xr1 gnd out gnd rppd")
    if reason == "has 2 elements":
        netlist = netlist.replace("xr1 gnd out gnd rppd", "xr1 gnd out gnd rppd\nxr2 out gnd gnd rppd")
    with pytest.raises(loops.LoopError, match=reason):
        loops.open_loop(netlist, "pair", ["0", "0"], "xdut", spec)


def test_netlist_without_the_element_fails():
    broken = NETLIST.replace("c1 out gnd 1p\n", "")
    with pytest.raises(loops.LoopError, match="no element c1"):
        loops.open_loop(broken, "pair", ["0", "0"], "xdut", "xtwo.xc.c1:1")


RINGS = """* cells
.subckt stage in out gnd gm=1.5m
rin in gnd 1e9
g1 out gnd in gnd {gm}
r1 out gnd 1k
c1 out gnd 1p
.ends
.subckt ring gnd
xa n1 n2 gnd stage gm={ringgm}
xb n2 n3 gnd stage gm={ringgm}
xc n3 n1 gnd stage gm={ringgm}
.ends
.subckt soft gnd
xa n1 n2 gnd stage gm=1.2m
xb n2 n3 gnd stage gm=1.2m
xc n3 n1 gnd stage gm=1.2m
.ends
"""


def ring_files(tmp_path, gm="1.5m", header_extra=""):
    (tmp_path / "cells.spice").write_text(RINGS)
    (tmp_path / "top.spice").write_text(".subckt top gnd\nxring gnd ring\nxsoft gnd soft\n.ends\n")
    (tmp_path / "fixture.inc").write_text("xdut 0 top\n")
    (tmp_path / "header.spice").write_text(f".param ringgm={gm} vdd=1\n{header_extra}")
    return argparse.Namespace(loop=["ring=xring.xc:2"], top=str(tmp_path / "top.spice"), cell="top", instance="xdut",
                              fixture=str(tmp_path / "fixture.inc"), ranges="hi", sweep="1e6,1e11,50",
                              blocks=[])


def figures(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_ring_of_three_stages_in_ngspice(tmp_path, capsys):
    # three inverting stages of gain 1.5, each with a pole at 159 MHz
    options = ring_files(tmp_path)
    assert loops.run(options, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)
    values = figures(capsys)
    assert values["pm_ring_hi_deg"] == pytest.approx(margin_of_poles(1.5 ** 3, 3), abs=0.3)
    assert values["fc_ring_hi_mhz"] == pytest.approx(1e3 / (2 * numpy.pi) * numpy.sqrt(1.5 ** 2 - 1), rel=0.01)
    assert values["pm_min_deg"] == values["pm_ring_hi_deg"]


def test_blocks_add_the_cells_that_are_not_listed_and_keep_those_that_are(tmp_path, capsys):
    options = ring_files(tmp_path)
    cells = (tmp_path / "cells.spice").read_text()
    soft = cells[cells.index(".subckt soft"):]
    (tmp_path / "cells.spice").write_text(cells[:cells.index(".subckt soft")])
    # the block file's ring has a gain of 3 a stage, which would leave a negative margin if it were taken
    (tmp_path / "blocks.spice").write_text(soft + ".subckt ring gnd\nxa n1 n2 gnd stage gm=3m\n"
                                           "xb n2 n3 gnd stage gm=3m\nxc n3 n1 gnd stage gm=3m\n.ends\n")
    options.blocks = [str(tmp_path / "blocks.spice")]
    assert loops.run(options, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)
    assert figures(capsys)["pm_ring_hi_deg"] == pytest.approx(margin_of_poles(1.5 ** 3, 3), abs=0.3)


def test_missing_block_fails(tmp_path):
    options = ring_files(tmp_path)
    cells = (tmp_path / "cells.spice").read_text()
    (tmp_path / "cells.spice").write_text(cells[:cells.index(".subckt soft")])
    options.blocks = [str(tmp_path / "absent.spice")]
    with pytest.raises(FileNotFoundError):
        loops.run(options, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)


def test_least_margin_of_two_loops_in_either_order(tmp_path, capsys):
    options = ring_files(tmp_path)
    for order in (["ring=xring.xc:2", "soft=xsoft.xb:2"], ["soft=xsoft.xb:2", "ring=xring.xc:2"]):
        options.loop = order
        assert loops.run(options, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)
        values = figures(capsys)
        assert values["pm_soft_hi_deg"] == pytest.approx(margin_of_poles(1.2 ** 3, 3), abs=0.3)
        assert values["pm_min_deg"] == values["pm_ring_hi_deg"]


def test_loop_below_0_db_is_reported_and_fails(tmp_path, capsys):
    options = ring_files(tmp_path, gm="0.5m")
    assert not loops.run(options, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)
    out = capsys.readouterr().out
    assert "never crosses 0 dB" in out
    assert "pm_min_deg" not in out


def test_failed_simulation_fails(tmp_path, capsys):
    options = ring_files(tmp_path, header_extra=".include missing_models.lib\n")
    assert not loops.run(options, tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path)
    assert "ngspice failed" in capsys.readouterr().out
