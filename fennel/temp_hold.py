"""Trim at the corner's own temperature, then lock at 2.42 GHz with that code at 0 and 85 C."""

import sys

from . import lock, locking, measure, spicerun, trim

TEMPERATURES = (0.0, 85.0)


def main():
    try:
        setup = spicerun.from_environment()
        f_lo, result = trim.trim_and_report(setup)
        runs = {temp: locking.locked_run(setup, f"hold_{temp:g}C", result.code, f_lo, temp=temp)
                for temp in TEMPERATURES}
    except lock.ERRORS as error:
        print(f"temp_hold: {error}", file=sys.stderr)
        return 1
    for temp, run in runs.items():
        for line in run.lines(f"at_{temp:g}c_"):
            print(line)

    # The worse of the two only when both lock; an unlocked temperature leaves the figure out.
    if all(run.lock.locked for run in runs.values()):
        _, worst = measure.worst({temp: run.lock.lock_time for temp, run in runs.items()})
        print(f"lock_ns = {worst * 1e9:.2f}")
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
