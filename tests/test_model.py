import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tubahold import model, spectrum

CASES = tomllib.loads((Path(__file__).parent / "cases" / "model_cases.toml").read_text())


def parameters(**changes):
    values = {**CASES["base"], **changes}
    return model.Parameters(
        static=np.array(values["static"], dtype=float),
        gain_mid=values["gain_mid"],
        gain_swing=values["gain_swing"],
        beta=values["beta"],
        tracking=model.Tracking(np.array(values["ron_volts"]), np.array(values["ron_ohms"]), values["series_ohms"],
                                values["capacitance"]),
        settling=model.Settling(values["tau"], values["slew"], values["hold_time"]),
        sampled_noise=values["sampled_noise"],
        hold_noise=values["hold_noise"],
        trim_step=values["trim_step"],
        edge_delay=values["edge_delay"],
    )


NOISELESS = [term for term in model.TERMS if term != "noise"]


# GAIN ERROR
@pytest.mark.parametrize("case", CASES["gain"])
def test_pure_gain_error_gives_no_spur(case):
    params = parameters(static=[case.get("offset", 0.0), case["slope"]])
    result = model.analyse(model.record(params, 4096, 2003, terms=NOISELESS), 2003)
    assert result.sfdr_db > 200
    assert result.signal_amplitude == pytest.approx(0.8 * case["slope"], rel=1e-3)


# THIRD HARMONIC
@pytest.mark.parametrize("case", CASES["cubic"])
def test_cubic_term_gives_its_third_harmonic(case):
    amplitude, a3 = model.AMPLITUDE, case["a3"]
    params = parameters(static=[0.0, 1.0, 0.0, a3])
    result = model.analyse(model.record(params, 4096, 2003, terms=("static_rest", "ota_curve", "settling")), 2003)
    expected = 20 * math.log10(abs(a3) * amplitude ** 3 / 4 / abs(amplitude + 0.75 * a3 * amplitude ** 3))
    assert model.spur_dbc(result, 3) == pytest.approx(expected, abs=0.1)
    assert result.sfdr_db == pytest.approx(-expected, abs=0.1)


def test_third_harmonic_is_not_read_as_a_second():
    params = parameters(static=[0.0, 1.0, 0.0, 2.5e-3])
    result = model.analyse(model.record(params, 64, 31, terms=NOISELESS), 31)
    assert model.spur_dbc(result, 2) < -250
    assert result.spurs[0].harmonic == 3


# NOISE
@pytest.mark.parametrize("case", CASES["noise"])
def test_noise_of_known_rms_gives_its_sndr(case):
    params = parameters(sampled_noise=case["sampled_noise"], hold_noise=case["hold_noise"])
    result = model.analyse(model.record(params, 4096, 2003, terms=("noise",), seed=7), 2003)
    rms = math.hypot(case["sampled_noise"], case["hold_noise"])
    expected = 20 * math.log10(model.AMPLITUDE / math.sqrt(2) / rms)
    assert result.sndr_db == pytest.approx(expected, abs=0.3)


def test_noise_is_seeded():
    params = parameters(sampled_noise=100e-6)
    first = model.record(params, 64, 31, seed=3)
    assert np.array_equal(first, model.record(params, 64, 31, seed=3))
    assert not np.array_equal(first, model.record(params, 64, 31, seed=4))


# TRACKING
def test_flat_on_resistance_lags_by_one_time_constant():
    params = parameters()
    tau = (20.0 + 80.0) * 2.5e-12
    sampled = model.record(params, 4096, 2003, terms=("tracking",))
    omega = 2 * math.pi * 2003 / 4096 * model.FS
    times = np.arange(4096) / model.FS
    expected = model.AMPLITUDE / math.hypot(1, omega * tau) * np.sin(omega * times - math.atan(omega * tau))
    assert np.max(np.abs(sampled - expected)) < 1e-6


def test_on_resistance_that_rises_with_input_gives_a_third_harmonic():
    flat = model.analyse(model.record(parameters(), 4096, 2003, terms=("tracking",)), 2003)
    bowed = parameters(ron_volts=[0.45, 0.85, 1.25], ron_ohms=[60.0, 20.0, 60.0])
    result = model.analyse(model.record(bowed, 4096, 2003, terms=("tracking",)), 2003)
    assert flat.sfdr_db > 150
    assert -120 < model.spur_dbc(result, 3) < -60


