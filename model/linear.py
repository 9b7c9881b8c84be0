# ------------------------------------------------------------------------------------------------------------
# linear.py   Linear view of the bang-bang loop
# ------------------------------------------------------------------------------------------------------------
"""Small-signal view: with Gaussian jitter sigma at the detector, the mean vote per update near lock is
E[2 dec - 1] = 2 Phi(e / sigma) - 1 ~ K_bb e, K_bb = 2 / (sqrt(2 pi) sigma). The vote filter takes one step
of the fine step per TH votes, so the loop gain per update is G = K_bb step / TH, and the codes act L updates
after the decision:

    d[n+1] = d[n] - G (d[n-L+1] + s[n-L+1])

The view holds while G is well below 1, that is while sigma is large against the fine step. When sigma is
small against the fine step the decision is a sign, and the model runs the plant's decisions instead.
"""

import math

import numpy

LATENCY = 3


def detector_gain(sigma):
    """K_bb in 1/s: the mean vote per second of error near lock."""
    if not sigma > 0:
        raise ValueError("sigma must be positive")
    return 2 / (math.sqrt(2 * math.pi) * sigma)


def loop_gain(sigma, step, threshold):
    """G, the fraction of an error that one update corrects on average."""
    if not step > 0 or not threshold >= 1:
        raise ValueError("step must be positive and threshold at least 1")
    return detector_gain(sigma) * step / threshold


def tracking(gain, ratio, latency=LATENCY):
    """|H| of the delay that the loop puts in against a drift of ratio cycles an update."""
    z = numpy.exp(2j * numpy.pi * numpy.asarray(ratio, float))
    return numpy.abs(gain * z ** (1 - latency) / (z - 1 + gain * z ** (1 - latency)))


def bandwidth(gain, latency=LATENCY):
    """-3 dB ratio of the linear loop, or None where the loop peaks above -3 dB up to half the update rate."""
    ratios = numpy.linspace(1e-4, 0.5, 50001)
    below = numpy.nonzero(tracking(gain, ratios, latency) < 1 / math.sqrt(2))[0]
    return float(ratios[below[0]]) if below.size else None


def sign_regime(sigma, step):
    """True when sigma is small against the fine step, so the decisions are a sign."""
    return sigma < step
