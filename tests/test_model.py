import math

import numpy as np
import pytest

from fennel import blocks, model

BOLTZMANN = 1.380649e-23


def parameters(**changes):
    values = dict(f0_hz=2.4e9, q=10.0, i_inj7_a=100e-6, i_tail_a=2e-3, c_tank_f=1e-12, amplitude_v=1.0,
                  tank_noise_a2_hz=1e-22, slimmer_jitter_s2_hz=1e-36)
    values.update(changes)
    return model.Parameters(**values)


def adler_integrated(detuning, lock_range, start, tolerance, step=1e-12):
    """Lock time by RK4 on Adler's equation, independent of the closed form."""
    locked = math.asin(detuning / lock_range)
    rate = lambda phi: 2 * math.pi * (detuning - lock_range * math.sin(phi))
    phi, t = start, 0.0
    while abs((phi - locked + math.pi) % (2 * math.pi) - math.pi) > tolerance:
        k1 = rate(phi)
        k2 = rate(phi + step / 2 * k1)
        k3 = rate(phi + step / 2 * k2)
        k4 = rate(phi + step * k3)
        phi += step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        t += step
    return t


# PARAMETERS

def test_parameters_take_finite_positive_numbers():
    assert parameters().q == 10.0


@pytest.mark.parametrize("name", ["f0_hz", "q", "i_inj7_a", "i_tail_a", "c_tank_f", "amplitude_v",
                                  "tank_noise_a2_hz", "slimmer_jitter_s2_hz"])
@pytest.mark.parametrize("value", [None, 0.0, -1.0, math.nan, math.inf, "1e-3", True])
def test_parameters_reject_missing_or_garbled_values(name, value):
    with pytest.raises(ValueError, match=name):
        parameters(**{name: value})


def test_parameters_reject_a_field_left_out():
    with pytest.raises(ValueError, match="i_tail_a is missing"):
        model.Parameters(f0_hz=2.4e9, q=10.0, i_inj7_a=1e-4, c_tank_f=1e-12, amplitude_v=1.0,
                         tank_noise_a2_hz=1e-22, slimmer_jitter_s2_hz=1e-36)


# LOCK RANGE

def test_lock_range_closed_form():
    # 2.4 GHz / 20 times 100 uA over (4/pi) 2 mA
    assert model.lock_range(parameters()) == pytest.approx(120e6 * 100e-6 / (4 / math.pi * 2e-3), rel=1e-12)
    assert model.lock_range(parameters()) == pytest.approx(4.71239e6, rel=1e-5)


def test_lock_range_equals_the_half_bandwidth_at_the_square_wave_fundamental():
    p = parameters(i_inj7_a=4 / math.pi * 2e-3)
    assert model.lock_range(p) == pytest.approx(p.f0_hz / (2 * p.q), rel=1e-12)


def test_lock_range_follows_each_parameter():
    base = model.lock_range(parameters())
    assert model.lock_range(parameters(q=20.0)) == pytest.approx(base / 2)
    assert model.lock_range(parameters(i_tail_a=4e-3)) == pytest.approx(base / 2)
    assert model.lock_range(parameters(i_inj7_a=200e-6)) == pytest.approx(base * 2)


# LOCK TIME

@pytest.mark.parametrize("start", [0.5, 1.5, -1.0, 3.0])
def test_lock_time_without_detuning(start):
    # With no detuning tan(phi/2) decays as exp(-2 pi f_L t).
    lock_range, tolerance = 10e-6 * 1e12, 0.01
    expected = math.log(abs(math.tan(start / 2)) / math.tan(tolerance / 2)) / (2 * math.pi * lock_range)
    assert model.lock_time(0.0, lock_range, start, tolerance) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("detuning, start", [(5e6, -2.5), (5e6, 2.0), (-5e6, 2.0), (-5e6, -2.0), (3e6, 3.1),
                                             (8e6, 0.0), (-8e6, 0.0)])
