"""Known answers of the model's parameter fits."""

import math

import numpy as np
import pytest

from burstla import model_fit, stimuli

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent


def test_hold_capacitance_and_sink():
    capacitance, sink = 1.2e-12, 0.9e-6
    time = np.arange(0, 16e-9, 5e-12)
    on = (time >= 2e-9) & (time < 7e-9)
    current = np.where(on, model_fit.PULSE_CURRENT, 0.0) - sink
    hold = 1.2 + np.cumsum(current) * 5e-12 / capacitance
    found_capacitance, found_sink = model_fit.hold_and_sink(time, hold)
    assert found_capacitance == pytest.approx(capacitance, rel=0.01)
    assert found_sink == pytest.approx(sink, rel=0.01)


def test_a_hold_that_does_not_droop_fails():
    time = np.arange(0, 16e-9, 5e-12)
    with pytest.raises(model_fit.FitError):
        model_fit.hold_and_sink(time, 1.2 + 1e6 * time)


def test_follower_law():
    sink = 0.9e-6
    pulled = np.arange(0, 100e-6, 2e-6)
    vbe = 0.63 + 0.0265 * np.log((pulled + sink) / 1e-6)
    vbe_1u, n_vt = model_fit.follower(pulled, vbe, sink)
    assert vbe_1u == pytest.approx(0.63, abs=1e-4)
    assert n_vt == pytest.approx(0.0265, rel=0.01)
    with pytest.raises(model_fit.FitError):
        model_fit.follower(pulled[:3], vbe[:3], sink)


def two_poles(gain, pole):
    at_rate = gain / (1 + (model_fit.DATA_RATE_FREQUENCY / pole) ** 2)
    corner = pole * math.sqrt(math.sqrt(2) * (1 + (model_fit.DATA_RATE_FREQUENCY / pole) ** 2) - 1)
    return at_rate, corner


def test_limiter_from_two_poles():
    at_rate, corner = two_poles(600, 2.5e9)
    vin = np.linspace(-0.06, 0.06, 61)
    vout = 0.27 * np.tanh(600 * vin / 0.27)
    gain, limit, pole = model_fit.limiter(at_rate, corner, vin, vout)
    assert gain == pytest.approx(600, rel=0.01)
    assert pole == pytest.approx(2.5e9, rel=0.01)
    assert limit == pytest.approx(0.27, rel=0.01)


def test_inverted_or_short_limiter_fails():
    at_rate, corner = two_poles(600, 2.5e9)
    vin = np.linspace(-0.06, 0.06, 61)
    with pytest.raises(model_fit.FitError, match="inverted"):
        model_fit.limiter(at_rate, corner, vin, -0.27 * np.tanh(600 * vin / 0.27))
    with pytest.raises(model_fit.FitError, match="reach"):
        model_fit.limiter(at_rate, corner, vin[20:40], vin[20:40])
    with pytest.raises(model_fit.FitError):
        model_fit.limiter(at_rate, 600e6, vin, vin)


