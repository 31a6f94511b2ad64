"""Lock at 2.42 GHz with codes next to the trim's choice: lock time and reference spur against residual."""

import sys

from . import lock, locking, spicerun, trim

OFFSETS = (-2, -1, 1, 2)


def main():
    try:
        setup = spicerun.from_environment()
        f_lo, result = trim.trim_and_report(setup)
        codes = [result.code + offset for offset in OFFSETS if 0 <= result.code + offset < 64]
        found = {}
        for code in codes:
            f_free = result.measured.get(code) or trim.free_running(setup, code, f_lo)
            found[code] = (f_free, locking.locked_run(setup, f"offcode_c{code:02d}", code, f_lo))
    except lock.ERRORS as error:
        print(f"offcode: {error}", file=sys.stderr)
        return 1

    print("code  residual_mhz  locked  lock_ns  spur_dbc  tank_peak_v")
    for code, (f_free, run) in found.items():
        shown = f"{run.lock.lock_time * 1e9:7.1f}" if run.lock.locked else "      -"
        print(f"{code:4d}  {(f_free - f_lo) / 1e6:12.2f}  {int(run.lock.locked):6d}  {shown}  "
              f"{run.spur.worst_dbc:8.2f}  {run.tank_peak:11.3f}")
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
