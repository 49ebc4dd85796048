import math

import numpy as np
import pytest

from tubahold import held

VDD = 1.8
PERIOD = 100e-9


def clocked_record(cycles=20, step=0.5e-9, held_values=None):
    """Clock high in the first half of each period; the output holds a value while low and, from 1.5 ns
    after the clock rises, is shorted to zero while high."""
    time = np.arange(0, cycles * PERIOD + 30e-9, step)
    phase = ((time - 20e-9) % PERIOD) / PERIOD
    clock = np.where((time >= 20e-9) & (phase < 0.5), VDD, 0.0)
    cycle = np.floor((time - 21.5e-9) / PERIOD).astype(int)
    late_phase = ((time - 21.5e-9) % PERIOD) / PERIOD
    if held_values is None:
        held_values = 0.1 * np.arange(cycles + 2)
    output = np.where((time >= 21.5e-9) & (late_phase >= 0.5), held_values[np.clip(cycle, 0, cycles + 1)], 0.0)
    return time, clock, output


def test_samples_are_the_hold_values_not_the_sampling_phase():
    time, clock, output = clocked_record()
    first, ends = held.hold_ends(time, clock, VDD)
    assert first == pytest.approx(20e-9, abs=1e-9)
    chosen, values = held.samples_after(time, output, ends, 0, 10)
    assert values == pytest.approx(0.1 * np.arange(10))
    assert np.all(np.diff(chosen) == pytest.approx(PERIOD))


def test_start_time_skips_early_hold_phases():
    time, clock, output = clocked_record()
    first, ends = held.hold_ends(time, clock, VDD)
    _, values = held.samples_after(time, output, ends, first + 1e-6, 5)
    assert values[0] == pytest.approx(1.0)


def test_too_few_hold_phases_fail():
    time, clock, output = clocked_record(cycles=8)
    _, ends = held.hold_ends(time, clock, VDD)
    with pytest.raises(held.WaveformError, match="only"):
        held.samples_after(time, output, ends, 0, 64)


def test_wrong_clock_period_fails():
    time, clock, output = clocked_record()
    with pytest.raises(held.WaveformError, match="period"):
        held.hold_ends(time * 2, clock, VDD)


def periodic_common_mode(count=80, period=64):
    """A common mode with a steady 1.3 mV pattern that repeats every period samples."""
    index = np.arange(count)
    return 0.85 + 0.65e-3 * np.cos(2 * np.pi * 2 * index / period)


@pytest.mark.parametrize("late", [False, True])
def test_settle_time_finds_the_last_excursion(late):
    ends = np.arange(80) * PERIOD + 100e-9
    common_mode = periodic_common_mode()
    common_mode[:6] += np.array([0.9, 0.3, 0.1, 0.02, 0.0012, 0.0008])
    if late:
        common_mode[3] -= 0.02
        common_mode[9] += 0.02
    expected = ends[10] if late else ends[5]
    assert held.settle_time(ends, common_mode, 0.0, 64) == pytest.approx(expected)


def test_steady_pattern_larger_than_the_tolerance_is_settled():
    ends = np.arange(80) * PERIOD
    assert held.settle_time(ends, periodic_common_mode(), 0.0, 64) == 0.0


def test_common_mode_still_moving_at_the_end_is_never_settled():
    ends = np.arange(80) * PERIOD
    common_mode = np.linspace(0.80, 0.85, 80)
    assert held.settle_time(ends, common_mode, 0.0, 64) == math.inf


def test_record_shorter_than_a_period_fails():
    with pytest.raises(held.WaveformError, match="no full period"):
        held.settle_time(np.arange(64) * PERIOD, np.full(64, 0.85), 0.0, 64)


