"""Block runs that give the Adler model its parameters at one corner, and what is measured on them."""

import math
import re
from dataclasses import dataclass

import numpy as np

from . import measure, model, quad, rawfile, spicerun

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
T_ENABLE = 5e-9
FREE_RECORD = 100e-9
FREE_STEP = 4e-12    # amplitude and current only, no phase
TAIL_WINDOW = 10e-9    # last part of the free-running record
INJECT_PERIODS = 24
SETTLED_PERIODS = 8
FIT_SPAN = 0.03    # of f0 either side, for the admittance fit
NOISE_OFFSET = 1e6
NOISE_WHITE = 1e9
OWN_NOISE_LOW = 0.9    # least ratio of the pair-off tank noise to 4kTG
INDUCTOR = ["@r.xdut.xinductor.r_p[i]", "@r.xdut.xinductor.r_n[i]"]
TANK = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
SCALAR_LINE = r"(?m)^{name}\s*=\s*(\S+)"


class BlockError(ValueError):
    pass


ERRORS = (BlockError, measure.MeasureError, spicerun.SimulationError, rawfile.RawFileError)


# MEASUREMENTS

def harmonic_amplitude(t, y, f_ref, harmonic, t_start, periods):
    """Amplitude of one harmonic of the reference, by a Fourier sum over whole reference periods."""
    t, y = measure._record(t, y, "y")
    measure._finite_positive(f_ref, "f_ref")
    if not (isinstance(harmonic, (int, np.integer)) and harmonic >= 1):
        raise BlockError(f"harmonic must be a positive integer, not {harmonic!r}")
    if not (isinstance(periods, (int, np.integer)) and periods >= 1):
        raise BlockError(f"periods must be a positive integer, not {periods!r}")
    span = periods / f_ref
    measure._window(t, t_start, t_start + span, f"{periods}-period Fourier window")

    # The record's steps are uneven, so it is resampled on a grid of whole periods first.
    points = periods * max(256, 32 * harmonic)
    grid = t_start + np.arange(points) * (span / points)
    phase = 2 * math.pi * harmonic * f_ref * (grid - t_start)
    coefficient = 2 * np.mean(np.interp(grid, t, y) * np.exp(-1j * phase))
    return float(abs(coefficient))


def settled_harmonic(t, y, f_ref, harmonic, t_start, tolerance=0.01, hold=SETTLED_PERIODS):
    """Harmonic amplitude over every whole period after the per-period amplitudes have settled.

    The last `hold` periods set the final value, and the sum starts at the first period after which
    every period stays within the tolerance of it.
    """
    t, y = measure._record(t, y, "y")
    measure._finite_positive(f_ref, "f_ref")
    measure._finite_positive(tolerance, "tolerance")
    available = int(math.floor((t[-1] - t_start) * f_ref * (1 + 1e-9)))
    if available < hold:
        raise BlockError(f"{available} whole reference periods after {t_start:.4g} s, at least {hold} are needed")
    each = np.array([harmonic_amplitude(t, y, f_ref, harmonic, t_start + k / f_ref, 1) for k in range(available)])
    final = float(np.mean(each[-hold:]))
    if not final > 0:
        raise BlockError("the harmonic is zero over the last periods")
    outside = np.nonzero(np.abs(each - final) > tolerance * final)[0]
    first = int(outside[-1]) + 1 if outside.size else 0
    if available - first < hold:
        raise BlockError(f"the harmonic never settles within {tolerance:.1%}: only the last "
                         f"{available - first} periods agree, {hold} are needed")
    return harmonic_amplitude(t, y, f_ref, harmonic, t_start + first / f_ref, available - first)


@dataclass(frozen=True)
class TankFit:
    f0: float
    c: float    # differential capacitance
    g: float    # differential conductance at f0
    q: float


