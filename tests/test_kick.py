import numpy
import pytest

from rfmeas import post_kick
from rfmeas.transient import RecordError
from rfmeas.wrdata import TableError

KICK = 2e-9


def ringing(time, time_constant, level=1.2, amplitude=0.05):
    after = numpy.clip(time - KICK, 0, None)
    return level + numpy.where(time > KICK, amplitude * numpy.exp(-after / time_constant) * numpy.sin(2 * numpy.pi * 20e9 * after), 0)


TIME = numpy.linspace(0, 8e-9, 16001)


def test_damped_ring_has_known_decay():
    # a 20 GHz ring with a 1 ns time constant falls about 3.5 nepers between the windows
    decay, _ = post_kick.decay_db(TIME, ringing(TIME, 1e-9), KICK, 0.0, 3.5e-9, 1e-9)
    assert decay == pytest.approx(20 * numpy.log10(numpy.exp(-3.5)), abs=0.5)


def test_growing_ring_is_positive():
    assert post_kick.decay_db(TIME, ringing(TIME, -2e-9), KICK, 0.0, 3.5e-9, 1e-9)[0] > 0


def test_worst_net_in_either_order():
    fast, slow = ringing(TIME, 0.3e-9), ringing(TIME, 2e-9)
    for first, second, name in ((fast, slow, "v(b)"), (slow, fast, "v(a)")):
        table = {"time": TIME, "v(a)": first, "v(b)": second}
        decay, net, kick = post_kick.worst(table, [KICK], 0.0, 3.5e-9, 1e-9)
        assert net == name
        assert decay == pytest.approx(20 * numpy.log10(numpy.exp(-3.5 / 2)), abs=0.5)


def test_table_without_nets_fails():
    with pytest.raises(TableError):
        post_kick.worst({"time": TIME}, [KICK], 0.0, 3.5e-9, 1e-9)


def test_kick_outside_record_fails():
    with pytest.raises(RecordError):
        post_kick.decay_db(TIME, ringing(TIME, 1e-9), 7.9e-9, 0.0, 3.5e-9, 1e-9)


def test_unmoved_net_with_a_slow_drift_is_left_out():
    drifting = 1.0 + 1e-4 * TIME / 8e-9
    table = {"time": TIME, "v(a)": ringing(TIME, 0.3e-9), "v(b)": drifting}
    decay, net, kick = post_kick.worst(table, [KICK], 0.0, 3.5e-9, 1e-9)
    assert net == "v(a)"
    assert decay < -20


def test_kick_that_moves_nothing_fails():
    flat = numpy.ones_like(TIME)
    with pytest.raises(RecordError):
        post_kick.worst({"time": TIME, "v(a)": flat}, [KICK], 0.0, 3.5e-9, 1e-9)
