# ==============================================================================
# reduce.py  gain and read noise from a test-mode record
# ==============================================================================
import argparse
import math
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("level", "swing_v", "read", "cds_v")


class RecordError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def read(path):
    """Reads of a record as {level: (swing, [cds, ...])}. Lines starting with
    # are comments; the first other line names the columns."""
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
            level, read_index = int(fields[0]), int(fields[2])
            swing, cds = float(fields[1]), float(fields[3])
        except ValueError:
            raise RecordError("%s:%d: unreadable line '%s'" % (path, number, line)) from None
        if not (math.isfinite(swing) and math.isfinite(cds)):
            raise RecordError("%s:%d: value not finite" % (path, number))
        if level in levels and levels[level][0] != swing:
            raise RecordError("%s:%d: level %d changes its swing" % (path, number, level))
        levels.setdefault(level, (swing, []))[1].append(cds)
    if len(levels) < 2:
        raise RecordError("%s: %d level, at least 2 needed for a gain" % (path, len(levels)))
    for level, (_, reads) in levels.items():
        if len(reads) < 2:
            raise RecordError("%s: level %d has %d read, at least 2 needed for a sigma" % (path, level, len(reads)))
    return levels


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------
def reduce(levels):
    """Gain as the least-squares slope of the level means over the swing, and
    read noise at each level as the temporal sigma over the gain."""
    order = sorted(levels)
    swing = np.array([levels[level][0] for level in order])
    means = np.array([np.mean(levels[level][1]) for level in order])
    if np.ptp(swing) <= 0:
        raise RecordError("every level has the same swing")
    slope, intercept = np.polyfit(swing, means, 1)
    if slope == 0:
        raise RecordError("zero gain")
    noise = {level: np.std(levels[level][1], ddof=1)/abs(slope) for level in order}
    worst = max(order, key=lambda level: noise[level])
    return {
        "gain": slope,
        "offset_v": intercept,
        "noise_v": noise,
        "read_noise_v": math.sqrt(np.mean([value**2 for value in noise.values()])),
        "worst_level": worst,
        "worst_noise_v": noise[worst],
        "max_dev_v": float(np.max(np.abs(means - (slope*swing + intercept)))),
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
    print("gain = %.6f" % result["gain"])
    print("offset_mv = %.4f" % (1e3*result["offset_v"]))
    for level, value in result["noise_v"].items():
        print("noise_level_%d_uv = %.2f" % (level, 1e6*value))
    print("read_noise_uv = %.2f" % (1e6*result["read_noise_v"]))
    print("worst_level = %d" % result["worst_level"])
    print("worst_noise_uv = %.2f" % (1e6*result["worst_noise_v"]))
    print("max_dev_mv = %.4f" % (1e3*result["max_dev_v"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
