# ==============================================================================
# test_reduce.py  test-mode record reduction
# ==============================================================================
import numpy as np
import pytest

from model import reduce

GAIN = 1.6
OFFSET = 0.01
NOISE = 150e-6
SWINGS = [0.1*(level + 1) for level in range(8)]
READS = 2000


def settling(reads, first, size, ratio=0.6):
    """Gate error of a source that is size off at read first and closes by
    ratio a read, as a 10 us source does over 5.1 us reads."""
    error = np.zeros(reads)
    error[first:] = size*ratio**np.arange(reads - first)
    return error


def write_record(path, gain=GAIN, noise=None, reads=READS, seed=3, descending=False,
                 drift=0.0, error=None):
    """Synthetic record. drift is the output's drift a read over the whole
    run, and error(level, step) the gate error of each read of a level after
    a level step of the given size."""
    noise = noise or [NOISE]*8
    rng = np.random.default_rng(seed)
    order = list(range(8))[::-1] if descending else list(range(8))
    lines = ["# synthetic record", "level,swing_v,read,cds_v"]
    previous = 0.0
    for count, level in enumerate(order):
        swing = SWINGS[level]
        gate = swing + rng.normal(0, noise[level], reads)
        if error is not None:
            gate -= error(level, swing - previous)
        time = count*reads + np.arange(reads)
        values = gain*gate + OFFSET + drift*time
        lines += ["%d,%.4f,%d,%.9f" % (level, swing, index, value) for index, value in enumerate(values)]
        previous = swing
    path.write_text("\n".join(lines) + "\n")
    return path


def reduced(path):
    return reduce.reduce(reduce.read(path))


# ------------------------------------------------------------------------------
# Known gain and noise
# ------------------------------------------------------------------------------
def test_gain_and_noise_come_back(tmp_path):
    result = reduced(write_record(tmp_path / "r.csv"))
    assert result["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert result["offset_v"] == pytest.approx(OFFSET, abs=1e-5)
    for value in result["noise_v"].values():
        assert value == pytest.approx(NOISE, rel=0.08)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert result["excluded"] == {}
    assert result["steps"] == {}


def test_negative_gain_keeps_its_sign(tmp_path):
    result = reduced(write_record(tmp_path / "r.csv", gain=-GAIN))
    assert result["gain"] == pytest.approx(-GAIN, rel=1e-3)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)


def test_noise_is_referred_through_the_gain(tmp_path):
    low = reduced(write_record(tmp_path / "a.csv", gain=GAIN))
    high = reduced(write_record(tmp_path / "b.csv", gain=2*GAIN))
    assert high["gain"] == pytest.approx(2*low["gain"], rel=1e-3)
    assert high["read_noise_v"] == pytest.approx(low["read_noise_v"], rel=1e-6)


def test_lines_in_any_order(tmp_path):
    path = write_record(tmp_path / "r.csv")
    before = reduced(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[:1:-1]) + "\n")
    after = reduced(path)
    assert after["gain"] == pytest.approx(before["gain"], rel=1e-9)
    assert after["read_noise_v"] == pytest.approx(before["read_noise_v"], rel=1e-9)


def test_drifting_output(tmp_path):
    """4 mV of drift over the run, 0.5 mV a level, twice the output noise."""
    result = reduced(write_record(tmp_path / "r.csv", drift=0.5e-3/READS))
    assert result["gain"] == pytest.approx(GAIN, rel=0.01)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert result["excluded"] == {}
    assert result["steps"] == {}


def test_descending_levels(tmp_path):
    result = reduced(write_record(tmp_path / "r.csv", descending=True, drift=0.5e-3/READS))
    assert result["gain"] == pytest.approx(GAIN, rel=0.01)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert result["excluded"] == {}
    assert result["steps"] == {}


@pytest.mark.parametrize("seed", range(10))
def test_stationary_records_lose_no_read(tmp_path, seed):
    result = reduced(write_record(tmp_path / "r.csv", seed=seed))
    assert result["excluded"] == {}
    assert result["steps"] == {}


@pytest.mark.parametrize("seed", range(10, 20))
def test_short_stationary_records_show_no_step(tmp_path, seed):
    result = reduced(write_record(tmp_path / "r.csv", seed=seed, reads=1000, drift=0.5e-3/1000))
    assert result["steps"] == {}
    assert result["excluded"] == {}


# ------------------------------------------------------------------------------
# Worst level, unequal noise in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_level(tmp_path, order):
    noise = [100e-6 + 40e-6*level for level in range(8)][::order]
    result = reduced(write_record(tmp_path / "r.csv", noise=noise))
    assert result["worst_level"] == (7 if order == 1 else 0)
    assert result["worst_noise_v"] == pytest.approx(380e-6, rel=0.08)


# ------------------------------------------------------------------------------
# Reads that are not stationary
# ------------------------------------------------------------------------------
# The tester source of a level step is still 83 % of the step off at the
# first signal sample when the sequencer does not wait for ready.
def unsettled_start(level, step):
    return settling(READS, 0, 0.83*step)


