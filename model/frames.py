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


def reads(log):
    found = [(float(swing), cds) for swing, cds in bench.points(log)]
    if len(found) != FRAMES:
        raise blocks.SimulationError("the frames run gave %d reads, not %d" % (len(found), FRAMES))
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
                results[suffix] = reads(run.result())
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
