from pathlib import Path

import numpy as np
import pytest

from tubahold.curves import CurveError, held_record, ripple_figure, settling_error, spectrum_figure, trim_reads

CASES = Path(__file__).parent / "cases"


def write_record(path, values, first=0):
    np.savetxt(path, np.column_stack([first + np.arange(len(values)), values]))
    return path


def test_record_reads_its_held_values(tmp_path):
    values = np.linspace(-0.8, 0.8, 64)
    assert np.allclose(held_record(write_record(tmp_path / "r.txt", values), 64), values)


def test_missing_short_and_garbled_records_fail(tmp_path):
    with pytest.raises(CurveError, match="missing"):
        held_record(tmp_path / "none.txt", 64)
    with pytest.raises(CurveError, match="expected 64 rows"):
        held_record(write_record(tmp_path / "short.txt", np.zeros(63)), 64)
    gap = tmp_path / "gap.txt"
    np.savetxt(gap, np.column_stack([np.r_[0:31, 32:65], np.zeros(64)]))
    with pytest.raises(CurveError, match="count up"):
        held_record(gap, 64)
    (tmp_path / "text.txt").write_text("0 0.1\n1 nan-ish\n")
    with pytest.raises(CurveError):
        held_record(tmp_path / "text.txt", 2)


def test_trim_log_gives_the_tester_reads_code_and_step():
    reads, code, step = trim_reads(CASES / "trim_command.log")
    assert code == 19 and step == 0.7
    assert reads[0] == (16, -2.1) and reads[-1] == (11, -5.55)
    assert len(reads) == 7  # the reads at 1.71 V are left out


def test_trim_log_without_a_code_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("read: code 16 at 1.80 V gives -2.1000 mV\nstep_mv = 0.7\n")
    with pytest.raises(CurveError, match="no code"):
        trim_reads(log)


def step_record(tau=10e-9, falling_edges=13):
    """A 10 MHz clock that stops low after its last falling edge, and an output that settles from 1 V after it."""
    time = np.arange(0, 1.8e-6, 0.1e-9)
    edges = 50e-9 + np.arange(falling_edges) * 100e-9
    clock = np.where((time % 100e-9 < 50e-9) & (time < edges[-1]), 1.8, 0.0)
    output = np.where(time < edges[-1], -0.8, -0.8 + np.exp(-np.clip(time - edges[-1], 0, None) / tau))
    return time, output, clock, edges[-1]


def test_settling_error_is_read_from_the_last_falling_edge():
    time, output, clock, start = step_record()
    since, error, at_read = settling_error(time, output, clock, 1.8)
    assert at_read == pytest.approx(np.exp(-4.5) * 1e3, rel=0.01)  # 11.1 mV, 45 ns after the edge at tau 10 ns
    assert since[0] == pytest.approx(0, abs=0.2e-9)
    assert error.max() == pytest.approx(1e3, rel=0.01)


def test_settling_error_needs_the_last_hold():
    time, output, clock, _ = step_record(falling_edges=12)
    with pytest.raises(CurveError, match="12 falling clock edges"):
        settling_error(time, output, clock, 1.8)


def test_spectrum_figure_refuses_a_missing_record(tmp_path):
    k = np.arange(64)
    write_record(tmp_path / "transistor_64.txt", 0.8 * np.sin(2 * np.pi * 31 * k / 64 + 0.3))
    with pytest.raises(CurveError, match="model_64.txt is missing"):
        spectrum_figure(tmp_path, tmp_path / "out.png", "test")


def test_ripple_figure_refuses_a_missing_record(tmp_path):
    with pytest.raises(CurveError, match="held.txt is missing"):
        ripple_figure(tmp_path, 1.71, 781.25e3, tmp_path / "out.png", "test")