def unsettled_middle(level, step):
    return settling(READS, 1000, 20e-3)


def unsettled_end(level, step):
    return settling(READS, 0, 30e-3)[::-1]


@pytest.mark.parametrize("descending", [False, True])
def test_unsettled_start_of_each_level(tmp_path, descending):
    path = write_record(tmp_path / "r.csv", error=unsettled_start, descending=descending)
    result = reduced(path)
    assert result["gain"] == pytest.approx(GAIN, rel=0.01)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert sorted(result["excluded"]) == list(range(8))
    for numbers in result["excluded"].values():
        assert numbers[0] == 0 and numbers == list(range(len(numbers)))
        assert 8 <= len(numbers) <= 20
    assert result["steps"] == {}


def test_unsettled_in_the_middle(tmp_path):
    result = reduced(write_record(tmp_path / "r.csv", error=unsettled_middle))
    assert result["gain"] == pytest.approx(GAIN, rel=0.01)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert sorted(result["excluded"]) == list(range(8))
    for numbers in result["excluded"].values():
        assert 995 <= numbers[0] <= 1000 and numbers == list(range(numbers[0], numbers[0] + len(numbers)))
        assert 1008 <= numbers[-1] <= 1020
    assert result["steps"] == {}


def test_unsettled_at_the_end(tmp_path):
    result = reduced(write_record(tmp_path / "r.csv", error=unsettled_end))
    assert result["gain"] == pytest.approx(GAIN, rel=0.01)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    for numbers in result["excluded"].values():
        assert numbers[-1] == READS - 1 and numbers == list(range(READS - len(numbers), READS))
    assert result["steps"] == {}


def test_unsettled_one_level_drifting(tmp_path):
    def error(level, step):
        return settling(READS, 0, 0.83*step) if level == 5 else np.zeros(READS)
    result = reduced(write_record(tmp_path / "r.csv", error=error, drift=0.5e-3/READS))
    assert list(result["excluded"]) == [5]
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)


def test_slow_settling_is_excluded_not_split(tmp_path):
    def error(level, step):
        return settling(READS, 0, 50e-3, ratio=0.9) if level == 4 else np.zeros(READS)
    result = reduced(write_record(tmp_path / "r.csv", error=error))
    assert list(result["excluded"]) == [4]
    assert result["excluded"][4][0] == 0
    assert result["steps"] == {}
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)


def test_level_that_never_settles_is_refused(tmp_path):
    def error(level, step):
        return settling(READS, 0, 50e-3, ratio=0.999) if level == 3 else np.zeros(READS)
    with pytest.raises(reduce.RecordError, match="level 3: .* reads not stationary .*refused"):
        reduced(write_record(tmp_path / "r.csv", error=error))


def test_lone_read_far_off(tmp_path):
    def error(level, step):
        glitch = np.zeros(READS)
        glitch[700] = 5e-3 if level == 2 else 0
        return glitch
    result = reduced(write_record(tmp_path / "r.csv", error=error))
    assert result["excluded"] == {2: [700]}
    assert result["steps"] == {}
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)


def test_command_names_the_excluded_reads(tmp_path, capsys):
    assert reduce.main([str(write_record(tmp_path / "r.csv", error=unsettled_start))]) == 0
    captured = capsys.readouterr()
    assert "warning: level 0, reads 0 to " in captured.err
    assert "not stationary, excluded" in captured.err
    assert "excluded_reads = " in captured.out


# ------------------------------------------------------------------------------
# Steps of the mean
# ------------------------------------------------------------------------------
# Step sizes are at the CDS output, where the read noise is GAIN x NOISE,
# 0.24 mV. A read named is the first read after the step.
SIZES = [0.3e-3, 1e-3, 5e-3]
PLACES = [0.1, 0.5, 0.9]
SLACK = {0.3e-3: 15, 1e-3: 1, 5e-3: 0}    # reads between the step and the read named


def shift(level, read, size, reads=READS):
    """Gate error that moves the output of one level by size from read on."""
    def error(this, step):
        gate = np.zeros(reads)
        if this == level:
            gate[read:] = -size/GAIN
        return gate
    return error


def expected_gain(level, read, size, reads=READS):
    """Slope through level means that take in both sides of the step."""
    means = GAIN*np.array(SWINGS) + OFFSET
    means[level] += size*(reads - read)/reads
    return np.polyfit(SWINGS, means, 1)[0]


@pytest.fixture(scope="module")
def unstepped(tmp_path_factory):
    return reduced(write_record(tmp_path_factory.mktemp("plain") / "r.csv"))


