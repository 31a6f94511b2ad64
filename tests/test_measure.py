import math

import numpy as np
import pytest

from fennel import measure
from fennel.measure import MeasureError

F_REF = 345.714e6
HARMONIC = 7
F_LO = HARMONIC * F_REF


def ragged_time(t_stop, step, seed=1, t_start=0.0):
    """Sample times with steps spread over 0.5 to 1.5 times step, as a transient writes them."""
    rng = np.random.default_rng(seed)
    count = int(1.2 * (t_stop - t_start) / step) + 10
    t = t_start + np.concatenate(([0.0], np.cumsum(rng.uniform(0.5 * step, 1.5 * step, count))))
    t = t[t < t_stop]
    return np.append(t, t_stop)


def i_output(t, phase_deg, t_ref0=0.0):
    """I output whose rising crossings read phase_deg against the 7th harmonic."""
    return np.sin(2 * np.pi * (HARMONIC * F_REF * (t - t_ref0) - np.asarray(phase_deg) / 360))


def adler_phase(detuning, lock_range, t_stop=400e-9, step=10e-12):
    """Adler's equation dphi/dt = 2 pi (df - f_L sin phi) by fixed-step RK4 from phi = 0."""
    a, b = 2 * math.pi * detuning, 2 * math.pi * lock_range
    steps = int(round(t_stop / step))
    phi = np.empty(steps + 1)
    p = phi[0] = 0.0
    for k in range(steps):
        k1 = a - b * math.sin(p)
        k2 = a - b * math.sin(p + 0.5 * step * k1)
        k3 = a - b * math.sin(p + 0.5 * step * k2)
        k4 = a - b * math.sin(p + step * k3)
        p += step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
        phi[k + 1] = p
    return np.arange(steps + 1) * step, phi


def adler_output(detuning, lock_range):
    model_t, phi = adler_phase(detuning, lock_range)
    t = ragged_time(400e-9, 3e-12)
    return t, np.sin(2 * np.pi * F_LO * t + np.interp(t, model_t, phi))


# FREQUENCY

def test_frequency_of_sine_uses_whole_periods():
    t = ragged_time(20e-9, 3e-12)
    v = 0.4 * np.sin(2 * np.pi * F_LO * t + 1.0)
    # The window holds a fractional number of periods, so counting per window would miss by 1%.
    assert measure.frequency(t, v, 2.0e-9, 18.0e-9) == pytest.approx(F_LO, rel=1e-6)


def test_frequency_of_square_counts_one_edge_per_period():
    t = ragged_time(100e-9, 5e-12)
    v = np.tanh(30 * np.sin(2 * np.pi * F_REF * t))
    assert measure.frequency(t, v, 5e-9, 95e-9) == pytest.approx(F_REF, rel=1e-6)


def test_frequency_reads_rising_edges_only():
    # Rising edges every 1 ns, falling edges drifting from 20% to 80% of the period.
    period, edge = 1e-9, 20e-12
    times, values = [], []
    for k in range(12):
        duty = 0.2 + 0.6 * k / 11
        rise, fall = k * period, (k + duty) * period
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        values += [-1.0, 1.0, 1.0, -1.0]
    t, v = np.array(times), np.array(values)

    assert measure.frequency(t, v, 0.0, 11.5e-9) == pytest.approx(1 / period, rel=1e-9)

    # The inverted waveform rises where this one falls, from 1.2545 ns to 11.8 ns.
    falls = [(k + 0.2 + 0.6 * k / 11) * period for k in (1, 11)]
    falling = 10 / (falls[1] - falls[0])
    assert measure.frequency(t, -v, 0.9e-9, 11.805e-9) == pytest.approx(falling, rel=1e-9)
    assert falling < 0.95 / period


def test_frequency_needs_three_crossings():
    t = ragged_time(20e-9, 3e-12)
    v = np.sin(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError, match="at least 3"):
        measure.frequency(t, v, 1e-9, 1.6e-9)
    with pytest.raises(MeasureError, match="never|at least 3"):
        measure.frequency(t, np.zeros_like(t), 1e-9, 19e-9)


