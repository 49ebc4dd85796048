import math

import numpy as np
import pytest

from tubahold.spectrum import SpectrumError, alias_bin, analyse, coherent_bin

N = 64
FS = 10e6
BIN = 31


def tone(signal_bin, amplitude, n=N, phase=0.3):
    k = np.arange(n)
    return amplitude * np.sin(2 * np.pi * signal_bin * k / n + phase)


def test_third_harmonic_at_minus_60_dbc_reads_60_db():
    hd3 = alias_bin(3, BIN, N)
    record = tone(BIN, 0.8) + tone(hd3, 0.8e-3, phase=1.1)
    result = analyse(record, N, FS, BIN)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert result.sndr_db == pytest.approx(60.0, abs=0.1)
    assert result.spurs[0].bin == 29
    assert result.spurs[0].harmonic == 3
    assert result.spurs[0].dbc == pytest.approx(-60.0, abs=0.1)


def test_amplitude_is_not_off_by_two():
    result = analyse(tone(BIN, 0.8), N, FS, BIN)
    assert result.signal_amplitude == pytest.approx(0.8, rel=1e-6)


def test_half_amplitude_spur_reads_six_db_better():
    one = analyse(tone(BIN, 0.8) + tone(29, 0.8e-3), N, FS, BIN)
    half = analyse(tone(BIN, 0.8) + tone(29, 0.4e-3), N, FS, BIN)
    assert half.sfdr_db - one.sfdr_db == pytest.approx(20 * math.log10(2), abs=0.01)


def test_spur_is_below_carrier_in_dbc_and_sfdr_is_positive():
    result = analyse(tone(BIN, 0.8) + tone(5, 0.008), N, FS, BIN)
    assert result.spurs[0].dbc == pytest.approx(-40.0, abs=0.01)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)


def test_sndr_adds_every_spur_as_power():
    record = tone(BIN, 1.0) + tone(29, 1e-3) + tone(3, 10 ** (-66 / 20))
    expected = -10 * math.log10(1e-6 + 10 ** -6.6)
    assert analyse(record, N, FS, BIN).sndr_db == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second", [(29, 7), (7, 29)])
def test_worst_spur_is_picked_in_either_order(first, second):
    record = tone(BIN, 1.0) + tone(first, 2e-3) + tone(second, 1e-3)
    result = analyse(record, N, FS, BIN)
    assert result.spurs[0].bin == first
    assert result.spurs[1].bin == second
    assert result.sfdr_db == pytest.approx(-20 * math.log10(2e-3), abs=0.01)


def test_dc_offset_is_not_a_spur():
    result = analyse(tone(BIN, 0.8) + 0.05, N, FS, BIN)
    assert result.sfdr_db > 200


def test_bin_31_of_64_at_10_msps_is_coherent():
    assert coherent_bin(4.84375e6, FS, N) == 31
    assert coherent_bin(4.89013671875e6, FS, 4096) == 2003


def test_non_coherent_frequency_is_refused():
    with pytest.raises(SpectrumError, match="not coherent"):
        coherent_bin(4.85e6, FS, N)


def test_bin_sharing_a_factor_with_n_is_refused():
    with pytest.raises(SpectrumError, match="shares a factor"):
        coherent_bin(5e6 * 30 / 32, FS, N)
    with pytest.raises(SpectrumError, match="shares a factor"):
        analyse(tone(30, 0.8), N, FS, 30)


def test_63_samples_fail():
    with pytest.raises(SpectrumError, match="expected 64 samples, got 63"):
        analyse(tone(BIN, 0.8)[:63], N, FS, BIN)


def test_nan_sample_fails():
    record = tone(BIN, 0.8)
    record[17] = np.nan
    with pytest.raises(SpectrumError, match="non-finite"):
        analyse(record, N, FS, BIN)


# SUPPLY TONE
def test_supply_tone_and_its_sidebands_are_named():
    ripple = 5
    below, above = 26, 28
    record = tone(BIN, 0.8) + tone(ripple, 0.8e-4) + tone(below, 0.8e-3) + tone(above, 0.4e-3)
    result = analyse(record, N, FS, BIN, tones={"ripple": ripple})
    assert result.spurs[0].bin == below
    assert result.spurs[0].source == "signal - ripple"
    assert result.spurs[1].source == "signal + ripple"
    assert result.dbc(ripple) == pytest.approx(-80.0, abs=0.01)
    assert result.dbc(above) == pytest.approx(-66.02, abs=0.01)
    assert "signal + ripple" in result.table()


def test_sideband_above_nyquist_folds_back():
    from tubahold.spectrum import sideband_bins
    assert sideband_bins(BIN, 5, N) == (26, 28)
    assert sideband_bins(3, 5, N) == (2, 8)


def test_bin_without_a_tone_reads_at_the_rounding_floor():
    result = analyse(tone(BIN, 0.8) + tone(29, 0.8e-3), N, FS, BIN)
    assert result.dbc(5) < -200
