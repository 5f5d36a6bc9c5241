# ==============================================================================
# reduce.py  gain and read noise from a test-mode record
# ==============================================================================
"""Gain and read noise at the SF gate from a test-mode record.

The gain is the least-squares slope of the level means over the programmed
swing. At each level a straight line over the read number is removed, so that
slow drift of the output does not count as noise, and the read noise of the
level is the sigma of what is left over the gain.

Reads that are not stationary within their level are found first, by this
rule. At each level the residuals r of the line are scaled by the robust
sigma s of the kept reads, 1.4826 x MAD of the differences of successive
reads over the square root of 2. A read is off if |r| > 6 s on its
own, or if it lies in a run of 3 or more successive reads (by read number)
with |r| > 3 s on the same side of the line. Each such group is widened over
the reads beside it that still lie more than 1 s off on the same side, which
takes in the tail of a settling transient. The line and s are then fitted
again without the reads found, until the set no longer changes. Off reads are
left out of the level mean and the sigma, and reported by level and read
number. A level that would lose more than 10 % of its reads, or keep fewer
than 2, refuses the record.

For stationary Gaussian noise the rule flags a read at about 2e-9 a read.
Random telegraph noise of more than 3 s will be flagged as well.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("level", "swing_v", "read", "cds_v")

# ------------------------------------------------------------------------------
# Stationarity rule
# ------------------------------------------------------------------------------
MAD_SIGMA   = 1.4826    # MAD to sigma, Gaussian
LONE_LIMIT  = 6.0       # sigma, a single read
RUN_LIMIT   = 3.0       # sigma, every read of a run
RUN_LENGTH  = 3         # successive reads on one side
TAIL_LIMIT  = 1.0       # sigma, reads that widen a group
MOST_OFF    = 0.10      # share of a level's reads
PASSES      = 10


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def read(path):
    """Reads of a record as {level: (swing, [cds, ...], [read, ...])}, each
    level in read-number order. Lines starting with # are comments, and the
    first other line names the columns."""
    path = Path(path)
    if not path.is_file():
        raise RecordError("%s: no such record" % path)
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise RecordError("%s: empty record" % path)
    header = [name.strip() for name in lines[0][1].split(",")]
    if tuple(header) != COLUMNS:
        raise RecordError("%s:%d: columns %s, expected %s" % (path, lines[0][0], ",".join(header), ",".join(COLUMNS)))

    levels = {}
    for number, line in lines[1:]:
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise RecordError("%s:%d: %d fields, expected %d" % (path, number, len(fields), len(COLUMNS)))
        try:
            level, read_number = int(fields[0]), int(fields[2])
            swing, cds = float(fields[1]), float(fields[3])
        except ValueError:
            raise RecordError("%s:%d: unreadable line '%s'" % (path, number, line)) from None
        if not (math.isfinite(swing) and math.isfinite(cds)):
            raise RecordError("%s:%d: value not finite" % (path, number))
        if level in levels and levels[level][0] != swing:
            raise RecordError("%s:%d: level %d changes its swing" % (path, number, level))
        entry = levels.setdefault(level, (swing, {}))
        if read_number in entry[1]:
            raise RecordError("%s:%d: level %d has read %d twice" % (path, number, level, read_number))
        entry[1][read_number] = cds

    if len(levels) < 2:
        raise RecordError("%s: %d level, at least 2 needed for a gain" % (path, len(levels)))
    for level, (_, reads) in levels.items():
        if len(reads) < 2:
            raise RecordError("%s: level %d has %d read, at least 2 needed for a sigma" % (path, level, len(reads)))
    return {level: (swing, [reads[n] for n in sorted(reads)], sorted(reads))
            for level, (swing, reads) in levels.items()}


# ------------------------------------------------------------------------------
# Stationarity
# ------------------------------------------------------------------------------
def runs(mask):
    """(first, last) index of each run of True in mask."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def residuals(values, keep):
    """Residuals from the line over read position fitted to the kept reads,
    and their robust sigma."""
    position = np.arange(values.size)
    slope, intercept = np.polyfit(position[keep], values[keep], 1)
    residual = values - (slope*position + intercept)

    # Scale from successive differences, so that a level settling slowly
    # over all its reads cannot widen its own yardstick.
    step = np.diff(residual[keep])
    sigma = MAD_SIGMA*np.median(np.abs(step - np.median(step)))/math.sqrt(2)
    return residual, sigma


