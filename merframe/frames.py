"""Frame-difference gain from a whole-channel transient."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from merframe.records import MeasurementError, read_table

CYCLES_PER_FRAME = 128
VALID_FROM_CYCLE = 16
VALID_TO_CYCLE = 56
SETTLE_FRAMES = 3
MEASURED_FRAMES = 16
TONE_HZ = 1e3

# The full-scale bench has 8 frames of its own, of which two let the tone's start settle
FULLSCALE_HZ = 9.5e3
FULLSCALE_SETTLE = 2
FULLSCALE_FRAMES = 6


def falling_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def capture_instants(time, bottom_a, bottom_b, threshold):
    edges = np.sort(np.concatenate([falling_edges(time, bottom_a, threshold),
                                    falling_edges(time, bottom_b, threshold)]))
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} captures found")
    return edges


def sine_phasor(time, values, frequency):
    """Complex amplitude of the tone at `frequency`, by least squares with an offset."""
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def held_values(time, difference, captures, frame_period):
    cycle = frame_period / CYCLES_PER_FRAME
    values = []
    for capture in captures:
        window = (time >= capture + VALID_FROM_CYCLE * cycle) & (time <= capture + VALID_TO_CYCLE * cycle)
        if np.count_nonzero(window) < 2:
            raise MeasurementError(f"no samples in the valid window after the capture at {capture:.6e} s")
        values.append(np.mean(difference[window]))
    return np.array(values)


def measured_frames(time, difference, bottom_a, bottom_b, settle_frames, frames, threshold):
    """Capture instants after the settling frames, the frame period and the held difference of each frame."""
    captures = capture_instants(time, bottom_a, bottom_b, threshold)
    if len(captures) < settle_frames + frames:
        raise MeasurementError(f"{len(captures)} captures, need {settle_frames + frames}")
    captures = captures[settle_frames:settle_frames + frames]
    frame_period = float(np.median(np.diff(captures)))
    return captures, frame_period, held_values(time, difference, captures, frame_period)


def tone_response(time, pins, captures, held, frame_period, frequency):
    """Gain and phase from the pin voltage to the sampled signal, first difference divided out.

    A frame difference d_k = y(t_k) - y(t_k-1) of a tone Y has the phasor Y * 2j sin(w T/2) exp(-j w T/2),
    so dividing by that term and by the pin phasor leaves the channel's own response.
    """
    span = (time >= captures[0] - frame_period) & (time <= captures[-1])
    pin_phasor = sine_phasor(time[span], pins[span], frequency)
    if abs(pin_phasor) == 0:
        raise MeasurementError("no tone at the input pins")

    omega = 2 * math.pi * frequency
    difference_term = 2j * math.sin(omega * frame_period / 2) * complex(math.cos(omega * frame_period / 2),
                                                                        -math.sin(omega * frame_period / 2))
    response = sine_phasor(captures, held, frequency) / (pin_phasor * difference_term)
    return abs(response), math.degrees(math.atan2(response.imag, response.real))


def fullscale_swings(time, difference, swing2, captures, frame_period):
    """Extremes of OUT2 about VREF over the full-scale frames, and of OUT about OUTREF in their valid windows."""
    cycle = frame_period / CYCLES_PER_FRAME
    span = (time >= captures[0] - frame_period) & (time <= captures[-1] + VALID_TO_CYCLE * cycle)
    valid = np.zeros_like(time, dtype=bool)
    for capture in captures:
        valid |= (time >= capture + VALID_FROM_CYCLE * cycle) & (time <= capture + VALID_TO_CYCLE * cycle)
    if not np.any(span) or not np.any(valid):
        raise MeasurementError("no samples in the full-scale frames")
    return (float(swing2[span].max()), float(swing2[span].min()),
            float(difference[valid].max()), float(difference[valid].min()))


def frame_gain(time, difference, pins, bottom_a, bottom_b, frequency, settle_frames, frames, threshold):
    captures, frame_period, held = measured_frames(time, difference, bottom_a, bottom_b, settle_frames, frames,
                                                   threshold)
    gain, phase = tone_response(time, pins, captures, held, frame_period, frequency)
    return gain, phase, frame_period


def read_record(folder, name):
    table = read_table(folder / name, ["time", "difference", "pins", "bottom_a", "bottom_b", "supply", "swing2",
                                       "acquire"])
    threshold = float(np.median(table["supply"])) / 2
    if np.any(table["acquire"] > threshold):
        raise MeasurementError("the acquire phase is still running in the measured frames")
    return table, threshold


def tone_gain(folder):
    table, threshold = read_record(folder, "frames.dat")
    captures, frame_period, held = measured_frames(table["time"], table["difference"], table["bottom_a"],
                                                   table["bottom_b"], SETTLE_FRAMES, MEASURED_FRAMES, threshold)
    gain, phase = tone_response(table["time"], table["pins"], captures, held, frame_period, TONE_HZ)
    # A reversed difference (old minus new) shows as a phase near 180 degrees.
    if abs(phase) > 90:
        raise MeasurementError(f"frame difference has the wrong sign (phase {phase:.1f} deg)")
    lines = [f"difference_{number:02d}_mv = {1000 * value:.4f}" for number, value in enumerate(held, 1)]
    lines += [f"gain_db = {20 * math.log10(gain):.4f}", f"phase_deg = {phase:.3f}",
              f"frame_us = {frame_period * 1e6:.4f}"]
    return lines


def fullscale(folder):
    table, threshold = read_record(folder, "fullscale.dat")
    captures, frame_period, held = measured_frames(table["time"], table["difference"], table["bottom_a"],
                                                   table["bottom_b"], FULLSCALE_SETTLE, FULLSCALE_FRAMES, threshold)
    gain, _ = tone_response(table["time"], table["pins"], captures, held, frame_period, FULLSCALE_HZ)
    swings = fullscale_swings(table["time"], table["difference"], table["swing2"], captures, frame_period)
    lines = [f"gain_db = {20 * math.log10(gain):.4f}"]
    lines += [f"{name}_v = {value:.5f}" for name, value in zip(["out2_max", "out2_min", "out_max", "out_min"],
                                                               swings)]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    measure = fullscale if "--fullscale" in argv else tone_gain
    folders = [argument for argument in argv if argument != "--fullscale"]
    folder = Path(folders[0] if folders else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = measure(folder)
    except MeasurementError as error:
        print(f"frames: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
