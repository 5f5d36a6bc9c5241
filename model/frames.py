# ==============================================================================
# frames.py  model against the pixel reads of frames in a row
# ==============================================================================
import concurrent.futures
import sys

import numpy as np

from model import bench, blocks, column

FRAMES = 6

# done to the next start: one clock, the shortest that the sequencer takes,
# and a long power-down
GAPS = {"": 100e-9, "_10ms": 10e-3}


def reads(log, gap):
    """Swing and CDS output of each frame. The deck reads at fixed times, so
    the last done must fall where the sequencer's frame lengths put it and
    the swing must step up to the top of the range, or the reads missed
    their frames."""
    found = [(float(swing), cds) for swing, cds in bench.points(log)]
    if len(found) != FRAMES:
        raise blocks.SimulationError("the frames run gave %d reads, not %d" % (len(found), FRAMES))
    done = blocks.printed(log).get("done_us")
    expected = 22.55 + (FRAMES - 1)*(13 + 1e6*gap)
    if done is None or abs(done - expected) > 0.1:
        raise blocks.SimulationError("the last frame was done at %s us, not %.2f us" % (done, expected))
    swing = np.array(found)[:, 0]
    if np.any(np.diff(swing[1:]) <= 0) or not 0.7 < swing[-1] < 0.9:
        raise blocks.SimulationError("the frames' swings do not step up to 0.8 V: %s" % swing.round(4).tolist())
    return np.array(found)


def main():
    # Both frame runs need none of the fitted parameters, so they run beside
    # the block runs of the fit.
    with concurrent.futures.ThreadPoolExecutor(len(GAPS)) as pool:
        runs = {suffix: pool.submit(blocks.run_deck, "bench/frames.sp", replace={"gap": gap},
                                    name="frames" + suffix)
                for suffix, gap in GAPS.items()}
        try:
            p, _ = bench.parameters()
        except (blocks.SimulationError, ValueError, KeyError) as error:
            for run in runs.values():
                run.cancel()
            print("frames bench failed: %s" % error, file=sys.stderr)
            return 1
        results, failures = {}, []
        for suffix, run in runs.items():
            try:
                results[suffix] = reads(run.result(), GAPS[suffix])
            except blocks.SimulationError as error:
                failures.append(str(error))

    directory = blocks.environment()["SIGNOFF_DIR"]
    figures = {}
    for suffix, table in results.items():
        swing, measured = table[:, 0], table[:, 1]
        error = 1000*(column.cds_output(p, swing) - measured)
        figures["max_err%s_mv" % suffix] = np.max(np.abs(error))
        figures["first_err%s_mv" % suffix] = error[0]
        figures["later_err%s_min_mv" % suffix] = np.min(error[1:])
        figures["later_err%s_max_mv" % suffix] = np.max(error[1:])
        figures["swing%s_max_v" % suffix] = np.max(swing)
        with open(directory / ("agreement%s.csv" % suffix), "w") as out:
            out.write("frame,swing_v,chain_v,model_v,error_mv\n")
            for index, row in enumerate(zip(swing, measured, measured + error/1000, error)):
                out.write("%d,%.6f,%.6f,%.6f,%.4f\n" % ((index,) + row))
    figures["offset_mv"] = 1000*column.offset(p)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    if failures:
        print("frames bench failed: %s" % "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