def test_lock_time_against_integration(detuning, start):
    expected = adler_integrated(detuning, 9e6, start, 0.02)
    assert model.lock_time(detuning, 9e6, start, 0.02) == pytest.approx(expected, abs=2e-12)


def test_lock_time_tells_the_sign_of_the_detuning():
    # The locked phase moves with the detuning's sign, so the same start gives different times.
    above = model.lock_time(5e6, 9e6, 1.0, 0.02)
    below = model.lock_time(-5e6, 9e6, 1.0, 0.02)
    assert above == pytest.approx(adler_integrated(5e6, 9e6, 1.0, 0.02), abs=2e-12)
    assert below == pytest.approx(adler_integrated(-5e6, 9e6, 1.0, 0.02), abs=2e-12)
    assert below - above > 0.2 * below


def test_lock_time_scales_with_the_lock_range():
    assert model.lock_time(2e6, 8e6, 2.0, 0.02) == pytest.approx(2 * model.lock_time(4e6, 16e6, 2.0, 0.02))


def test_lock_time_inside_the_tolerance_is_zero():
    locked = math.asin(0.5)
    assert model.lock_time(5e6, 10e6, locked + 0.01, 0.02) == 0.0


@pytest.mark.parametrize("detuning", [10e6, -10e6, 12e6])
def test_lock_time_outside_the_lock_range_fails(detuning):
    with pytest.raises(ValueError, match="outside the lock range"):
        model.lock_time(detuning, 10e6, 1.0, 0.02)


def test_lock_time_from_the_unstable_point_fails():
    with pytest.raises(ValueError, match="unstable"):
        model.lock_time(5e6, 10e6, math.pi - math.asin(0.5), 0.02)


@pytest.mark.parametrize("args", [(math.nan, 10e6, 1.0, 0.02), (5e6, 0.0, 1.0, 0.02), (5e6, 10e6, None, 0.02),
                                  (5e6, 10e6, 1.0, 0.0), (5e6, 10e6, 1.0, 2.0), ("5e6", 10e6, 1.0, 0.02)])
def test_lock_time_rejects_garbled_inputs(args):
    with pytest.raises(ValueError):
        model.lock_time(*args)


# PHASE NOISE

def test_reference_is_minus_145_at_1_mhz_over_a_minus_150_floor():
    assert 10 * math.log10(model.reference_noise(1e6)[0]) == pytest.approx(-145, abs=1e-9)
    assert 10 * math.log10(model.reference_noise(1e9)[0]) == pytest.approx(-150, abs=1e-3)
    assert 10 * math.log10(model.reference_noise(1e4)[0]) == pytest.approx(-146.65 + 40, abs=0.01)


def test_free_running_noise_matches_leeson():
    # A tank of R alone: (2kT/P)(f0/(2Q df))^2 with P = V0^2/(2R) and Q = w0 R C
    r, c, v0, f0, offset, kelvin = 600.0, 1e-12, 1.2, 2.4e9, 1e6, 300.0
    p = parameters(f0_hz=f0, c_tank_f=c, amplitude_v=v0, tank_noise_a2_hz=4 * BOLTZMANN * kelvin / r)
    q = 2 * math.pi * f0 * r * c
    leeson = 2 * BOLTZMANN * kelvin / (v0**2 / (2 * r)) * (f0 / (2 * q * offset)) ** 2
    assert model.free_running_noise(p, offset)[0] == pytest.approx(leeson, rel=1e-12)
    assert model.free_running_noise(p, 2 * offset)[0] == pytest.approx(leeson / 4, rel=1e-12)


def test_locked_noise_far_inside_is_the_reference_times_49():
    p = parameters()
    inside = model.lock_range(p) / 1e3
    assert model.locked_noise(p, inside)[0] == pytest.approx(
        49 * model.reference_noise(inside)[0] + model.slimmer_noise(p, inside)[0], rel=1e-5)
    assert model.slimmer_noise(p, inside)[0] < 1e-3 * model.reference_noise(inside)[0]


