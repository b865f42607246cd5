import pytest

from merframe.offset import main, worst_signed
from merframe.records import MeasurementError

CLEAN = {"offset_a_mv": 0.25, "offset_b_mv": -0.61, "carry_a_mv": 0.4, "carry_b_mv": -0.3}


def write_log(folder, figures):
    lines = [f"{name} = {value}" for name, value in figures.items()]
    lines += ["range_high_mv = 359.8", "range_low_mv = -359.8"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_worst_in_both_orders():
    assert worst_signed([0.3, -0.7]) == -0.7
    assert worst_signed([-0.7, 0.3]) == -0.7
    assert worst_signed([0.9, -0.2]) == 0.9
    assert worst_signed([-0.2, 0.9]) == 0.9


def test_empty_fails():
    with pytest.raises(MeasurementError):
        worst_signed([])


def test_main(tmp_path, capsys):
    write_log(tmp_path, CLEAN)
    assert main([str(tmp_path)]) == 0
    assert "offset_mv = -0.6100" in capsys.readouterr().out


@pytest.mark.parametrize("read, value", [("carry_a_mv", 1.35), ("carry_b_mv", -1.35)])
def test_carry_read_is_worst(tmp_path, capsys, read, value):
    write_log(tmp_path, {**CLEAN, read: value})
    assert main([str(tmp_path)]) == 0
    assert f"offset_mv = {value:.4f}" in capsys.readouterr().out


def test_range_reads_left_out(tmp_path, capsys):
    write_log(tmp_path, CLEAN)
    main([str(tmp_path)])
    assert "359" not in capsys.readouterr().out


@pytest.mark.parametrize("read", list(CLEAN))
def test_missing_read_fails(tmp_path, read):
    figures = dict(CLEAN)
    del figures[read]
    write_log(tmp_path, figures)
    assert main([str(tmp_path)]) == 1


def test_nan_fails(tmp_path):
    write_log(tmp_path, {**CLEAN, "carry_b_mv": "nan"})
    assert main([str(tmp_path)]) == 1


def test_missing_log_fails(tmp_path):
    assert main([str(tmp_path)]) == 1
