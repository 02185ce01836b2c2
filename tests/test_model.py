import math

import numpy as np
import pytest

from bvpmodel import ModelError, curves, delay, resistance, supply

R_OHM = 40.0
C_FARAD = 10e-12
VDD = 1.8


def resistor(ohm=R_OHM, vdd=VDD):
    return lambda volts: (vdd - volts) / ohm


def constant(farad=C_FARAD):
    return lambda volts: farad


# DELAY
def test_resistor_into_capacitor_takes_0p69_rc():
    seconds = delay.charge_time(constant(), resistor(), 0.0, VDD / 2)
    assert seconds == pytest.approx(math.log(2) * R_OHM * C_FARAD, rel=0.02)


@pytest.mark.parametrize("farad, ohm", [(2 * C_FARAD, R_OHM), (C_FARAD, 2 * R_OHM)])
def test_factor_of_two_in_c_or_i_misses_0p69_rc(farad, ohm):
    seconds = delay.charge_time(constant(farad), resistor(ohm), 0.0, VDD / 2)
    assert seconds != pytest.approx(0.69 * R_OHM * C_FARAD, rel=0.02)


def test_falling_edge_takes_the_same_time():
    pull_down = lambda volts: -volts / R_OHM
    assert delay.charge_time(constant(), pull_down, VDD, VDD / 2) == pytest.approx(math.log(2) * R_OHM * C_FARAD, rel=0.02)


def test_die_pad_without_bond_wire_matches_the_integral():
    stiff = delay.Load(esd_f=1e-12, bond_ohm=0.0, bond_h=1e-15, far_f=9e-12)
    seconds = delay.die_pad_time(constant(0.0), resistor(), 0.0, VDD / 2, stiff)
    assert seconds == pytest.approx(math.log(2) * R_OHM * C_FARAD, rel=0.02)


def test_late_turn_on_adds_its_delay():
    stiff = delay.Load(esd_f=1e-12, bond_ohm=0.0, bond_h=1e-15, far_f=9e-12)
    late = curves.Curve([0.0, 0.3e-9, 0.3001e-9, 50e-9], [0.0, 0.0, 1.0, 1.0], "step at 0.3 ns")
    seconds = delay.die_pad_time(constant(0.0), resistor(), 0.0, VDD / 2, stiff, turn_on=late)
    assert seconds == pytest.approx(0.3e-9 + math.log(2) * R_OHM * C_FARAD, rel=0.02)


def test_bond_wire_lets_the_die_pad_lead_the_far_end():
    # 1 pF at the die pad sees the 10 pF far end only through 2 nH, so the die pad crosses first
    lumped = delay.charge_time(constant(11e-12), resistor(), 0.0, VDD / 2)
    assert delay.die_pad_time(constant(0.0), resistor(), 0.0, VDD / 2) < lumped


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(ModelError):
        delay.charge_time(constant(), lambda volts: -0.01, 0.0, VDD / 2)


def test_die_pad_that_never_arrives_fails():
    with pytest.raises(ModelError):
        delay.die_pad_time(constant(1e-12), lambda volts: 0.0, 0.0, VDD / 2, t_max=1e-9)


@pytest.mark.parametrize("model, worst", [({"rise": 1.10, "fall": 1.00}, "rise"), ({"rise": 1.00, "fall": 1.10}, "fall")])
def test_worse_edge_error_in_both_orders(model, worst):
    error, edge = delay.worst_error_pct(model, {"rise": 1.0, "fall": 1.0})
    assert (error, edge) == (pytest.approx(10.0), worst)


def test_missing_edge_fails():
    with pytest.raises(ModelError):
        delay.worst_error_pct({"rise": 1.0}, {"rise": 1.0, "fall": 1.0})


# RESISTANCE AGAINST CODE
LEGS = {0: 0.004, 1: 0.005, 2: 0.006, 4: 0.008, 8: 0.012}