def test_locked_noise_far_outside_is_the_free_running_tank():
    # Free-running tank at -100 dBc/Hz at 1 MHz, corner near 1 MHz
    p = parameters(i_inj7_a=20e-6, tank_noise_a2_hz=1e-10 * (4 * math.pi * 1e-12 * 1e6) ** 2)
    assert 10 * math.log10(model.free_running_noise(p, 1e6)[0]) == pytest.approx(-100, abs=1e-9)
    outside = 1e3 * model.lock_range(p)
    assert model.locked_noise(p, outside)[0] == pytest.approx(model.free_running_noise(p, outside)[0], rel=1e-3)


def test_slimmer_noise_is_the_lo_phase_of_its_timing_noise():
    p = parameters(slimmer_jitter_s2_hz=1e-34)
    expected = (2 * math.pi * 2.42e9) ** 2 * 1e-34 / 2
    assert model.slimmer_noise(p, [1e5, 1e6])[1] == pytest.approx(expected, rel=1e-12)


def test_pn_excess_is_zero_with_a_quiet_tank_and_slimmer():
    p = parameters(i_inj7_a=2e-3, tank_noise_a2_hz=1e-30, slimmer_jitter_s2_hz=1e-45)
    assert model.pn_excess_db(p) == pytest.approx(0.0, abs=0.01)


