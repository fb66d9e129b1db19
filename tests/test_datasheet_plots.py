"""The datasheet plots read their figures from a sign-off run's logs."""

import pytest

from burstla import datasheet_plots as plots


def make_run(root, bench, name, log, text):
    folder = root / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_figures_of_each_sample(tmp_path):
    make_run(tmp_path, "offset_dc", "tt_s1", "run.log", "offset_codes = 3.5\n")
    make_run(tmp_path, "offset_dc", "tt_s2", "run.log", "noise\noffset_codes = -1.25\n")
    found = plots.sample_figures(tmp_path, "offset_dc", "offset_codes")
    assert found == {"tt_s1": 3.5, "tt_s2": -1.25}


def test_a_command_log_comes_first(tmp_path):
    make_run(tmp_path, "trim", "tt_s1", "command.log", "offset_signed_mv = -0.42\n")
    assert plots.sample_figures(tmp_path, "trim", "offset_signed_mv") == {"tt_s1": -0.42}


def test_no_figure_fails(tmp_path):
    make_run(tmp_path, "trim", "tt_s1", "command.log", "trim_bench: ngspice failed\n")
    with pytest.raises(plots.PlotError):
        plots.sample_figures(tmp_path, "trim", "offset_signed_mv")
    with pytest.raises(plots.PlotError):
        plots.sample_figures(tmp_path, "offset_dc", "offset_codes")


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.sweep_plot(tmp_path / "none.csv", tmp_path / "out.png")
