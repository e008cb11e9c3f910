import pytest

from rfmeas import extracted

CELL = """* test cell
.subckt stage in out vcc gnd
X0 out in mid gnd npn13g2 nx=10
X1 out in mid gnd npn13g2 nx=10
X2 out in mid gnd npn13g2 nx=10 m=2
X3 mid in gnd gnd npn13g2 nx=10
X4 out bias vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.5u
X5 vcc bias out vcc sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=10u l=0.5u
X6 out bias vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u
X7 out in gnd rppd l=2u w=1u b=0
C0 out gnd 10f
C1 gnd out 5f
C2 in out 0.4f
C3 out in 0.2f
C4 in mid 3f
C5 bias gnd 0.5f
.ends
"""


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def test_values_with_suffixes():
    assert extracted.value("2.5u") == pytest.approx(2.5e-6)
    assert extracted.value("3meg") == pytest.approx(3e6)
    assert extracted.value("1.2e-15") == pytest.approx(1.2e-15)
    assert extracted.value("7f") == pytest.approx(7e-15)
    with pytest.raises(extracted.NetlistError):
        extracted.value("1.2x")


def test_parallel_hbts_merge_into_one_with_m():
    merged, counts = extracted.merge(CELL)
    lines = lines_of(merged)
    assert "X0 out in mid gnd npn13g2 nx=10 m=4" in lines
    # a device on other nets stays apart
    assert "X3 mid in gnd gnd npn13g2 nx=10 m=1" in lines
    assert counts["devices"] == 7


def test_mos_fingers_add_and_a_swapped_finger_swaps_its_areas():
    lines = lines_of(extracted.merge(CELL)[0])
    mos = [line for line in lines if line.startswith("X4 ")]
    assert len(mos) == 1
    words = dict(word.split("=") for word in mos[0].split() if "=" in word)
    assert extracted.value(words["w"]) == pytest.approx(20e-6)
    assert words["ng"] == "2"
    # X5 lists out as its source, so its as (1p) is a drain area of X4's orientation
    assert extracted.value(words["ad"]) == pytest.approx(2e-12)
    assert extracted.value(words["as"]) == pytest.approx(5e-12)
    assert extracted.value(words["pd"]) == pytest.approx(8e-6)
    assert extracted.value(words["ps"]) == pytest.approx(14e-6)
    # another length is another device
    assert any(line.startswith("X6 ") and "l=1u" in line for line in lines)


def test_capacitors_on_one_pair_add_and_small_coupling_goes_to_ground():
    lines = lines_of(extracted.merge(CELL)[0])
    assert "C0 out gnd 1.5e-14" in lines
    assert "C4 in mid 3e-15" in lines
    # 0.6 fF between in and out, under 1 fF, so 0.6 fF to ground at each
    assert not any(line.startswith(("C2 ", "C3 ")) for line in lines)
    assert "Cground_in in gnd 6e-16" in lines
    assert "Cground_out out gnd 6e-16" in lines
    # a small capacitor to ground stays as it is
    assert "C5 bias gnd 5e-16" in lines
    assert lines.index("Cground_out out gnd 6e-16") < lines.index(".ends")


def test_total_capacitance_is_kept():
    def total(text):
        return sum(extracted.value(line.split()[3]) for line in lines_of(text) if line[0] == "C")
    merged = extracted.merge(CELL)[0]
    coupling_grounded = 0.6e-15
    assert total(merged) == pytest.approx(total(CELL) + coupling_grounded)


def test_devices_of_two_cells_never_merge():
    other = CELL.replace(".subckt stage", ".subckt other")
    merged = extracted.merge(CELL + other)[0]
    assert lines_of(merged).count("X0 out in mid gnd npn13g2 nx=10 m=4") == 2


def test_short_device_line_fails():
    with pytest.raises(extracted.NetlistError):
        extracted.merge(".subckt bad a b\nX0 a npn13g2\n.ends\n")
    with pytest.raises(extracted.NetlistError):
        extracted.merge(".subckt bad a b\nX0 a b npn13g2 nx=1\n.ends\n")


def test_missing_or_empty_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extracted.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(extracted.NetlistError):
        extracted.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")])
