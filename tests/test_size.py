import math
import re
import shutil
from pathlib import Path

import pytest

from tubahold import size, tables
from tubahold.tables import DeviceTable, TableError

CASES = Path(__file__).parent / "cases"
TABLES = CASES / "size_tables"
NETLIST = CASES / "size_ota.spice"

# The input device of the case tables reads gm/ID 16.8 and 9 uA/um at vgs 0.6 V.
KNOWN_GM_ID = 16.8
KNOWN_DENSITY = 9e-6
IBIAS = 20e-6
LOAD = 2e-12


def known_gbw():
    gm1 = KNOWN_GM_ID * 7.5 * IBIAS
    return gm1 * size.GM_AT_GBW / (2 * math.pi * LOAD)


def width_of(text, name):
    return float(re.search(rf"^{name} .* w=(\S+) ", text, re.M)[1])


def run(netlist, tables=TABLES, gbw=None, check=False):
    arguments = ["--gbw", str(gbw or known_gbw()), "--cl", str(LOAD), "--tables", str(tables),
                 "--netlist", str(netlist)]
    return size.main(arguments + (["--check"] if check else []))


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "ota.spice"
    shutil.copy(NETLIST, path)
    return path


def test_table_point_is_read_back_exactly():
    table = DeviceTable(TABLES / "pfet_01v8_lvt_ss_cold.csv")
    assert table.at("gm_id", 0.5, 0.6, 0.7, 0.4) == pytest.approx(KNOWN_GM_ID)
    assert table.vgs_for("gm_id", KNOWN_GM_ID, 0.5, 0.7, 0.4, low=0.2) == pytest.approx(0.6)


def test_known_point_gives_the_expected_width(netlist):
    assert run(netlist) == 0
    text = netlist.read_text()
    # 150 uA per side at 9 uA/um is 16.7 um, in four devices
    assert width_of(text, "xmip1") == pytest.approx(4.15)
    assert width_of(text, "xmin4") == pytest.approx(4.15)
    assert "xmip1 fold_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4.15 l=0.5 ad=1.2035 as=1.2035 pd=8.88 " \
           "ps=8.88 ; lvt fits" in text


def test_comments_and_other_lines_are_kept(netlist):
    before = NETLIST.read_text().splitlines()
    assert run(netlist) == 0
    after = netlist.read_text().splitlines()
    assert len(after) == len(before)
    for old, new in zip(before, after):
        if not old.startswith("xm"):
            assert new == old
        elif ";" in old:
            assert new.split(";", 1)[1] == old.split(";", 1)[1]


def test_unreachable_gbw_fails_and_leaves_the_netlist_alone(netlist, capsys):
    before = netlist.read_bytes()
    assert run(netlist, gbw=2e9) != 0
    assert "GBW 2000 MHz" in capsys.readouterr().err
    assert netlist.read_bytes() == before


def test_gbw_beyond_the_input_device_fails(netlist, capsys, monkeypatch):
    # gm/ID 21.6 is the top of the case table, and the tail is held at 15 ibias
    monkeypatch.setattr(size, "INPUT_GM_ID", 22.0)
    before = netlist.read_bytes()
    assert run(netlist, gbw=22 * 7.5 * IBIAS * size.GM_AT_GBW / (2 * math.pi * LOAD)) != 0
    assert "gm/ID 22.0 is beyond the 21.6" in capsys.readouterr().err
    assert netlist.read_bytes() == before


def test_garbled_table_fails(netlist, tmp_path, capsys):
    tables = tmp_path / "tables"
    shutil.copytree(TABLES, tables)
    path = tables / "pfet_01v8_lvt_ss_hot.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    before = netlist.read_bytes()
    assert run(netlist, tables=tables) != 0
    assert "garbled" in capsys.readouterr().err
    assert netlist.read_bytes() == before


def test_short_table_fails(tmp_path):
    path = tmp_path / "short.csv"
    lines = (TABLES / "nfet_01v8_tt.csv").read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError, match="do not fill"):
        DeviceTable(path)


def test_missing_table_fails(netlist, tmp_path, capsys):
    tables = tmp_path / "tables"
    shutil.copytree(TABLES, tables)
    (tables / "pfet_01v8_ss_cold.csv").unlink()
    before = netlist.read_bytes()
    assert run(netlist, tables=tables) != 0
    assert "missing table" in capsys.readouterr().err
    assert netlist.read_bytes() == before


def test_check_passes_on_its_own_output_and_fails_on_another_width(netlist):
    assert run(netlist, check=True) != 0
    assert run(netlist) == 0
    assert run(netlist, check=True) == 0
    text = netlist.read_text().replace("w=4.15 l=0.5", "w=4.2 l=0.5", 1)
    netlist.write_text(text)
    assert run(netlist, check=True) != 0


def test_sweep_reduces_to_ratios(monkeypatch):
    monkeypatch.setattr(tables, "LENGTHS", (0.5,))
    monkeypatch.setattr(tables, "SOURCE_BULK", (0.0,))
    rows = tables.reduce_sweep("pfet_01v8", CASES / "size_sweep.txt")
    column = {name: index for index, name in enumerate(tables.COLUMNS)}
    first, second = rows
    assert first[column["vgs"]] == pytest.approx(0.6) and first[column["vds"]] == pytest.approx(0.4)
    assert first[column["id_w"]] == pytest.approx(2e-6)  # 20 uA on the 10 um device
    assert first[column["gm_id"]] == pytest.approx(10)
    assert first[column["gm_gds"]] == pytest.approx(50)
    assert first[column["ft"]] == pytest.approx(2e-4 / (2 * math.pi * 2e-14))
    assert first[column["delay"]] == pytest.approx(2e-14 * 1.8 / 2e-5)
    assert second[column["gm_id"]] == pytest.approx(7.5)
    assert second[column["vdsat"]] == pytest.approx(0.2)


def test_sweep_with_a_missing_quantity_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(tables, "LENGTHS", (0.5,))
    monkeypatch.setattr(tables, "SOURCE_BULK", (0.0,))
    lines = (CASES / "size_sweep.txt").read_text().splitlines()
    heading = lines[0].replace(" @m.xm0_0.msky130_fd_pr__pfet_01v8[vth]", "")
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join([heading] + [line.rsplit(" ", 1)[0] for line in lines[1:]]) + "\n")
    with pytest.raises(TableError, match="missing"):
        tables.reduce_sweep("pfet_01v8", path)
