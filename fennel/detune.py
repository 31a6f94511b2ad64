"""Trim at 2.42 GHz, then lock with the seventh harmonic 5 MHz above and below the free-running frequency."""

import sys

from . import lock, locking, measure, spicerun, trim

OFFSET = 5e6


def main():
    try:
        setup = spicerun.from_environment()
        _, result = trim.trim_and_report(setup)
        runs = {side: locking.locked_run(setup, f"detune_{side}", result.code, result.f_free + sign * OFFSET)
                for side, sign in (("above", 1), ("below", -1))}
    except lock.ERRORS as error:
        print(f"detune: {error}", file=sys.stderr)
        return 1
    for side, run in runs.items():
        for line in run.lines(f"{side}_"):
            print(line)
    if all(run.lock.locked for run in runs.values()):
        try:
            found = measure.adler_lock_range(OFFSET, runs["above"].lock.phase_deg, runs["below"].lock.phase_deg)
            print(f"adler_range_mhz = {found / 1e6:.2f}")
        except measure.MeasureError as error:
            print(f"detune: no Adler range from the locked phases: {error}", file=sys.stderr)
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
