# ==============================================================================
# test_reduce.py  test-mode record reduction
# ==============================================================================
import numpy as np
import pytest

from model import reduce

GAIN = 1.6
OFFSET = 0.01
SWINGS = [0.1*(level + 1) for level in range(8)]


def write_record(path, gain=GAIN, noise=None, reads=2000, seed=3):
    noise = noise or [150e-6]*8
    rng = np.random.default_rng(seed)
    lines = ["# synthetic record", "level,swing_v,read,cds_v"]
    for level, swing in enumerate(SWINGS):
        values = gain*(swing + rng.normal(0, noise[level], reads)) + OFFSET
        lines += ["%d,%.4f,%d,%.9f" % (level, swing, index, value) for index, value in enumerate(values)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known gain and noise
# ------------------------------------------------------------------------------
def test_gain_and_noise_come_back(tmp_path):
    result = reduce.reduce(reduce.read(write_record(tmp_path / "r.csv")))
    assert result["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert result["offset_v"] == pytest.approx(OFFSET, abs=1e-5)
    for value in result["noise_v"].values():
        assert value == pytest.approx(150e-6, rel=0.08)
    assert result["read_noise_v"] == pytest.approx(150e-6, rel=0.03)


def test_negative_gain_keeps_its_sign(tmp_path):
    result = reduce.reduce(reduce.read(write_record(tmp_path / "r.csv", gain=-GAIN)))
    assert result["gain"] == pytest.approx(-GAIN, rel=1e-3)
    assert result["read_noise_v"] == pytest.approx(150e-6, rel=0.03)


def test_noise_is_referred_through_the_gain(tmp_path):
    low = reduce.reduce(reduce.read(write_record(tmp_path / "a.csv", gain=GAIN)))
    high = reduce.reduce(reduce.read(write_record(tmp_path / "b.csv", gain=2*GAIN)))
    assert high["gain"] == pytest.approx(2*low["gain"], rel=1e-3)
    assert high["read_noise_v"] == pytest.approx(low["read_noise_v"], rel=1e-6)


def test_levels_in_any_line_order(tmp_path):
    path = write_record(tmp_path / "r.csv")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    result = reduce.reduce(reduce.read(path))
    assert result["gain"] == pytest.approx(GAIN, rel=1e-3)


# ------------------------------------------------------------------------------
# Worst level, unequal noise in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_level(tmp_path, order):
    noise = [100e-6 + 40e-6*level for level in range(8)][::order]
    result = reduce.reduce(reduce.read(write_record(tmp_path / "r.csv", noise=noise)))
    assert result["worst_level"] == (7 if order == 1 else 0)
    assert result["worst_noise_v"] == pytest.approx(380e-6, rel=0.08)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------
def test_missing_record(tmp_path):
    with pytest.raises(reduce.RecordError, match="no such record"):
        reduce.read(tmp_path / "none.csv")


def test_empty_record(tmp_path):
    path = tmp_path / "r.csv"
    path.write_text("# nothing\n\n")
    with pytest.raises(reduce.RecordError, match="empty"):
        reduce.read(path)


def test_garbled_line(tmp_path):
    path = write_record(tmp_path / "r.csv")
    path.write_text(path.read_text().replace("3,0.4000,7,", "3,0.4000,seven,", 1))
    with pytest.raises(reduce.RecordError, match="unreadable"):
        reduce.read(path)


def test_wrong_columns(tmp_path):
    path = tmp_path / "r.csv"
    path.write_text("level,read,cds_v\n0,0,0.1\n")
    with pytest.raises(reduce.RecordError, match="columns"):
        reduce.read(path)


def test_one_level_has_no_gain(tmp_path):
    path = tmp_path / "r.csv"
    path.write_text("level,swing_v,read,cds_v\n0,0.1,0,0.16\n0,0.1,1,0.17\n")
    with pytest.raises(reduce.RecordError, match="at least 2"):
        reduce.read(path)


def test_command_fails_on_a_bad_record(tmp_path, capsys):
    assert reduce.main([str(tmp_path / "none.csv")]) == 1
    assert "error:" in capsys.readouterr().err


def test_command_prints_gain_and_noise(tmp_path, capsys):
    assert reduce.main([str(write_record(tmp_path / "r.csv"))]) == 0
    out = capsys.readouterr().out
    assert "gain = 1.6" in out and "read_noise_uv = " in out