def test_wrdata_file_reads_back(tmp_path):
    time, clock, output = clocked_record(cycles=4)
    table = np.column_stack([time, output, time, -output, time, clock])
    np.savetxt(tmp_path / "held.txt", table)
    read_time, wave = held.read_wrdata(tmp_path / "held.txt", ["outp", "outn", "clk"])
    assert wave["outn"] == pytest.approx(-output)
    assert read_time == pytest.approx(time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(held.WaveformError):
        held.read_wrdata(tmp_path / "absent.txt", ["outp"])


def test_garbled_file_fails(tmp_path):
    (tmp_path / "held.txt").write_text("0 1 0 2\n1e-9 nan-ish 1e-9 3\n")
    with pytest.raises(held.WaveformError):
        held.read_wrdata(tmp_path / "held.txt", ["outp", "outn"])


def test_wrong_vector_count_fails(tmp_path):
    np.savetxt(tmp_path / "held.txt", np.ones((5, 4)))
    with pytest.raises(held.WaveformError, match="expected 3 vectors"):
        held.read_wrdata(tmp_path / "held.txt", ["outp", "outn", "clk"])


def test_nan_in_file_fails(tmp_path):
    table = np.ones((5, 2))
    table[:, 0] = np.arange(5)
    table[2, 1] = np.nan
    np.savetxt(tmp_path / "held.txt", table)
    with pytest.raises(held.WaveformError, match="non-finite"):
        held.read_wrdata(tmp_path / "held.txt", ["outp"])


@pytest.mark.parametrize("delay", [0.6e-9, 1.4e-9])
def test_output_stays_valid_until_it_collapses(delay):
    step = 0.05e-9
    time = np.arange(0, 300e-9, step)
    clock = np.where(((time - 20e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    edges = held.rising_edges(time, clock, VDD / 2)[1:]
    output = np.full_like(time, 0.4)
    for edge in edges:
        output[(time >= edge + delay) & (time < edge + 20e-9)] = 0.0
    assert held.valid_time(time, output, edges) == pytest.approx(delay, abs=2 * step)


def test_earliest_collapse_over_edges_is_taken_in_either_order():
    step = 0.05e-9
    time = np.arange(0, 300e-9, step)
    clock = np.where(((time - 20e-9) % PERIOD) < PERIOD / 2, VDD, 0.0)
    edges = held.rising_edges(time, clock, VDD / 2)[1:]
    for delays in ([0.5e-9, 1.5e-9], [1.5e-9, 0.5e-9]):
        output = np.full_like(time, 0.4)
        for edge, delay in zip(edges, delays):
            output[(time >= edge + delay) & (time < edge + 20e-9)] = 0.0
        assert held.valid_time(time, output, edges[:2]) == pytest.approx(0.5e-9, abs=2 * step)


def test_output_that_never_moves_fails():
    time = np.arange(0, 300e-9, 0.1e-9)
    with pytest.raises(held.WaveformError, match="never leaves"):
        held.valid_time(time, np.full_like(time, 0.4), np.array([120e-9]))


def test_fft_run_reads_the_64_held_samples_after_the_settling_time(tmp_path):
    cycles = 80
    index = np.arange(cycles + 2)
    held_values = 0.8 * np.sin(2 * np.pi * 31 * index / 64) + 0.8e-3 * np.sin(2 * np.pi * 29 * index / 64)
    time, clock, output = clocked_record(cycles=cycles, step=0.25e-9, held_values=held_values)
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, output / 2, time, -output / 2, time, clock]))
    run = held.fft_run(tmp_path, VDD)
    assert run.chosen[0] >= run.first_edge + held.SETTLE
    assert run.early.signal_amplitude == pytest.approx(0.8, rel=1e-3)
    assert run.early.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert run.late.sfdr_db == pytest.approx(60.0, abs=0.1)


def window_record(tmp_path, moved):
    """80 hold phases of bin 31; in the half of the record given by moved, the held value has gained a
    bin-29 spur at -50 dBc by the time the window closes."""
    cycles = 80
    time = np.arange(0, cycles * PERIOD + 30e-9, 0.1e-9)
    clock = np.where((time >= 20e-9) & (((time - 20e-9) % PERIOD) < PERIOD / 2), VDD, 0.0)
    index = np.floor((time - 70e-9) / PERIOD)
    held_value = 0.8 * np.sin(2 * np.pi * 31 * index / 64)
    spur = 0.8 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 29 * index / 64)
    after_edge = ((time - 20e-9) % PERIOD) < PERIOD / 2
    late = after_edge & (((time - 20e-9) % PERIOD) > 0.5e-9) & (((time - 20e-9) % PERIOD) < 5e-9)
    output = held_value + np.where(late if moved == "close" else ~late, spur, 0.0)
    output[after_edge & ~late & (((time - 20e-9) % PERIOD) >= 5e-9)] = 0.0
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, output / 2, time, -output / 2, time, clock]))
    return held.fft_run(tmp_path, VDD)


