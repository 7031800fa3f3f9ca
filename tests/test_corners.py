import pytest

from ramvsum import corners
from ramvsum.measure import MeasurementError

LOCKED = [
    {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    {"name": "ss_cold", "process": "ss", "vdd": 1.71, "temp": -40, "res": "high"},
    {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high"},
    {"name": "ff_cold", "process": "ff", "vdd": 1.89, "temp": -40, "res": "low"},
    {"name": "ss_hot_lowrc", "process": "ss", "vdd": 1.71, "temp": 85, "res": "low"},
]


def test_a_locked_name_stands_as_it_is():
    assert corners.resolve("ss_hot_lowrc", corners=LOCKED) == ("ss_hot_lowrc", {})
    assert corners.resolve("ss_cold", "0", "1.75", corners=LOCKED) == ("ss_cold", {"temp": 0.0, "vdd": 1.75})


def test_a_process_takes_the_corner_nearest_in_temperature():
    assert corners.resolve("ss", "-40", corners=LOCKED) == ("ss_cold", {"temp": -40.0})
    assert corners.resolve("ss", "60", corners=LOCKED) == ("ss_hot", {"temp": 60.0})
    assert corners.resolve("ss", "-10", corners=LOCKED) == ("ss_cold", {"temp": -10.0})
    assert corners.resolve("ff", "85", "1.71", corners=LOCKED) == ("ff_cold", {"temp": 85.0, "vdd": 1.71})
    # with no temperature, room temperature decides: 85 C is nearer to 27 C than -40 C
    assert corners.resolve("ss", corners=LOCKED) == ("ss_hot", {})
    assert corners.resolve("tt", corners=LOCKED) == ("tt", {})


def test_a_tie_goes_to_the_first_in_the_file_in_both_orders():
    assert corners.resolve("ss", "85", corners=LOCKED)[0] == "ss_hot"
    reordered = [LOCKED[0], LOCKED[4], LOCKED[1], LOCKED[2], LOCKED[3]]
    assert corners.resolve("ss", "85", corners=reordered)[0] == "ss_hot_lowrc"


@pytest.mark.parametrize("name, temp, vdd", [("nokit", None, None), ("fs", None, None), ("ss", "cold", None),
                                             ("tt", None, "nan"), ("tt", "inf", None)])
def test_unknown_or_garbled_input_fails(name, temp, vdd):
    with pytest.raises(MeasurementError):
        corners.resolve(name, temp, vdd, corners=LOCKED)


def test_the_project_lock_reads(tmp_path):
    names = [corner["name"] for corner in corners.locked()]
    assert "tt" in names and len(names) >= 4
    broken = tmp_path / "limits.toml"
    broken.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(MeasurementError):
        corners.locked(broken)
    with pytest.raises(MeasurementError):
        corners.locked(tmp_path / "missing.toml")


def test_a_label_names_a_moved_temperature_or_supply():
    from ramvsum import bench
    assert bench.moved("ss_cold", {"SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.71"}) == ""
    assert bench.moved("ss_cold", {"SIGNOFF_TEMP": "0", "SIGNOFF_VDD": "1.71"}) == " at 0 C, 1.71 V"
    assert bench.moved("ss_cold", {"SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.8"}) == " at -40 C, 1.8 V"
    assert bench.moved("ff_hot_lowrc", {"SIGNOFF_TEMP": "85", "SIGNOFF_VDD": "1.71"}) == ""
    assert bench.moved("tt", {"SIGNOFF_TEMP": "warm"}) == ""
