import math
from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _record(t, v, name="v"):
    t = np.asarray(t)
    v = np.asarray(v)
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        raise MeasureError(f"time and {name} must be real")
    try:
        t = t.astype(float)
        v = v.astype(float)
    except (TypeError, ValueError):
        raise MeasureError(f"time and {name} must be numeric arrays") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"time and {name} must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"time has {t.size} points and {name} has {v.size}")
    if t.size < 2:
        raise MeasureError(f"record has {t.size} points, at least 2 are needed")
    for label, array in (("time", t), (name, v)):
        bad = np.nonzero(~np.isfinite(array))[0]
        if bad.size:
            raise MeasureError(f"{label} is not finite at index {bad[0]} ({array[bad[0]]})")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError(f"time decreases at index {int(np.nonzero(step < 0)[0][0]) + 1}")
    if t[-1] <= t[0]:
        raise MeasureError("time does not advance")
    return t, v


def _finite_positive(value, name):
    if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)
            and value > 0):
        raise MeasureError(f"{name} must be a positive number, not {value!r}")


def _window(t, t_start, t_stop, what="window"):
    for value, name in ((t_start, "start"), (t_stop, "stop")):
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)):
            raise MeasureError(f"{what} {name} must be a finite time, not {value!r}")
    if t_stop <= t_start:
        raise MeasureError(f"{what} stop {t_stop:.4g} s is not after its start {t_start:.4g} s")

    # Allow round-off only, a few parts in 1e12 of the record.
    slack = 1e-12 * (t[-1] - t[0])
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise MeasureError(
            f"{what} {t_start:.4g} s to {t_stop:.4g} s runs outside the record "
            f"{t[0]:.4g} s to {t[-1]:.4g} s")


def _enable(t, t_enable):
    if not (isinstance(t_enable, (int, float, np.floating, np.integer))
            and t[0] <= t_enable < t[-1]):
        raise MeasureError(f"enable time {t_enable!r} lies outside the record "
                           f"{t[0]:.4g} s to {t[-1]:.4g} s")


# CROSSINGS