def off_reads(values, residual, sigma):
    """Mask of the reads that the stationarity rule finds."""
    if sigma <= 0:
        return np.zeros(values.size, bool)
    score = residual/sigma
    off = np.abs(score) > LONE_LIMIT
    for side in (1, -1):
        for first, last in runs(side*score > RUN_LIMIT):
            if last - first + 1 < RUN_LENGTH:
                continue
            while first > 0 and side*score[first - 1] > TAIL_LIMIT:
                first -= 1
            while last < values.size - 1 and side*score[last + 1] > TAIL_LIMIT:
                last += 1
            off[first:last + 1] = True
    return off


def stationary(values):
    """Kept-read mask of one level, in read order."""
    keep = np.ones(values.size, bool)
    for _ in range(PASSES):
        residual, sigma = residuals(values, keep)
        found = ~off_reads(values, residual, sigma)
        if np.array_equal(found, keep) or found.sum() < 2:
            return found
        keep = found
    return keep


def spans(numbers):
    """Read numbers as 'a to b' spans."""
    text, numbers = [], sorted(numbers)
    start = previous = numbers[0]
    for number in numbers[1:] + [None]:
        if number is not None and number == previous + 1:
            previous = number
            continue
        text.append("%d" % start if start == previous else "%d to %d" % (start, previous))
        if number is not None:
            start = previous = number
    return ", ".join(text)


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------
def reduce(levels):
    """Gain, offset and read noise of {level: (swing, [cds, ...])} with the
    reads of each level in read order. A third entry, the read numbers, is
    used to name excluded reads."""
    order = sorted(levels)
    swing = np.array([levels[level][0] for level in order])
    if np.ptp(swing) <= 0:
        raise RecordError("every level has the same swing")

    kept, excluded = {}, {}
    for level in order:
        entry = levels[level]
        values = np.asarray(entry[1], float)
        numbers = list(entry[2]) if len(entry) > 2 else list(range(values.size))
        keep = stationary(values)
        off = [numbers[index] for index in np.flatnonzero(~keep)]
        if keep.sum() < 2 or len(off) > MOST_OFF*values.size:
            raise RecordError("level %d: %d of %d reads not stationary (reads %s), record refused"
                              % (level, len(off), values.size, spans(off)))
        if off:
            excluded[level] = off
        kept[level] = values[keep], np.flatnonzero(keep)

    means = np.array([np.mean(kept[level][0]) for level in order])
    slope, intercept = np.polyfit(swing, means, 1)
    if slope == 0:
        raise RecordError("zero gain")

    noise = {}
    for level in order:
        values, position = kept[level]
        trend = np.polyval(np.polyfit(position, values, 1), position)
        noise[level] = np.std(values - trend, ddof=2)/abs(slope)
    worst = max(order, key=lambda level: noise[level])
    return {
        "gain": slope,
        "offset_v": intercept,
        "noise_v": noise,
        "read_noise_v": math.sqrt(np.mean([value**2 for value in noise.values()])),
        "worst_level": worst,
        "worst_noise_v": noise[worst],
        "max_dev_v": float(np.max(np.abs(means - (slope*swing + intercept)))),
        "excluded": excluded,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain and read noise at the SF gate from a test-mode record")
    parser.add_argument("record")
    args = parser.parse_args(argv)
    try:
        result = reduce(read(args.record))
    except RecordError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1

    for level, numbers in result["excluded"].items():
        print("warning: level %d, reads %s not stationary, excluded" % (level, spans(numbers)), file=sys.stderr)
    print("gain = %.6f" % result["gain"])
    print("offset_mv = %.4f" % (1e3*result["offset_v"]))
    for level, value in result["noise_v"].items():
        print("noise_level_%d_uv = %.2f" % (level, 1e6*value))
    print("read_noise_uv = %.2f" % (1e6*result["read_noise_v"]))
    print("worst_level = %d" % result["worst_level"])
    print("worst_noise_uv = %.2f" % (1e6*result["worst_noise_v"]))
    print("max_dev_mv = %.4f" % (1e3*result["max_dev_v"]))
    print("excluded_reads = %d" % sum(len(numbers) for numbers in result["excluded"].values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
