"""Supply-induced delay error: the delay's slope against VDD times the ripple that the rail carries."""

from . import ModelError

# The macro shares its 1.8 V rail with the radio's digital logic. We assume 50 mV peak to peak of ripple from that
# logic on a decoupled on-chip rail (under 3% of VDD); it is an assumption, not a measured figure.
RIPPLE_MV = 50.0


def sensitivity_ps_per_mv(delay_low_ns, delay_high_ns, vdd_low, vdd_high):
    """d(delay)/d(VDD) in ps per mV from delays at two supplies; 1 ns/V is 1 ps/mV."""
    if not vdd_high > vdd_low:
        raise ModelError(f"supplies {vdd_low} V and {vdd_high} V: the second must be the higher")
    return (delay_high_ns - delay_low_ns) / (vdd_high - vdd_low)


def delay_error_ps(sensitivity, ripple_mv=RIPPLE_MV):
    """Peak-to-peak delay error, the jitter that the ripple puts on the pad's edges."""
    return abs(sensitivity) * ripple_mv


def worst_delay_error(slopes, ripple_mv=RIPPLE_MV):
    """The larger delay error of the edges, with its edge; slopes are {edge: ps per mV}."""
    if not slopes:
        raise ModelError("no delay slopes to compare")
    edge = max(slopes, key=lambda name: (delay_error_ps(slopes[name], ripple_mv), name))
    return delay_error_ps(slopes[edge], ripple_mv), edge