def tank_fit(f, y, span=FIT_SPAN):
    """Parallel RLC fit of a differential admittance near its resonance.

    Im(Y) w = C w^2 - 1/L is fitted over the points within the span of the zero of Im(Y), where the
    admittance turns from inductive to capacitive, and G is Re(Y) interpolated at the fitted f0.
    """
    f = np.asarray(f, dtype=float)
    y = np.asarray(y)
    if f.ndim != 1 or y.shape != f.shape or f.size < 5:
        raise BlockError("admittance needs at least 5 points, one a frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise BlockError("admittance or frequency is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BlockError("frequencies must be positive and rising")
    b = np.imag(y)
    turns = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
    if turns.size != 1:
        raise BlockError(f"the admittance turns from inductive to capacitive {turns.size} times in the sweep, once is needed")
    k = turns[0]
    guess = f[k] - b[k] * (f[k + 1] - f[k]) / (b[k + 1] - b[k])

    inside = np.abs(f - guess) <= span * guess
    if inside.sum() < 3:
        raise BlockError(f"{inside.sum()} points within {span:.0%} of the resonance, at least 3 are needed")
    # Scaled by the first guess to keep the least-squares columns of like size.
    scale = 2 * math.pi * guess
    ratio = 2 * math.pi * f[inside] / scale
    slope, offset = np.linalg.lstsq(np.column_stack([ratio**2, -np.ones_like(ratio)]), b[inside] * ratio,
                                    rcond=None)[0]
    if not (slope > 0 and offset > 0):
        raise BlockError("the fitted capacitance or inductance is not positive")
    c, inverse_l = slope / scale, offset * scale
    f0 = math.sqrt(inverse_l / c) / (2 * math.pi)
    g = float(np.interp(f0, f, np.real(y)))
    if not g > 0:
        raise BlockError(f"the tank's conductance at resonance is {g:.3g} S; a negative one means the pair is still on")
    return TankFit(f0=f0, c=float(c), g=g, q=float(2 * math.pi * f0 * c / g))


def density_at(f, spectrum, at, name="noise"):
    """Square of an ngspice noise spectrum (per root hertz), interpolated at one frequency."""
    f = np.asarray(f, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if f.ndim != 1 or spectrum.shape != f.shape or f.size < 2:
        raise BlockError(f"{name} needs a spectrum of at least 2 points with its frequencies")
    if not np.all(np.isfinite(spectrum)):
        raise BlockError(f"{name} is not finite; a device with negative noise makes .noise read nan")
    if np.any(spectrum <= 0):
        raise BlockError(f"{name} reads zero or less")
    if not f[0] <= at <= f[-1]:
        raise BlockError(f"{name}: {at:.4g} Hz lies outside the sweep {f[0]:.4g} to {f[-1]:.4g} Hz")
    return float(np.interp(at, f, spectrum) ** 2)


def nyquist_check(density, conductance, temp_c, name, low=1.0, high=None):
    """Ratio of a noise current density to 4kTG, which must lie within the bounds.

    The tank's own losses must make at least 4kTG, so a lower reading means some device gives
    negative noise (the thick-oxide MOS capacitors of the kit do when fully on).
    """
    measure._finite_positive(density, "density")
    measure._finite_positive(conductance, "conductance")
    ratio = density / (4 * BOLTZMANN * (temp_c + KELVIN) * conductance)
    if ratio < low or (high is not None and ratio > high):
        bound = f"{low:g}" + ("" if high is None else f" to {high:g}")
        raise BlockError(f"{name} is {ratio:.3f} times 4kTG, {bound} was expected")
    return ratio


def thermal_floor(pair_on, pair_off, conductance, temp_c, low=OWN_NOISE_LOW):
    """Tank noise with the pair on, raised by whatever the pair-off tank makes short of 4kTG.

    With the pair off the tank's own losses should make their thermal noise. A fully-on nfet_g5v0d10v5,
    as the fixed capacitors are, gets too little or negative noise in the kit, so a small shortfall is
    added back and a larger one fails. Returns the noise and the pair-off ratio to 4kTG.
    """
    measure._finite_positive(pair_on, "pair_on")
    ratio = nyquist_check(pair_off, conductance, temp_c, "the tank's noise with the pair off", low)
    thermal = pair_off / ratio
    nyquist_check(pair_on, conductance, temp_c, "the tank's noise with the pair on")
    return pair_on + max(0.0, thermal - pair_off), ratio


def pulse_width(t, v, level, t_start):
    """Mean high time of the whole pulses after t_start."""
    t, v = measure._record(t, v, "v")
    rising = measure.rising_crossings(t, v - level)
    falling = measure.rising_crossings(t, level - v)
    rising = rising[rising >= t_start]
    if rising.size < 2:
        raise BlockError(f"{rising.size} pulses after {t_start:.4g} s, at least 2 are needed")
    widths = []
    for start in rising:
        after = falling[falling > start]
        if after.size:
            widths.append(after[0] - start)
    if not widths:
        raise BlockError("no pulse ends in the record")
    return float(np.mean(widths))


def centre_jitter(noise_offset, noise_white, current, ramp_time, f_ref):
    """Timing noise density of the pulse centre (s^2/Hz, single-sided) from the ramp current's noise.

    The trailing edge ends a ramp of the given time, so its delay moves by t_d dI/I. The white part of
    the current noise is integrated over the ramp once a period and spread over the reference's
    Nyquist band, the excess at the offset moves the delay quasi-statically. The centre moves by half
    of the trailing edge.
    """
    for value, name in ((noise_white, "noise_white"), (current, "current"), (ramp_time, "ramp_time"),
                        (f_ref, "f_ref")):
        measure._finite_positive(value, name)
    measure._finite_positive(noise_offset, "noise_offset")
    excess = max(noise_offset - noise_white, 0.0)
    trailing = (ramp_time * noise_white / f_ref + ramp_time**2 * excess) / current**2
    return trailing / 4


# DECKS

def _deck(setup, name, body):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* fennel_lock {name} at {setup.corner}",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"',
             *body, ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def _scalar(log, name):
    found = re.findall(SCALAR_LINE.format(name=re.escape(name)), log)
    if len(found) != 1:
        raise BlockError(f"ngspice printed {name} {len(found)} times, once was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} = {value} is not finite")
    return value


def _plot(path, vectors):
    if not path.exists():
        raise spicerun.SimulationError(f"ngspice wrote no {path.name}")
    return rawfile.read(path, vectors)


# TANK

@dataclass(frozen=True)
class Tank:
    fit: TankFit
    noise: float    # differential noise current density at f0, A^2/Hz, shortfall added
    noise_ratio: float    # to 4kT G of the tank's own losses
    own_ratio: float    # the same with the pair off, before the shortfall is added


def tank(setup, code, f0):
    """Loaded tank and its noise at one code, the whole macro at its operating point.

    The first .noise runs with the pair on, referred to a differential test current. The .ac and a
    second .noise then hold ntail at vss through a small resistor, so that the tail carries nothing
    and the pair adds no negative conductance, while the buffer that loads the tank keeps its bias.
    """
    span = 0.12 * f0
    body = ["iac_tank xdut.tank_n xdut.tank_p dc 0 ac 1",
            "rhold xdut.ntail 0 1e12",
            ".control", "set num_threads=1", "option sparse",
            "let vsup = @vsupply[dc]", "alter ven dc = vsup",
            f"noise v(xdut.tank_p, xdut.tank_n) iac_tank lin 21 {f0 - 50e6:.6g} {f0 + 50e6:.6g}",
            "setplot noise1", "write tank_noise.raw inoise_spectrum onoise_spectrum",
            "alter rhold = 1e-3",
            f"ac lin 241 {f0 - span:.6g} {f0 + span:.6g}",
            "write tank_ac.raw v(xdut.tank_p) v(xdut.tank_n)",
            f"noise v(xdut.tank_p, xdut.tank_n) iac_tank lin 21 {f0 - 50e6:.6g} {f0 + 50e6:.6g}",
            "setplot noise3", "write tank_noise_off.raw inoise_spectrum onoise_spectrum",
            ".endc"]
    params = {"f_lo": model.F_LO, "t_en": T_ENABLE, "inj": 0, "code": code}
    deck = spicerun.write_deck(setup, "model_tank", params, body)
    for raw in ("tank_noise.raw", "tank_ac.raw", "tank_noise_off.raw"):
        (deck.parent / raw).unlink(missing_ok=True)
    spicerun.run(setup, deck)

    ac = _plot(deck.parent / "tank_ac.raw", TANK)
    fit = tank_fit(ac["frequency"], 1 / (ac["v(xdut.tank_p)"] - ac["v(xdut.tank_n)"]))
    spectrum = _plot(deck.parent / "tank_noise.raw", ["inoise_spectrum"])
    pair_on = density_at(spectrum["frequency"], spectrum["inoise_spectrum"], f0, "tank noise")
    spectrum = _plot(deck.parent / "tank_noise_off.raw", ["inoise_spectrum"])
    pair_off = density_at(spectrum["frequency"], spectrum["inoise_spectrum"], fit.f0, "tank noise with the pair off")
    noise, own_ratio = thermal_floor(pair_on, pair_off, fit.g, setup.temp)
    return Tank(fit, noise, noise / (4 * BOLTZMANN * (setup.temp + KELVIN) * fit.g), own_ratio)


# FREE-RUNNING

@dataclass(frozen=True)
class FreeRunning:
    amplitude: float    # differential peak
    tail: float    # mean current through the inductor's centre tap
    frequency: float


def free_running(setup, code):
    """Differential amplitude and tail current of the macro running free at the code, injection off.

    The inductor's centre tap carries the pair's whole tail current, averaged over whole cycles,
    because nothing else draws DC from the tank nodes.
    """
    name = f"model_free_c{code:02d}"
    saved = " ".join(TANK + INDUCTOR)
    control = [".control", "set num_threads=1", f"save {saved}", f"tran 1p {FREE_RECORD:.6g} 0 {FREE_STEP:.6g}",
               f"write {name}.raw {saved}", ".endc"]
    deck = spicerun.write_deck(setup, name, {"f_lo": model.F_LO, "t_en": T_ENABLE, "inj": 0, "code": code}, control)
    (deck.parent / f"{name}.raw").unlink(missing_ok=True)
    spicerun.run(setup, deck)

    # ngspice stores a device's current under i(...)
    plot = _plot(deck.parent / f"{name}.raw", TANK + [f"i({vector})" for vector in INDUCTOR])
    time = plot["time"]
    tank = plot["v(xdut.tank_p)"] - plot["v(xdut.tank_n)"]
    amplitude = measure.settled_amplitude(time, tank, T_ENABLE)
    crossings = measure.rising_crossings(time, tank)
    crossings = crossings[crossings >= time[-1] - TAIL_WINDOW]
    if crossings.size < 3:
        raise BlockError("too few cycles at the end of the free-running record")
    current = plot[f"i({INDUCTOR[0]})"] + plot[f"i({INDUCTOR[1]})"]

    # The centre tap's current flows from vdd into the tank, against the resistors' positive direction.
    tail = -measure.average(time, current, crossings[0], crossings[-1])
    frequency = measure.frequency(time, tank, crossings[0], crossings[-1])
    if not tail > 0:
        raise BlockError(f"the centre tap carries {tail:.3g} A, the pair draws nothing")
    return FreeRunning(amplitude, tail, frequency)


# INJECTION

@dataclass(frozen=True)
class Injection:
    harmonic: float    # seventh-harmonic amplitude of the current drawn from tank_p
    width: float    # pulse width at half the supply
    peak: float    # largest current drawn from tank_p


def injection(setup, f_lo=model.F_LO):
    """The reference through 50 ohm, the slimmer and the core's injector, with inj_en high.

    Both tank nodes are held at the supply, which is the inductor's centre tap, and en is low, so the
    only current drawn from tank_p is the injector's through its cascode.
    """
    f_ref = f_lo / model.HARMONIC
    stop = INJECT_PERIODS / f_ref
    body = [f".param f_ref = {f_ref:.9g}", ".param t_ref = {1/f_ref}",
            "vsupply vdd 0 {vdd}",
            "ibias_pin vdd ibias 50u",
            "vref ref_source 0 pulse(0 {vdd} 0 50p 50p {t_ref/2 - 50p} {t_ref})",
            "rref ref_source ref 50",
            "vinj_en inj_en 0 {vdd}",
            "ven en 0 0",
            "xbias vdd 0 ibias ntail ninj nbuf ndelay bias",
            "xslimmer vdd 0 ref inj_en ndelay pulse pulse_slimmer",
            "c_wire_pulse pulse 0 10f",
            "xcore vdd 0 tank_p tank_n pulse en ntail ninj ilo_core",
            "vtank_p tank_p 0 {vdd}",
            "vtank_n tank_n 0 {vdd}",
            ".control", "set num_threads=1", "save v(pulse) i(vtank_p)",
            f"tran 1p {stop:.6g} 0 2p", "write inject.raw v(pulse) i(vtank_p)", ".endc"]
    deck = _deck(setup, "model_inject", body)
    (deck.parent / "inject.raw").unlink(missing_ok=True)
    spicerun.run(setup, deck)
    plot = _plot(deck.parent / "inject.raw", ["v(pulse)", "i(vtank_p)"])
    time = plot["time"]

    # A source's current is positive into its + node, so the current drawn from tank_p is its negative.
    drawn = -plot["i(vtank_p)"]
    harmonic = settled_harmonic(time, drawn, f_ref, model.HARMONIC, 0.0)
    width = pulse_width(time, plot["v(pulse)"], setup.vdd / 2, 1 / f_ref)
    return Injection(harmonic, width, float(np.max(drawn)))


# SLIMMER NOISE

@dataclass(frozen=True)
class SlimmerNoise:
    current: float    # ramp current at mid-rail
    offset: float    # its noise density at 1 MHz, A^2/Hz
    white: float    # at 1 GHz
    resistor_ratio: float    # a res_high_po's noise against 4kT/R


def slimmer_noise(setup):
    """Noise of the slimmer's ramp current, with the ramp held at half the supply while it discharges.

    The ramp is held by a source whose current a noiseless CCVS reads, so .noise gives the noise of
    the current that discharges the delay capacitor. The same run checks that a res_high_po makes
    its thermal noise.
    """
    body = ["vsupply vdd 0 {vdd}",
            "ibias_pin vdd ibias 50u",
            "vref ref 0 {vdd}",
            "vinj_en inj_en 0 {vdd}",
            "xbias vdd 0 ibias ntail ninj nbuf ndelay bias",
            "xslimmer vdd 0 ref inj_en ndelay pulse pulse_slimmer",
            "c_wire_pulse pulse 0 10f",
            "vramp xslimmer.ramp 0 dc {vdd/2} ac 1",
            "hsense sense 0 vramp 1",
            "iprobe 0 probe dc 0 ac 1",
            "xprobe probe 0 0 sky130_fd_pr__res_high_po W=0.35 L=19.1 mult=1 m=1",
            ".control", "set num_threads=1", "option sparse",
            "op", "let ramp_current = -i(vramp)", "print ramp_current",
            f"noise v(sense) vramp lin 2 {NOISE_OFFSET:.6g} {NOISE_WHITE:.6g}",
            "setplot noise1", "write ramp_noise.raw onoise_spectrum",
            f"noise v(probe) iprobe lin 2 {NOISE_OFFSET:.6g} {NOISE_WHITE:.6g}",
            "setplot noise3", "write probe_noise.raw onoise_spectrum",
            f"ac lin 2 {NOISE_OFFSET:.6g} {NOISE_WHITE:.6g}", "write probe_ac.raw v(probe)",
            ".endc"]
    deck = _deck(setup, "model_slimmer_noise", body)
    for raw in ("ramp_noise.raw", "probe_noise.raw", "probe_ac.raw"):
        (deck.parent / raw).unlink(missing_ok=True)
    log = spicerun.run(setup, deck)
    current = _scalar(log, "ramp_current")
    if not current > 0:
        raise BlockError(f"the ramp draws {current:.3g} A at mid-rail, it should discharge")

    ramp = _plot(deck.parent / "ramp_noise.raw", ["onoise_spectrum"])
    offset = density_at(ramp["frequency"], ramp["onoise_spectrum"], NOISE_OFFSET, "ramp current noise")
    white = density_at(ramp["frequency"], ramp["onoise_spectrum"], NOISE_WHITE, "ramp current noise")

    probe = _plot(deck.parent / "probe_noise.raw", ["onoise_spectrum"])
    impedance = _plot(deck.parent / "probe_ac.raw", ["v(probe)"])["v(probe)"]
    resistance = float(np.real(impedance[0]))
    voltage = density_at(probe["frequency"], probe["onoise_spectrum"], NOISE_OFFSET, "res_high_po noise")
    ratio = nyquist_check(voltage / resistance**2, 1 / resistance, setup.temp, "res_high_po noise", 0.9, 1.1)
    return SlimmerNoise(current, offset, white, ratio)


# PARAMETERS

@dataclass(frozen=True)
class Blocks:
    parameters: model.Parameters
    code: int
    frequencies: list    # .ac resonance at every code
    tank: Tank
    free: FreeRunning
    injection: Injection
    slimmer: SlimmerNoise


def measure_blocks(setup, f_lo=model.F_LO):
    frequencies = quad.resonances(setup)
    code = quad.nearest_code(frequencies, f_lo)
    f0 = frequencies[code]
    loaded = tank(setup, code, f0)
    free = free_running(setup, code)
    injected = injection(setup, f_lo)
    slimmer = slimmer_noise(setup)
    jitter = centre_jitter(slimmer.offset, slimmer.white, slimmer.current, injected.width, f_lo / model.HARMONIC)
    try:
        parameters = model.Parameters(f0_hz=f0, q=loaded.fit.q, i_inj7_a=injected.harmonic, i_tail_a=free.tail,
                                      c_tank_f=loaded.fit.c, amplitude_v=free.amplitude,
                                      tank_noise_a2_hz=loaded.noise, slimmer_jitter_s2_hz=jitter)
    except ValueError as error:
        raise BlockError(f"block runs gave an unusable parameter: {error}") from None
    return Blocks(parameters, code, frequencies, loaded, free, injected, slimmer)


def parameters(setup, f_lo=model.F_LO):
    """Model parameters at the setup's corner, at the code whose .ac resonance lies nearest f_lo."""
    return measure_blocks(setup, f_lo).parameters