def test_legs_add_up():
    currents = resistance.code_currents(LEGS)
    assert currents[15] == pytest.approx(0.004 + 0.001 + 0.002 + 0.004 + 0.008)
    assert currents[6] == pytest.approx(0.004 + 0.002 + 0.004)
    assert resistance.output_resistance(currents)[15] == pytest.approx(0.36 / 0.019)


def test_binary_legs_have_no_reversal():
    assert resistance.reversals(resistance.output_resistance(resistance.code_currents(LEGS))) == 0


def test_crossed_bits_one_and_two_reverse_twice():
    crossed = LEGS | {2: LEGS[4], 4: LEGS[2]}
    resistances = resistance.output_resistance(resistance.code_currents(crossed))
    # code 3 drives units 1 + 4 and code 4 drives 2; code 11 drives 1 + 4 + 8 and code 12 drives 2 + 8
    assert resistance.reversals(resistances) == 2


def test_nearest_code_in_both_orders():
    table = {code: 60.0 - 2.0 * code for code in resistance.CODES}
    assert resistance.nearest_code(table | {9: 40.6, 10: 39.5}) == 10
    assert resistance.nearest_code(table | {9: 40.4, 10: 39.5}) == 9


@pytest.mark.parametrize("model, worst", [({0: 44.0, 1: 40.0}, 0), ({0: 40.0, 1: 44.0}, 1)])
def test_largest_difference_in_both_orders(model, worst):
    assert resistance.largest_difference_pct(model, {0: 40.0, 1: 40.0}) == (pytest.approx(10.0), worst)


def test_missing_leg_fails():
    with pytest.raises(ModelError):
        resistance.code_currents({0: 0.004, 1: 0.005, 2: 0.006, 4: 0.008})


def test_zero_current_fails():
    with pytest.raises(ModelError):
        resistance.output_resistance({0: 0.0})


def test_reversals_need_every_code():
    with pytest.raises(ModelError):
        resistance.reversals({code: 60.0 - code for code in range(15)})


# SUPPLY-INDUCED DELAY ERROR
def test_slope_and_delay_error_known_answer():
    slope = supply.sensitivity_ps_per_mv(1.10, 1.04, 1.75, 1.85)
    assert slope == pytest.approx(-0.6)
    assert supply.delay_error_ps(slope, 50.0) == pytest.approx(30.0)


def test_supplies_in_the_wrong_order_fail():
    with pytest.raises(ModelError):
        supply.sensitivity_ps_per_mv(1.04, 1.10, 1.85, 1.75)


@pytest.mark.parametrize("slopes, worst", [({"rise": -0.7, "fall": -0.5}, "rise"), ({"rise": -0.5, "fall": -0.7}, "fall")])
def test_worse_edge_delay_error_in_both_orders(slopes, worst):
    assert supply.worst_delay_error(slopes, 50.0) == (pytest.approx(35.0), worst)


# SIMULATION OUTPUT
def test_wrdata_is_read(tmp_path):
    path = tmp_path / "iv"
    path.write_text(" 0.0 1e-3\n 0.5 2e-3\n 1.0 4e-3\n")
    curve = curves.read_wrdata(path)
    assert curve(0.75) == pytest.approx(3e-3)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(ModelError):
        curves.read_wrdata(tmp_path / "absent")


@pytest.mark.parametrize("text", ["", " 0.0 1e-3\n 0.5\n", " 0.0 1e-3\n 0.5 two\n", " 0.5 1e-3\n 0.0 2e-3\n",
                                  " 0.0 1e-3\n 0.5 nan\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "iv"
    path.write_text(text)
    with pytest.raises(ModelError):
        curves.read_wrdata(path)


def test_curve_does_not_extrapolate():
    curve = curves.Curve(np.array([0.0, 1.0]), np.array([0.0, 1.0]))
    with pytest.raises(ModelError):
        curve(1.2)
