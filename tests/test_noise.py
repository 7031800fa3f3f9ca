import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from ramvsum.measure import MeasurementError
from ramvsum.ngspice import read_values, run_deck
from ramvsum.noise import BOLTZMANN, T0, nf_db, noise_factor

def source_density(gain, r_source=50.0):
    return abs(gain) * math.sqrt(4 * BOLTZMANN * T0 * r_source)


def test_known_noise_factor():
    gain = 0.25
    assert nf_db(0.0, gain) == pytest.approx(0, abs=1e-12)
    assert noise_factor(math.sqrt(3) * source_density(gain), gain) == pytest.approx(4)
    assert nf_db(math.sqrt(3) * source_density(gain), 0.25j) == pytest.approx(10 * math.log10(4))
    assert nf_db(source_density(2.0, 200), 2.0, r_source=200) == pytest.approx(10 * math.log10(2))
    figures = nf_db(np.array([1, 3]) * source_density(gain), np.array([gain, gain]))
    assert figures == pytest.approx(10 * np.log10([2, 10]))


@pytest.mark.parametrize("onoise, gain", [
    (float("nan"), 0.25), (1e-9, float("nan")), (1e-9, 0.0), (-1e-9, 0.25), (None, 0.25),
    ("garbled", 0.25), (np.array([1e-9, 2e-9]), 0.25),
])
def test_noise_factor_rejects_bad_input(onoise, gain):
    with pytest.raises(MeasurementError):
        noise_factor(onoise, gain)


def test_matched_pad_reads_its_loss(tmp_path):
    """A 6 dB pad of the kit's res_high_po at T0 must show its own loss as NF."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert kit.is_file(), f"{kit} is missing"
    (tmp_path / "header.spice").write_text(f".lib {kit} tt\n")
    shutil.copy(Path(__file__).resolve().parent / "cases/nf_pad.spice", tmp_path)

    log = run_deck("nf_pad.spice", tmp_path)
    assert "TEMP = 16.850000" in log
    assert "Using KLU" not in log
    values = read_values(log, ["gain", "s21_db", "s11_db", "onoise"])
    assert -7 < values["s21_db"] < -5
    assert values["s11_db"] < -20
    assert values["s21_db"] == pytest.approx(20 * math.log10(2 * values["gain"]), abs=1e-3)
    assert nf_db(values["onoise"], values["gain"]) == pytest.approx(-values["s21_db"], abs=0.2)