def test_pn_excess_counts_the_slimmer_once():
    # A slimmer as loud as 49 times the reference at 1 MHz doubles the injected noise.
    level = 49 * model.reference_noise(1e6)[0]
    jitter = 2 * level / (2 * math.pi * 2.42e9) ** 2
    p = parameters(i_inj7_a=2e-3, tank_noise_a2_hz=1e-30, slimmer_jitter_s2_hz=jitter)
    assert model.pn_excess_db(p) == pytest.approx(10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("offset", [0.0, -1e6, math.nan, []])
def test_noise_rejects_bad_offsets(offset):
    with pytest.raises(ValueError):
        model.locked_noise(parameters(), offset)


# QUADRATURE

def test_quadrature_error_at_the_pole():
    # At w RC = 1 a small RC error e moves the CR branch by -e/2 rad.
    r, c = 1e3, 66e-15
    f = 1 / (2 * math.pi * r * c)
    assert model.quadrature_error_deg(f, r, c, 0.0, 0.0) == 0.0
    assert model.quadrature_error_deg(f, r, c, 0.01, 0.0) == pytest.approx(
        math.degrees(math.atan(1) - math.atan(1.01)), rel=1e-12)
    assert model.quadrature_error_deg(f, r, c, 0.01, 0.0) == pytest.approx(-math.degrees(0.005), rel=0.01)
    assert model.quadrature_error_deg(f, r, c, -0.01, 0.0) > 0
    assert model.quadrature_error_deg(f, r, c, 0.0, 0.01) == model.quadrature_error_deg(f, r, c, 0.01, 0.0)


@pytest.mark.parametrize("args", [(0.0, 1e3, 1e-13, 0, 0), (1e9, -1e3, 1e-13, 0, 0), (1e9, 1e3, 1e-13, 1.5, 0),
                                  (1e9, 1e3, 1e-13, 0, math.nan)])
def test_quadrature_error_rejects_garbled_inputs(args):
    with pytest.raises(ValueError):
        model.quadrature_error_deg(*args)


# TRIM YIELD

STEP = 4e6


def bank(offset=0.0):
    return 2.42e9 + 25 * STEP - STEP * np.arange(64) + offset


def test_trim_yield_without_mismatch_follows_the_residual():
    # The nearer code is 1.5 MHz off the target.
    frequencies = bank(1.5e6)
    assert model.trim_yield(frequencies, 2e6, unit_sigma=0, lock_sigma=0, samples=20) == 1.0
    assert model.trim_yield(frequencies, 1e6, unit_sigma=0, lock_sigma=0, samples=20) == 0.0


def test_trim_yield_draws_the_lock_range():
    # A residual equal to the nominal range locks in half the samples, 1.5 times it in Phi(-0.5/0.5).
    frequencies = bank(1.5e6)
    assert model.trim_yield(frequencies, 1.5e6, unit_sigma=0, lock_sigma=0.5) == pytest.approx(0.5, abs=0.03)
    assert model.trim_yield(frequencies, 1e6, unit_sigma=0, lock_sigma=0.5) == pytest.approx(0.1587, abs=0.03)


def test_trim_yield_is_repeatable():
    frequencies = bank(1.5e6)
    first = model.trim_yield(frequencies, 1.6e6, unit_sigma=0.05, lock_sigma=0.1, samples=200)
    assert first == model.trim_yield(frequencies, 1.6e6, unit_sigma=0.05, lock_sigma=0.1, samples=200)
    assert 0 < first < 1


def test_trim_yield_counts_a_target_outside_the_band_as_unlocked():
    assert model.trim_yield(bank() + 1e9, 10e6, samples=10) == 0.0


@pytest.mark.parametrize("frequencies", [bank()[:63], np.where(np.arange(64) == 5, np.nan, bank()), bank()[::-1]])
def test_trim_yield_rejects_garbled_banks(frequencies):
    with pytest.raises(ValueError):
        model.trim_yield(frequencies, 10e6)


@pytest.mark.parametrize("changes", [{"lock_range_hz": 0.0}, {"unit_sigma": -0.1}, {"lock_sigma": math.nan},
                                     {"samples": 0}])
def test_trim_yield_rejects_garbled_inputs(changes):
    arguments = dict(code_frequencies_hz=bank(), lock_range_hz=10e6)
    arguments.update(changes)
    with pytest.raises(ValueError):
        model.trim_yield(**arguments)


# BLOCK MEASUREMENTS

def pulse_train(height, width, f_ref, periods, delay=0.3e-9, points=20000, settle=None):
    t = np.sort(np.random.default_rng(3).uniform(0, periods / f_ref, points * periods // 10))
    t = np.concatenate(([0.0], t, [periods / f_ref]))
    phase = (t - delay) * f_ref % 1.0
    envelope = 1.0 if settle is None else 1 - 0.5 * np.exp(-t / settle)
    return t, np.where(phase < width * f_ref, height, 0.0) * envelope + 0.2e-3


@pytest.mark.parametrize("harmonic, width", [(7, 1 / 14), (7, 1 / 20), (6, 1 / 14), (1, 0.5)])
def test_harmonic_amplitude_of_a_pulse_train(harmonic, width):
    f_ref = 2.42e9 / 7
    t, y = pulse_train(1.26e-3, width / f_ref, f_ref, 12)
    expected = 2 * 1.26e-3 / (harmonic * math.pi) * abs(math.sin(harmonic * math.pi * width))
    assert blocks.harmonic_amplitude(t, y, f_ref, harmonic, 2 / f_ref, 10) == pytest.approx(expected, rel=0.01)


def test_harmonic_amplitude_of_a_sine():
    f_ref = 1e8
    t = np.linspace(0, 10 / f_ref, 20001)
    y = 3e-4 * np.sin(2 * math.pi * 7 * f_ref * t + 0.4) + 1e-4 * np.sin(2 * math.pi * 6 * f_ref * t)
    assert blocks.harmonic_amplitude(t, y, f_ref, 7, 0.0, 10) == pytest.approx(3e-4, rel=1e-4)
    assert blocks.harmonic_amplitude(t, y, f_ref, 6, 0.0, 10) == pytest.approx(1e-4, rel=1e-3)


@pytest.mark.parametrize("args", [(0.0, 7, 0.0, 2), (1e8, 0, 0.0, 2), (1e8, 7, 0.0, 0), (1e8, 7, 0.0, 20),
                                  (1e8, 7.0, 0.0, 2)])
def test_harmonic_amplitude_rejects_garbled_inputs(args):
    t = np.linspace(0, 10e-8, 1001)
    with pytest.raises(ValueError):
        blocks.harmonic_amplitude(t, np.sin(t * 1e9), *args)


def test_harmonic_amplitude_rejects_a_garbled_record():
    t = np.linspace(0, 10e-8, 1001)
    y = np.sin(t * 1e9)
    y[10] = np.nan
    with pytest.raises(ValueError):
        blocks.harmonic_amplitude(t, y, 1e8, 7, 0.0, 2)


def test_settled_harmonic_waits_for_the_bias():
    f_ref = 2.42e9 / 7
    t, y = pulse_train(1.26e-3, 1 / 14 / f_ref, f_ref, 40, settle=3e-9)
    expected = 2 * 1.26e-3 / (7 * math.pi)
    assert blocks.settled_harmonic(t, y, f_ref, 7, 0.0) == pytest.approx(expected, rel=0.01)
    early = blocks.harmonic_amplitude(t, y, f_ref, 7, 0.0, 4)
    assert early < 0.9 * expected


def test_settled_harmonic_fails_when_it_never_settles():
    f_ref = 2.42e9 / 7
    t, y = pulse_train(1.26e-3, 1 / 14 / f_ref, f_ref, 24, settle=40e-9)
    with pytest.raises(blocks.BlockError, match="never settles"):
        blocks.settled_harmonic(t, y, f_ref, 7, 0.0)


def test_settled_harmonic_needs_enough_periods():
    f_ref = 2.42e9 / 7
    t, y = pulse_train(1.26e-3, 1 / 14 / f_ref, f_ref, 5)
    with pytest.raises(blocks.BlockError, match="whole reference periods"):
        blocks.settled_harmonic(t, y, f_ref, 7, 0.0)


def rlc(f, r=600.0, c=1.1e-12, f0=2.42e9):
    omega = 2 * math.pi * np.asarray(f)
    inductance = 1 / ((2 * math.pi * f0) ** 2 * c)
    return 1 / r + 1j * omega * c + 1 / (1j * omega * inductance)


def test_tank_fit_of_a_parallel_rlc():
    f = np.linspace(2.1e9, 2.7e9, 241)
    fit = blocks.tank_fit(f, rlc(f))
    assert fit.f0 == pytest.approx(2.42e9, rel=1e-9)
    assert fit.c == pytest.approx(1.1e-12, rel=1e-9)
    assert fit.g == pytest.approx(1 / 600, rel=1e-6)
    assert fit.q == pytest.approx(2 * math.pi * 2.42e9 * 600 * 1.1e-12, rel=1e-6)


def test_tank_fit_of_an_inductor_with_series_loss():
    # L = 4 nH with Q = 10 in series, 1.08 pF across. The parallel fit reads the series loss's
    # frequency dependence as about 1/Q^2 less capacitance, so Q comes out near 9.86.
    f = np.linspace(2.1e9, 2.7e9, 241)
    omega = 2 * math.pi * f
    resistance = 2 * math.pi * 2.42e9 * 4e-9 / 10
    y = 1 / (resistance + 1j * omega * 4e-9) + 1j * omega * 1.08e-12
    fit = blocks.tank_fit(f, y)
    assert fit.q == pytest.approx(10, rel=0.02)
    assert fit.f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-9 * 1.08e-12)), rel=0.01)


