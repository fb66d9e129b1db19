"""The datasheet table picks each corner's worst value against the row's limits."""

import pytest

from burstla import datasheet_table as table


def test_worst_of_a_two_sided_row_in_both_orders():
    assert table.worst([47.1, 50.0, 53.5], 45, 55) == 53.5
    assert table.worst([53.5, 50.0, 47.1], 45, 55) == 53.5
    assert table.worst([45.5, 53.0], 45, 55) == 45.5
    assert table.worst([53.0, 45.5], 45, 55) == 45.5


def test_worst_of_one_sided_rows():
    assert table.worst([2.6, 0.9, 4.4], high=15) == 4.4
    assert table.worst([4.4, 2.6], high=15) == 4.4
    assert table.worst([48.9, 55.1], low=46) == 48.9
    assert table.worst([55.1, 48.9], low=46) == 48.9
    assert table.worst([-3.0, 2.0]) == -3.0


def test_a_value_past_its_limit_is_the_worst():
    assert table.worst([44.4, 47.0, 56.0], 45, 55) == 56.0


def test_values_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "main_data,tt,0,bits,schematic\n"
                    "atc_residual,slow_cold vpp=0.6,1.9,%,extracted\n"
                    "atc_residual,slow_cold vpp=0.01,0.7,%,extracted\n")
    found = table.values_of([path])
    assert found == {"main_data": {"tt": [0.0]}, "atc_residual": {"slow_cold": [1.9, 0.7]}}


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.values_of([tmp_path / "none.csv"])
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nmain_data,tt,abc\n")
    with pytest.raises(table.TableError):
        table.values_of([path])
    path.write_text("something else\n1,2\n")
    with pytest.raises(table.TableError):
        table.values_of([path])


def test_table_lists_every_row(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 46\nunit = "dB"\n'
                      '[[spec]]\nname = "noise"\nfigure = "n.v"\nmax = 500\nunit = "uV"\nstretch = true\n')
    text = table.table(table.rows_of([limits]), {"gain": {"tt": [55.1], "fast_hot": [48.9, 50.0]}}, "t")
    assert "* - gain" in text and "at least 46 dB" in text and "- 48.9" in text
    assert "* - noise" in text and "at most 500 uV (stretch)" in text


def write_cards(root, card):
    for corner in table.CORNERS:
        folder = root / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"model parameters at this corner\n  {card}\nsettle_err_pct = 7.1\n")


def test_model_parameters_are_scaled(tmp_path):
    values = {name: 1.0 for name in table.MODEL_PARAMETERS}
    values.update(c_hold=1.17e-12, gain=600.0, f_pole=2.5e9)
    write_cards(tmp_path, ".model atc_model burst_la " + " ".join(f"{key}={value:g}" for key, value in values.items()))
    text = table.model_table(table.model_cards(tmp_path))
    assert "   * - c_hold\n     - hold capacitance\n     - pF\n     - 1.17\n" in text
    assert "   * - gain\n     - limiter gain, input less threshold to output\n     - dB\n     - 55.56\n" in text
    assert "     - GHz\n     - 2.5\n" in text


def test_a_card_short_of_a_parameter_fails(tmp_path):
    write_cards(tmp_path, ".model atc_model burst_la vbe_1u=0.63")
    with pytest.raises(table.TableError, match="no "):
        table.model_cards(tmp_path)
    with pytest.raises(table.TableError):
        table.model_cards(tmp_path / "missing")


def test_a_statistic_row_names_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset_range,\"tt, 3sigma of 40 samples\",-12.7,codes,schematic\n"
                    "offset_range,\"tt, 3sigma of 40 samples\",13.9,codes,schematic\n")
    assert table.values_of([path]) == {"offset_range": {"tt": [-12.7, 13.9]}}
