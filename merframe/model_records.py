"""Results of the long records on the model: the production test's gain and the frame differences' spectrum."""

import math
import sys
from pathlib import Path

import numpy as np

from merframe.records import MeasurementError

FRAME_RATE = 25e3


def read_record(path):
    """Columns of a record and the model's figures from its closing comment line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[-1].startswith("#"):
        raise MeasurementError(f"{path}: the record is cut short")
    figures = dict(zip(lines[-1].split()[1::2], map(float, lines[-1].split()[2::2])))
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:-1]])
    except ValueError:
        raise MeasurementError(f"{path}: a line is not numbers") from None
    return rows, figures


def production_gains(rows, ctest_over_cin):
    """Tester gain from each pair of levels +L and -L on the same memory parity."""
    gains = {}
    for level, parity, result in rows:
        gains.setdefault((abs(level), int(parity)), {})[level > 0] = result
    out = []
    for (level, parity), pair in sorted(gains.items()):
        if set(pair) != {True, False}:
            raise MeasurementError(f"level {level} V on parity {parity} lacks its other sign")
        out.append((level, parity, (pair[True] - pair[False]) / (2 * level * ctest_over_cin)))
    return out


def spectrum(differences, tone_bin):
    """Tone's peak amplitude and the rms of everything else in a coherent record of frame differences."""
    count = len(differences)
    if tone_bin <= 0 or tone_bin >= count // 2:
        raise MeasurementError("the tone bin is outside the record")
    bins = np.fft.rfft(differences - np.mean(differences)) / count
    power = 2 * np.abs(bins) ** 2
    tone = 2 * abs(bins[tone_bin])
    rest = math.sqrt(np.sum(power[1:]) - power[tone_bin])
    return tone, rest


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m merframe.model_records PRODUCTION.dat SPECTRUM.dat", file=sys.stderr)
        return 2
    try:
        rows, figures = read_record(argv[0])
        for level, parity, gain in production_gains(rows, figures["ctest_over_cin"]):
            error = 100 * (gain - figures["gain"]) / figures["gain"]
            print(f"production level {1e3 * level:.0f} mV parity {parity}: gain {gain:.2f}, {error:+.3f} %")
        rows, figures = read_record(argv[1])
        frames = len(rows)
        tone_bin = int(figures["tone_bin"])
        tone, rest = spectrum(rows[:, 1], tone_bin)
        frequency = FRAME_RATE * tone_bin / frames
        gain = tone / (figures["amplitude_v"] * 2 * math.sin(math.pi * frequency / FRAME_RATE))
        print(f"spectrum: {frames} frames, tone {frequency:.2f} Hz, gain {20 * math.log10(gain):.3f} dB "
              f"against {20 * math.log10(abs(figures['gain'])):.3f} dB midband")
        print(f"spectrum: rest {1e6 * rest:.1f} uVrms at OUT, {1e6 * rest / gain:.3f} uVrms at the input, "
              f"SNR {20 * math.log10(tone / math.sqrt(2) / rest):.1f} dB; kT/C of one capture {1e6 * figures['ktc_v']:.1f} uV")
    except (MeasurementError, KeyError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
