# ==============================================================================
# fit.py  model parameters from block simulation data
# ==============================================================================
import math
import re

import numpy as np


def follower(fd, col, vdda, span=0.8):
    """Column step over the gate swing below vdda, cubic through zero."""
    fd, col = np.asarray(fd), np.asarray(col)
    top = np.interp(vdda, fd, col)
    swing = vdda - fd
    step = top - col
    used = (swing >= -1e-9) & (swing <= span + 1e-9)
    if used.sum() < 6:
        raise ValueError("follower sweep holds %d points over the swing" % used.sum())
    basis = np.column_stack([swing[used], swing[used]**2, swing[used]**3])
    (s1, s2, s3), *_ = np.linalg.lstsq(basis, step[used], rcond=None)
    return top, s1, s2, s3


def core(steps, cds):
    """CDS output over the column step: gain, second-order term, offset."""
    steps, cds = np.asarray(steps), np.asarray(cds)
    if len(steps) < 4:
        raise ValueError("core transfer holds %d reads" % len(steps))
    c, b, a = np.polyfit(steps, cds, 2)
    return b, c/b, a


def noise(frequency, density, low=100.0, high=1e9, per_decade=20):
    """White floor, flicker coefficient and one-pole corner of a gate-referred
    spectrum, (white + flicker/f)/(1 + (f/corner)^2), by least squares on the
    relative error between low and high. Below low the bench's DC instrument
    shapes the spectrum. The corner is searched on a log grid, and for each
    corner the floor and the coefficient are linear.

    The spectrum is first resampled at per_decade points a decade, so that
    every decade weighs the same. The noise bench's bands hold very different
    point counts, and with the points as they come the fit could trade the
    white floor for flicker between two runs of almost the same spectrum."""
    frequency, density = np.asarray(frequency), np.asarray(density)
    used = (frequency >= low) & (frequency <= high) & (density > 0)
    if used.sum() < 20:
        raise ValueError("noise spectrum has %d points from %g to %g Hz" % (used.sum(), low, high))
    order = np.argsort(frequency[used])
    measured_f, measured_d = frequency[used][order], density[used][order]
    f = np.logspace(math.log10(measured_f[0]), math.log10(measured_f[-1]),
                    int(per_decade*math.log10(measured_f[-1]/measured_f[0])) + 1)
    d = np.exp(np.interp(np.log(f), np.log(measured_f), np.log(measured_d)))
    best = None
    for corner in np.logspace(4, 10, 601):
        band = 1/(1 + (f/corner)**2)
        rows = np.column_stack([band/d, band/(f*d)])
        solution, *_ = np.linalg.lstsq(rows, np.ones(f.size), rcond=None)
        residual = np.sum((rows @ solution - 1)**2)
        if best is None or residual < best[0]:
            best = (residual, corner, solution)
    residual, corner, (white, flick) = best
    if white <= 0 or flick < 0 or corner in (1e4, 1e10):
        raise ValueError("noise fit gave white %.3g, flicker %.3g, corner %.3g" % (white, flick, corner))
    return white, flick, corner, math.sqrt(residual/f.size)


def cmim(netlist):
    """MIM capacitors of an extracted netlist as (net a, net b, w, l). A size
    given by an expression, as csink's scaling by ncol, comes back as None."""
    found = []
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}
    for line in netlist.splitlines():
        match = re.match(r"^[xX]\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", line.strip())
        if not match:
            continue
        size = dict(re.findall(r"(\w+)=([\d.eE+-]+[unm]?)", match.group(3)))
        value = {}
        for key in ("w", "l"):
            number = re.match(r"([\d.eE+-]+)([unm]?)$", size.get(key, ""))
            value[key] = float(number.group(1))*scale[number.group(2)] if number else None
        found.append((match.group(1), match.group(2), value["w"], value["l"]))
    return found


def role(net_a, net_b):
    """Which model capacitor a MIM instance belongs to, by its nets."""
    nets = {net_a.lower(), net_b.lower()}
    if nets == {"cds_s", "vss"}:
        return "cs"
    if nets == {"cds_r", "vss"}:
        return "cr"
    if nets == {"x", "col"}:
        return "cin"
    if "x" in nets and any(net.endswith("cfo") for net in nets):
        return "cf"
    return None
