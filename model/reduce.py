# ==============================================================================
# reduce.py  gain and read noise from a test-mode record
# ==============================================================================
"""Gain and read noise at the SF gate from a test-mode record.

The gain is the least-squares slope of the level means over the programmed
swing. Each level is modelled as a straight line over the read number, so
that slow drift of the output does not count as noise, plus an offset that
starts at each step of its mean. The read noise of a level is the sigma of
its kept reads about that model over the gain, with one degree of freedom
taken for each term of the model, and the read noise of the record is the
rms over the levels.

Reads that are not stationary within their level are found by this rule. At
each level the residuals r of the model are scaled by the robust sigma s of
the kept reads, 1.4826 x MAD of the differences of successive reads over the
square root of 2. A read is off if |r| > 6 s on its own, or if it lies in a
run of 3 or more successive reads (by read number) with |r| > 3 s on the same
side of the model. Each such group is widened over the reads beside it that
still lie more than 1 s off on the same side, which takes in the tail of a
settling transient. The model and s are then fitted again without the reads
found, until the set no longer changes. Off reads are left out of the level
mean and the sigma, and reported by level and read number. A level that
would lose more than 10 % of its reads, or keep fewer than 2, refuses the
record.

A step of the mean within a level, such as a range change of the tester
gives, is found by this rule. The score of a step in front of read k is the
least-squares size of a unit step at k added to the model, over its standard
error, with the sigma of the kept reads about the model without it. In a
level of n reads the best place is taken as a step if its score exceeds c,
set by n erfc(c/sqrt(2)) = 1e-8 (6.81 at 1000 reads, 6.91 at 2000). The step
is added to the model, every step found so far is moved to its best place
with the others in the model, and the search goes on. A step is placed at
least 20 reads from another step and from either end of its level, and only
where fewer than 3 of the 40 reads on either side are off.

The two rules apply in this order:

1. Steps are searched over all reads, up to 8 of them, with s in place of
   the sigma in the score, because a settling transient widens the sigma of
   the residuals enough to hide a step beside it.
2. Off reads are found with these steps in the model. A step that then has
   3 or more off reads among the 40 reads on either side is dropped, and
   otherwise the weakest step that no longer scores above c among the kept
   reads. The off reads are found again, starting from the kept reads, until
   no step is dropped.
3. Steps are searched among the kept reads in addition to those left, and
   step 2 is repeated.

A settling transient thus ends as excluded reads and not as a step, since a
step placed on it has off reads beside it. A step is never excluded as a run
of off reads, since it is in the model before the off reads are found.

A level with a step is split rather than refused. A range change moves the
offset of the tester and not the noise of the reads, so the segments still
measure the read noise in full. Each step is reported by level, the first
read after it and its size at the CDS output. The level mean stays the mean
of all kept reads, which is the read-weighted mean of its segments, because
the record cannot tell which side of a range change is right. A level with
more than 2 steps refuses the record, because its mean then wanders rather
than steps, and splitting it further would take that wander out of the
noise.

For stationary Gaussian noise the rule for off reads flags a read at about
2e-9 a read, and a step is found in at most 1e-8 of the levels. The score
with its own sigma has a lighter tail than a Gaussian, and every step kept
has passed that score, so the union bound over the places holds. A step that
scores below c widens the sigma of its level by less than c^2/(2n), which is
2.3 % at 1000 reads. A shift within 20 reads of either end of a level is
taken up by a step at the nearest place allowed or excluded as off reads. A
transient that settles with a time constant above about 12 reads can leave
its tail as a step beside its excluded reads. Random telegraph noise of more
than 3 s will be flagged as well, and telegraph states that last 20 reads or
more show as steps.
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

# ------------------------------------------------------------------------------
# Step rule
# ------------------------------------------------------------------------------
FALSE_STEP  = 1e-8      # a level, bound for stationary Gaussian reads
SHORTEST    = 20        # reads from a step to another or to an end
CLEARANCE   = 40        # reads each side of a step, under RUN_LENGTH off
MOST_STEPS  = 2         # a level
PROPOSED    = 8         # steps a level, first search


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
# Level model
# ------------------------------------------------------------------------------
def design(size, steps=()):
    """Columns of the level model over read position: offset, slope, and a
    unit step at each step."""
    position = np.arange(size, dtype=float)
    columns = [np.ones(size), position - position.mean()]
    columns += [(position >= step).astype(float) for step in steps]
    return np.column_stack(columns)


def residuals(values, keep, steps=()):
    """Residuals of every read from the level model fitted to the kept reads,
    their robust sigma, and the step sizes."""
    model = design(values.size, steps)
    coefficients = np.linalg.lstsq(model[keep], values[keep], rcond=None)[0]
    residual = values - model @ coefficients

    # Scale from successive differences, so that a level settling slowly
    # over all its reads cannot widen its own yardstick.
    step = np.diff(residual[keep])
    sigma = MAD_SIGMA*np.median(np.abs(step - np.median(step)))/math.sqrt(2)
    return residual, sigma, coefficients[2:]


# ------------------------------------------------------------------------------
# Stationarity
# ------------------------------------------------------------------------------
def runs(mask):
    """(first, last) index of each run of True in mask."""
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return list(zip(np.flatnonzero(edges == 1), np.flatnonzero(edges == -1) - 1))


def off_reads(residual, sigma):
    """Mask of the reads that the stationarity rule finds."""
    if sigma <= 0:
        return np.zeros(residual.size, bool)
    score = residual/sigma
    off = np.abs(score) > LONE_LIMIT
    for side in (1, -1):
        for first, last in runs(side*score > RUN_LIMIT):
            if last - first + 1 < RUN_LENGTH:
                continue
            while first > 0 and side*score[first - 1] > TAIL_LIMIT:
                first -= 1
            while last < residual.size - 1 and side*score[last + 1] > TAIL_LIMIT:
                last += 1
            off[first:last + 1] = True
    return off


def stationary(values, steps=(), keep=None):
    """Kept-read mask of one level with the given steps, in read order, the
    first fit made to the given kept reads or to all."""
    keep = np.ones(values.size, bool) if keep is None else keep
    for _ in range(PASSES):
        residual, sigma, _ = residuals(values, keep, steps)
        found = ~off_reads(residual, sigma)
        if np.array_equal(found, keep) or found.sum() < 2:
            return found
        keep = found
    return keep


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------
def step_limit(count):
    """Score that any of count Gaussian scores exceeds with probability
    FALSE_STEP at most."""
    low, high = 0.0, 40.0
    for _ in range(100):
        middle = 0.5*(low + high)
        if count*math.erfc(middle/math.sqrt(2)) > FALSE_STEP:
            low = middle
        else:
            high = middle
    return high


def clear(keep, steps):
    """Mask of the reads in front of which a step can be placed."""
    size = keep.size
    off = np.concatenate(([0], np.cumsum(~keep)))
    allowed = np.zeros(size, bool)
    inner = np.arange(SHORTEST, size - SHORTEST + 1)
    before = off[inner] - off[np.maximum(inner - CLEARANCE, 0)]
    after = off[np.minimum(inner + CLEARANCE, size)] - off[inner]
    allowed[inner] = (before < RUN_LENGTH) & (after < RUN_LENGTH)
    for step in steps:
        allowed[max(step - SHORTEST + 1, 0):step + SHORTEST] = False
    return allowed


def split_scores(values, keep, steps, sigma=None):
    """Score of a step in front of each kept read, with the given steps in
    the model, as (read index, score). The sigma is that of the residuals
    unless given."""
    index = np.flatnonzero(keep)
    kept = values[index]
    model = design(values.size, steps)[index]
    score = np.zeros(index.size)
    freedom = index.size - model.shape[1]
    if freedom < 1:
        return index, score
    inverse = np.linalg.pinv(model.T @ model)
    residual = kept - model @ (inverse @ (model.T @ kept))
    variance = residual @ residual/freedom if sigma is None else sigma**2
    if variance <= 0:
        return index, score

    # Part of a unit step in front of each kept read that the model cannot
    # take up, and the residual that the step would explain
    after = np.cumsum(model[::-1], axis=0)[::-1]
    share = after[:, 0] - np.einsum("ij,jk,ik->i", after, inverse, after)
    total = np.cumsum(residual[::-1])[::-1]
    valid = share > 1e-9*index.size
    score[valid] = total[valid]/np.sqrt(share[valid]*variance)
    return index, score


def find_steps(values, keep, steps=(), most=MOST_STEPS + 1, robust=False):
    """Read index of each step among the kept reads, added to the given
    steps one at a time while the best scores above the limit. A robust
    search scores with the robust sigma."""
    def best(others):
        sigma = residuals(values, keep, others)[1] if robust else None
        index, score = split_scores(values, keep, others, sigma)
        score = np.where(clear(keep, others)[index], np.abs(score), 0)
        if not score.size:
            return None, 0.0
        top = int(np.argmax(score))
        return int(index[top]), score[top]

    limit = step_limit(values.size)
    steps = sorted(steps)
    while len(steps) < most:
        step, score = best(steps)
        if score <= limit:
            break
        steps = sorted(steps + [step])

        # Each step moves to its best place with the others in the model
        for _ in range(PASSES):
            moved = False
            for step in list(steps):
                others = [other for other in steps if other != step]
                place, _ = best(others)
                if place is not None and place != step:
                    steps, moved = sorted(others + [place]), True
            if not moved:
                break
    return steps


def settle(values, steps, keep=None):
    """Steps and kept-read mask once every step that has off reads beside
    it or no longer scores above the limit is dropped."""
    limit = step_limit(values.size)
    while True:
        keep = stationary(values, steps, keep)
        held = [step for step in steps if clear(keep, [other for other in steps if other != step])[step]]
        if held != steps:
            steps = held
            continue
        weakest, low = None, limit
        for step in steps:
            index, score = split_scores(values, keep, [other for other in steps if other != step])
            strength = abs(score[np.searchsorted(index, step)])
            if strength <= low:
                weakest, low = step, strength
        if weakest is None:
            return steps, keep
        steps = [step for step in steps if step != weakest]


def segment(values):
    """Steps {read index: size} and kept-read mask of one level."""
    # A transient widens the sigma of the residuals enough to hide a step
    # beside it, so the first search scores with the robust sigma.
    steps = find_steps(values, np.ones(values.size, bool), most=PROPOSED, robust=True)
    steps, keep = settle(values, steps)
    steps, keep = settle(values, find_steps(values, keep, steps), keep)
    if not steps or keep.sum() < 3 + len(steps):
        return dict.fromkeys(steps, math.nan), keep
    _, _, sizes = residuals(values, keep, steps)
    return dict(zip(steps, sizes.tolist())), keep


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
    used to name excluded reads and steps."""
    order = sorted(levels)
    swing = np.array([levels[level][0] for level in order])
    if np.ptp(swing) <= 0:
        raise RecordError("every level has the same swing")

    kept, excluded, stepped = {}, {}, {}
    for level in order:
        entry = levels[level]
        values = np.asarray(entry[1], float)
        numbers = list(entry[2]) if len(entry) > 2 else list(range(values.size))
        steps, keep = segment(values)
        named = [(numbers[index], size) for index, size in steps.items()]
        if len(steps) > MOST_STEPS:
            raise RecordError("level %d: %d steps of the mean (at reads %s), record refused"
                              % (level, len(steps), ", ".join("%d" % number for number, _ in named)))
        off = [numbers[index] for index in np.flatnonzero(~keep)]
        if keep.sum() < 2 or len(off) > MOST_OFF*values.size:
            raise RecordError("level %d: %d of %d reads not stationary (reads %s), record refused"
                              % (level, len(off), values.size, spans(off)))
        if off:
            excluded[level] = off
        if named:
            stepped[level] = named
        kept[level] = values, keep, list(steps)

    means = np.array([np.mean(values[keep]) for values, keep, _ in kept.values()])
    slope, intercept = np.polyfit(swing, means, 1)
    if slope == 0:
        raise RecordError("zero gain")

    noise = {}
    for level in order:
        values, keep, steps = kept[level]
        residual, _, _ = residuals(values, keep, steps)
        noise[level] = math.sqrt(np.sum(residual[keep]**2)/(keep.sum() - 2 - len(steps)))/abs(slope)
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
        "steps": stepped,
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
    for level, steps in result["steps"].items():
        for number, size in steps:
            print("warning: level %d, step of %+.3f mV at read %d, level split" % (level, 1e3*size, number), file=sys.stderr)
    print("gain = %.6f" % result["gain"])
    print("offset_mv = %.4f" % (1e3*result["offset_v"]))
    for level, value in result["noise_v"].items():
        print("noise_level_%d_uv = %.2f" % (level, 1e6*value))
    print("read_noise_uv = %.2f" % (1e6*result["read_noise_v"]))
    print("worst_level = %d" % result["worst_level"])
    print("worst_noise_uv = %.2f" % (1e6*result["worst_noise_v"]))
    print("max_dev_mv = %.4f" % (1e3*result["max_dev_v"]))
    print("excluded_reads = %d" % sum(len(numbers) for numbers in result["excluded"].values()))
    print("steps = %d" % sum(len(steps) for steps in result["steps"].values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
