"""Adler model of the injection-locked oscillator, with its parameters taken from block runs."""

import math
from dataclasses import dataclass, fields

import numpy as np

from . import trim

HARMONIC = 7
F_LO = 2.42e9

# MODEL REFERENCE
# 345.714 MHz (F_LO / 7) with -145 dBc/Hz at 1 MHz over a -150 dBc/Hz floor. The 1/f^2 part is chosen
# so that the sum is exactly -145 dBc/Hz at 1 MHz, which puts it at -146.65 dBc/Hz there on its own.
REF_FLOOR = 10 ** (-150 / 10)
REF_AT_1M = 10 ** (-145 / 10)
REF_SLOPE = (REF_AT_1M - REF_FLOOR) * 1e6**2    # per Hz, times Hz^2

# MISMATCH
# Unit MIM of the bank, 2.19 um square: the kit's sw_mm_cmim = 4.7e-3 (relative sigma times
# sqrt(area in um^2)) gives 0.215% a unit. A bit's p and n halves are drawn independently.
UNIT_MIM_SIGMA = 4.7e-3 / math.sqrt(2.19 * 2.19)
# Injector current through its mirror chain (ninj branch of the bias cell and the 140-unit source),
# from the kit's Vth mismatch (sw_mm_vth0: 3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8) at
# an assumed gm/Id of 10 per volt in every device of the chain. The single nfet_01v8 reference diode
# of 1 x 0.5 um dominates with 4.7 mV.
INJECTOR_SIGMA = 10 * math.sqrt((3.356e-3 / math.sqrt(0.5)) ** 2 + (3.356e-3 / math.sqrt(70)) ** 2
                                + (5.856e-3 / math.sqrt(5)) ** 2 + (5.856e-3 / math.sqrt(9)) ** 2
                                + (3.356e-3 / math.sqrt(4)) ** 2 + (3.356e-3 / math.sqrt(40)) ** 2)
# Polyphase RC of one branch against the other: res_high_po of 5.73 x 16.35 um (sw_mm = 2.06e-2) and
# cap_mim_m3_1 of 5.59 um square (sw_mm_cmim = 4.7e-3), each branch drawn on its own.
POLYPHASE_RC_SIGMA = math.sqrt(2 * ((2.06e-2 / math.sqrt(5.73 * 16.35)) ** 2 + (4.7e-3 / 5.59) ** 2))
YIELD_SAMPLES = 2000
YIELD_SEED = 1
BANK_BITS = 6


