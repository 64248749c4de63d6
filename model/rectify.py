import cmath
import math

POINTS = 64


def phases(points=POINTS):
    return [2 * math.pi * index / points for index in range(points)]


def cycle(bias, swing, points=POINTS):
    """Terminal voltages over one RF period: v(t) = V + Re(A exp(j wt)) for each net."""
    return {net: [bias[net] + (swing.get(net, 0) * cmath.exp(1j * phase)).real for phase in phases(points)]
            for net in bias}


def rectified(samples, at_bias):
    """Mean current over the period minus the current at the bias point."""
    if not samples:
        raise ValueError("no samples")
    return sum(samples) / len(samples) - at_bias


def quasi_static_average(curve, bias, swing, points=POINTS):
    """Rectified current of a DC transfer curve, given as a function of terminal voltages."""
    waves = cycle(bias, swing, points)
    samples = [curve({net: waves[net][index] for net in waves}) for index in range(points)]
    return rectified(samples, curve(bias))


def worst(figures):
    """The entry of largest magnitude, keeping its sign."""
    if not figures:
        raise ValueError("no figures")
    key = max(figures, key=lambda name: abs(figures[name]))
    return key, figures[key]
