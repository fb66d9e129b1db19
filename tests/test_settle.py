"""Known-answer tests of the atc_settle measurement."""

import numpy as np
import pytest

from burstla import settle
from burstla.wave import WaveError

STEP = 10e-12
VCM = 1.9


def burst(amplitude, threshold, gain=0.9, hold=None, pk=None, stop=settle.SECOND_START + 24 * settle.BIT):
    """Waves of an ideal 1010 preamble whose input-referred threshold is threshold(bit index), in volts.

    hold(time) gives v(hold_p) - v(hold_n); it defaults to the threshold itself.
    """
    time = np.arange(0.0, stop, STEP)
    index = np.floor((time - settle.SECOND_START) / settle.BIT).astype(int)
    started = index >= 0
    data = np.where(started, np.where(index % 2 == 0, 10 / 9, 1 / 9) * amplitude, 0.0)
    level = np.array([threshold(k) for k in np.maximum(index, 0)])
    limiter = np.where(started, gain * (data - level) / 2, 0.0)
    held = level if hold is None else hold(time)
    waves = {
        "v(inp)": VCM + data / 2,
        "v(inn)": VCM - data / 2,
        "v(lsp)": 1.6 + gain * data / 2,
        "v(lsn)": 1.6 - gain * data / 2,
        "v(lap)": 1.7 + limiter / 2,
        "v(lan)": 1.7 - limiter / 2,
        "hold_p": 1.3 + held / 2,
        "hold_n": 1.3 - held / 2,
        "pk_ma": np.full_like(time, 0.8) if pk is None else pk(time),
        "v(tp)": VCM + data / 2 + 0.001,
        "vce_ch_p": np.full_like(time, 0.5),
        "vce_ch_n": np.full_like(time, 0.5),
        "vbc_ch_p": np.full_like(time, 0.2),
        "vbc_ch_n": np.full_like(time, 0.2),
    }
    return time, waves


def offset(amplitude, error):
    return 11 * amplitude / 18 + error * amplitude


@pytest.mark.parametrize("error", [0.05, -0.05])
@pytest.mark.parametrize("gain", [0.9, 0.45])
def test_constant_offset_both_signs(error, gain):
    amplitude = 0.01
    time, waves = burst(amplitude, lambda k: offset(amplitude, error), gain=gain)
    figures = settle.measure(time, waves, amplitude)
    assert figures["thr_err_pct"] == pytest.approx(100 * error, abs=0.01)
    assert figures["thr_err_4ns_pct"] == pytest.approx(100 * error, abs=0.01)
    assert figures["thr_err_hold_pct"] == pytest.approx(100 * error, abs=0.01)


def test_loud_burst_with_zero_error():
    amplitude = 0.6
    time, waves = burst(amplitude, lambda k: offset(amplitude, 0.0))
    figures = settle.measure(time, waves, amplitude)
    assert figures["thr_err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_periods_at_4_and_8_ns_are_not_swapped():
    amplitude = 0.01
    errors = {5: 0.10, 6: 0.10, 7: 0.10, 10: 0.06, 11: 0.06, 12: 0.06}
    time, waves = burst(amplitude, lambda k: offset(amplitude, errors.get(k, 0.2)))
    figures = settle.measure(time, waves, amplitude)
    assert figures["thr_err_4ns_pct"] == pytest.approx(10.0, abs=0.01)
    assert figures["thr_err_pct"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_pair_in_both_orders(sign):
    # bits 10 and 11 at +3%, bit 12 at -11%: the pairs read +3% and -4%
    amplitude = 0.01
    errors = {10: 0.03, 11: 0.03, 12: -0.11}
    time, waves = burst(amplitude, lambda k: offset(amplitude, sign * errors.get(k, 0.0)))
    assert settle.measure(time, waves, amplitude)["thr_err_pct"] == pytest.approx(-4.0 * sign, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.02, -0.03), (-0.03, 0.02), (0.03, -0.02)])
def test_worst_hold_error_in_both_orders(first, second):
    amplitude = 0.6
    middle = settle.SECOND_START + 11 * settle.BIT

    def hold(time):
        return offset(amplitude, 0) + np.where(time < middle, first, second) * amplitude

    time, waves = burst(amplitude, lambda k: offset(amplitude, 0.0), hold=hold)
    expected = first if abs(first) > abs(second) else second
    assert settle.measure(time, waves, amplitude)["thr_err_hold_pct"] == pytest.approx(100 * expected, abs=1e-6)


def test_least_readout_current():
    amplitude = 0.6
    dip = settle.SECOND_START + 3e-9
    time, waves = burst(amplitude, lambda k: offset(amplitude, 0.0),
                        pk=lambda time: 0.8 - 0.39 * np.exp(-(((time - dip) / 0.2e-9) ** 2)))
    assert settle.measure(time, waves, amplitude)["pk_least_ma"] == pytest.approx(0.41, abs=1e-3)


def test_report_prints_magnitudes(tmp_path, capsys):
    amplitude = 0.01
    time, waves = burst(amplitude, lambda k: offset(amplitude, -0.05), hold=settling_hold(amplitude, 0.5e-9))
    names = list(waves)
    table = np.column_stack([time] + [waves[name] for name in names])
    np.savetxt(tmp_path / settle.WAVES, table, header=" ".join(["time"] + names), comments="")
    settle.report(tmp_path, amplitude)
    printed = capsys.readouterr().out
    assert "thr_err_pct = 5.000" in printed
    assert "pk_least_ma = 0.8000" in printed
    assert "settle_ns = 0.5000" in printed


def test_wrong_amplitude_fails():
    time, waves = burst(0.01, lambda k: offset(0.01, 0.0))
    with pytest.raises(WaveError, match="swings"):
        settle.measure(time, waves, 0.6)