def test_tank_fit_rejects_a_negative_conductance():
    f = np.linspace(2.1e9, 2.7e9, 241)
    with pytest.raises(blocks.BlockError, match="negative"):
        blocks.tank_fit(f, rlc(f, r=-600.0))


@pytest.mark.parametrize("f", [np.linspace(2.5e9, 2.7e9, 41), np.linspace(2.1e9, 2.3e9, 41)])
def test_tank_fit_needs_the_resonance_in_the_sweep(f):
    with pytest.raises(blocks.BlockError, match="inductive to capacitive"):
        blocks.tank_fit(f, rlc(f))


def test_tank_fit_rejects_garbled_admittance():
    f = np.linspace(2.1e9, 2.7e9, 241)
    y = rlc(f)
    y[100] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.tank_fit(f, y)
    with pytest.raises(blocks.BlockError):
        blocks.tank_fit(f[::-1], rlc(f[::-1]))


def test_density_at_squares_and_interpolates():
    f = np.array([1e6, 2e6])
    assert blocks.density_at(f, np.array([2e-12, 4e-12]), 1.5e6) == pytest.approx(9e-24)


@pytest.mark.parametrize("spectrum", [[np.nan, 1e-12], [-1e-12, 1e-12], [0.0, 1e-12]])
def test_density_at_rejects_unphysical_noise(spectrum):
    with pytest.raises(blocks.BlockError):
        blocks.density_at(np.array([1e6, 2e6]), np.array(spectrum), 1.5e6)