@pytest.mark.parametrize("window", [(-1e-9, 10e-9), (5e-9, 21e-9), (30e-9, 40e-9), (10e-9, 5e-9)])
def test_frequency_rejects_window_outside_data(window):
    t = ragged_time(20e-9, 3e-12)
    with pytest.raises(MeasureError):
        measure.frequency(t, np.sin(2 * np.pi * F_LO * t), *window)


def test_garbled_records_raise():
    t = ragged_time(20e-9, 3e-12)
    v = np.sin(2 * np.pi * F_LO * t)

    with_nan = v.copy()
    with_nan[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.frequency(t, with_nan, 1e-9, 19e-9)

    unsorted = t.copy()
    unsorted[[200, 201]] = unsorted[[201, 200]]
    with pytest.raises(MeasureError, match="decreases"):
        measure.frequency(unsorted, v, 1e-9, 19e-9)

    with pytest.raises(MeasureError, match="points"):
        measure.frequency([], [], 0.0, 1e-9)
    with pytest.raises(MeasureError, match="points"):
        measure.frequency(t, v[:-1], 1e-9, 19e-9)
    with pytest.raises(MeasureError, match="points"):
        measure.average([1e-9], [1.0], 0.0, 1e-9)
    with pytest.raises(MeasureError, match="real"):
        measure.frequency(t, v + 0j, 1e-9, 19e-9)


# AMPLITUDE AND SETTLING

def growing_sine(t, t_enable, tau=10e-9, amplitude=0.6, frequency=1e9):
    envelope = amplitude * (1 - np.exp(-np.clip(t - t_enable, 0, None) / tau))
    return envelope * np.sin(2 * np.pi * frequency * (t - t_enable))


@pytest.mark.parametrize("t_enable", [0.0, 7.3e-9])
def test_settling_of_exponential_envelope(t_enable):
    tau, period = 10e-9, 1e-9
    t = ragged_time(t_enable + 120e-9, 5e-12)
    v = growing_sine(t, t_enable, tau)

    assert measure.settled_amplitude(t, v, t_enable) == pytest.approx(0.6, rel=1e-3)

    # The peak of a cycle is its negative lobe, 3/4 period after the cycle starts.
    expected_start = tau * math.log(10) - 0.25 * period
    assert abs(measure.startup_time(t, v, t_enable) - expected_start) <= 0.55 * period
    expected_half = tau * math.log(2) - 0.25 * period
    assert abs(measure.startup_time(t, v, t_enable, fraction=0.5) - expected_half) <= 0.55 * period
    expected_settle = tau * math.log(100) - 0.25 * period
    assert abs(measure.settle_time(t, v, t_enable) - expected_settle) <= 0.55 * period


def test_cycle_amplitudes_follow_the_envelope():
    t = ragged_time(40e-9, 5e-12)
    v = np.sin(2 * np.pi * 1e9 * t) * np.where(t < 20e-9, 0.2, 0.5)
    starts, peaks = measure.cycle_amplitudes(t, v, 2.9e-9)
    assert starts[0] == pytest.approx(3e-9, abs=1e-12)
    assert np.allclose(peaks[starts < 19e-9], 0.2, rtol=1e-3)
    assert np.allclose(peaks[starts > 20e-9], 0.5, rtol=1e-3)


def test_ramping_amplitude_never_settles():
    t = ragged_time(150e-9, 5e-12)
    v = (t / 150e-9) * np.sin(2 * np.pi * 2.42e9 * t)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(t, v, 0.0)


def test_beating_amplitude_never_settles():
    t = ragged_time(150e-9, 5e-12)
    v = (1 + 0.05 * np.sin(2 * np.pi * 50e6 * t)) * np.sin(2 * np.pi * 2.42e9 * t)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settled_amplitude(t, v, 0.0)


def test_flat_waveform_never_oscillates():
    t = ragged_time(100e-9, 5e-12)
    for v in (np.zeros_like(t), np.full_like(t, 0.3), np.full_like(t, -0.3)):
        with pytest.raises(MeasureError, match="never oscillates"):
            measure.startup_time(t, v, 0.0)


def test_oscillation_that_dies_raises():
    t = ragged_time(150e-9, 5e-12)
    v = np.where(t < 80e-9, 0.5, 0.0) * np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError, match="stops"):
        measure.settled_amplitude(t, v, 0.0)


