"""Injection switched onto the running oscillator: lock time against the starting phase at tt."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import lock, measure, spicerun, trim

T_ENABLE = 5e-9
T_INJECT = 100e-9
RECORD = 420e-9
OFFSET = 5e6
STEPS = 8
REF_EDGE = 50e-12
OUTPUTS = ["v(lo_ip)", "v(lo_in)"]


def reference_alter(vdd, f_ref, delay):
    """The fixture's reference pulse, delayed, as an ngspice alter line."""
    period = 1 / f_ref
    return (f"alter @vref[pulse] = [ 0 {vdd:.6g} {delay:.6g} {REF_EDGE:.6g} {REF_EDGE:.6g} "
            f"{period / 2 - REF_EDGE:.6g} {period:.6g} ]")


def injection_alter(vdd):
    return f"alter @vinj_en[pwl] = [ 0 0 {T_INJECT:.6g} 0 {T_INJECT + REF_EDGE:.6g} {vdd:.6g} ]"


def starting_phase(time, i_out, f_lo, delay, locked_phase):
    """Phase of the free-running I output against the harmonic at inj_en, less the locked phase."""
    crossings = measure.rising_crossings(time, i_out)
    before = crossings[(crossings < T_INJECT) & (crossings > T_INJECT - 2 / f_lo)]
    if before.size == 0:
        raise measure.MeasureError("no rising crossing of the I output just before inj_en")
    phase = 360.0 * np.mod((before[-1] - delay) * f_lo, 1.0)
    return float((phase - locked_phase + 180.0) % 360.0 - 180.0)


def relock_run(setup, side, k, code, f_lo):
    delay = k / STEPS / f_lo
    name = f"relock_{side}_k{k}"
    plot = spicerun.transient(setup, name, {"f_lo": f_lo, "t_en": T_ENABLE, "inj": 1, "code": code},
                              T_INJECT + RECORD, OUTPUTS,
                              alter=[reference_alter(setup.vdd, f_lo / 7, delay), injection_alter(setup.vdd)])
    time = plot["time"]
    i_out = plot["v(lo_ip)"] - plot["v(lo_in)"]
    result = measure.lock(time, i_out, f_lo / 7, T_INJECT, t_ref0=delay)
    return result, starting_phase(time, i_out, f_lo, delay, result.phase_deg)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fennel.relock", description=__doc__)
    parser.add_argument("--code", type=int, help="skip the trim and use this code")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at a time")
    parser.add_argument("--extracted", action="store_true", help="the drawn core and bank as extracted")
    arguments = parser.parse_args(argv)
    try:
        setup = spicerun.from_environment(extracted=arguments.extracted)
        if arguments.code is None:
            result = trim.trim(setup, trim.lo_frequency())
            trim.report(result)
            code, f_free = result.code, result.f_free
        else:
            code = arguments.code
            f_free = trim.free_running(setup, code, trim.lo_frequency())
        cases = [(side, k, f_free + sign * OFFSET) for side, sign in (("above", 1), ("below", -1))
                 for k in range(STEPS)]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            runs = list(pool.map(lambda case: relock_run(setup, case[0], case[1], code, case[2]), cases))
    except lock.ERRORS as error:
        print(f"relock: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"f_free_ghz = {f_free / 1e9:.5f}")
    print("side   k  start_deg  lock_ns")
    unlocked = 0
    for (side, k, _), (found, start) in zip(cases, runs):
        shown = f"{found.lock_time * 1e9:7.1f}" if found.locked else "unlocked"
        unlocked += not found.locked
        print(f"{side:5s} {k:2d}  {start:9.1f}  {shown}")
    times = [found.lock_time for found, _ in runs if found.locked]
    print(f"unlocked_runs = {unlocked}")
    if times:
        print(f"worst_lock_ns = {max(times) * 1e9:.1f}")
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
