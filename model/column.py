# ==============================================================================
# column.py  behavioural model of the column readout
# ==============================================================================
import math
from dataclasses import dataclass, asdict

import numpy as np

BOLTZMANN = 1.380649e-23


@dataclass
class Parameters:
    corner: str
    temperature_c: float
    vdda: float

    # pixel follower, column step over the gate swing
    sf_slope: float
    sf_second: float
    sf_third: float

    # core, CDS output over the column step
    core_gain: float
    core_second: float
    offset_v: float

    # capacitors that set gain and sampled noise
    cin: float
    cf: float
    cs: float
    cr: float
    cfd: float

    # noise at the SF gate, (white + flicker / f) / (1 + (f / corner)^2)
    white_v2_hz: float
    flicker_v2: float
    corner_hz: float

    tcds: float = 2e-6

    def as_dict(self):
        return asdict(self)


# ------------------------------------------------------------------------------
# Gain and nonlinearity
# ------------------------------------------------------------------------------
def gain(p):
    """Small-signal gain from the SF gate to the CDS output."""
    return p.core_gain*p.sf_slope


def gain_error(p):
    """Core gain against its capacitor ratio, loop gain and injection."""
    return p.core_gain/(p.cin/p.cf) - 1


def nonlinearity(p):
    """a2 and a3 of G (dv + a2 dv^2 + a3 dv^3), the follower and the core
    composed and cut at the third order."""
    s1, s2, s3, c2 = p.sf_slope, p.sf_second, p.sf_third, p.core_second
    a2 = (s2 + c2*s1**2)/s1
    a3 = (s3 + 2*c2*s1*s2)/s1
    return a2, a3


def cds_output(p, swing):
    """CDS output for a gate swing below the reset level, noise left out."""
    dv = np.asarray(swing, dtype=float)
    a2, a3 = nonlinearity(p)
    return gain(p)*(dv + a2*dv**2 + a3*dv**3) + p.offset_v


def offset(p):
    return p.offset_v


# ------------------------------------------------------------------------------
# Noise at the SF gate
# ------------------------------------------------------------------------------
def kt(p):
    return BOLTZMANN*(p.temperature_c + 273.15)


def sampled_ktc(p):
    """kT/C frozen on Cs and on Cr, referred to the gate. The auto-zero
    charge on x is common to both samples, so CDS removes it."""
    return math.sqrt(kt(p)*(1/p.cs + 1/p.cr))/gain(p)


def cds_weight(frequency, tcds):
    return 4*np.sin(np.pi*frequency*tcds)**2


def thermal(p):
    """White noise through the one-pole band and the CDS difference."""
    band = math.pi*p.corner_hz/2*(1 - math.exp(-2*math.pi*p.corner_hz*p.tcds))
    return math.sqrt(2*p.white_v2_hz*band)


def flicker(p):
    """1/f noise through the band and the CDS difference, integrated on a
    log grid. CDS takes the integrand to zero at low frequency."""
    frequency = np.logspace(-2, math.log10(p.corner_hz) + 4, 20000)
    density = p.flicker_v2/frequency/(1 + (frequency/p.corner_hz)**2)
    return math.sqrt(np.trapezoid(density*cds_weight(frequency, p.tcds), frequency))


def read_noise(p):
    """Readout-chain noise at the gate, photodiode reset excluded."""
    return math.sqrt(thermal(p)**2 + flicker(p)**2 + sampled_ktc(p)**2)


def photodiode_reset(p):
    """kT/C of fd frozen at the global reset release, pixel path only."""
    return math.sqrt(kt(p)/p.cfd)