def rising_crossings(t, v):
    """Times where v passes upward through zero, interpolated between samples."""
    t, v = _record(t, v)
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, t_start, t_stop):
    """Mean frequency from the rising zero crossings inside the window."""
    t, v = _record(t, v)
    _window(t, t_start, t_stop)
    crossings = rising_crossings(t, v)
    crossings = crossings[(crossings >= t_start) & (crossings <= t_stop)]
    if crossings.size < 3:
        raise MeasureError(
            f"{crossings.size} rising crossings between {t_start:.4g} s and {t_stop:.4g} s, "
            f"at least 3 are needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def phase_lead(t, reference, other, t_start, t_stop):
    """Mean phase in degrees by which other leads reference, from their rising crossings in the window."""
    t, reference = _record(t, reference, "reference")
    _, other = _record(t, other, "other")
    _window(t, t_start, t_stop)
    period = 1 / frequency(t, reference, t_start, t_stop)
    ours = rising_crossings(t, reference)
    ours = ours[(ours >= t_start + period) & (ours <= t_stop)]
    theirs = rising_crossings(t, other)
    if ours.size < 2 or theirs.size < 2:
        raise MeasureError("too few rising crossings to compare the two phases")

    # Each reference crossing is paired with the other signal's last crossing before it.
    index = np.searchsorted(theirs, ours) - 1
    if np.any(index < 0):
        raise MeasureError("the other signal has no crossing before the window")
    lead = 360.0 * (ours - theirs[index]) / period
    lead = (lead + 180.0) % 360.0 - 180.0
    return float(np.mean(lead))


def phase_lead_edges(t, reference, other, t_start, t_stop):
    """Phase leads at the rising and at the falling crossings, and their mean.

    A duty-cycle error moves the two edges of a signal in opposite directions, so the mean of the
    two leads keeps only the phase of the fundamentals.
    """
    rising = phase_lead(t, reference, other, t_start, t_stop)
    falling = phase_lead(t, -np.asarray(reference, dtype=float), -np.asarray(other, dtype=float), t_start, t_stop)
    return rising, falling, (rising + falling) / 2


# AMPLITUDE AND SETTLING

def cycle_amplitudes(t, v, t_enable):
    """Start time and peak |v| of every whole cycle after enable."""
    t, v = _record(t, v)
    _enable(t, t_enable)
    starts, amplitudes, _ = _cycles(t, v, t_enable)
    return starts, amplitudes


def _cycles(t, v, t_enable):
    crossings = rising_crossings(t, v)
    crossings = crossings[crossings >= t_enable]
    if crossings.size < 2:
        raise MeasureError(
            f"{crossings.size} rising crossings after enable, the waveform never oscillates")
    first_sample = np.searchsorted(t, crossings)
    peaks = np.maximum.reduceat(np.abs(v), first_sample)[:-1]
    return crossings[:-1], peaks, crossings


def _settling(t, v, t_enable, tolerance, final_cycles, hold_cycles):
    t, v = _record(t, v)
    _enable(t, t_enable)
    _finite_positive(tolerance, "tolerance")
    if not (isinstance(final_cycles, (int, np.integer))
            and isinstance(hold_cycles, (int, np.integer)) and 1 <= final_cycles <= hold_cycles):
        raise MeasureError("final_cycles and hold_cycles must be integers, "
                           "1 <= final_cycles <= hold_cycles")

    starts, peaks, crossings = _cycles(t, v, t_enable)
    if peaks.size < hold_cycles:
        raise MeasureError(f"{peaks.size} cycles after enable, at least {hold_cycles} are needed")

    # A waveform that dies out keeps its old cycles, so they must reach the end of the record.
    period = float(np.median(np.diff(crossings)))
    if t[-1] - crossings[-1] > 2 * period:
        raise MeasureError(
            f"oscillation stops at {crossings[-1]:.4g} s, {t[-1] - crossings[-1]:.4g} s "
            f"before the end of the record")

    final = float(np.mean(peaks[-final_cycles:]))
    if final <= 0:
        raise MeasureError("final amplitude is zero, the waveform never oscillates")
    outside = np.nonzero(np.abs(peaks - final) > tolerance * final)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if peaks.size - first < hold_cycles:
        raise MeasureError(
            f"amplitude never settles within {tolerance:.2%} of {final:.4g} V: "
            f"only the last {peaks.size - first} cycles agree, {hold_cycles} are needed")
    return final, starts[first] - t_enable, starts, peaks


def settled_amplitude(t, v, t_enable, tolerance=0.01, final_cycles=10, hold_cycles=20):
    """Mean peak amplitude of the last cycles, once the waveform has settled."""
    final, _, _, _ = _settling(t, v, t_enable, tolerance, final_cycles, hold_cycles)
    return final


def settle_time(t, v, t_enable, tolerance=0.01, final_cycles=10, hold_cycles=20):
    """Enable to the start of the first cycle after which every cycle stays within tolerance."""
    _, delay, _, _ = _settling(t, v, t_enable, tolerance, final_cycles, hold_cycles)
    return delay


def startup_time(t, v, t_enable, fraction=0.9, tolerance=0.01, final_cycles=10,
                 hold_cycles=20):
    """Enable to the start of the first cycle whose peak reaches a fraction of final."""
    if not (isinstance(fraction, (int, float, np.floating)) and 0 < fraction <= 1):
        raise MeasureError(f"fraction must lie in (0, 1], not {fraction!r}")
    final, _, starts, peaks = _settling(t, v, t_enable, tolerance, final_cycles, hold_cycles)
    reached = np.nonzero(peaks >= fraction * final)[0]
    return starts[reached[0]] - t_enable


# LOCK

@dataclass(frozen=True)
class LockResult:
    locked: bool
    lock_time: float | None    # enable to lock, None when unlocked
    drift_deg: float           # fitted phase change across the fit window
    spread_deg: float          # peak deviation from the hold mean in the fit window
    phase_deg: float           # hold mean, wrapped to [-180, 180)
    band_time: float | None    # enable to lock by the phase band alone
    amplitude_time: float | None    # enable to lock by the period-averaged amplitude alone
    cycles_per_crossing: float


def lock(t, v_i, f_ref, t_enable, harmonic=7, t_ref0=0.0, hold_window=50e-9,
         fit_window=200e-9, phase_band_deg=10.0, drift_max_deg=1.0, margin=20e-9,
         amplitude_band=0.10):
    """Lock of the I output to a harmonic of the reference, from its rising crossings and cycle peaks."""
    t, v = _record(t, v_i, "v_i")
    _finite_positive(f_ref, "f_ref")
    for value, name in ((hold_window, "hold_window"), (fit_window, "fit_window"),
                        (phase_band_deg, "phase_band_deg"), (drift_max_deg, "drift_max_deg"),
                        (amplitude_band, "amplitude_band")):
        _finite_positive(value, name)
    if not (isinstance(harmonic, (int, np.integer)) and harmonic >= 1):
        raise MeasureError(f"harmonic must be a positive integer, not {harmonic!r}")
    if not (isinstance(t_ref0, (int, float, np.floating)) and math.isfinite(t_ref0)):
        raise MeasureError(f"t_ref0 must be a finite time, not {t_ref0!r}")
    if not (isinstance(margin, (int, float, np.floating)) and margin >= 0):
        raise MeasureError(f"margin must be a time of zero or more, not {margin!r}")
    if hold_window > fit_window:
        raise MeasureError("hold_window must not exceed fit_window")
    _enable(t, t_enable)
    if t[-1] - t_enable < fit_window + margin:
        raise MeasureError(
            f"record runs {t[-1] - t_enable:.4g} s after enable, "
            f"at least {fit_window + margin:.4g} s are needed")

    crossings = rising_crossings(t, v)
    crossings = crossings[crossings >= t_enable]
    in_hold = crossings >= t[-1] - hold_window
    in_fit = crossings >= t[-1] - fit_window
    harmonic_period = 1 / (harmonic * f_ref)
    needed_hold = max(3, int(0.25 * hold_window / harmonic_period))
    needed_fit = max(3, int(0.25 * fit_window / harmonic_period))
    if in_hold.sum() < needed_hold or in_fit.sum() < needed_fit:
        raise MeasureError(
            f"{in_hold.sum()} crossings in the hold window and {in_fit.sum()} in the fit window, "
            f"at least {needed_hold} and {needed_fit} are needed")

    cycles = (crossings - t_ref0) * harmonic * f_ref
    phase = np.unwrap(360.0 * np.mod(cycles, 1.0), period=360.0)

    # Band rule
    mean = float(np.mean(phase[in_hold]))
    deviation = phase - mean
    outside = np.nonzero(np.abs(deviation) > phase_band_deg)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    band_time = crossings[first] - t_enable if first < crossings.size else None

    # Drift rule
    fit_times = crossings[in_fit]
    slope = np.polyfit(fit_times - fit_times.mean(), phase[in_fit], 1)[0]
    drift = float(slope * fit_window)
    spread = float(np.max(np.abs(deviation[in_fit])))

    # A whole sub-harmonic also gives a steady phase, so the crossings must come once a cycle.
    per_crossing = float((fit_times[-1] - fit_times[0]) / (fit_times.size - 1) / harmonic_period)

    # Amplitude rule
    amplitude_time = _amplitude_time(t, v, crossings, f_ref, t_ref0, t_enable, hold_window,
                                     amplitude_band)

    locked = (band_time is not None and amplitude_time is not None and abs(drift) < drift_max_deg
              and abs(per_crossing - 1) < 0.1)
    return LockResult(
        locked=locked,
        lock_time=float(max(band_time, amplitude_time)) if locked else None,
        drift_deg=drift,
        spread_deg=spread,
        phase_deg=float((mean + 180.0) % 360.0 - 180.0),
        band_time=None if band_time is None else float(band_time),
        amplitude_time=None if amplitude_time is None else float(amplitude_time),
        cycles_per_crossing=per_crossing,
    )


def _amplitude_time(t, v, crossings, f_ref, t_ref0, t_enable, hold_window, band):
    """Enable to the first reference period after which every period's mean cycle peak stays in band.

    The injection pulse modulates the cycle peaks within each reference period, so the peaks are
    averaged over whole reference periods before the band is applied.
    """
    first_sample = np.searchsorted(t, crossings)
    peaks = np.maximum.reduceat(np.abs(v), first_sample)[:-1]
    starts = crossings[:-1]
    period_index = np.floor((starts - t_ref0) * f_ref).astype(int)

    # Whole reference periods only: the first after enable and the last may be cut short.
    periods = np.unique(period_index)[1:-1]
    if periods.size < 2:
        raise MeasureError(f"{periods.size} whole reference periods after enable, at least 2 are needed")
    means = np.array([peaks[period_index == k].mean() for k in periods])
    period_starts = t_ref0 + periods / f_ref

    held = period_starts >= t[-1] - hold_window
    if not np.any(held):
        raise MeasureError("no whole reference period in the hold window")
    final = float(means[held].mean())
    if final <= 0:
        raise MeasureError("the I output has no amplitude in the hold window")
    outside = np.nonzero(np.abs(means - final) > band * final)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if first >= periods.size:
        return None
    return max(period_starts[first], t_enable) - t_enable


def adler_lock_range(detuning, phase_above_deg, phase_below_deg):
    """One-sided lock range from the locked phases with the harmonic detuned above and below.

    Adler's equation holds the locked phase at asin(df / f_L), so the two phases lie
    2 asin(detuning / f_L) apart. With the harmonic above the free-running frequency the
    oscillator is pulled up and its crossings lag the harmonic.
    """
    _finite_positive(detuning, "detuning")
    for value, name in ((phase_above_deg, "phase_above_deg"), (phase_below_deg, "phase_below_deg")):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise MeasureError(f"{name} must be a finite angle, not {value!r}")
    split = (phase_above_deg - phase_below_deg + 180.0) % 360.0 - 180.0
    if not 0 < split < 180:
        raise MeasureError(f"the locked phases are {split:.2f} deg apart, Adler's equation "
                           f"needs the run above to lag by 0 to 180 deg")
    return detuning / math.sin(math.radians(split / 2))


# SPURS

@dataclass(frozen=True)
class SpurResult:
    worst_dbc: float
    lower_dbc: float    # f_lo - f_ref
    upper_dbc: float    # f_lo + f_ref


def spur_dbc(t, v, f_ref, f_lo, t_start, periods=32):
    """Reference spurs at f_lo +- f_ref from a rectangular FFT over whole reference periods."""
    t, v = _record(t, v)
    _finite_positive(f_ref, "f_ref")
    _finite_positive(f_lo, "f_lo")
    if not (isinstance(periods, (int, np.integer)) and periods >= 1):
        raise MeasureError(f"periods must be a positive integer, not {periods!r}")
    span = periods / f_ref
    _window(t, t_start, t_start + span, f"{periods}-period FFT window")

    # Bin spacing is f_ref/periods, so the carrier must sit on a whole bin.
    carrier_bin = f_lo * span
    carrier = int(round(carrier_bin))
    if abs(carrier_bin - carrier) > 1e-6 or carrier <= periods:
        raise MeasureError(
            f"f_lo {f_lo:.6g} Hz is not a whole bin above f_ref over {periods} periods "
            f"(bin {carrier_bin:.6f})")
    lower, upper = carrier - periods, carrier + periods

    inside = int(np.count_nonzero((t >= t_start) & (t <= t_start + span)))
    points = 1 << max(10, math.ceil(math.log2(max(inside, 8 * (upper + 1)))))
    grid = t_start + np.arange(points) * (span / points)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v))[[lower, carrier, upper]])
    if not spectrum[1] > 0:
        raise MeasureError(f"no carrier at {f_lo:.6g} Hz")

    # Floor an exactly empty spur bin at -300 dBc to keep the result finite.
    relative = np.maximum(spectrum / spectrum[1], 1e-15)
    lower_dbc, upper_dbc = (float(20 * math.log10(value)) for value in relative[[0, 2]])
    _, worst_dbc = worst({"lower": lower_dbc, "upper": upper_dbc})
    return SpurResult(worst_dbc=worst_dbc, lower_dbc=lower_dbc, upper_dbc=upper_dbc)