@pytest.mark.parametrize("level", [2, 5])
@pytest.mark.parametrize("place", PLACES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("size", SIZES)
def test_step_is_named_and_split_off(tmp_path, unstepped, level, place, sign, size):
    read = int(place*READS)
    result = reduced(write_record(tmp_path / "r.csv", error=shift(level, read, sign*size)))
    assert result["gain"] == pytest.approx(expected_gain(level, read, sign*size), rel=1e-4)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert result["noise_v"][level] == pytest.approx(unstepped["noise_v"][level], rel=0.01)
    assert result["excluded"] == {}
    assert list(result["steps"]) == [level]
    [(number, found)] = result["steps"][level]
    assert abs(number - read) <= SLACK[size]
    assert found == pytest.approx(sign*size, abs=0.1e-3)


@pytest.mark.parametrize("read", [100, 900])
def test_small_step_in_a_short_record(tmp_path, read):
    path = write_record(tmp_path / "r.csv", reads=1000, error=shift(4, read, -0.3e-3, reads=1000))
    result = reduced(path)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert list(result["steps"]) == [4]
    [(number, found)] = result["steps"][4]
    assert abs(number - read) <= SLACK[0.3e-3]
    assert found == pytest.approx(-0.3e-3, abs=0.1e-3)


def test_step_below_the_noise_changes_nothing(tmp_path):
    result = reduced(write_record(tmp_path / "r.csv", error=shift(3, READS//2, 0.05e-3)))
    assert result["steps"] == {}
    assert result["gain"] == pytest.approx(GAIN, rel=1e-3)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    for value in result["noise_v"].values():
        assert value == pytest.approx(NOISE, rel=0.08)


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("order", [1, -1])
def test_step_in_the_quietest_level_is_not_the_worst(tmp_path, order, descending):
    noise = [100e-6 + 40e-6*level for level in range(8)][::order]
    quiet = 0 if order == 1 else 7
    path = write_record(tmp_path / "r.csv", noise=noise, descending=descending,
                        error=shift(quiet, READS//2, 5e-3))
    result = reduced(path)
    assert result["worst_level"] == 7 - quiet
    assert result["worst_noise_v"] == pytest.approx(380e-6, rel=0.08)
    assert result["noise_v"][quiet] == pytest.approx(100e-6, rel=0.08)
    assert [number for number, _ in result["steps"][quiet]] == [READS//2]


@pytest.mark.parametrize("descending", [False, True])
@pytest.mark.parametrize("place", PLACES)
def test_step_beside_unsettled_starts(tmp_path, place, descending):
    read = int(place*READS)
    def error(level, step):
        return unsettled_start(level, step) + shift(5, read, 1e-3)(level, step)
    result = reduced(write_record(tmp_path / "r.csv", error=error, descending=descending))
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)
    assert sorted(result["excluded"]) == list(range(8))
    for numbers in result["excluded"].values():
        assert numbers[0] == 0 and numbers == list(range(len(numbers)))
        assert 8 <= len(numbers) <= 20
    assert [number for number, _ in result["steps"][5]] == [read]
    assert list(result["steps"]) == [5]


def test_short_shift_is_excluded_not_split(tmp_path):
    def error(level, step):
        gate = np.zeros(READS)
        gate[1000:1010] = -5e-3/GAIN if level == 3 else 0
        return gate
    result = reduced(write_record(tmp_path / "r.csv", error=error))
    assert result["excluded"] == {3: list(range(1000, 1010))}
    assert result["steps"] == {}
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)


def test_shift_and_return_gives_two_steps(tmp_path):
    def error(level, step):
        gate = np.zeros(READS)
        gate[600:1000] = -2e-3/GAIN if level == 2 else 0
        return gate
    result = reduced(write_record(tmp_path / "r.csv", error=error))
    assert [number for number, _ in result["steps"][2]] == [600, 1000]
    assert [found for _, found in result["steps"][2]] == pytest.approx([2e-3, -2e-3], abs=0.1e-3)
    assert result["read_noise_v"] == pytest.approx(NOISE, rel=0.01)


def test_wandering_mean_is_refused(tmp_path):
    def error(level, step):
        gate = np.zeros(READS)
        if level == 3:
            for read, size in [(400, 1e-3), (800, -1e-3), (1200, 1e-3), (1600, -1e-3)]:
                gate[read:] -= size/GAIN
        return gate
    with pytest.raises(reduce.RecordError, match="level 3: .* steps of the mean .*refused"):
        reduced(write_record(tmp_path / "r.csv", error=error))


def test_command_names_the_step(tmp_path, capsys):
    assert reduce.main([str(write_record(tmp_path / "r.csv", error=shift(5, 1000, 1e-3)))]) == 0
    captured = capsys.readouterr()
    assert "warning: level 5, step of +1.0" in captured.err
    assert "mV at read 1000, level split" in captured.err
    assert "steps = 1" in captured.out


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


def test_read_twice(tmp_path):
    path = write_record(tmp_path / "r.csv")
    path.write_text(path.read_text().replace("3,0.4000,7,", "3,0.4000,6,", 1))
    with pytest.raises(reduce.RecordError, match="read 6 twice"):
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
