from pathlib import Path

import pytest

from burstla import netlist

CASE = Path(__file__).parent / "cases" / "netlist_drawn.spice"


def test_nets_below_a_drawn_cell_join_with_underscores():
    probes = dict((where, (collector, emitter)) for where, collector, emitter in netlist.npn_probes(CASE, drawn=("core",)))
    assert probes["xdut.xc.x1.xq1"] == ("xdut.xc.x1_c", "xdut.xc.mid")
    assert probes["xdut.xc.xq2"] == ("xdut.out", "xdut.vee")
    assert probes["xdut.xp.x1.xq1"] == ("xdut.xp.x1.c", "xdut.xp.mid")


def test_schematic_names_without_drawn_cells():
    probes = dict((where, (collector, emitter)) for where, collector, emitter in netlist.npn_probes(CASE, drawn=()))
    assert probes["xdut.xc.x1.xq1"] == ("xdut.xc.x1.c", "xdut.xc.mid")


def test_missing_top_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(KeyError):
        netlist.npn_probes(path)
