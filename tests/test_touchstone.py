"""The Touchstone reader and the band's figures, on a file that ngspice wrote for a known two-port."""
import numpy as np
import pytest
import skrf

from ramvsum import touchstone
from ramvsum.bench import ROOT
from ramvsum.measure import MeasurementError

PAD = ROOT / "tests" / "cases" / "matched_pad.s2p"


def test_the_matched_pad_reads_as_its_known_answer():
    network = touchstone.read(PAD)
    s = touchstone.at(network, 2.5e9)
    # 6.02 dB pad and 100 ps of line: S21 = 0.5 at -90 degrees at 2.5 GHz, -36 degrees at 1 GHz
    assert abs(s[1, 0]) == pytest.approx(0.5, abs=1e-4)
    assert np.degrees(np.angle(s[1, 0])) == pytest.approx(-90.0, abs=0.01)
    assert np.degrees(np.angle(touchstone.at(network, 1e9)[1, 0])) == pytest.approx(-36.0, abs=0.01)
    assert s[0, 1] == pytest.approx(s[1, 0])
    assert touchstone.db(s[0, 0]) < -80 and touchstone.db(s[1, 1]) < -80


def test_a_point_the_file_lacks_fails():
    with pytest.raises(MeasurementError, match="no point"):
        touchstone.at(touchstone.read(PAD), 2.3e9)


def network(s11, s22, frequency=(2.2e9, 2.3e9, 2.4e9)):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 1] = s11, s22
    s[:, 1, 0] = s[:, 0, 1] = 0.9
    return skrf.Network(frequency=np.array(frequency), s=s, z0=50, f_unit="Hz")


def test_worst_reflection_in_either_order():
    low, high = network([0.1, 0.2, 0.1], [0.3, 0.3, 0.3]), network([0.1, 0.1, 0.4], [0.2, 0.2, 0.2])
    for order, state in (([low, high], 1), ([high, low], 0)):
        _, s11, s22 = touchstone.figures(order)
        assert (s11.state, s11.frequency) == (state, 2.4e9)
        assert s11.value_db == pytest.approx(20 * np.log10(0.4))
        assert s22.state == 1 - state and s22.value_db == pytest.approx(20 * np.log10(0.3))


def test_ports_are_not_swapped():
    table, _, _ = touchstone.figures([network([0.1] * 3, [0.2] * 3)])
    assert table[0][0] == pytest.approx([20 * np.log10(0.9)] * 3)
    _, s11, s22 = touchstone.figures([network([0.1] * 3, [0.2] * 3)])
    assert s11.value_db == pytest.approx(-20.0) and s22.value_db == pytest.approx(20 * np.log10(0.2))


def test_missing_garbled_or_one_port_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        touchstone.read(tmp_path / "none.s2p")
    garbled = tmp_path / "garbled.s2p"
    garbled.write_text("# Hz S RI R 50\n1e9 0.1 0 0.5\nnot a number\n")
    with pytest.raises(MeasurementError):
        touchstone.read(garbled)
    one_port = tmp_path / "one.s1p"
    one_port.write_text("# Hz S RI R 50\n1e9 0.1 0\n2e9 0.1 0\n")
    with pytest.raises(MeasurementError, match="not two"):
        touchstone.read(one_port)
    with pytest.raises(MeasurementError):
        touchstone.figures([])