@dataclass(frozen=True)
class Parameters:
    f0_hz: float = None    # tank resonance at the chosen code
    q: float = None    # loaded Q of the tank from its own losses
    i_inj7_a: float = None    # seventh-harmonic amplitude of the injector current
    i_tail_a: float = None    # tail current of the pair
    c_tank_f: float = None    # differential tank capacitance
    amplitude_v: float = None    # differential peak amplitude, free-running
    tank_noise_a2_hz: float = None    # differential noise current density at f0, single-sided
    slimmer_jitter_s2_hz: float = None    # timing noise density of the pulse centre, single-sided

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise ValueError(f"{field.name} is missing")
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{field.name} must be a number, not {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{field.name} must be finite and positive, not {value!r}")


# LOCK RANGE

def lock_range(p):
    """One-sided lock range in Hz.

    The pair's differential current is a square wave of the whole tail current, while the injector
    draws from tank_p alone, so the injected harmonic is compared with (4/pi) I_tail.
    """
    return p.f0_hz / (2 * p.q) * p.i_inj7_a / (4 / math.pi * p.i_tail_a)


def lock_time(detuning_hz, lock_range_hz, start_phase_rad, tolerance_rad):
    """Time for Adler's equation to bring the phase within the tolerance of its locked value.

    dphi/dt = 2 pi (detuning - lock_range sin phi). With theta = phi - phi_lock and w = tan(theta/2)
    the equation becomes dw/dt = w (a w - k), so t = ln|a - k/w| / k between the two ends, where
    a = 2 pi detuning and k = 2 pi sqrt(lock_range^2 - detuning^2).
    """
    for value, name in ((detuning_hz, "detuning_hz"), (lock_range_hz, "lock_range_hz"),
                        (start_phase_rad, "start_phase_rad"), (tolerance_rad, "tolerance_rad")):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, not {value!r}")
    if lock_range_hz <= 0:
        raise ValueError(f"lock range must be positive, not {lock_range_hz!r}")
    if abs(detuning_hz) >= lock_range_hz:
        raise ValueError(f"detuning {detuning_hz:.4g} Hz is outside the lock range {lock_range_hz:.4g} Hz")
    if not 0 < tolerance_rad < math.pi / 2:
        raise ValueError(f"tolerance must lie between 0 and pi/2, not {tolerance_rad!r}")

    a = 2 * math.pi * detuning_hz
    k = 2 * math.pi * math.sqrt(lock_range_hz**2 - detuning_hz**2)
    locked = math.asin(detuning_hz / lock_range_hz)

    # The unstable point lies pi - 2 phi_lock above the locked phase; theta is taken within the turn below it.
    unstable = math.pi - 2 * locked
    above = (start_phase_rad - locked - unstable) % (2 * math.pi)
    if min(above, 2 * math.pi - above) < 1e-12:
        raise ValueError("the start phase is the unstable point, the phase never moves")
    theta = above + unstable - 2 * math.pi
    if abs(theta) <= tolerance_rad:
        return 0.0
    end = math.copysign(tolerance_rad, theta)

    # w passes through infinity at theta = +-pi, where a - k/w stays finite.
    def level(angle):
        return math.log(abs(a - k / math.tan(angle / 2)))

    return (level(end) - level(theta)) / k


# PHASE NOISE

def reference_noise(offset_hz):
    """The model reference's single-sideband noise, linear (per Hz)."""
    f = _offsets(offset_hz)
    return REF_SLOPE / f**2 + REF_FLOOR


def free_running_noise(p, offset_hz):
    """The free-running tank, linear: half of the tank's noise voltage is phase noise.

    S_v = S_i / (2 C w)^2 near resonance, and L = S_v / V0^2 for a differential peak amplitude V0.
    """
    f = _offsets(offset_hz)
    return p.tank_noise_a2_hz / (2 * p.c_tank_f * 2 * math.pi * f) ** 2 / p.amplitude_v**2


def slimmer_noise(p, offset_hz, f_lo=F_LO):
    """The pulse centre's timing noise as phase noise at the LO, flat at its 1 MHz value."""
    f = _offsets(offset_hz)
    return (2 * math.pi * f_lo) ** 2 * p.slimmer_jitter_s2_hz / 2 * np.ones_like(f)


def locked_noise(p, offset_hz):
    """Locked profile: injected noise low-passed and the tank's high-passed, with the lock range as corner."""
    f = _offsets(offset_hz)
    corner = lock_range(p)
    low = 1 / (1 + (f / corner) ** 2)
    injected = HARMONIC**2 * reference_noise(f) + slimmer_noise(p, f)
    return injected * low + free_running_noise(p, f) * (1 - low)


def pn_excess_db(p, offset_hz=1e6):
    """Locked noise at the offset less the reference's plus 20 log10(7)."""
    locked = float(locked_noise(p, offset_hz)[0])
    reference = float(reference_noise(offset_hz)[0])
    return 10 * math.log10(locked) - (10 * math.log10(reference) + 20 * math.log10(HARMONIC))


def _offsets(offset_hz):
    f = np.atleast_1d(np.asarray(offset_hz, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError(f"offsets must be finite and positive, not {offset_hz!r}")
    return f


# QUADRATURE

def quadrature_error_deg(f_hz, r_ohm, c_f, r_mismatch, c_mismatch):
    """Phase error of an RC-CR pair with the CR branch's R and C off by the given fractions.

    The RC branch lags by atan(wRC) and the CR branch leads by 90 deg less atan(wR'C'), so the
    two stay 90 deg apart only while R'C' = RC.
    """
    for value, name in ((f_hz, "f_hz"), (r_ohm, "r_ohm"), (c_f, "c_f")):
        if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, not {value!r}")
    for value, name in ((r_mismatch, "r_mismatch"), (c_mismatch, "c_mismatch")):
        if not (isinstance(value, (int, float, np.integer, np.floating)) and -1 < value < 1):
            raise ValueError(f"{name} must be a fraction between -1 and 1, not {value!r}")
    omega = 2 * math.pi * f_hz
    nominal = math.atan(omega * r_ohm * c_f)
    mismatched = math.atan(omega * r_ohm * (1 + r_mismatch) * c_f * (1 + c_mismatch))
    return math.degrees(nominal - mismatched)


# TRIM YIELD

def trim_yield(code_frequencies_hz, lock_range_hz, target_hz=F_LO, unit_sigma=UNIT_MIM_SIGMA,
               lock_sigma=INJECTOR_SIGMA, samples=YIELD_SAMPLES, seed=YIELD_SEED):
    """Share of mismatch samples whose trimmed code lies within the lock range of the target.

    Each bit's capacitance is drawn from its units' sigma and moves every code that uses it by that
    share of the bit's own step. The trim then searches as in production, and takes the nearer of
    the two codes bracketing the target, and the lock range is drawn about its nominal value.
    """
    nominal = np.asarray(code_frequencies_hz, dtype=float)
    if nominal.shape != (2**BANK_BITS,) or not np.all(np.isfinite(nominal)) or np.any(nominal <= 0):
        raise ValueError(f"code frequencies must be {2**BANK_BITS} finite positive values")
    if np.any(np.diff(nominal) >= 0):
        raise ValueError("code frequencies must fall at every code")
    for value, name in ((lock_range_hz, "lock_range_hz"), (target_hz, "target_hz")):
        if not (isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be finite and positive, not {value!r}")
    for value, name in ((unit_sigma, "unit_sigma"), (lock_sigma, "lock_sigma")):
        if not (isinstance(value, (int, float, np.integer, np.floating)) and 0 <= value < 1):
            raise ValueError(f"{name} must be a fraction from 0 to 1, not {value!r}")
    if not (isinstance(samples, (int, np.integer)) and samples >= 1):
        raise ValueError(f"samples must be a positive integer, not {samples!r}")

    codes = np.arange(2**BANK_BITS)
    bits = (codes[:, None] >> np.arange(BANK_BITS)) & 1
    steps = nominal[2 ** np.arange(BANK_BITS)] - nominal[0]
    bit_sigma = unit_sigma / np.sqrt(2 * 2 ** np.arange(BANK_BITS))
    generator = np.random.default_rng(seed)

    locked = 0
    for _ in range(samples):
        errors = generator.normal(0, bit_sigma)
        frequencies = nominal + bits @ (errors * steps)
        reach = lock_range_hz * (1 + lock_sigma * generator.normal())
        try:
            result = trim.search(target_hz, lambda code: frequencies[code])
        except trim.TrimError:
            continue
        locked += abs(result.residual) < reach
    return locked / samples
