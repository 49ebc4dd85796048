from tubahold import decks

DECK = """tuba-hold test deck
.include cells/core.spice
.include cells/ota.spice
.include benches/held_run.inc
.include /opt/kit/models.lib
.end
"""


def test_listed_cells_drop_out_and_other_includes_point_into_the_root(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota inp inn outp outn\n.ends\n")
    lines = decks.compose(DECK, "/run/header.spice", netlist, "/project").splitlines()
    assert lines[:3] == ["tuba-hold test deck", ".include /run/header.spice", f".include {netlist}"]
    assert ".include /project/cells/core.spice" in lines
    assert not any("ota.spice" in line for line in lines)
    assert ".include /project/benches/held_run.inc" in lines
    assert ".include /opt/kit/models.lib" in lines
