import pytest

from surtick.cal import COLD, HOT, HIGH, LOW, NOMINAL, Condition, best_slope, corner_condition, drift_pct, rho_prime
from surtick.spice import SimulationError


def test_corner_condition_known_answers():
    assert corner_condition("tt") == NOMINAL
    assert corner_condition("ss_cold") == Condition(-20.0, 1.62)
    assert corner_condition("ff_hot") == Condition(85.0, 1.98)
    # crossing runs keep the rows' condition
    assert corner_condition("ss_low_rc") == NOMINAL


def test_corner_condition_unknown_corner_fails():
    with pytest.raises(SimulationError, match="corner sf_warm is in none of"):
        corner_condition("sf_warm")


def test_corner_condition_without_temperature_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(SimulationError, match="no usable temp and vdd"):
        corner_condition("tt", (limits,))


def raw_and_counts(cold_pct, hot_pct):
    raw = {NOMINAL: 8.0e6, COLD: 8.0e6 * (1 + cold_pct / 100), HOT: 8.0e6 * (1 + hot_pct / 100)}
    return raw, {NOMINAL: 278, COLD: 315, HOT: 237}


def test_best_slope_of_each_side_known_answer():
    raw, counts = raw_and_counts(2.4, -3.4)
    fine_step = -0.0025
    cold = best_slope(raw, counts, 278, fine_step, 1.0, (COLD,))
    hot = best_slope(raw, counts, 278, fine_step, 1.0, (HOT,))
    assert cold == pytest.approx((8.0 / 8.192 - 1) / fine_step * 256 / 37, abs=0.125)
    assert hot == pytest.approx((8.0 / 7.728 - 1) / fine_step * 256 / -41, abs=0.125)
    # the single slope lies between the two sides' own
    assert cold < best_slope(raw, counts, 278, fine_step, 1.0) < hot


def test_best_slope_ignores_the_order_of_sides():
    raw, counts = raw_and_counts(2.4, -3.4)
    assert best_slope(raw, counts, 278, -0.0025, 1.0, (COLD, HOT)) == best_slope(raw, counts, 278, -0.0025, 1.0,
                                                                                 (HOT, COLD))


def test_drift_known_answer_and_order():
    final = {(NOMINAL, 32): 8.0e6, (NOMINAL, 33): 7.99e6, (COLD, 43): 8.02e6, (COLD, 44): 8.0e6,
             (HOT, 18): 7.96e6, (HOT, 19): 7.97e6}
    codes = {NOMINAL: [32, 33], COLD: [43, 44], HOT: [18, 19]}
    assert drift_pct(final, codes, (COLD, HOT)) == pytest.approx(0.5)
    assert drift_pct(final, codes, (HOT, COLD)) == pytest.approx(0.5)
    # the reference is the first nominal code, whichever code comes first elsewhere
    codes[HOT] = [19, 18]
    assert drift_pct(final, codes, (COLD, HOT)) == pytest.approx(0.5)


def test_drift_missing_point_fails():
    final = {(NOMINAL, 32): 8.0e6, (LOW, 32): 8.0e6}
    with pytest.raises(KeyError):
        drift_pct(final, {NOMINAL: [32], LOW: [32], HIGH: [32]}, (LOW, HIGH))


def test_rho_prime_known_answer():
    # 0.45 coarse steps a code on a side of 174 steps, at codes 43 and 20
    raw = {COLD: 8.2e6, HOT: 7.7e6, NOMINAL: 8.0e6}
    final = {(COLD, 43): 8.2e6 / (1 + 0.45 * 11 / 174), (HOT, 20): 7.7e6 / (1 - 0.45 * 12 / 174),
             (NOMINAL, 32): 8.0e6, (NOMINAL, 33): 7.9e6, (COLD, 32): 8.2e6}
    assert rho_prime(raw, final, 80, 94) == pytest.approx(0.45)


def test_rho_prime_without_runs_off_code_32_fails():
    with pytest.raises(SimulationError, match="no oscillator run off code 32"):
        rho_prime({COLD: 8.2e6, NOMINAL: 8.0e6}, {(COLD, 32): 8.2e6, (NOMINAL, 33): 7.9e6}, 80, 94)
