"""Datasheet curves from the benches' output at the typical corner.

Reads the newest typical-corner run of each bench under the given build/signoff folders (from `signoff run`
or `signoff sim`) and writes small PNG plots into doc/plots/. Every input must be there; a missing one stops
the script.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from merframe.records import MeasurementError, read_table  # noqa: E402

SIZE = (5.0, 3.0)


def newest(builds, bench, name):
    found = sorted((path for build in builds for path in Path(build).glob(f"*/spec/{bench}/tt/{name}")),
                   key=lambda path: path.stat().st_mtime)
    if not found:
        raise MeasurementError(f"no {name} from the {bench} bench at tt under {', '.join(map(str, builds))}")
    return found[-1]


def save(figure, path, source):
    figure.text(0.99, 0.01, f"schematic, tt; {source}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def gain_curve(build, output):
    path = newest(build, "model", "continuous.dat")
    table = read_table(path, ["frequency", "response_re", "response_im"])
    gain = 20 * np.log10(np.hypot(table["response_re"], table["response_im"]))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(table["frequency"], gain)
    axes.set_xlim(0.01, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain to OUT2 (dB)")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, output / "gain.png", "model bench, continuous path")


def noise_curve(build, output):
    path = newest(build, "noise", "noise.dat")
    table = read_table(path, ["frequency", "input_density"])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(table["frequency"], table["input_density"] * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/√Hz)")
    axes.grid(True, which="both", alpha=0.3)
    save(figure, output / "noise.png", "noise bench")


def frame_differences(build, output):
    path = newest(build, "frames", "frames.dat")
    table = read_table(path, ["time", "difference"])
    start = table["time"][0]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((table["time"] - start) * 1e3, table["difference"] * 1e3, linewidth=0.6)
    axes.set_xlabel("time from the first STROBE (ms)")
    axes.set_ylabel("OUT − OUTREF (mV)")
    save(figure, output / "frames.png", "frames bench, 1 mVpp at 1 kHz")


def test_step(build, output):
    path = newest(build, "testmode", "testmode.dat")
    table = read_table(path, ["time", "difference", "swing2"])
    start = table["time"][0]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((table["time"] - start) * 1e6, table["swing2"] * 1e3, linewidth=0.6, label="OUT2 − VREF")
    axes.plot((table["time"] - start) * 1e6, table["difference"] * 1e3, linewidth=0.6, label="OUT − OUTREF")
    axes.set_xlabel("time from the first STROBE (us)")
    axes.set_ylabel("mV")
    axes.legend(fontsize=7)
    save(figure, output / "testmode.png", "testmode bench, TEST_IN at VREF ± 30 mV")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", action="append", help="a build/signoff folder; may be given more than once")
    parser.add_argument("--output", default="doc/plots")
    arguments = parser.parse_args(argv)
    builds = arguments.build or ["build/signoff"]
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    try:
        for plot in (gain_curve, noise_curve, frame_differences, test_step):
            plot(builds, output)
    except MeasurementError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
