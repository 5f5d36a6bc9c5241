#!/usr/bin/env python3
# ==============================================================================
# crossings.py  short benches at every corner crossing, doc/corners.rst
# ==============================================================================
import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
BENCHES = ["noise", "loop", "lvlshift", "pixelsweep", "power", "transfer",
           "inject", "wake", "sequence", "powerup", "overexpose", "dark_hold",
           "csink_out", "clamp_level"]
ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)")

# ------------------------------------------------------------------------------
# Table columns: row name, heading, number format
# ------------------------------------------------------------------------------
# Rows that the specification states at one corner only: their figures are
# printed at every point and judged at none.
ONE_CORNER = {"active_power", "pd_current"}

COLUMNS = [
    ("read_noise_cut",    "noise uV",   "{:.0f}"),
    ("gain_typ",          "gain",       "{:.4f}"),
    ("inl",               "INL %",      "{:.3f}"),
    ("wake",              "wake ns",    "{:.0f}"),
    ("wake_after_1s",     "wake 1 s",   "{:.0f}"),
    ("startup",           "start ns",   "{:.0f}"),
    ("inject_match",      "inject %",   "{:.3f}"),
    ("active_power",      "power uW *", "{:.1f}"),
    ("pd_current",        "pd nA *",    "{:.1f}"),
    ("stability_amp",     "PM amp",     "{:.1f}"),
    ("stability_az",      "PM az",      "{:.1f}"),
    ("select_triode",     "select",     "{:.3f}"),
    ("amp_saturation",    "sat V",      "{:.3f}"),
    ("level_shift_hard",  "shifter",    "{:.2f}"),
    ("powerup_safe",      "power-up",   "{:.0f}"),
    ("sequence_states",   "states",     "{:.0f}"),
    ("break_before_make", "gap ns",     "{:.1f}"),
    ("overexposed_col",   "col over V", "{:.3f}"),
    ("overexposed_x",     "x over V",   "{:.3f}"),
    ("overexposed_output", "over ratio", "{:.3f}"),
    ("overexposed_memory", "memory mV", "{:.3f}"),
    ("clamp_inl",         "clamp INL %", "{:.4f}"),
    ("dark_hold",         "dark fall mV", "{:.2f}"),
    ("csink_out",         "sink out %", "{:.3f}"),
    ("clamp_level",       "clamp mV",   "{:.2f}"),
]

# Frame rows, at the points given by --frame
FRAME_COLUMNS = [
    ("function",          "function (V/V)",  "{:.3f}"),
    ("x_kick",            "x above vdda (V)", "{:.3f}"),
    ("aout_over",         "aout above vdda (V)", "{:.3f}"),
    ("aout_rest",         "aout rest margin (V)", "{:.3f}"),
    ("vcn_kick",          "vcn at select (mV)", "{:.1f}"),
    ("vcn_kick_az",       "vcn at az (mV)", "{:.1f}"),
    ("vbn_kick",          "vbn at select (mV)", "{:.2f}"),
]