def test_enable_outside_record_raises():
    t = ragged_time(100e-9, 5e-12)
    v = growing_sine(t, 0.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.startup_time(t, v, 200e-9)


# LOCK

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("t_enable", [0.0, 25e-9])
def test_lock_time_of_exponential_phase(sign, t_enable):
    tau, final, start = 30e-9, 30.0, 90.0
    t = ragged_time(t_enable + 400e-9, 3e-12)
    elapsed = t - t_enable
    free_running = final + sign * start + 360 * 3e6 * elapsed
    settling = final + sign * start * np.exp(-np.clip(elapsed, 0, None) / tau)
    v = i_output(t, np.where(elapsed < 0, free_running, settling))

    result = measure.lock(t, v, F_REF, t_enable)
    assert result.locked
    assert result.lock_time == pytest.approx(tau * math.log(start / 10), abs=1e-9)
    assert result.phase_deg == pytest.approx(final, abs=0.05)
    assert abs(result.drift_deg) < 0.3
    assert result.spread_deg < 1.0


def test_lock_phase_follows_reference_delay():
    t = ragged_time(400e-9, 3e-12)
    delay = 100e-12
    v = i_output(t, 30.0, t_ref0=delay)
    assert measure.lock(t, v, F_REF, 0.0, t_ref0=delay).phase_deg == pytest.approx(30.0, abs=0.05)
    # Read against an undelayed reference, the output lags by the delay.
    shifted = 30.0 + 360 * HARMONIC * F_REF * delay
    assert measure.lock(t, v, F_REF, 0.0).phase_deg == pytest.approx(shifted, abs=0.05)


def test_phase_is_held_over_the_last_50_ns():
    t = ragged_time(400e-9, 3e-12)
    v = i_output(t, np.where(t < 350e-9, 0.0, 6.0))
    result = measure.lock(t, v, F_REF, 0.0)
    assert result.phase_deg == pytest.approx(6.0, abs=0.05)
    assert result.band_time == pytest.approx(0.0, abs=0.5e-9)
    assert not result.locked
    wider = measure.lock(t, v, F_REF, 0.0, hold_window=100e-9)
    assert wider.phase_deg == pytest.approx(3.0, abs=0.1)


def test_adler_near_range_edge_reads_unlocked():
    t, v = adler_output(detuning=5e6, lock_range=4.9e6)
    result = measure.lock(t, v, F_REF, 0.0)

    # The band rule alone reads lock here; only the drift over 200 ns catches the slow slip.
    assert result.band_time is not None and result.band_time < 250e-9
    assert not result.locked
    assert result.lock_time is None
    assert abs(result.drift_deg) > 5


def test_adler_inside_range_reads_locked():
    t, v = adler_output(detuning=5e6, lock_range=8e6)
    result = measure.lock(t, v, F_REF, 0.0)
    assert result.locked
    assert 0 < result.lock_time < 200e-9
    assert abs(result.drift_deg) < 0.1
    # The oscillator leads by asin(df/f_L), which reads as a negative phase.
    assert result.phase_deg == pytest.approx(-math.degrees(math.asin(5 / 8)), abs=0.1)


@pytest.mark.parametrize("lock_range", [6e6, 8e6, 12e6])
def test_adler_range_from_the_phase_split(lock_range):
    # adler_output's detuning is the free-running frequency less the harmonic.
    above = measure.lock(*adler_output(detuning=-5e6, lock_range=lock_range), F_REF, 0.0)
    below = measure.lock(*adler_output(detuning=5e6, lock_range=lock_range), F_REF, 0.0)
    assert above.locked and below.locked
    assert above.phase_deg > below.phase_deg
    found = measure.adler_lock_range(5e6, above.phase_deg, below.phase_deg)
    assert found == pytest.approx(lock_range, rel=0.01)


def test_adler_range_rejects_swapped_or_garbled_phases():
    assert measure.adler_lock_range(5e6, 38.7, -38.7) == pytest.approx(8e6, rel=1e-3)
    assert measure.adler_lock_range(5e6, 200.0, 170.0) == pytest.approx(5e6 / math.sin(math.radians(15)))
    with pytest.raises(MeasureError, match="lag"):
        measure.adler_lock_range(5e6, -38.7, 38.7)
    with pytest.raises(MeasureError, match="lag"):
        measure.adler_lock_range(5e6, 10.0, 10.0)
    with pytest.raises(MeasureError, match="finite"):
        measure.adler_lock_range(5e6, float("nan"), 10.0)
    with pytest.raises(MeasureError, match="detuning"):
        measure.adler_lock_range(0.0, -38.7, 38.7)


def test_detuned_output_reads_unlocked():
    t = ragged_time(400e-9, 3e-12)
    v = np.sin(2 * np.pi * (F_LO + 50e3) * t)
    result = measure.lock(t, v, F_REF, 0.0)
    assert result.band_time is not None
    assert not result.locked
    # A fast oscillator crosses early, so its phase falls.
    assert result.drift_deg == pytest.approx(-360 * 50e3 * 200e-9, rel=0.01)


def test_half_rate_output_reads_unlocked():
    t = ragged_time(400e-9, 3e-12)
    v = np.sin(2 * np.pi * F_LO / 2 * t)
    result = measure.lock(t, v, F_REF, 0.0)
    assert abs(result.drift_deg) < 0.1
    assert result.cycles_per_crossing == pytest.approx(2.0, rel=1e-6)
    assert not result.locked


def test_amplitude_settling_after_the_phase_moves_the_lock_time():
    # Phase in place from enable, amplitude within 10% of final only after tau * ln(5) = 64.4 ns.
    tau = 40e-9
    t = ragged_time(400e-9, 3e-12)
    v = (1 - 0.5 * np.exp(-t / tau)) * i_output(t, 20.0)
    result = measure.lock(t, v, F_REF, 0.0)
    assert result.band_time == pytest.approx(0.0, abs=0.5e-9)
    assert result.locked
    assert result.amplitude_time == pytest.approx(tau * math.log(5), abs=1 / F_REF)
    assert result.lock_time == result.amplitude_time


def test_amplitude_falling_after_the_phase_moves_the_lock_time():
    tau = 40e-9
    t = ragged_time(400e-9, 3e-12)
    v = (1 + 0.5 * np.exp(-t / tau)) * i_output(t, 20.0)
    result = measure.lock(t, v, F_REF, 0.0)
    assert result.locked
    assert result.lock_time == pytest.approx(tau * math.log(5), abs=1 / F_REF)


def test_injection_ripple_within_each_reference_period_reads_locked():
    t = ragged_time(400e-9, 3e-12)
    v = (1 + 0.12 * np.sin(2 * np.pi * F_REF * t)) * i_output(t, 20.0)

    # Cycle by cycle the peaks leave a 10% band, so only the average over each reference period holds.
    _, peaks = measure.cycle_amplitudes(t, v, 0.0)
    assert np.max(np.abs(peaks[7:] / np.mean(peaks[7:]) - 1)) > 0.11

    result = measure.lock(t, v, F_REF, 0.0)
    assert result.locked
    assert result.lock_time < 1.5 / F_REF


def test_amplitude_that_drops_in_the_hold_window_reads_unlocked():
    t = ragged_time(400e-9, 3e-12)
    v = np.where(t < 385e-9, 1.0, 0.6) * i_output(t, 20.0)
    result = measure.lock(t, v, F_REF, 0.0)
    assert result.band_time is not None
    assert result.amplitude_time is None
    assert not result.locked
    assert result.lock_time is None


def test_lock_rejects_short_or_empty_records():
    t = ragged_time(210e-9, 3e-12)
    with pytest.raises(MeasureError, match="at least"):
        measure.lock(t, i_output(t, 0.0), F_REF, 0.0)

    t = ragged_time(400e-9, 3e-12)
    with pytest.raises(MeasureError, match="crossings"):
        measure.lock(t, np.zeros_like(t), F_REF, 0.0)
    dying = np.where(t < 300e-9, i_output(t, 0.0), 0.0)
    with pytest.raises(MeasureError, match="crossings"):
        measure.lock(t, dying, F_REF, 0.0)

    garbled = i_output(t, 0.0)
    garbled[5000] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        measure.lock(t, garbled, F_REF, 0.0)
    with pytest.raises(MeasureError, match="f_ref"):
        measure.lock(t, i_output(t, 0.0), float("nan"), 0.0)


# SPURS

def modulated_carrier(t, lower_dbc, upper_dbc):
    """Carrier with AM and PM at f_ref, whose sum and difference set the two sidebands."""
    lower, upper = 10 ** (lower_dbc / 20), 10 ** (upper_dbc / 20)
    am, pm = lower + upper, upper - lower
    reference = 2 * np.pi * F_REF * t + 0.4
    return 0.3 * (1 + am * np.cos(reference)) * np.cos(2 * np.pi * F_LO * t + pm * np.sin(reference))


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-30.0, -40.0), (-40.0, -30.0)])
def test_spur_reads_each_sideband(lower_dbc, upper_dbc):
    t = ragged_time(160e-9, 3e-12)
    v = modulated_carrier(t, lower_dbc, upper_dbc) + 0.05 * np.sin(6 * np.pi * F_LO * t)
    result = measure.spur_dbc(t, v, F_REF, F_LO, 41.3e-9)
    assert result.lower_dbc == pytest.approx(lower_dbc, abs=0.2)
    assert result.upper_dbc == pytest.approx(upper_dbc, abs=0.2)
    assert result.worst_dbc == pytest.approx(-30.0, abs=0.2)