@pytest.mark.parametrize("moved", ["open", "close"])
def test_worse_of_the_two_reads_is_reported_in_either_order(tmp_path, moved):
    run = window_record(tmp_path, moved)
    spoiled, clean = (run.early, run.late) if moved == "open" else (run.late, run.early)
    assert spoiled.sfdr_db == pytest.approx(50.0, abs=0.2)
    assert clean.sfdr_db > 100
    assert run.sfdr_db == pytest.approx(50.0, abs=0.2)
    assert run.sndr_db == pytest.approx(spoiled.sndr_db)


def test_record_that_ends_inside_the_last_window_fails(tmp_path):
    time, clock, output = clocked_record(cycles=80, step=0.25e-9)
    last_edge = 20e-9 + 74 * PERIOD
    keep = time <= last_edge + 0.5e-9
    np.savetxt(tmp_path / "held.txt", np.column_stack([time, output / 2, time, -output / 2, time, clock])[keep])
    with pytest.raises(held.WaveformError, match="before the last window closes"):
        held.fft_run(tmp_path, VDD)


def test_fft_run_without_its_file_fails(tmp_path):
    with pytest.raises(held.WaveformError):
        held.fft_run(tmp_path, VDD)


def power_up_common_mode(count=80):
    """A common mode that decays from 0.75 V towards 0.85 V by a factor of 2 each read."""
    return 0.85 - 0.1 * 0.5 ** np.arange(count)


def test_settling_to_the_final_value_is_timed_from_the_first_edge():
    ends = np.arange(80) * PERIOD + 150e-9
    # 0.1 V halves to under 1 mV after seven reads, so the eighth read is the first that stays inside.
    assert held.settle_to_final(ends, power_up_common_mode(), 50e-9) == pytest.approx(ends[7] - 50e-9)


def test_a_late_excursion_restarts_the_settling():
    ends = np.arange(80) * PERIOD
    common_mode = power_up_common_mode()
    common_mode[30] += 2e-3
    assert held.settle_to_final(ends, common_mode, 0.0) == pytest.approx(ends[31])


@pytest.mark.parametrize("tail_index", [-1, -3])
def test_common_mode_that_moves_among_the_last_reads_never_settles(tail_index):
    ends = np.arange(80) * PERIOD
    common_mode = np.full(80, 0.85)
    common_mode[tail_index] += 5e-3
    assert held.settle_to_final(ends, common_mode, 0.0) == math.inf


def test_too_few_reads_for_a_final_value_fail():
    with pytest.raises(held.WaveformError, match="no more than"):
        held.settle_to_final(np.arange(4) * PERIOD, np.full(4, 0.85), 0.0)


def test_last_rise_skips_an_early_crossing():
    time = np.arange(0, 10e-6, 1e-9)
    values = np.where(time < 1e-6, 0.9 * time / 1e-6, np.minimum(0.9, 0.1 + 0.8 * (time - 1e-6) / 4e-6))
    # Up to 0.9 V by 1 us, down to 0.1 V, then back to 0.9 V by 5 us: 0.8 V is last crossed at 4.5 us.
    assert held.last_rise(time, values, 0.8) == pytest.approx(4.5e-6, abs=2e-9)


def test_a_record_always_above_rises_at_its_start():
    time = np.linspace(1e-6, 2e-6, 11)
    assert held.last_rise(time, np.full(11, 0.85), 0.8) == pytest.approx(1e-6)


def test_a_record_that_ends_below_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(held.WaveformError, match="ends below"):
        held.last_rise(time, np.linspace(0.9, 0.5, 11), 0.8)