def corners():
    with open(ROOT / CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run_point(name, benches, jobs, reuse=False, folder=None):
    out = ROOT / "build" / "crossings" / (folder or name)
    log = out.parent / f"{out.name}.log"
    if reuse:
        if not log.exists():
            raise SystemExit(f"no earlier run at {name} to reuse")
        return read_point(out, log.read_text())
    command = ["signoff", "sim", CONFIG, *benches, "--corner", name,
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    # exit 1 only reports a row that is not met, which the table shows
    if result.returncode not in (0, 1) or not (out / "spec" / "values.csv").exists():
        raise SystemExit(f"signoff sim failed at {name}, see build/crossings/{out.name}.log")
    return read_point(out, result.stdout)


def read_point(out, printed):
    status = {}
    for line in printed.splitlines():
        match = ROW_LINE.match(line)
        if match:
            status[match.group(1)] = match.group(2)
    values = {}
    with open(out / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values[record["row"]] = float(record["value"])
    return values, status


def run_mismatch(jobs, reuse):
    out = ROOT / "build" / "crossings" / "mismatch"
    log = out.parent / "mismatch.log"
    if not reuse:
        command = ["signoff", "sim", "scripts/mismatch.toml", "transfer", "--corner", "tt",
                   "--samples", "10", "-j", str(jobs), "--out", str(out)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode not in (0, 1):
            raise SystemExit("the mismatch run failed, see build/crossings/mismatch.log")
    values, status = read_point(out, log.read_text())
    if "gain_mismatch" not in values:
        raise SystemExit("the mismatch run printed no gain_mismatch, see build/crossings/mismatch.log")
    return values["gain_mismatch"], values["gain_typ"]


def cell(row, values, status, form):
    if row not in status:
        return "-"
    if status[row] == "not measured":
        return "no value"
    text = form.format(values[row])
    return text if status[row] == "met" or row in ONE_CORNER else f"{text} (missed)"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="cores for each point")
    parser.add_argument("--points", type=int, default=4, help="points run at once")
    parser.add_argument("--frame", default="", help="crossings for the frame bench, comma separated")
    parser.add_argument("--out", default="doc/corners.rst")
    parser.add_argument("--reuse", action="store_true",
                        help="write the table from the last runs in build/crossings")
    args = parser.parse_args()

    points = ["tt"] + corners()
    stamp = ROOT / "build" / "crossings" / "commit"
    if args.reuse:
        made_at = stamp.read_text().strip()
    else:
        made_at = commit()
        stamp.parent.mkdir(parents=True, exist_ok=True)
        stamp.write_text(made_at + "\n")
    with concurrent.futures.ThreadPoolExecutor(args.points) as pool:
        runs = {name: pool.submit(run_point, name, BENCHES, args.jobs, args.reuse) for name in points}
        results = {name: run.result() for name, run in runs.items()}
    spread, gain_nominal = run_mismatch(args.jobs * args.points, args.reuse)
    frames = {}
    for name in filter(None, args.frame.split(",")):
        frames[name] = run_point(name, ["frame"], args.jobs, args.reuse, f"{name}_frame")

    gain_typ = results["tt"][0].get("gain_typ")
    heading = ["Point"] + [title for _, title, _ in COLUMNS] + ["gain vs tt %"]
    lines = []
    for name in points:
        values, status = results[name]
        row = [name] + [cell(key, values, status, form) for key, _, form in COLUMNS]
        gain = values.get("gain_typ")
        row.append("-" if gain is None or gain_typ is None else f"{100 * (gain / gain_typ - 1):+.2f}")
        lines.append(row)

    text = [
        ".. " + "=" * 78,
        ".. corners.rst  figures at every corner crossing",
        ".. " + "=" * 78,
        "",
        "Corner crossings",
        "================",
        "",
        "This file is written by scripts/crossings.py (``make crossings``).",
        f"It was made at commit {made_at} by ``python3 scripts/crossings.py"
        + (f" --frame {args.frame}" if args.frame else "") + "``, which runs",
        "``signoff sim scripts/crossings.toml`` with the benches "
        + ", ".join(BENCHES) + " at each point.",
        "Every figure comes from the blocks of the column extracted from their",
        "layouts, as signoff/column.toml simulates them.",
        "A figure that misses its row is marked (missed), and a row that gave no",
        "figure says so. The last column is the gain spread against the tt line.",
        "Columns marked with * hold a row that the specification states at one",
        "corner only (active power at tt, power-down current at ff_hot), so their",
        "figures are printed here and judged at that corner alone.",
        "",
        "1 Crossings",
        "-----------",
        "",
        "The table gives each row of the specification and the project at each point.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [heading] + lines:
        text.append("   * - " + row[0])
        text.extend("     - " + item for item in row[1:])
    if frames:
        text += ["", "2 Whole column", "--------------", "",
                 "The frame bench ran at the points below.", "",
                 ".. list-table::", "   :header-rows: 1", "",
                 "   * - Point"] + ["     - " + title for _, title, _ in FRAME_COLUMNS]
        for name, (values, status) in frames.items():
            text += [f"   * - {name}"] + ["     - " + cell(key, values, status, form)
                                         for key, _, form in FRAME_COLUMNS]
    text += ["", "3 Mismatch", "----------", "",
             "Ten fixed-seed mismatch samples of the transfer bench at tt"
             " (``signoff sim scripts/mismatch.toml transfer --corner tt --samples 10``)",
             f"give a column-to-column gain sigma of {100 * spread:.3f} % of the mean"
             f" (nominal gain {gain_nominal:.4f}), from Cin, Cf, the SF and the rest of the chain."]
    (ROOT / args.out).write_text("\n".join(text) + "\n")
    missed = [name for name in points for key, _, _ in COLUMNS
              if key not in ONE_CORNER and results[name][1].get(key, "met") != "met"]
    print(f"wrote {args.out}: {len(points)} points, {len(missed)} figures not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
