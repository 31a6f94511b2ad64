"""Trim, then lock at the target LO frequency: lock time, reference spur, supply current and LO swing."""

import argparse
import sys

from . import locking, measure, rawfile, spicerun, trim

ERRORS = (trim.TrimError, spicerun.SimulationError, rawfile.RawFileError, measure.MeasureError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fennel.lock", description=__doc__)
    parser.add_argument("--lo-ghz", type=float, help="target LO frequency (default 2.42, or the row's lo_ghz)")
    parser.add_argument("--code", type=int, help="skip the trim and use this code")
    parser.add_argument("--extracted", action="store_true", help="the drawn core and bank as extracted, when run by hand")
    arguments = parser.parse_args(argv)
    try:
        f_lo = arguments.lo_ghz * 1e9 if arguments.lo_ghz else trim.lo_frequency()
        setup = spicerun.from_environment(extracted=arguments.extracted)
        if arguments.code is None:
            result = trim.trim(setup, f_lo)
            trim.report(result)
            trim.write_tuning(result, result.resonances, setup.folder / "tuning.csv")
            code = result.code
        else:
            code = arguments.code
            print(f"code = {code}")
        run = locked_at(setup, code, f_lo)
    except ERRORS as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1

    for line in run.lines():
        print(line)
    print(f"spur_dbc = {run.spur.worst_dbc:.2f}")
    print(f"spur_low_dbc = {run.spur.lower_dbc:.2f}")
    print(f"spur_high_dbc = {run.spur.upper_dbc:.2f}")
    print(f"idd_ma = {run.idd * 1e3:.3f}")
    print(f"lo_swing_v = {run.swing:.3f}")
    print(f"iq_ratio = {run.iq_ratio:.4f}")
    print(f"tank_peak_v = {run.tank_peak:.3f}")
    if not run.lock.locked:
        print(f"lock: not locked at {f_lo / 1e9:.4f} GHz with code {code} "
              f"(phase drift {run.lock.drift_deg:.2f} deg over the last 200 ns)", file=sys.stderr)
    print(spicerun.cpu_line())
    return 0


def locked_at(setup, code, f_lo):
    return locking.locked_run(setup, f"lock_{f_lo / 1e9:.3f}_c{code:02d}", code, f_lo, traces=setup.folder)


if __name__ == "__main__":
    sys.exit(main())
