# ==============================================================================
# bench.py  model fit from block runs, checked on the chain
# ==============================================================================
import concurrent.futures
import json
import math
import os
import sys

import numpy as np

from model import blocks, column, fit

# ------------------------------------------------------------------------------
# Capacitance deck
# ------------------------------------------------------------------------------
# One MIM instance of each extracted size on its own AC source, and fd of a
# pixel with its photodiode, unselected and out of reset as at the global
# reset release.
CAPS_DECK = """caps: extracted MIM sizes and the photodiode node
.include bench/models.sp
{instances}
vfd   fd  0 dc {{vdd-0.4}} ac 1
vcol  col 0 0
xpd   fd  0 photodiode iph=0
xrow  fd  col 0 vdda vdda 0 pixel3t
vdda  vdda 0 {{vdd}}
.control
set noaskquit
ac lin 1 1e6 1e6
{echoes}
let cfd = imag(-i(vfd))/(2*pi*1e6)
echo "point fd $&cfd"
.endc
.end
"""


def points(log):
    """Lines 'point A B' of a deck log."""
    found = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            found.append((words[1], float(words[2])))
    return found


def capacitances():
    netlist = blocks.environment()["SIGNOFF_NETLIST"].read_text()
    instances = [(fit.role(a, b), w, l) for a, b, w, l in fit.cmim(netlist)]
    instances = [item for item in instances if item[0]]
    unsized = sorted({name for name, w, l in instances if w is None or l is None})
    if unsized:
        raise blocks.SimulationError("a MIM of %s has no numeric size in the netlist" % ", ".join(unsized))
    sizes = sorted({(w, l) for _, w, l in instances})
    lines, echoes = [], []
    for index, (w, l) in enumerate(sizes):
        lines.append("v%d n%d 0 dc 0 ac 1" % (index, index))
        lines.append("x%d n%d 0 cap_cmim w=%.4gu l=%.4gu" % (index, index, w*1e6, l*1e6))
        echoes.append("let c%d = imag(-i(v%d))/(2*pi*1e6)\necho \"point %d $&c%d\"" % (index, index, index, index))
    deck = CAPS_DECK.format(instances="\n".join(lines), echoes="\n".join(echoes))
    log = blocks.run_text(deck, "caps")
    measured = dict(points(log))
    per_size = {size: measured[str(index)] for index, size in enumerate(sizes)}
    total = {"cs": 0.0, "cr": 0.0, "cin": 0.0, "cf": 0.0}
    for name, w, l in instances:
        total[name] += per_size[(w, l)]
    missing = [name for name, value in total.items() if value <= 0]
    if missing:
        raise blocks.SimulationError("no MIM found for %s in the netlist" % ", ".join(missing))
    total["cfd"] = measured["fd"]
    return total


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def parameters():
    vdda = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    blocks.run_deck("bench/pixelsweep.sp")
    fd, col = blocks.table("pixelsweep.dat")[:2]
    _, s1, s2, s3 = fit.follower(fd, col, vdda)

    log = blocks.run_deck("model/decks/coreread.sp")
    reads = points(log)
    swing = np.array([float(swing) for swing, _ in reads])
    steps = s1*swing + s2*swing**2 + s3*swing**3
    core_gain, core_second, offset = fit.core(steps, [cds for _, cds in reads])

    log = blocks.run_deck("bench/noise.sp")
    printed = blocks.printed(log)
    frequency, density = [], []
    for band in (1, 2, 3):
        f, d = blocks.table("noise_band%d.dat" % band)[:2]
        frequency += f
        density += d
    path_gain = printed["gain_fd_cds_s"]
    white, flick, corner, spread = fit.noise(frequency, np.asarray(density)/path_gain**2)

    caps = capacitances()
    p = column.Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", ""), temperature_c=temperature, vdda=vdda,
        sf_slope=s1, sf_second=s2, sf_third=s3,
        core_gain=core_gain, core_second=core_second, offset_v=offset,
        cin=caps["cin"], cf=caps["cf"], cs=caps["cs"], cr=caps["cr"], cfd=caps["cfd"],
        white_v2_hz=white, flicker_v2=flick, corner_hz=corner)
    return p, {"vn_sfg_noise_deck_uv": printed.get("vn_sfg_uv"), "noise_fit_rms_rel": spread}


# ------------------------------------------------------------------------------
# Chain comparison
# ------------------------------------------------------------------------------
def main():
    # The chain run is the longest deck and needs none of the fitted
    # parameters, so it runs beside the block runs. It reads the nine
    # clamped levels alone. The fitted figures are printed even where the
    # chain run fails, and the bench then exits with an error.
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        chain_run = pool.submit(blocks.run_deck, "bench/transfer.sp", replace={"clamp_off_reads": 0})
        try:
            p, extra = parameters()
        except (blocks.SimulationError, ValueError, KeyError) as error:
            chain_run.cancel()
            print("model bench failed: %s" % error, file=sys.stderr)
            return 1
        try:
            chain = [(float(swing), cds) for swing, cds in points(chain_run.result())]
        except blocks.SimulationError as error:
            chain = []
            print("model bench: %s" % error, file=sys.stderr)

    directory = blocks.environment()["SIGNOFF_DIR"]
    record = {"generated_by": "model/bench.py through signoff, corner %s; make model-params copies it" % p.corner}
    record.update(p.as_dict())
    (directory / "params.json").write_text(json.dumps(record, indent=2) + "\n")

    a2, a3 = column.nonlinearity(p)
    figures = {
        "gain": column.gain(p),
        "gain_error_pct": 100*column.gain_error(p),
        "a2_per_v": a2,
        "a3_per_v2": a3,
        "offset_mv": 1000*column.offset(p),
        "vn_sfg_uv": 1e6*column.read_noise(p),
        "thermal_uv": 1e6*column.thermal(p),
        "flicker_uv": 1e6*column.flicker(p),
        "ktc_uv": 1e6*column.sampled_ktc(p),
        "pd_reset_uv": 1e6*column.photodiode_reset(p),
        "white_nv_rthz": 1e9*math.sqrt(p.white_v2_hz),
        "flicker_1hz_uv_rthz": 1e6*math.sqrt(p.flicker_v2),
        "corner_mhz": p.corner_hz/1e6,
        "cin_over_cf": p.cin/p.cf,
        "cs_pf": p.cs*1e12,
        "cr_pf": p.cr*1e12,
        "cfd_ff": p.cfd*1e15,
        "sf_slope": p.sf_slope,
        "core_gain": p.core_gain,
    }
    figures.update({name: value for name, value in extra.items() if value is not None})

    if len(chain) == 9:
        swing = np.array([s for s, _ in chain])
        measured = np.array([c for _, c in chain])
        predicted = column.cds_output(p, swing)
        error = predicted - measured
        figures["max_err_mv"] = 1000*np.max(np.abs(error))
        with open(directory / "agreement.csv", "w") as table:
            table.write("swing_v,chain_v,model_v,error_mv\n")
            for row in zip(swing, measured, predicted, error):
                table.write("%.6f,%.6f,%.6f,%.4f\n" % (row[0], row[1], row[2], 1000*row[3]))
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    if len(chain) != 9:
        print("model bench failed: the chain run gave %d levels, not 9" % len(chain), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
