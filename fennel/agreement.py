"""The Adler model's one-sided lock range against the transistor bisection at 2.42 GHz."""

import math
import numbers
import sys

from . import lock, lockrange, spicerun, trim


class AgreementError(RuntimeError):
    pass


def model_range(setup, f_lo):
    """One-sided lock range in Hz from the Adler model with the corner's block parameters."""
    from . import blocks, model

    parameters = blocks.parameters(setup, f_lo=f_lo)
    return model.lock_range(parameters)


def checked(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise AgreementError(f"the {name} lock range must be a positive number of Hz, not {value!r}")
    return float(value)


def error_pct(model_hz, transistor_hz):
    return 100 * (checked(model_hz, "model") - checked(transistor_hz, "transistor")) / transistor_hz


def main():
    try:
        setup = spicerun.from_environment()
        f_lo = trim.lo_frequency()

        # The model takes seconds, so a broken model fails before the hour of lock runs.
        model_hz = checked(model_range(setup, f_lo), "model")

        found = lockrange.measure_range(setup, f_lo)
        difference = error_pct(model_hz, found.smaller)
    except (AgreementError, lockrange.SearchError, ImportError, *lock.ERRORS) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for line in found.lines():
        print(line)
    print(f"model_range_mhz = {model_hz / 1e6:.3f}")
    print(f"error_pct = {difference:.2f}")
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