def test_missing_column_fails():
    time, waves = burst(0.01, lambda k: offset(0.01, 0.0))
    del waves["v(lap)"]
    with pytest.raises(WaveError, match="v\\(lap\\)"):
        settle.measure(time, waves, 0.01)


def test_short_run_fails():
    time, waves = burst(0.01, lambda k: offset(0.01, 0.0), stop=settle.SECOND_START + 6e-9)
    with pytest.raises(WaveError, match="stops"):
        settle.measure(time, waves, 0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        settle.report(tmp_path, 0.01)


def test_garbled_file_fails(tmp_path):
    (tmp_path / settle.WAVES).write_text("time v(lap)\n1e-9 oops\n2e-9 1.7\n")
    with pytest.raises(WaveError):
        settle.report(tmp_path, 0.01)


def test_main_needs_the_amplitude(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VPP", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_VPP"):
        settle.main()


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VPP", "0.01")
    with pytest.raises(SystemExit, match="no such"):
        settle.main()


def settling_hold(amplitude, entry):
    """A held difference whose error falls linearly from 61% at the burst start to 0 at twice entry's time to 15%."""
    span = entry / (1 - 0.15 / (11 / 18))

    def hold(time):
        error = np.clip(1 - (time - settle.SECOND_START) / span, 0, 1) * (11 / 18)
        return np.where(time < settle.SECOND_START, 0.0, offset(amplitude, 0) - error * amplitude)

    return hold


@pytest.mark.parametrize("entry", [0.4e-9, 0.8e-9])
def test_settling_time(entry):
    amplitude = 0.6
    time, waves = burst(amplitude, lambda k: offset(amplitude, 0.0), hold=settling_hold(amplitude, entry))
    assert settle.followers(time, waves, amplitude)["settle_ns"] == pytest.approx(entry * 1e9, abs=0.01)


def settled(amplitude):
    """A burst whose p hold climbs to the true offset while the n hold stays put."""
    time, waves = burst(amplitude, lambda k: offset(amplitude, 0.0))
    waves["hold_p"] = 1.3 + settling_hold(amplitude, 0.5e-9)(time)
    waves["hold_n"] = np.full_like(time, 1.3)
    return time, waves


@pytest.mark.parametrize("bump_p, bump_n", [(0.005, 0.002), (0.002, 0.005), (0.0, 0.0)])
def test_overshoot_of_either_hold(bump_p, bump_n):
    amplitude = 0.6
    time, waves = settled(amplitude)
    early = np.exp(-(((time - settle.SECOND_START - 1e-9) / 0.2e-9) ** 2))
    waves["hold_p"] = waves["hold_p"] + bump_p * early
    waves["hold_n"] = waves["hold_n"] + bump_n * early
    expected = 1e3 * max(bump_p, bump_n)
    assert settle.followers(time, waves, amplitude)["overshoot_mv"] == pytest.approx(expected, abs=1e-3)


def test_hold_still_rising_has_no_overshoot():
    amplitude = 0.6
    time, waves = settled(amplitude)
    rise = 0.01 * np.clip((time - settle.SECOND_START) / 20e-9, 0, 1)
    waves["hold_p"] = waves["hold_p"] + rise
    assert settle.followers(time, waves, amplitude)["overshoot_mv"] == pytest.approx(0.0, abs=0.2)


@pytest.mark.parametrize("guard_p, guard_n", [(0.35, 0.28), (0.28, 0.35)])
def test_forward_vbc_in_the_guard_only(guard_p, guard_n):
    amplitude = 0.6
    time, waves = settled(amplitude)
    in_guard = (time > settle.SECOND_START - 5e-9) & (time < settle.SECOND_START - 1e-9)
    in_burst = time > settle.SECOND_START + 0.2e-9
    waves["vbc_ch_p"] = np.where(in_guard, guard_p, np.where(in_burst, 0.7, 0.2))
    waves["vbc_ch_n"] = np.where(in_guard, guard_n, 0.2)
    figures = settle.followers(time, waves, amplitude)
    assert figures["vbc_fwd_v"] == pytest.approx(0.35, abs=1e-9)


@pytest.mark.parametrize("low_p, low_n", [(0.05, 0.2), (0.2, 0.05)])
def test_least_vce_of_either_follower(low_p, low_n):
    amplitude = 0.6
    time, waves = settled(amplitude)
    dip = np.exp(-(((time - settle.SECOND_START - 2e-9) / 0.1e-9) ** 2))
    waves["vce_ch_p"] = 0.5 - (0.5 - low_p) * dip
    waves["vce_ch_n"] = 0.5 - (0.5 - low_n) * dip
    assert settle.followers(time, waves, amplitude)["vce_ch_min_v"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("amplitude, start", [(0.6, settle.SECOND_START), (0.01, settle.FIRST)])
def test_sag_in_the_first_loud_bit(amplitude, start):
    time, waves = settled(amplitude)
    first_bit = (time >= start) & (time < start + settle.BIT)
    waves["v(tp)"] = waves["v(inp)"] + 0.001 + np.where(first_bit, 0.003, 0.0)
    assert settle.followers(time, waves, amplitude)["sag_mv"] == pytest.approx(3.0, abs=1e-6)


def test_followers_missing_column_fails():
    time, waves = settled(0.6)
    del waves["vbc_ch_n"]
    with pytest.raises(WaveError, match="vbc_ch_n"):
        settle.followers(time, waves, 0.6)


def test_unsettled_threshold_fails():
    amplitude = 0.6
    time, waves = burst(amplitude, lambda k: offset(amplitude, 0.0), hold=lambda time: np.zeros_like(time))
    with pytest.raises(WaveError, match="settling"):
        settle.followers(time, waves, amplitude)
