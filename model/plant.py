# ------------------------------------------------------------------------------------------------------------
# plant.py   Phase-domain plant of the deskew loop
# ------------------------------------------------------------------------------------------------------------
"""e[n] = wrap(D_fix + D(P[n-L]) + s[n] - D_ref) into (-T/2, T/2], and dec[n] = [e[n] + t_os + sigma N(0,1) > 0].

The detector keeps its last decision while |e + t_os + sigma N| is within half its band b, which the
detector deck measures as the distance between its flips walking up and down (1.3 ps at tt, 2.5 ps at ss);
b = 0 gives the plain sign.

The controller that moves P is the RTL; the plant only answers an update's decision for the codes in force, so
the latency L is the logic's own. model/parameters.py measures D(P), D_fix, D_ref and t_os on the IP's cells at
the corner: t_os is the sampler's flip in a short detector deck, referred to the sampler's inputs. sigma, the
rms jitter at the detector, is an estimate (ngspice devices are silent in transient), given with its sources
in model/parameters.py. The linear view is in model/linear.py; with sigma small against the fine step the
decision here is a sign.
"""

import dataclasses

import numpy

POSITIONS = 480


@dataclasses.dataclass
class Parameters:
    frequency: float          # input clock, Hz
    delay: numpy.ndarray      # D(P), settled forward-path delay of each position, s
    fixed: float              # D_fix: driver, spine and the returned clock's buffer, s
    reference: float          # D_ref: the reference clock's buffer, s
    offset: float = 0.0       # t_os, the sampler's offset at its inputs, from the detector deck, s
    sigma: float = 0.0        # rms jitter at the detector, an estimate, s
    bias_time: float = 0.0    # cold supply ramp to bias_ready, s
    wake_time: float = 0.0    # tails_on to bias_ready, s
    skew: float = 0.0         # returned less reference buffer delay: the error at the pins is e - skew
    band: float = 0.0         # b, width over which the detector keeps its last decision, s
    source: str = ""          # where the figures come from

    @property
    def period(self):
        return 1.0 / self.frequency


def wrap(value, period):
    """Into (-T/2, T/2] about the nearest reference edge."""
    return period / 2 - numpy.mod(period / 2 - numpy.asarray(value, dtype=float), period)


def linear(frequency, step, fixed, reference=0.0, first=0.0, **extra):
    """An ideal line: D(P) = first + step P."""
    delay = first + step * numpy.arange(POSITIONS)
    return Parameters(frequency=frequency, delay=delay, fixed=fixed, reference=reference, **extra)


class Plant:
    def __init__(self, parameters, seed=1):
        if len(parameters.delay) != POSITIONS:
            raise ValueError(f"D(P) holds {len(parameters.delay)} positions, not {POSITIONS}")
        self.parameters = parameters
        self.random = numpy.random.default_rng(seed)
        self.last = 0

    def error(self, position, drift=0.0):
        """Phase error at the sampler's inputs, returned minus reference, for position P and a delay drift s.

        The error at the pins is this less parameters.skew, which is zero unless the buffers were measured.
        """
        p = self.parameters
        if not 0 <= position < POSITIONS:
            raise ValueError(f"position {position} outside 0..{POSITIONS - 1}")
        return float(wrap(p.fixed + p.delay[position] + drift - p.reference, p.period))

    def decide(self, position, drift=0.0):
        """dec = 1 when the returned clock is late: P must go down."""
        p = self.parameters
        noise = p.sigma * self.random.standard_normal() if p.sigma > 0 else 0.0
        seen = self.error(position, drift) + p.offset + noise
        if abs(seen) > p.band / 2 or p.band <= 0:
            self.last = int(seen > 0)
        return self.last
