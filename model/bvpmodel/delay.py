"""Transmit delay: the pre-driver's delay plus the time the leg currents take to carry the load to VDD/2."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import quad, solve_ivp

from . import ModelError


@dataclass(frozen=True)
class Load:
    """The stated load at the die pad: ESD capacitance, then the bond wire and trace into the far capacitance."""
    esd_f: float = 1e-12
    bond_ohm: float = 0.5
    bond_h: float = 2e-9
    far_f: float = 10e-12


def charge_time(capacitance, current, v_start, v_end):
    """t = integral of C(V) / I(V) dV from v_start to v_end, one node driven by I(V)."""
    def integrand(volts):
        amps = current(volts)
        if not (amps > 0 if v_end > v_start else amps < 0):
            raise ModelError(f"at {volts:.3f} V the current ({amps:.3g} A) does not drive the node toward {v_end:g} V")
        return capacitance(volts) / amps

    seconds, _ = quad(integrand, v_start, v_end, limit=200)
    return seconds


def die_pad_time(pad_capacitance, current, v_start, v_end, load=Load(), turn_on=None, t_max=50e-9):
    """Time for the die pad to move from v_start to v_end with the bond wire's series impedance in the way.

    (C_pad(V) + C_esd) dV/dt = I(V) s(t) - i_bond
    L di_bond/dt = V - R i_bond - V_far
    C_far dV_far/dt = i_bond

    s(t) is the fraction of the driver's current that is on at time t (1 throughout when turn_on is None). With s at 1
    and L and R at zero this is the integral of (C_pad + C_esd + C_far) / I(V) dV.
    """
    rising = v_end > v_start

    def slopes(time, state):
        volts, bond_amps, far_volts = state
        share = 1.0 if turn_on is None else turn_on(time)
        die_f = pad_capacitance(volts) + load.esd_f
        return [(current(volts) * share - bond_amps) / die_f,
                (volts - load.bond_ohm * bond_amps - far_volts) / load.bond_h,
                bond_amps / load.far_f]

    def crossing(_, state):
        return state[0] - v_end
    crossing.terminal = True
    crossing.direction = 1 if rising else -1

    solution = solve_ivp(slopes, (0.0, t_max), [v_start, 0.0, v_start], method="LSODA", events=crossing,
                         max_step=2e-12, rtol=1e-7, atol=[1e-7, 1e-9, 1e-7])
    if solution.status != 1 or not len(solution.t_events[0]):
        raise ModelError(f"the die pad never reached {v_end:g} V within {t_max * 1e9:g} ns")
    return float(solution.t_events[0][0])


def transmit_delay(turn_on, pad_capacitance, current, vdd, rising, load=Load()):
    """DOUT to die pad, 50% to 50%, with time counted from DOUT's crossing.

    The pre-driver's delay and edge are in s(t), the share of the legs' current that is on t after DOUT crosses,
    taken with the pad held at the rail the edge starts from.
    """
    start = 0.0 if rising else vdd
    return die_pad_time(pad_capacitance, current, start, vdd / 2, load, turn_on)


def worst_error_pct(model, reference):
    """Largest |model - reference| / reference over the edges, in percent, with the edge it belongs to."""
    if sorted(model) != sorted(reference) or not model:
        raise ModelError(f"model edges {sorted(model)} and reference edges {sorted(reference)} differ")
    errors = {}
    for edge in model:
        if not reference[edge] > 0:
            raise ModelError(f"{edge}: reference delay {reference[edge]} is not positive")
        errors[edge] = 100 * abs(model[edge] - reference[edge]) / reference[edge]
    edge = max(errors, key=lambda name: (errors[name], name))
    return errors[edge], edge