def test_density_at_rejects_a_frequency_outside_the_sweep():
    with pytest.raises(blocks.BlockError, match="outside"):
        blocks.density_at(np.array([1e6, 2e6]), np.array([1e-12, 1e-12]), 3e6)


def test_nyquist_check():
    kelvin = 27 + 273.15
    density = 4 * BOLTZMANN * kelvin / 1e3
    assert blocks.nyquist_check(density, 1e-3, 27.0, "r") == pytest.approx(1.0)
    assert blocks.nyquist_check(3 * density, 1e-3, 27.0, "r") == pytest.approx(3.0)
    with pytest.raises(blocks.BlockError, match="0.500 times"):
        blocks.nyquist_check(density / 2, 1e-3, 27.0, "r")
    with pytest.raises(blocks.BlockError):
        blocks.nyquist_check(3 * density, 1e-3, 27.0, "r", 0.9, 1.1)
    with pytest.raises(ValueError):
        blocks.nyquist_check(-density, 1e-3, 27.0, "r")


def test_pulse_width():
    f_ref = 2.42e9 / 7
    t, y = pulse_train(1.8, 0.07 / f_ref, f_ref, 6)
    assert blocks.pulse_width(t, y, 0.9, 0.5 / f_ref) == pytest.approx(0.07 / f_ref, rel=0.01)


def test_pulse_width_needs_pulses():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(blocks.BlockError):
        blocks.pulse_width(t, np.zeros_like(t), 0.9, 0.0)


def test_centre_jitter():
    # White noise only: t_d S / (f_ref I^2), a quarter of it at the centre
    white = blocks.centre_jitter(1e-23, 1e-23, 1e-4, 2e-10, 3.457e8)
    assert white == pytest.approx(2e-10 * 1e-23 / 3.457e8 / 1e-8 / 4)
    flicker = blocks.centre_jitter(1e-21 + 1e-23, 1e-23, 1e-4, 2e-10, 3.457e8)
    assert flicker - white == pytest.approx((2e-10) ** 2 * 1e-21 / 1e-8 / 4)
    with pytest.raises(ValueError):
        blocks.centre_jitter(1e-21, 1e-23, 0.0, 2e-10, 3.457e8)


def test_thermal_floor_adds_the_pair_off_shortfall():
    kelvin = 27 + 273.15
    thermal = 4 * BOLTZMANN * kelvin * 1.7e-3
    noise, ratio = blocks.thermal_floor(5 * thermal, 0.95 * thermal, 1.7e-3, 27.0)
    assert ratio == pytest.approx(0.95)
    assert noise == pytest.approx(5.05 * thermal)
    noise, ratio = blocks.thermal_floor(5 * thermal, 1.2 * thermal, 1.7e-3, 27.0)
    assert (noise, ratio) == (pytest.approx(5 * thermal), pytest.approx(1.2))


@pytest.mark.parametrize("pair_on, pair_off", [(5.0, 0.5), (0.8, 1.0), (5.0, -1.0), (math.nan, 1.0)])
def test_thermal_floor_fails_on_noise_that_reads_low(pair_on, pair_off):
    thermal = 4 * BOLTZMANN * (27 + 273.15) * 1.7e-3
    with pytest.raises(ValueError):
        blocks.thermal_floor(pair_on * thermal, pair_off * thermal, 1.7e-3, 27.0)