def test_spur_rejects_bad_windows():
    t = ragged_time(160e-9, 3e-12)
    v = modulated_carrier(t, -30.0, -40.0)
    with pytest.raises(MeasureError, match="outside"):
        measure.spur_dbc(t, v, F_REF, F_LO, 80e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.spur_dbc(t, v, F_REF, F_LO, 10e-9, periods=64)
    with pytest.raises(MeasureError, match="whole bin"):
        measure.spur_dbc(t, v, F_REF, F_LO + 1e6, 10e-9)
    with pytest.raises(MeasureError, match="carrier"):
        measure.spur_dbc(t, np.zeros_like(t), F_REF, F_LO, 10e-9)


# AVERAGE

def test_average_of_ramp_is_exact():
    t = ragged_time(10e-9, 0.7e-9)
    y = 2e-3 + 1e5 * t
    assert measure.average(t, y, 1.23e-9, 8.71e-9) == pytest.approx(
        2e-3 + 1e5 * (1.23e-9 + 8.71e-9) / 2, rel=1e-12)


def test_average_weights_by_time():
    # 1 mA with a 10 mA trapezoid pulse each reference period, densely sampled only at the pulses.
    period, edge, top = 1 / F_REF, 20e-12, 100e-12
    times, values = [0.0], [1e-3]
    for k in range(32):
        start = k * period + 1e-9
        for offset, current in ((0, 1e-3), (edge, 11e-3), (edge + top, 11e-3), (2 * edge + top, 1e-3)):
            times += list(start + offset + np.linspace(0, 1e-12, 3))
            values += [current] * 3
    times.append(32 * period)
    values.append(1e-3)
    t, y = np.array(times), np.array(values)
    expected = 1e-3 + 10e-3 * (top + edge) / period
    assert measure.average(t, y, 0.0, 32 * period) == pytest.approx(expected, rel=1e-9)
    assert abs(np.mean(y) - expected) > 0.5 * expected


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (1e-9, 11e-9), (6e-9, 6e-9), (6e-9, 5e-9)])
def test_average_rejects_window_outside_data(window):
    t = ragged_time(10e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.average(t, np.ones_like(t), *window)


# WORST CASE

@pytest.mark.parametrize("values, expected", [
    ({"lower": -30.0, "upper": -40.0}, ("lower", -30.0)),
    ({"lower": -40.0, "upper": -30.0}, ("upper", -30.0)),
    ({"i": -31.2, "q": -29.8}, ("q", -29.8)),
    ({"i": -29.8, "q": -31.2}, ("i", -29.8)),
    ([3.1, 4.2], (1, 4.2)),
    ([4.2, 3.1], (0, 4.2)),
])
def test_worst_picks_larger(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values, expected", [
    ({0: 2.52e9, 63: 2.31e9}, (63, 2.31e9)),
    ({63: 2.31e9, 0: 2.52e9}, (63, 2.31e9)),
    ({0: 2.31e9, 63: 2.52e9}, (0, 2.31e9)),
])
def test_worst_picks_smaller(values, expected):
    assert measure.worst(values, higher_is_worse=False) == expected


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError, match="no values"):
        measure.worst({})
    with pytest.raises(MeasureError, match="nan"):
        measure.worst({"i": -30.0, "q": float("nan")})
    with pytest.raises(MeasureError, match="not a number"):
        measure.worst({"i": -30.0, "q": None})


