import pytest

from surtick import model
from surtick.spice import SimulationError


def parameters():
    return model.Parameters(
        base_trim=80, base_code=32, ramp_base=58e-9, ramp_bits_trim={bit: 0.3e-9 * (1 << bit) for bit in range(8)},
        ramp_bits_code={bit: 0.15e-9 * (1 << bit) for bit in range(6)},
        resistance={-20: 29000.0, 27: 29500.0, 85: 30400.0}, capacitance_scale={-20: 0.998, 27: 1.0, 85: 1.003},
        delay_temp={-20.0: 4.6e-9, 27.0: 4.8e-9, 85.0: 5.1e-9}, delay_supply={1.62: 4.9e-9, 1.8: 4.8e-9, 1.98: 4.75e-9},
        ring_temp={-20.0: 80e6, 27.0: 70e6, 85.0: 60e6}, ring_supply={1.62: 69.9e6, 1.8: 70e6, 1.98: 70.1e6})


def test_period_known_answer():
    item = parameters()
    # 2 (R C + tau), C the ramp over R at 27 C
    assert model.period(item, 80, 32, 29500.0, 1.0, 4.8e-9) == pytest.approx(2 * (58e-9 + 4.8e-9))
    # code 33 adds bit 0 of the fine bank
    assert model.period(item, 80, 33, 29500.0, 1.0, 4.8e-9) == pytest.approx(2 * (58.15e-9 + 4.8e-9))


def test_conditions_known_answer():
    resistance, scale, delay, ring = model.conditions(parameters(), 27.0, 1.98)
    assert (resistance, scale) == (29500.0, 1.0)
    assert delay == pytest.approx(4.75e-9)
    assert ring == pytest.approx(70.1e6)


def test_parameters_survive_a_file(tmp_path):
    path = tmp_path / "parameters.json"
    model.save(parameters(), path)
    assert model.load(path) == parameters()


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"base_trim": 80, "ramp_base": 5.8e-08}')
    with pytest.raises(SimulationError, match="not a set of model parameters"):
        model.load(path)
