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
    time, waves = burst(amplitude, lambda k: offset(amplitude, -0.05))
    names = list(waves)
    table = np.column_stack([time] + [waves[name] for name in names])
    np.savetxt(tmp_path / settle.WAVES, table, header=" ".join(["time"] + names), comments="")
    settle.report(tmp_path, amplitude)
    printed = capsys.readouterr().out
    assert "thr_err_pct = 5.000" in printed
    assert "pk_least_ma = 0.8000" in printed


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
