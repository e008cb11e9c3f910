import pathlib
import re

import pytest

CIRCUITS = sorted((pathlib.Path(__file__).parent.parent / "circuits").glob("*.spice"))
STEERING = re.compile(r"(?im)^\s*\.(nodeset|ic)\b")


def test_circuit_files_found():
    assert len(CIRCUITS) >= 6


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_no_initial_conditions(path):
    assert not STEERING.search(path.read_text())


def test_pattern_catches_both_cards():
    assert STEERING.search("* bias\n.nodeset v(vbd)=1.3\n")
    assert STEERING.search("  .IC v(x)=0\n")
    assert not STEERING.search("* .nodeset in a comment\nXq vcc b e gnd npn13G2\n")