# SAMPLING INSTANT ON THE SUPPLY
@pytest.mark.parametrize("n, signal_bin, tone_bin", [(64, 31, 5), (4096, 2003, 320)])
def test_supply_tone_gives_its_timing_sidebands(n, signal_bin, tone_bin):
    k, tone_volts = 2.56e-9, 0.02
    params = parameters(edge_delay=k)
    supply = model.Supply(tone_volts=tone_volts, tone_hz=tone_bin * model.FS / n)
    result = model.analyse(model.record(params, n, signal_bin, terms=("timing",), supply=supply), signal_bin)

    # phase modulation of index omega k A, each sideband half of it
    omega = 2 * math.pi * signal_bin / n * model.FS
    expected = 20 * math.log10(omega * k * tone_volts / 2)
    for side in spectrum.sideband_bins(signal_bin, tone_bin, n):
        assert result.dbc(side) == pytest.approx(expected, abs=0.05)
    assert result.sfdr_db == pytest.approx(-expected, abs=0.05)


def test_on_resistance_on_the_supply_moves_the_instant_by_its_lag():
    ohms_per_volt, tone_volts = -75.0, 0.02
    params = parameters()
    params.tracking.ohms_per_volt = ohms_per_volt
    supply = model.Supply(tone_volts=tone_volts, tone_hz=781.25e3)
    result = model.analyse(model.record(params, 64, 31, terms=("tracking", "timing"), supply=supply), 31)

    # the lag tau = R Cs shrinks as the supply rises, as a later instant would
    omega = 2 * math.pi * 31 / 64 * model.FS
    lag_per_volt = params.tracking.capacitance * ohms_per_volt
    expected = 20 * math.log10(omega * abs(lag_per_volt) * tone_volts / 2)
    for side in spectrum.sideband_bins(31, 5, 64):
        assert result.dbc(side) == pytest.approx(expected, abs=0.1)

    # an edge that moves by the same amount the other way cancels it
    params.edge_delay = lag_per_volt
    cancelled = model.analyse(model.record(params, 64, 31, terms=("tracking", "timing"), supply=supply), 31)
    assert all(cancelled.dbc(side) < expected - 40 for side in spectrum.sideband_bins(31, 5, 64))


def test_supply_noise_gives_its_jitter_noise():
    k = 2.56e-9
    supply = model.Supply(noise_density=1e-3 / math.sqrt(50e6), noise_bandwidth=50e6)
    assert supply.noise_rms == pytest.approx(1e-3)
    record = model.record(parameters(edge_delay=k), 4096, 2003, terms=("timing",), supply=supply, seed=7)
    result = model.analyse(record, 2003)
    omega = 2 * math.pi * 2003 / 4096 * model.FS
    assert result.sndr_db == pytest.approx(-20 * math.log10(omega * k * supply.noise_rms), abs=0.3)


def test_quiet_supply_or_a_fixed_edge_leaves_the_record():
    params = parameters(static=[1e-4, 0.99, 0.0, -2e-3], edge_delay=2.56e-9)
    plain = model.record(params, 64, 31, terms=NOISELESS)
    assert np.array_equal(plain, model.record(params, 64, 31, terms=NOISELESS, supply=model.Supply()))
    fixed = parameters(static=[1e-4, 0.99, 0.0, -2e-3], edge_delay=0.0)
    ripple = model.Supply(tone_volts=0.02, tone_hz=781.25e3)
    assert np.array_equal(plain, model.record(fixed, 64, 31, terms=NOISELESS, supply=ripple))


def test_supply_noise_leaves_the_circuit_noise_alone():
    params = parameters(sampled_noise=100e-6)
    quiet = model.record(params, 64, 31, terms=("noise",), seed=3)
    noisy_supply = model.Supply(noise_density=1e-6, noise_bandwidth=50e6)
    both = model.record(params, 64, 31, terms=("noise",), seed=3, supply=noisy_supply)
    assert np.array_equal(quiet, both)


def test_record_starts_at_its_first_instant():
    start = 1.0701e-6
    record = model.record(parameters(), 64, 31, terms=(), start=start)
    omega = 2 * math.pi * 31 / 64 * model.FS
    assert np.allclose(record, model.AMPLITUDE * np.sin(omega * (start + np.arange(64) / model.FS)), atol=1e-12)


