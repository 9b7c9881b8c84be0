# ------------------------------------------------------------------------------------------------------------
# plant.py   Phase-domain plant of the deskew loop
# ------------------------------------------------------------------------------------------------------------
"""e[n] = wrap(D_fix + D(P) + s[n] - D_ref) and dec[n] = [e[n] + t_os + sigma N(0,1) > 0].

The controller that moves P is the RTL; the plant only answers an update's decision for the codes in force.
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
    offset: float = 0.0       # t_os, detector offset referred to the returned clock, s
    sigma: float = 0.0        # rms jitter at the detector, s
    bias_time: float = 0.0    # cold supply ramp to bias_ready, s
    wake_time: float = 0.0    # tails_on to bias_ready, s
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

    def error(self, position, drift=0.0):
        """Phase error at the pins, returned minus reference, for position P and a delay drift s."""
        p = self.parameters
        if not 0 <= position < POSITIONS:
            raise ValueError(f"position {position} outside 0..{POSITIONS - 1}")
        return float(wrap(p.fixed + p.delay[position] + drift - p.reference, p.period))

    def decide(self, position, drift=0.0):
        """dec = 1 when the returned clock is late: P must go down."""
        p = self.parameters
        noise = p.sigma * self.random.standard_normal() if p.sigma > 0 else 0.0
        return int(self.error(position, drift) + p.offset + noise > 0)
