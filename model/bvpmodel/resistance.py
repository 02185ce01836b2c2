"""Output resistance against code, built leg by leg from currents taken through the code pins."""

from . import ModelError

FORCED_V = 0.36
TARGET_OHM = 40.0
CODES = range(16)
BITS = range(4)


def code_currents(measured):
    """I(code) = I(0) + sum over set bits k of (I(2^k) - I(0)).

    The pad is forced, so the legs share nothing but the pad and their currents add. The keys are the codes at which
    the current was simulated: 0 and the four one-bit codes.
    """
    needed = [0] + [2 ** bit for bit in BITS]
    missing = [code for code in needed if code not in measured]
    if missing:
        raise ModelError(f"no simulated current for code {', '.join(map(str, missing))}")
    base = measured[0]
    legs = {bit: measured[2 ** bit] - base for bit in BITS}
    currents = {}
    for code in CODES:
        currents[code] = base
        for bit in BITS:
            if code >> bit & 1:
                currents[code] = currents[code] + legs[bit]
    return currents


def output_resistance(currents, forced=FORCED_V):
    """R = V / I with the pad forced `forced` from the driving rail."""
    resistances = {}
    for code, amps in currents.items():
        if not abs(amps) > 0:
            raise ModelError(f"code {code}: no current at the forced pad, so no output resistance")
        resistances[code] = forced / abs(amps)
    return resistances


def reversals(resistances):
    """Code steps at which resistance fails to fall as the code rises."""
    codes = sorted(resistances)
    if codes != list(CODES):
        raise ModelError(f"resistances for codes {codes}, not for every code 0 to 15")
    return sum(1 for code in codes[1:] if resistances[code] >= resistances[code - 1])


def nearest_code(resistances, target=TARGET_OHM):
    """The code whose resistance is nearest the target; on a tie, the lower code."""
    if not resistances:
        raise ModelError("no resistances to pick a code from")
    return min(resistances, key=lambda code: (abs(resistances[code] - target), code))


def largest_difference_pct(modelled, simulated):
    """Largest |model - simulation| / simulation over the codes, in percent, with its code."""
    if sorted(modelled) != sorted(simulated) or not modelled:
        raise ModelError(f"modelled codes {sorted(modelled)} and simulated codes {sorted(simulated)} differ")
    differences = {code: 100 * abs(modelled[code] - simulated[code]) / simulated[code] for code in modelled}
    code = max(differences, key=lambda key: (differences[key], -key))
    return differences[code], code