# SETTLING
def test_settling_slews_then_settles():
    settling = model.Settling(tau=2e-9, slew=50e6, hold_time=48e-9)
    assert settling.error(np.array([0.05]))[0] == pytest.approx(-0.05 * math.exp(-24), rel=1e-6)
    linear_from = 50e6 * 2e-9
    slewing = (0.8 - linear_from) / 50e6
    assert settling.error(np.array([0.8]))[0] == pytest.approx(-linear_from * math.exp(-(48e-9 - slewing) / 2e-9), rel=1e-6)
    assert settling.error(np.array([-0.8]))[0] == pytest.approx(-settling.error(np.array([0.8]))[0])
    short = model.Settling(tau=2e-9, slew=10e6, hold_time=48e-9)
    assert short.error(np.array([0.8]))[0] == pytest.approx(-(0.8 - 10e6 * 48e-9))


def test_static_split_adds_up_to_the_staircase():
    params = parameters(static=[1e-4, 0.998, 2e-5, -3e-4, 0.0, 1e-5], gain_swing=400.0, tau=3e-9, slew=3e7)
    volts = np.linspace(-0.8, 0.8, 33)
    parts = params.offset + params.slope * volts + params.ota_curve(volts) + params.settling.error(volts) \
        + params.static_rest(volts)
    assert np.allclose(parts, params.static_transfer(volts), atol=1e-12)


# TRIM
def test_trim_search_on_the_model_offset():
    params = parameters(static=[-5.3e-3, 1.0], trim_step=0.7e-3)
    code = params.trim_code()
    assert code == 16 + round(5.3 / 0.7)
    residual = params.offset + params.trim_step * (code - 16)
    assert abs(residual) <= 0.35e-3


def test_trim_search_with_noisy_reads():
    quiet = parameters(static=[-5.3e-3, 1.0], trim_step=0.7e-3)
    assert quiet.trim_code(seed=5) == quiet.trim_code()
    noisy = parameters(static=[-5.3e-3, 1.0], trim_step=0.7e-3, sampled_noise=0.5e-3)
    codes = {noisy.trim_code(seed=seed) for seed in range(20)}
    assert noisy.trim_code(seed=3) == noisy.trim_code(seed=3)
    assert len(codes) > 1
    assert all(abs(code - 16 - 5.3 / 0.7) <= 4 for code in codes)


# REFUSALS
def test_record_of_wrong_length_is_refused():
    with pytest.raises(model.ModelError, match="63 points"):
        model.analyse(np.zeros(63), 31)
    with pytest.raises(model.ModelError, match="power of two"):
        model.record(parameters(), 100, 31)


def test_non_finite_parameter_is_refused():
    with pytest.raises(model.ModelError, match="beta"):
        parameters(beta=math.nan)
    with pytest.raises(model.ModelError, match="static"):
        parameters(static=[0.0, math.inf])
    with pytest.raises(model.ModelError, match="tracking.ohms"):
        parameters(ron_ohms=[20.0, math.nan])


def test_non_coherent_bin_is_refused():
    with pytest.raises(model.ModelError, match="shares a factor"):
        model.record(parameters(), 64, 30)
    with pytest.raises(model.ModelError, match="shares a factor"):
        model.record(parameters(), 4096, 2002)
    with pytest.raises(model.ModelError, match="outside"):
        model.record(parameters(), 64, 33)


def test_negative_supply_is_refused():
    with pytest.raises(model.ModelError, match="supply.noise_bandwidth"):
        model.Supply(noise_density=1e-6, noise_bandwidth=-1.0)
    with pytest.raises(model.ModelError, match="edge_delay"):
        parameters(edge_delay=math.nan)


def test_unknown_term_is_refused():
    with pytest.raises(model.ModelError, match="unknown"):
        model.record(parameters(), 64, 31, terms=("kickback",))


def test_ripple_deck_tone_is_read_from_its_supply():
    from tubahold.model_bench import ripple_supply, spice_number

    supply = ripple_supply((Path(__file__).parent.parent / "benches" / "ripple.sp").read_text())
    assert supply.tone_volts == pytest.approx(0.02)
    assert supply.tone_hz == pytest.approx(781.25e3)
    assert spice_number("2.5meg") == pytest.approx(2.5e6)
    assert spice_number("1e-3") == pytest.approx(1e-3)
