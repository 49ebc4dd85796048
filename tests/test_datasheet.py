import shutil
from pathlib import Path

import pytest

from tubahold.datasheet import (RunError, corner_of, load_run, pending_block, result_lines, results_block, table, worst,
                                worst_where, write_document)


@pytest.mark.parametrize("values", [[61.0, 58.0], [58.0, 61.0]])
def test_worst_against_a_minimum_is_the_least(values):
    assert worst(values, {"name": "sfdr", "min": 64}) == 58.0


@pytest.mark.parametrize("values", [[0.3, 0.9], [0.9, 0.3]])
def test_worst_against_a_maximum_is_the_greatest(values):
    assert worst(values, {"name": "error", "max": 0.8}) == 0.9


@pytest.mark.parametrize("values", [[140.0, 290.0], [290.0, 140.0]])
def test_worst_inside_a_window_is_the_one_furthest_out(values):
    assert worst(values, {"name": "advance", "min": 150, "max": 300}) == 140.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst([], {"name": "noise", "max": 170})


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def test_sampled_and_swept_runs_fold_into_their_corner():
    assert corner_of("ss_hot temp=85", CORNERS) == "ss_hot"
    assert corner_of("tt temp=27 sample 3", CORNERS) == "tt"
    with pytest.raises(ValueError):
        corner_of("nokit_cold", CORNERS)
    with pytest.raises(ValueError):
        corner_of("", CORNERS)


def test_table_takes_the_worst_sample_of_each_corner():
    rows = [{"name": "offset_trimmed", "max": 1.0, "unit": "mV"}]
    values = [("offset_trimmed", "tt temp=27 sample 1", "0.2"), ("offset_trimmed", "tt temp=27 sample 2", "0.6"),
              ("offset_trimmed", "ss_cold temp=27 sample 1", "0.4")]
    line = table(rows, values, CORNERS)[2]
    assert line == "| offset_trimmed | <= 1 | mV | 0.6 | 0.4 |  |  |"


# RUN FOLDERS AND THE DOCUMENT

CASE = Path(__file__).parent / "cases" / "datasheet"
CONFIG = "signoff/demo.toml"
NETLISTS = ["cells/amp.spice", "cells/top.spice"]


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    return root


def demo(root, netlists=NETLISTS):
    return load_run("demo", root / "runs" / "demo", root, netlists)


def test_good_run_gives_each_row_its_spread_netlist_and_state(project):
    lines = result_lines(demo(project), project / CONFIG)
    assert lines == [
        ["``gain``", ">= 60", "62.5", "66", "66", "dB", "extracted amp", "met"],
        ["``noise``", "<= 170", "140", "155", "155", "uV", "schematic", "met"],
        ["``drawn_gbw``", ">= 120", "129.4", "169", "169", "MHz", "extracted", "met"],
        ["``sndr_model``", ">= 60", "", "", "", "dB", "model", "open"],
    ]


def test_good_run_writes_the_table_between_the_markers(project):
    run = demo(project)
    document = project / "doc" / "datasheet.rst"
    write_document(document, {"results": results_block([(run, CONFIG)], project),
                              "pending": pending_block(project / "signoff" / "pending")})
    text = document.read_text()
    assert text.startswith("Demo\n====\n")
    assert "   * - ``drawn_gbw``\n     - >= 120\n     - 129.4\n" in text
    assert "   * - ``demo:spec:sndr_model``\n     - the model is not written\n" in text
    assert "- the demo run on a commit not known, report of " in text
    for marker in ("results", "pending"):
        assert text.count(f".. generated {marker} begin") == 1 and text.count(f".. generated {marker} end") == 1

    # A second write replaces the first.
    write_document(document, {"results": results_block([(run, CONFIG)], project)})
    assert document.read_text() == text


def test_missing_run_folder_is_refused(project):
    shutil.rmtree(project / "runs" / "demo")
    with pytest.raises(RunError, match="no sign-off run in .*demo"):
        demo(project)


def test_missing_report_is_refused(project):
    (project / "runs" / "demo" / "report.json").unlink()
    with pytest.raises(RunError, match="report.json is missing"):
        demo(project)


def test_changed_netlist_is_refused(project):
    with open(project / "cells" / "amp.spice", "a") as handle:
        handle.write("* a wider load\n")
    with pytest.raises(RunError, match="cells/amp.spice has changed since the run"):
        demo(project)


def test_netlist_newer_than_the_run_is_refused(project):
    (project / "cells" / "bias.spice").write_text(".subckt bias a\n.ends\n")
    with pytest.raises(RunError, match="cells/bias.spice is not among the inputs"):
        demo(project, NETLISTS + ["cells/bias.spice"])


def test_garbled_values_are_refused(project):
    (project / "runs" / "demo" / "spec" / "values.csv").write_text("row,value\ngain,66\n")
    with pytest.raises(RunError, match="columns"):
        demo(project)


def test_document_without_markers_is_refused(project):
    document = project / "doc" / "datasheet.rst"
    document.write_text("Demo\n====\n")
    with pytest.raises(RunError, match="generated results begin"):
        write_document(document, {"results": ["text"]})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_found_in_either_order(order):
    records = [{"where": "tt", "value": 0.02}, {"where": "ss_cold", "value": 0.09}][::order]
    assert worst_where(records, {"name": "settling", "max": 0.8}) == "ss_cold"
    assert worst_where(records, {"name": "gain", "min": 0}) == "tt"


def test_changed_command_bench_makes_the_run_stale(tmp_path):
    import subprocess

    from tubahold.datasheet import changed_sources

    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True)

    (tmp_path / "tubahold").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "tubahold" / "bench.py").write_text("print('gain_db = 60')\n")
    (tmp_path / "signoff" / "pending").write_text("")
    git("init", "-q")
    git("-c", "user.name=bench", "-c", "user.email=bench@localhost", "add", ".")
    git("-c", "user.name=bench", "-c", "user.email=bench@localhost", "commit", "-qm", "run")
    assert changed_sources(tmp_path, "HEAD") == []
    (tmp_path / "signoff" / "pending").write_text("demo:spec:gain  open\n")
    assert changed_sources(tmp_path, "HEAD") == []
    (tmp_path / "tubahold" / "bench.py").write_text("print('gain_db = 61')\n")
    assert changed_sources(tmp_path, "HEAD") == ["tubahold/bench.py"]
    with pytest.raises(RunError, match="cannot compare"):
        changed_sources(tmp_path, "0123456")
