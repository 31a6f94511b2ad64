"""Locked transients of the whole macro and what is measured on them."""

import csv
from dataclasses import dataclass

from . import measure, rawfile, spicerun

T_ENABLE = 5e-9
RECORD = 400e-9
SPUR_PERIODS = 32
OUTPUTS = ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"]
TANK = ["v(xdut.tank_p)", "v(xdut.tank_n)"]
VECTORS = OUTPUTS + TANK + ["i(vsupply)"]


@dataclass
class LockedRun:
    lock: measure.LockResult
    spur: measure.SpurResult
    idd: float
    swing: float    # smallest peak-to-peak of the four LO outputs
    tank_peak: float    # highest voltage on either tank node after enable
    iq_ratio: float    # I over Q, differential peak-to-peak

    def lines(self, prefix=""):
        """The figures as 'name = value' lines; no lock time is printed for a run that did not lock."""
        found = [f"{prefix}locked = {int(self.lock.locked)}",
                 f"{prefix}drift_deg = {self.lock.drift_deg:.3f}",
                 f"{prefix}phase_spread_deg = {self.lock.spread_deg:.3f}",
                 f"{prefix}phase_deg = {self.lock.phase_deg:.3f}"]
        if self.lock.locked:
            found.append(f"{prefix}lock_ns = {self.lock.lock_time * 1e9:.2f}")
        return found


def locked_run(setup, name, code, f_lo, temp=None, record=RECORD, traces=None):
    """Injection on from the start, enable at 5 ns, and the lock, spur, current and swing figures.

    With traces set to a folder, the I output's phase and amplitude per reference period and its
    spectrum near the carrier are written there for the datasheet.
    """
    plot = spicerun.transient(setup, name, {"f_lo": f_lo, "t_en": T_ENABLE, "inj": 1, "code": code},
                              record, VECTORS, temp=temp)
    run = measure_lock(plot, f_lo)
    if traces is not None:
        write_traces(plot, f_lo, traces)
    return run


def measure_lock(plot, f_lo):
    time = plot["time"]
    f_ref = f_lo / 7
    i_out = plot["v(lo_ip)"] - plot["v(lo_in)"]
    q_out = plot["v(lo_qp)"] - plot["v(lo_qn)"]
    lock = measure.lock(time, i_out, f_ref, T_ENABLE)

    # The last whole reference periods of the record, well after the latest allowed lock
    start = time[-1] - SPUR_PERIODS / f_ref - 10e-12
    spurs = {"I": measure.spur_dbc(time, i_out, f_ref, f_lo, start, SPUR_PERIODS),
             "Q": measure.spur_dbc(time, q_out, f_ref, f_lo, start, SPUR_PERIODS)}
    _, spur = measure.worst({key: value.worst_dbc for key, value in spurs.items()})
    worst_spur = next(value for value in spurs.values() if value.worst_dbc == spur)

    stop = start + SPUR_PERIODS / f_ref
    idd = measure.average(time, -plot["i(vsupply)"], start, stop)
    inside = (time >= start) & (time <= stop)
    swings = {name: float(plot[name][inside].max() - plot[name][inside].min()) for name in OUTPUTS}
    _, swing = measure.worst(swings, higher_is_worse=False)

    # The injector and the fixed capacitors see the tank's peak across their oxide.
    enabled = time >= T_ENABLE
    _, tank_peak = measure.worst({name: float(plot[name][enabled].max()) for name in TANK})
    iq_ratio = measure.amplitude_ratio(time, i_out, q_out, start, stop)
    return LockedRun(lock, worst_spur, idd, swing, tank_peak, iq_ratio)


def write_traces(plot, f_lo, folder):
    time = plot["time"]
    f_ref = f_lo / 7
    i_out = plot["v(lo_ip)"] - plot["v(lo_in)"]
    starts, phase, amplitude = measure.period_trace(time, i_out, f_ref, T_ENABLE)
    start = time[-1] - SPUR_PERIODS / f_ref - 10e-12
    offsets, levels = measure.spectrum_dbc(time, i_out, f_ref, f_lo, start, SPUR_PERIODS)
    with open(folder / "lock_trace.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_ns", "phase_deg", "amplitude_v"])
        writer.writerows([f"{t * 1e9:.3f}", f"{p:.3f}", f"{a:.4f}"] for t, p, a in zip(starts, phase, amplitude))
    with open(folder / "lo_spectrum.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["offset_mhz", "level_dbc"])
        writer.writerows([f"{f / 1e6:.3f}", f"{level:.2f}"] for f, level in zip(offsets, levels))

