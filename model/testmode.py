# ==============================================================================
# testmode.py  test-mode records drawn from the model
# ==============================================================================
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from model import column

# ------------------------------------------------------------------------------
# Sequencer and tester timing
# ------------------------------------------------------------------------------
CLOCK       = 100e-9
WAKE_COLD   = 100       # cycles, first run after reset
GUARD       = 4         # cycles in which ready is ignored after a level change
SYNC        = 2         # ready synchroniser
READ        = 51        # injection read with its inj_rst opening cycle
SIGNAL_AT   = 1 + 14    # signal sample taken, cycles from the read's start
RESET_AT    = 1 + 34    # reset sample taken
LEVELS      = 8
LEVEL_STEP  = 0.1       # gate swing of level k is (k + 1) 0.1 V
SETTLE      = 10e-6     # tester source time constant
READY_BAND  = 0.5e-3    # tester answers ready inside this band


def schedule(reads, wait=True):
    """Sample times and the tester source error at each signal sample."""
    times, errors, levels = [], [], []
    now = WAKE_COLD*CLOCK
    source = 0.0
    for level in range(LEVELS):
        target = LEVEL_STEP*(level + 1)
        error0 = target - source
        ready = now + (SETTLE*math.log(abs(error0)/READY_BAND) if abs(error0) > READY_BAND else 0)
        seen = math.ceil(ready/CLOCK - 1e-9)*CLOCK + SYNC*CLOCK
        start = max(seen, now + GUARD*CLOCK) if wait else now + GUARD*CLOCK
        for index in range(reads):
            begin = start + index*READ*CLOCK
            signal, reset = begin + SIGNAL_AT*CLOCK, begin + RESET_AT*CLOCK
            times.append((signal, reset))
            errors.append(error0*math.exp(-(signal - now)/SETTLE))
            levels.append(level)
        now = start + reads*READ*CLOCK
        source = target
    return np.array(times), np.array(errors), np.array(levels)


# ------------------------------------------------------------------------------
# Gate noise
# ------------------------------------------------------------------------------
def gate_noise(p, times, rng):
    """Thermal and 1/f noise at the SF gate at the given times.

    The band-limited white part decorrelates within nanoseconds, so it is
    drawn at each time on its own. The 1/f part is drawn on the clock grid
    from its spectrum by an inverse FFT, and the share above the grid's
    Nyquist frequency is added as independent draws of the same variance."""
    white = rng.normal(0, math.sqrt(p.white_v2_hz*math.pi*p.corner_hz/2), times.shape)
    count = int(math.ceil(times.max()/CLOCK)) + 2
    frequency = np.fft.rfftfreq(count, CLOCK)
    density = np.zeros_like(frequency)
    density[1:] = p.flicker_v2/frequency[1:]/(1 + (frequency[1:]/p.corner_hz)**2)
    spectrum = np.sqrt(density*count/(4*CLOCK))*(rng.normal(size=frequency.size) + 1j*rng.normal(size=frequency.size))
    spectrum[0] = 0
    series = np.fft.irfft(spectrum, n=count)
    nyquist = 1/(2*CLOCK)
    above = p.flicker_v2*0.5*math.log(1 + (p.corner_hz/nyquist)**2)
    flicker = series[np.rint(times/CLOCK).astype(int)] + rng.normal(0, math.sqrt(above), times.shape)
    return white + flicker


def record(p, reads=1000, seed=1, wait=True):
    """Rows (level, programmed swing, read, CDS output) of one test run."""
    rng = np.random.default_rng(seed)
    times, errors, levels = schedule(reads, wait)
    noise = gate_noise(p, times, rng)
    swing = LEVEL_STEP*(levels + 1) - errors + noise[:, 1] - noise[:, 0]
    ktc = rng.normal(0, math.sqrt(column.kt(p)/p.cs), levels.shape) - rng.normal(0, math.sqrt(column.kt(p)/p.cr), levels.shape)
    cds = column.cds_output(p, swing) + ktc
    rows = []
    for index, level in enumerate(levels):
        rows.append((int(level), LEVEL_STEP*(level + 1), index % reads, cds[index]))
    return rows


def write(rows, path, note):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as out:
        out.write("# test-mode record of the column model, %s\n" % note)
        out.write("level,swing_v,read,cds_v\n")
        for level, swing, index, cds in rows:
            out.write("%d,%.4f,%d,%.9f\n" % (level, swing, index, cds))


def load(path):
    data = json.loads(Path(path).read_text())
    data = {key: value for key, value in data.items() if key in column.Parameters.__dataclass_fields__}
    return column.Parameters(**data)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a test-mode record drawn from the column model")
    parser.add_argument("--params", required=True, help="fitted parameters (JSON)")
    parser.add_argument("--reads", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--no-wait", action="store_true", help="first read at the guard, ready not awaited")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    p = load(args.params)
    rows = record(p, args.reads, args.seed, wait=not args.no_wait)
    write(rows, args.out, "corner %s, %d reads a level, seed %d" % (p.corner, args.reads, args.seed))
    print("model_read_noise_uv = %.2f" % (1e6*column.read_noise(p)))
    print("model_gain = %.6f" % column.gain(p))
    return 0


if __name__ == "__main__":
    sys.exit(main())
