import re

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def units(pattern):
    text = (ROOT / "cells" / "preamp.sp").read_text()
    return len(re.findall(pattern, text, re.M))


def test_testmode_uses_the_design_capacitor_ratio_of_the_preamplifier():
    deck = (ROOT / "benches" / "testmode.sp").read_text()
    ratio = re.search(r"^let ctest_over_cin = (\d+)/(\d+)$", deck, re.M)
    assert ratio, "the testmode deck states no capacitor ratio"
    assert int(ratio.group(1)) == units(r"^xctest\d* neg ")
    assert int(ratio.group(2)) == units(r"^xcin_n\d+ in neg ")
    assert units(r"^xcin_n\d+ in neg ") == units(r"^xcin_p\d+ ref pos ")


def test_benches_wait_for_the_sequencer_acquire_phase():
    rtl = (ROOT / "rtl" / "sequencer.sv").read_text()
    count = re.search(r"ACQUIRE_CYCLES\s*=\s*13'd(\d+);", rtl)
    assert count, "the sequencer states no acquire count"
    include = (ROOT / "benches" / "include" / "channel_bench.sp").read_text()
    stated = re.search(r"^\.param acquire_cycles=(\d+)$", include, re.M)
    assert stated, "the bench include states no acquire count"
    assert int(stated.group(1)) == int(count.group(1))


@pytest.mark.parametrize("bench, frames", [("frames", 19), ("fullscale", 8)])
def test_tone_benches_save_their_frames_after_the_acquire_phase(bench, frames):
    include = (ROOT / "benches" / "include" / "channel_bench.sp").read_text()
    cycles = int(re.search(r"^\.param acquire_cycles=(\d+)$", include, re.M).group(1))
    period = 312.5e-9
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    release = float(re.search(r"^\.param release_at=([\d.]+)u$", deck, re.M).group(1)) * 1e-6
    assert re.search(r"^\.param strobe_at=\{acquire_end \+ 32\*period \+ period/2\}$", deck, re.M)
    strobe_at = (int(release / period) + 131 + cycles + 32.5) * period
    stop, start = re.search(r"^tran 50n ([\d.]+)u ([\d.]+)u$", deck, re.M).groups()
    assert float(start) * 1e-6 == pytest.approx(strobe_at - 5e-6, abs=1e-12)
    assert float(stop) * 1e-6 == pytest.approx(strobe_at + ((frames - 1) * 128 + 64) * period, abs=1e-12)