# TRACES FOR THE DATASHEET

def period_trace(t, v, f_ref, t_enable, harmonic=7, t_ref0=0.0):
    """Start, mean phase against the harmonic, and mean cycle peak of every whole reference period."""
    t, v = _record(t, v)
    _finite_positive(f_ref, "f_ref")
    _enable(t, t_enable)
    crossings = rising_crossings(t, v)
    crossings = crossings[crossings >= t_enable]
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} rising crossings after enable, the waveform never oscillates")
    first_sample = np.searchsorted(t, crossings)
    peaks = np.maximum.reduceat(np.abs(v), first_sample)[:-1]
    starts = crossings[:-1]
    phase = np.unwrap(360.0 * np.mod((starts - t_ref0) * harmonic * f_ref, 1.0), period=360.0)

    # Whole reference periods only: the first after enable and the last may be cut short.
    index = np.floor((starts - t_ref0) * f_ref).astype(int)
    periods = np.unique(index)[1:-1]
    if periods.size < 1:
        raise MeasureError("no whole reference period after enable")
    period_phase = np.array([phase[index == k].mean() for k in periods])
    period_peak = np.array([peaks[index == k].mean() for k in periods])
    return t_ref0 + periods / f_ref, period_phase, period_peak


def spectrum_dbc(t, v, f_ref, f_lo, t_start, periods=32, span=3):
    """Offsets from f_lo and levels in dBc of every FFT bin within span reference frequencies of it."""
    t, v = _record(t, v)
    _finite_positive(f_ref, "f_ref")
    _finite_positive(f_lo, "f_lo")
    window = periods / f_ref
    _window(t, t_start, t_start + window, f"{periods}-period FFT window")
    carrier_bin = f_lo * window
    carrier = int(round(carrier_bin))
    if abs(carrier_bin - carrier) > 1e-6 or carrier <= span * periods:
        raise MeasureError(f"f_lo {f_lo:.6g} Hz is not a whole bin above {span} f_ref over {periods} periods")
    bins = np.arange(carrier - span * periods, carrier + span * periods + 1)
    points = 1 << max(10, math.ceil(math.log2(8 * (bins[-1] + 1))))
    grid = t_start + np.arange(points) * (window / points)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, v))[bins])
    if not spectrum[span * periods] > 0:
        raise MeasureError(f"no carrier at {f_lo:.6g} Hz")
    levels = 20 * np.log10(np.maximum(spectrum / spectrum[span * periods], 1e-15))
    return (bins - carrier) / window, levels


def amplitude_ratio(t, first, second, t_start, t_stop):
    """Peak-to-peak of first over that of second inside the window."""
    t, first = _record(t, first, "first")
    _, second = _record(t, second, "second")
    _window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    swings = [float(np.ptp(each[inside])) for each in (first, second)]
    if not swings[1] > 0:
        raise MeasureError("the second signal does not swing in the window")
    return swings[0] / swings[1]


# AVERAGE

def average(t, y, t_start, t_stop):
    """Time average over the window by trapezoidal integration."""
    t, y = _record(t, y, "y")
    _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    area = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(area / (t_stop - t_start))


# WORST CASE

def worst(values, higher_is_worse=True):
    """The worst entry as (key, value), keyed by name for a mapping or index for a sequence."""
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick the worst from")
    for key, value in items:
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"value {key!r} is not a number: {value!r}") from None
        if math.isnan(number):
            raise MeasureError(f"value {key!r} is nan")
    pick = max if higher_is_worse else min
    return pick(items, key=lambda item: float(item[1]))
