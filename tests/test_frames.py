import math

import numpy as np
import pytest

from merframe.frames import frame_gain, main
from merframe.records import MeasurementError

FRAME = 40e-6
CYCLE = FRAME / 128


def channel_record(gain, sign=1, frames=19, amplitude=0.5e-3, frequency=1e3, delay=0.0):
    """A sampled channel: OUT holds gain * (x(t_k) - x(t_k-1)) from cycle 6 to 59 of frame k."""
    step = CYCLE / 8
    time = np.arange(0, (frames + 1) * FRAME, step)
    pins = amplitude * np.sin(2 * math.pi * frequency * time)
    captures = 1e-6 + FRAME * np.arange(frames)
    sampled = amplitude * np.sin(2 * math.pi * frequency * (captures - delay))

    difference = np.zeros_like(time)
    bottom_a = np.full_like(time, 1.2)
    bottom_b = np.full_like(time, 1.2)
    for index, capture in enumerate(captures):
        bottom = bottom_a if index % 2 == 0 else bottom_b
        bottom[(time >= capture) & (time < capture + 62 * CYCLE)] = 0.0
        if index == 0:
            continue
        held = sign * gain * (sampled[index] - sampled[index - 1])
        window = (time >= capture + 6 * CYCLE) & (time < capture + 60 * CYCLE)
        difference[window] = held
    return time, difference, pins, bottom_a, bottom_b


def measure(record, **options):
    time, difference, pins, bottom_a, bottom_b = record
    return frame_gain(time, difference, pins, bottom_a, bottom_b, frequency=options.get("frequency", 1e3),
                      settle_frames=3, frames=16, threshold=0.6)


def test_known_gain():
    gain, phase, frame_period = measure(channel_record(500.0))
    assert gain == pytest.approx(500.0, rel=1e-3)
    assert abs(phase) < 0.5
    assert frame_period == pytest.approx(FRAME, rel=1e-6)


def test_half_gain_is_seen():
    assert measure(channel_record(250.0))[0] == pytest.approx(250.0, rel=1e-3)


def test_delay_shows_as_lag():
    gain, phase, _ = measure(channel_record(500.0, delay=20e-6))
    assert gain == pytest.approx(500.0, rel=1e-3)
    assert phase == pytest.approx(-360 * 1e3 * 20e-6, abs=0.5)


def test_reversed_difference_shows_as_half_turn():
    _, phase, _ = measure(channel_record(500.0, sign=-1))
    assert abs(phase) > 179


def test_too_few_frames_fails():
    with pytest.raises(MeasurementError):
        measure(channel_record(500.0, frames=10))


def write_table(path, record, vdd=1.2, garble=False, acquire=0.0):
    time, difference, pins, bottom_a, bottom_b = record
    swing2 = 100 * pins
    lines = ["time difference pins bottom_a bottom_b supply swing2 acquire"]
    for row in zip(time, difference, pins, bottom_a, bottom_b, np.full_like(time, vdd), swing2,
                   np.full_like(time, acquire)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    if garble:
        lines[len(lines) // 2] = "1.0e-5 nan? 3"
    path.write_text("\n".join(lines) + "\n")


def test_main_prints_gain(tmp_path, capsys):
    write_table(tmp_path / "frames.dat", channel_record(500.0))
    assert main([str(tmp_path)]) == 0
    assert "gain_db = 53.97" in capsys.readouterr().out


def fullscale_record(gain=500.0):
    return channel_record(gain, frames=8, frequency=9.5e3)


def test_fullscale_gain_and_swings(tmp_path, capsys):
    write_table(tmp_path / "fullscale.dat", fullscale_record())
    assert main([str(tmp_path), "--fullscale"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(53.98, abs=0.02)
    # OUT2 follows 100 times the pins here, so its extremes are near +-50 mV
    assert float(figures["out2_max_v"]) == pytest.approx(0.05, abs=2e-3)
    assert float(figures["out2_min_v"]) == pytest.approx(-0.05, abs=2e-3)
    # a 9.5 kHz tone at 25 kframe/s gives frame differences up to 2 sin(0.38 pi) = 1.86 times its amplitude
    assert 0.15 < float(figures["out_max_v"]) <= 0.4651
    assert -0.4651 <= float(figures["out_min_v"]) < -0.15


def test_fullscale_sees_half_the_gain(tmp_path, capsys):
    write_table(tmp_path / "fullscale.dat", fullscale_record(250.0))
    assert main(["--fullscale", str(tmp_path)]) == 0
    assert "gain_db = 47.9" in capsys.readouterr().out


def test_fullscale_needs_its_own_record(tmp_path):
    write_table(tmp_path / "frames.dat", fullscale_record())
    assert main([str(tmp_path), "--fullscale"]) == 1


def test_main_refuses_a_running_acquire_phase(tmp_path):
    write_table(tmp_path / "frames.dat", channel_record(500.0), acquire=1.2)
    assert main([str(tmp_path)]) == 1


def test_main_refuses_reversed_sign(tmp_path):
    write_table(tmp_path / "frames.dat", channel_record(500.0, sign=-1))
    assert main([str(tmp_path)]) == 1


def test_main_missing_file_fails(tmp_path):
    assert main([str(tmp_path)]) == 1


def test_main_garbled_file_fails(tmp_path):
    write_table(tmp_path / "frames.dat", channel_record(500.0), garble=True)
    assert main([str(tmp_path)]) == 1