# QUADRATURE

@pytest.mark.parametrize("lead_deg", [90.0, 84.0, -30.0])
def test_phase_lead_reads_sign_and_size(lead_deg):
    f = 2.42e9
    t = np.linspace(0, 40e-9, 400001)
    i_out = np.sin(2 * np.pi * f * t)
    q_out = np.sin(2 * np.pi * f * t + np.radians(lead_deg))
    assert measure.phase_lead(t, i_out, q_out, 20e-9, 40e-9) == pytest.approx(lead_deg, abs=0.05)
    assert measure.phase_lead(t, q_out, i_out, 20e-9, 40e-9) == pytest.approx(-lead_deg, abs=0.05)


def test_phase_lead_uses_rising_edges():
    # Squares whose rising edges sit 90 degrees apart and whose falling edges sit 120 apart.
    f = 1e9
    t = np.linspace(0, 20e-9, 200001)
    cycle = (t * f) % 1.0
    reference = np.where(cycle < 0.5, 1.0, -1.0)
    shifted = (cycle + 0.25) % 1.0
    other = np.where((shifted < 0.5) | (shifted > 1.0 - 1e-12), 1.0, -1.0)
    other = np.where(shifted < 0.5 - 30 / 360, other, -1.0)
    assert measure.phase_lead(t, reference, other, 5e-9, 20e-9) == pytest.approx(90.0, abs=0.2)


