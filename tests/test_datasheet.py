"""The datasheet's readers: signoff's figures, the worst at a corner, and the states table of a states log."""
import pytest

from ramvsum import datasheet
from ramvsum.bench import ROOT
from ramvsum.measure import MeasurementError

LOG = ROOT / "tests" / "cases" / "states_tt.txt"


def test_states_table_of_a_states_log():
    rows = datasheet.states_of(LOG)
    assert len(rows) == 16
    assert rows[0] == (0, 30, 0, 0.39, 0.0)
    assert rows[8] == (8, 25, 21, 0.09, 46.76)
    assert rows[15] == (15, 10, 24, -0.0, 90.59)


def test_a_cut_or_garbled_states_log_fails(tmp_path):
    lines = LOG.read_text().splitlines()
    for text in ("\n".join(lines[:10]), "\n".join(lines).replace("  46.76", "  4x.76"), "no table\n"):
        path = tmp_path / "command.log"
        path.write_text(text)
        with pytest.raises(MeasurementError):
            datasheet.states_of(path)


def test_worst_at_a_corner_in_either_order():
    entries = [("tt", 0.7, "deg"), ("tt sample 1", 0.9, "deg"), ("ss_hot", 1.2, "deg"), ("ss_hot_lowrc", 2.0, "deg")]
    high = {"max": 3.0}
    low = {"min": -8.0}
    assert datasheet.worst(high, entries, "tt") == 0.9
    assert datasheet.worst(high, entries[::-1], "tt") == 0.9
    assert datasheet.worst(low, entries, "tt") == 0.7
    assert datasheet.worst(high, entries, "ss_hot") == 1.2
    assert datasheet.worst(high, entries, "ff_cold") is None


def test_met_against_each_kind_of_limit():
    assert datasheet.met({"max": 3.0}, 2.9) and not datasheet.met({"max": 3.0}, 3.1)
    assert datasheet.met({"min": -8.0}, -7.0) and not datasheet.met({"min": -8.0}, -9.0)


def test_figures_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasurementError):
        datasheet.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_rms,tt,abc,deg,schematic\n")
    with pytest.raises(MeasurementError):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\nphase_rms,tt,0.76,deg,schematic\nnf,tt,12.9,dB,schematic\n")
    assert datasheet.read_values(path) == {"phase_rms": [("tt", 0.76, "deg")], "nf": [("tt", 12.9, "dB")]}


def test_figures_rounded_as_the_field_writes_them():
    assert datasheet.rounded({"name": "phase_rms", "unit": "deg"}, 0.6548) == "0.65"
    assert datasheet.rounded({"name": "amp_rms_stretch", "unit": "dB"}, 0.20649) == "0.21"
    assert datasheet.rounded({"name": "s11", "unit": "dB"}, -20.812) == "-20.8"
    assert datasheet.rounded({"name": "s22", "unit": "dB"}, -12.349) == "-12.3"
    assert datasheet.rounded({"name": "nf", "unit": "dB"}, 13.2253) == "13.2"
    assert datasheet.rounded({"name": "p1db", "unit": "dBm"}, -3.627) == "-3.6"
    assert datasheet.rounded({"name": "logic_bench", "unit": ""}, 0.0) == "0"
    assert datasheet.cell({"name": "gain", "unit": "dB", "min": -8.0}, -8.004, None) == "-8.00 (missed) / -"
