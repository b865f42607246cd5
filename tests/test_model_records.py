import math

import numpy as np
import pytest

from merframe.model_records import main, production_gains, read_record, spectrum
from merframe.records import MeasurementError


def test_production_gain_from_a_pair_of_levels():
    rows = [(0.03, 0, 0.15), (-0.03, 0, -0.12), (0.03, 1, 0.14), (-0.03, 1, -0.16)]
    gains = production_gains(rows, 0.01)
    assert gains[0] == (0.03, 0, pytest.approx(0.27 / 0.0006))
    assert gains[1] == (0.03, 1, pytest.approx(0.30 / 0.0006))


def test_production_needs_both_signs():
    with pytest.raises(MeasurementError):
        production_gains([(0.03, 0, 0.15), (0.03, 1, 0.14)], 0.01)


def test_spectrum_of_a_known_tone_and_noise():
    count, tone_bin = 2048, 83
    frame = np.arange(count)
    noise = np.random.default_rng(3).normal(0, 1e-4, count)
    differences = 0.2 * np.sin(2 * math.pi * tone_bin * frame / count) + noise
    tone, rest = spectrum(differences, tone_bin)
    assert tone == pytest.approx(0.2, rel=1e-3)
    assert rest == pytest.approx(1e-4, rel=0.1)


def test_spectrum_bin_outside_fails():
    with pytest.raises(MeasurementError):
        spectrum(np.zeros(64), 40)


def test_cut_short_record_fails(tmp_path):
    (tmp_path / "p.dat").write_text("level parity result\n0.01 0 0.05\n")
    with pytest.raises(MeasurementError):
        read_record(tmp_path / "p.dat")


def test_main_missing_files_fail(tmp_path):
    assert main([str(tmp_path / "a.dat"), str(tmp_path / "b.dat")]) == 1
