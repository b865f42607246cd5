import math

import numpy as np
import pytest

from merframe.model import (continuous_path, ctest_over_cin, has_acquire_mode, ktc_difference_vrms, memory_capacitance, passband, run_model_tone,
                            tone_amplitude, with_acquire, without_preamp, write_parameters)
from merframe.records import MeasurementError


def band_pass(frequency, gain, low, high):
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


FREQUENCY = np.logspace(-2, 6, 321)


def test_passband_of_a_known_response():
    gain, low, high = passband(FREQUENCY, band_pass(FREQUENCY, -100.0, 1.0, 1e4))
    assert gain == pytest.approx(-100.0, rel=2e-3)
    assert low == pytest.approx(1.0, rel=0.02)
    assert high == pytest.approx(1e4, rel=0.02)


def test_passband_keeps_a_positive_sign_and_other_corners():
    gain, low, high = passband(FREQUENCY, band_pass(FREQUENCY, 5.0, 0.2, 8e3))
    assert gain == pytest.approx(5.0, rel=2e-3)
    assert low == pytest.approx(0.2, rel=0.02)
    assert high == pytest.approx(8e3, rel=0.02)


def test_passband_outside_the_sweep_fails():
    with pytest.raises(MeasurementError):
        passband(FREQUENCY, band_pass(FREQUENCY, 10.0, 1e-4, 1e4))


def test_passband_needs_an_increasing_sweep():
    with pytest.raises(MeasurementError):
        passband(FREQUENCY[::-1], band_pass(FREQUENCY[::-1], 10.0, 1.0, 1e4))


def test_tone_amplitude_ignores_offset_and_drift():
    time = np.arange(0, 5e-3, 1e-6)
    values = 0.25 * np.sin(2 * math.pi * 1e3 * time + 0.3) + 0.1 + 20 * time
    assert tone_amplitude(time, values, 1e3) == pytest.approx(0.25, rel=1e-3)


def test_units_of_the_test_ratio():
    text = "xcin_n1 in neg cap_cmim w=1u l=1u\nxcin_n2 in neg cap_cmim w=1u l=1u\n" \
           "xcin_n3 in neg cap_cmim w=1u l=1u\nxcin_n4 in neg cap_cmim w=1u l=1u\n" \
           "xctest neg tplate cap_cmim w=1u l=1u\n"
    assert ctest_over_cin(text) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        ctest_over_cin("xcin_n1 in neg cap_cmim w=1u l=1u\n")


def test_memory_capacitance_and_its_ktc():
    text = "xca1 top_a bot_a cap_cmim w=10u l=10u\nxca2 top_a bot_a cap_cmim w=10u l=20u\n" \
           "xcb1 top_b bot_b cap_cmim w=50u l=50u\n"
    capacitance = memory_capacitance(text)
    assert capacitance == pytest.approx(300 * 1.5e-15)
    assert ktc_difference_vrms(1e-12, 26.85) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12))
    with pytest.raises(MeasurementError):
        memory_capacitance("xcb1 top_b bot_b cap_cmim w=50u l=50u\n")


CIRCUIT = """vdrive_in in 0 0
xpreamp in ref vref out1 vref ib_pre 0 high 0 high 0 high
+ vdd 0 preamp
lhold out1 xpreamp.neg 1e20
xstage2 out1 out2 vref ib_st2 0 high 0 high vdd 0 second_stage
"""


def test_acquire_mode_swaps_only_the_acquire_inputs():
    changed = with_acquire(CIRCUIT)
    assert "xpreamp in ref vref out1 vref ib_pre 0 high 0 high high 0 vdd 0 preamp" in changed
    assert "xstage2 out1 out2 vref ib_st2 0 high 0 high vdd 0 second_stage" in changed


def test_second_stage_alone_drops_the_preamplifier_and_its_ties():
    changed = without_preamp(CIRCUIT, 0.33)
    assert "xpreamp" not in changed and "+ vdd 0 preamp" not in changed
    assert "vdrive out1 0 dc 0.33 ac 1" in changed


def test_a_missing_preamplifier_fails():
    with pytest.raises(MeasurementError):
        with_acquire("xstage2 out1 out2 vref ib_st2 0 high 0 high vdd 0 second_stage\n")


def test_write_parameters_needs_every_value(tmp_path):
    with pytest.raises(MeasurementError):
        write_parameters(tmp_path / "p.svh", {"PREAMP_GAIN": 1.0}, "a test")


def test_model_gain_on_a_tone(tmp_path):
    values = {"PREAMP_GAIN": -100.0, "PREAMP_FHP_HZ": 0.5, "PREAMP_FLP_HZ": 1e6, "STAGE2_GAIN": -5.0,
              "STAGE2_FHP_HZ": 0.5, "STAGE2_FLP_HZ": 1e3, "ACQUIRE_FHP_HZ": 1e3, "CTEST_OVER_CIN": 0.005,
              "READ_OFFSET_V": 0.0, "READ_CARRY": 0.0, "MEMORY_F": 1e-12}
    write_parameters(tmp_path / "channel_params.svh", values, "a test")
    gain = run_model_tone(tmp_path, settle_ms=5.0, record_ms=3.0)
    # a low-pass corner at the tone takes 3 dB
    assert gain == pytest.approx(500 / math.sqrt(2), rel=0.01)


def test_acquire_mode_only_with_acquire_ports():
    assert has_acquire_mode(".subckt preamp in ref out1 amp_rst amp_rst_b acquire acquire_b vdd vss\n")
    assert not has_acquire_mode(".subckt preamp in ref out1 amp_rst amp_rst_b vdd vss\n")
    with pytest.raises(MeasurementError):
        has_acquire_mode(".subckt second_stage in out2 vdd vss\n")


GAIN_DECK = """title
.include ../cells/preamp.sp
vsupply supply 0 1.2
.include include/ties.sp
.control
op
.endc
.include include/report.sp
.end
"""


def test_continuous_path_inlines_the_bench_includes(tmp_path):
    (tmp_path / "include").mkdir()
    (tmp_path / "include" / "ties.sp").write_text("lhold a b 1e20\n")
    (tmp_path / "include" / "report.sp").write_text("should not appear\n")
    circuit = continuous_path(GAIN_DECK, tmp_path)
    assert "lhold a b 1e20" in circuit
    assert "vsupply supply 0 1.2" in circuit
    assert "preamp.sp" not in circuit and "title" not in circuit and "should not appear" not in circuit


def test_continuous_path_refuses_a_missing_include(tmp_path):
    with pytest.raises(MeasurementError):
        continuous_path(GAIN_DECK, tmp_path)


def test_continuous_path_refuses_a_deck_without_control(tmp_path):
    with pytest.raises(MeasurementError):
        continuous_path("title\nv1 a 0 1\n.end\n", tmp_path)