@pytest.mark.parametrize("offset", [0.3, -0.3])
def test_phase_lead_edges_cancel_a_duty_cycle_error(offset):
    # An offset on Q moves its rising and falling crossings by asin(offset) in opposite directions.
    f = 2.42e9
    t = np.linspace(0, 40e-9, 400001)
    i_out = np.sin(2 * np.pi * f * t)
    q_out = np.sin(2 * np.pi * f * t + np.radians(87.0)) + offset
    rising, falling, mean = measure.phase_lead_edges(t, i_out, q_out, 20e-9, 40e-9)
    skew = np.degrees(np.arcsin(offset))
    assert rising == pytest.approx(87.0 + skew, abs=0.05)
    assert falling == pytest.approx(87.0 - skew, abs=0.05)
    assert mean == pytest.approx(87.0, abs=0.05)


def test_phase_lead_edges_reject_a_silent_signal():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.phase_lead_edges(t, np.sin(2 * np.pi * 1e9 * t), np.zeros_like(t), 5e-9, 20e-9)


def test_phase_lead_rejects_flat_and_short_inputs():
    t = np.linspace(0, 20e-9, 2001)
    wave = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(measure.MeasureError):
        measure.phase_lead(t, wave, np.zeros_like(t), 5e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_lead(t, wave, wave, 5e-9, 30e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_lead(t, wave, wave[:-1], 5e-9, 20e-9)


# TRACES FOR THE DATASHEET

def test_period_trace_reads_phase_and_amplitude_per_reference_period():
    t = ragged_time(120e-9, 2e-12)
    amplitude = np.where(t < 60e-9, 0.3, 0.6)
    starts, phase, peak = measure.period_trace(t, amplitude * i_output(t, 40.0), F_REF, 5e-9)
    assert np.all(np.diff(starts) == pytest.approx(1 / F_REF))
    assert np.mean(phase) % 360 == pytest.approx(40.0, abs=0.2)
    assert peak[starts < 50e-9] == pytest.approx(0.3, rel=0.01)
    assert peak[starts > 62e-9] == pytest.approx(0.6, rel=0.01)


def test_period_trace_sign_of_phase():
    t = ragged_time(60e-9, 2e-12)
    _, lead, _ = measure.period_trace(t, i_output(t, 30.0), F_REF, 5e-9)
    _, lag, _ = measure.period_trace(t, i_output(t, -30.0), F_REF, 5e-9)
    assert np.mean(lead) % 360 == pytest.approx(30.0, abs=0.2)
    assert np.mean(lag) % 360 == pytest.approx(330.0, abs=0.2)


def test_period_trace_rejects_a_flat_record():
    t = ragged_time(60e-9, 2e-12)
    with pytest.raises(MeasureError, match="never oscillates"):
        measure.period_trace(t, np.zeros_like(t), F_REF, 5e-9)


@pytest.mark.parametrize("lower_dbc, upper_dbc", [(-30.0, -40.0), (-40.0, -30.0)])
def test_spectrum_puts_each_sideband_at_its_offset(lower_dbc, upper_dbc):
    t = ragged_time(200e-9, 1e-12)
    wave = (np.cos(2 * np.pi * F_LO * t) + 10 ** (lower_dbc / 20) * np.cos(2 * np.pi * (F_LO - F_REF) * t)
            + 10 ** (upper_dbc / 20) * np.cos(2 * np.pi * (F_LO + F_REF) * t))
    offsets, levels = measure.spectrum_dbc(t, wave, F_REF, F_LO, 100e-9)
    assert levels[np.argmin(np.abs(offsets))] == pytest.approx(0.0)
    assert levels[np.argmin(np.abs(offsets + F_REF))] == pytest.approx(lower_dbc, abs=0.2)
    assert levels[np.argmin(np.abs(offsets - F_REF))] == pytest.approx(upper_dbc, abs=0.2)
    assert offsets[0] == pytest.approx(-3 * F_REF) and offsets[-1] == pytest.approx(3 * F_REF)


def test_spectrum_rejects_a_window_past_the_record():
    t = ragged_time(100e-9, 1e-12)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.spectrum_dbc(t, np.cos(2 * np.pi * F_LO * t), F_REF, F_LO, 50e-9)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_amplitude_ratio_in_both_orders(first, second):
    t = ragged_time(20e-9, 2e-12)
    ratio = measure.amplitude_ratio(t, first * i_output(t, 0.0), second * i_output(t, 90.0), 5e-9, 20e-9)
    assert ratio == pytest.approx(first / second, rel=0.01)


def test_amplitude_ratio_rejects_a_silent_second_signal():
    t = ragged_time(20e-9, 2e-12)
    with pytest.raises(MeasureError, match="does not swing"):
        measure.amplitude_ratio(t, i_output(t, 0.0), np.zeros_like(t), 5e-9, 20e-9)