def test_square_law_limits():
    vcc, vth, k = 2.5, 0.6, 0.4e-3
    gates = {0.01: 1.35, 0.2: 1.25, 0.6: 0.95}
    current = {key: k * (vcc - gate - vth) ** 2 for key, gate in gates.items()}
    found = model_fit.limits_from_gate(gates, vcc, gates[0.01], gates[0.6], current[0.01], current[0.6])
    for key in gates:
        assert found[key] == pytest.approx(current[key], rel=1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.limits_from_gate(gates, vcc, gates[0.6], gates[0.01], current[0.01], current[0.6])


def test_preamble_average_of_a_large_burst():
    vt = model_fit.thermal_voltage(27)
    amplitude = 6.0
    assert model_fit.preamble_average(amplitude, vt) == pytest.approx(11 * amplitude / 36 - vt * math.log(2), rel=1e-3)
    assert model_fit.preamble_average(0.0, vt) == 0.0


def test_steering_recovers_its_curve():
    vt = model_fit.thermal_voltage(27)
    quiet, loud, knee, width = 150e-6, 600e-6, 0.08, 0.05
    amplitudes = model_fit.STEADY + [0.0]
    limits = {amplitude: quiet + (loud - quiet) * 0.5 * (1 + math.tanh((model_fit.preamble_average(amplitude, vt) - knee) / width))
              for amplitude in amplitudes}
    found = model_fit.steering(limits, vt)
    for amplitude in amplitudes:
        average = model_fit.preamble_average(amplitude, vt)
        steer = 0.5 * (1 + np.tanh((average - found[2]) / found[3]))
        assert found[0] + (found[1] - found[0]) * steer == pytest.approx(limits[amplitude], rel=0.02)


def test_time_constant_of_a_known_exponential():
    tau = 1.3e-9
    start, end = 0.0, 0.2
    crossing = 0.1
    elapsed = -tau * math.log((end - crossing) / (end - start))
    assert model_fit.time_constant(elapsed, start, end, crossing) == pytest.approx(tau, rel=1e-9)
    assert model_fit.time_constant(elapsed, end, start, end - crossing) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.time_constant(elapsed, start, end, 0.3)


def test_injection_step():
    capacitance, rst_on, release = 1.2e-12, 2.2, 5.05e-9
    time = np.arange(0, 8e-9, 5e-12)
    hold = np.where(time < release, 1.06, 1.04 + 0.15e9 * (time - release))
    coupling = model_fit.injection(time, hold, release, capacitance, rst_on)
    assert coupling == pytest.approx(0.02 * capacitance / rst_on, rel=0.01)


def test_reset_switch_transition():
    r_on, rst_on, width = 120.0, 2.1, 0.15
    vbe_1u, n_vt, limit, sink = 0.63, 0.0265, 170e-6, 0.9e-6
    gate = np.arange(0, 2.65, 0.005)
    hold_vbe = np.full_like(gate, 0.80)
    conductance = 0.5 * (1 + np.tanh((gate - rst_on) / width)) / r_on
    current = model_fit.charging(hold_vbe, vbe_1u, n_vt, limit) - sink
    drop = hold_vbe + current / np.maximum(conductance, 1e-12)
    found = model_fit.reset_switch(gate, hold_vbe, drop, vbe_1u, n_vt, limit, sink, on_gate=2.5)
    on_at_gate = 0.5 * (1 + math.tanh((2.5 - rst_on) / width)) / r_on
    assert found[0] == pytest.approx(1 / on_at_gate, rel=0.01)
    assert found[1] == pytest.approx(rst_on, abs=0.01)
    assert found[2] == pytest.approx(width, rel=0.03)


def limited_follower(limit, c_col, v_col=1.8, c_hold=1.2e-12, sink=0.9e-6):
    """A follower that pulls its collector from v_col down to the hold in 0.2 ns, then charges at the limit."""
    time = np.arange(0, 1.2e-9, 5e-12)
    col = np.where(time < 0.2e-9, v_col - 2.5 * time / 0.2e-9 * 0.2, v_col - 0.5 + 0.3e9 * (time - 0.2e-9))
    current = limit + c_col * -np.gradient(col, time) - sink
    hold = 1.2 + np.cumsum(current) * 5e-12 / c_hold
    return time, hold, col


def test_collector_limit_and_capacitance():
    time, hold, col = limited_follower(450e-6, 0.15e-12)
    limit, c_col = model_fit.collector(time, hold, col, 1.2e-12, 0.9e-6, 1.8, 0.0, 1.2e-9)
    assert limit == pytest.approx(450e-6, rel=0.02)
    assert c_col == pytest.approx(0.15e-12, rel=0.05)


def test_collector_needs_a_limited_follower():
    time, hold, col = limited_follower(450e-6, 0.15e-12)
    with pytest.raises(model_fit.FitError, match="fewer than 5"):
        model_fit.collector(time, hold, np.full_like(col, 1.8), 1.2e-12, 0.9e-6, 1.8, 0.0, 1.2e-9)
    with pytest.raises(model_fit.FitError, match="length"):
        model_fit.collector(time, hold, col[:-1], 1.2e-12, 0.9e-6, 1.8, 0.0, 1.2e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.collector(time, 2.4 - hold, col, 1.2e-12, 0.9e-6, 1.8, 0.0, 1.2e-9)


def test_peak_charging():
    time, hold, col = limited_follower(450e-6, 0.15e-12)
    peak = model_fit.peak_charging(time, hold, col, 1.2e-12, 0.9e-6, 0.15e-12, 0.3e-9, 1.0e-9)
    assert peak == pytest.approx(450e-6, rel=0.01)
    with pytest.raises(model_fit.FitError, match="length"):
        model_fit.peak_charging(time, hold[:-1], col, 1.2e-12, 0.9e-6, 0.15e-12, 0.3e-9, 1.0e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.peak_charging(time, hold, col, 1.2e-12, 0.9e-6, 0.15e-12, 2e-9, 3e-9)


def test_dc_charging_is_the_smaller_current():
    vbe_1u, n_vt, limit = 0.63, 0.0265, 400e-6
    low, high = vbe_1u + n_vt * math.log(20), vbe_1u + n_vt * math.log(2000)
    assert model_fit.charging(low, vbe_1u, n_vt, limit) == pytest.approx(20e-6, rel=1e-6)
    assert model_fit.charging(high, vbe_1u, n_vt, limit) == pytest.approx(limit, rel=1e-6)


def test_acquisition_stimulus_levels():
    text = model_fit.acquire_text()
    for (start, end, amplitude) in model_fit.segments():
        steps = []
        for one_start, one_end, one_amplitude in model_fit.segments():
            if one_amplitude > 0:
                bits = stimuli.preamble(round((one_end - one_start) / stimuli.BIT))
                steps += [(time, step * one_amplitude) for time, step in stimuli.pattern_steps(bits, one_start)]
        one_bit = stimuli.level(steps, start + 0.5 * stimuli.BIT)
        zero_bit = stimuli.level(steps, start + 1.5 * stimuli.BIT)
        assert one_bit == pytest.approx(stimuli.ONE * amplitude, rel=1e-3, abs=2e-5)
        assert zero_bit == pytest.approx(stimuli.ZERO * amplitude, rel=1e-3, abs=2e-5)
    assert f"acquire_stop={model_fit.acquire_stop() * 1e9:.4f}n" in text


def test_acquisition_stimulus_is_current():
    assert (ROOT / "benches" / "stim" / "model_acquire.inc").read_text() == model_fit.acquire_text()


def test_model_card_names_every_parameter():
    names = [field for field in model_fit.Parameters.__dataclass_fields__]
    card = model_fit.Parameters(*range(1, len(names) + 1)).model_card()
    source = (ROOT / "model" / "burst_la.va").read_text()
    for name in names:
        assert f" {name}=" in card
        assert f"parameter real {name} " in source
