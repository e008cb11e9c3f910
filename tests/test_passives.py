import pathlib
import re
import shutil
import subprocess

import pytest

PASSIVES = pathlib.Path(__file__).parent.parent / "circuits" / "passives.spice"
FREQUENCIES = (6e9, 9e9, 12e9, 18e9, 27e9)


def coil_impedance(tmp_path, frequency, inductance="1n", q=15):
    """Series impedance of one coil model at one frequency and its resistance at DC, winding capacitance left out."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "coil.sp"
    deck.write_text(f"""coil impedance
.include {PASSIVES}
iin 0 a dc 1 ac 1
x1 a 0 0 coil l={inductance} q={q} cw=0
.control
ac lin 1 {frequency} {frequency}
print real(v(a)) imag(v(a))
op
print v(a)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    values = dict(re.findall(r"^(real\(v\(a\)\)|imag\(v\(a\)\)|v\(a\))\s*=\s*(\S+)", result.stdout, re.M))
    if set(values) != {"real(v(a))", "imag(v(a))", "v(a)"}:
        pytest.fail(f"ngspice printed no impedance:\n{result.stdout}\n{result.stderr}")
    return complex(float(values["real(v(a))"]), float(values["imag(v(a))"])), float(values["v(a)"])


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_coil_q_holds_over_frequency(tmp_path, frequency):
    impedance, _ = coil_impedance(tmp_path, frequency)
    assert impedance.imag / impedance.real == pytest.approx(15, rel=0.02)


def test_coil_inductance_at_9_ghz(tmp_path):
    impedance, _ = coil_impedance(tmp_path, 9e9)
    assert impedance.imag / (2 * 3.141592653589793 * 9e9) == pytest.approx(1e-9, rel=0.01)


def test_coil_dc_resistance_below_rf_resistance(tmp_path):
    impedance, dc = coil_impedance(tmp_path, 9e9)
    assert 0.1 * impedance.real < dc < 0.5 * impedance.real


def test_lower_q_doubles_the_loss(tmp_path):
    high, _ = coil_impedance(tmp_path, 9e9, q=15)
    low, _ = coil_impedance(tmp_path, 9e9, q=7.5)
    assert low.real / high.real == pytest.approx(2, rel=0.02)
