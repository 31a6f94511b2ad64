"""The Adler model's one-sided lock range against the transistor bisection at 2.42 GHz."""

import math
import numbers
import sys

from . import lock, lockrange, spicerun, trim


# The bisection is bracketed about the model's range, a little wider than the row's 20% on either
# side, so that an edge outside the bracket fails the row either way. The first round runs 0.9 and
# 1.1 times the model's range; an edge between them is bracketed to 0.8 MHz, 7% of 11 MHz, in a
# second round. An edge outside them takes a round or two more. An edge within 3.3% of the model's
# range has the model's own value as the middle of its bracket, so the error's bounds are printed too.
BRACKET = (1 / 1.25, 1 / 0.75)
FIRST = (0.9, 1.1)
RESOLUTION = 0.8e6
ROUNDS = 4


def bracket(model_hz):
    """Search settings about the model's range, for lockrange.search."""
    return {"lower": BRACKET[0] * model_hz, "upper": BRACKET[1] * model_hz,
            "first": [ratio * model_hz for ratio in FIRST], "resolution": RESOLUTION}


class AgreementError(RuntimeError):
    pass


def model_range(setup, f_lo):
    """The Adler model's one-sided lock range in Hz, and the code and free-running frequency it was taken at."""
    from . import blocks, model

    found = blocks.measure_blocks(setup, f_lo)
    return model.lock_range(found.parameters), found.code, found.free.frequency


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

        # The model comes first, so a broken model fails before the lock runs. The bisection runs at
        # the model's own code and free-running frequency, so that both read the same tank.
        model_hz, code, f_free = model_range(setup, f_lo)
        checked(model_hz, "model")
        print(f"code = {code}")
        print(f"f_free_ghz = {f_free / 1e9:.5f}")
        found = lockrange.range_at_code(setup, code, f_free, rounds=ROUNDS, **bracket(model_hz))
        difference = error_pct(model_hz, found.smaller)
        lowest, highest = found.smaller_bounds
        bounds = (error_pct(model_hz, highest), error_pct(model_hz, lowest))
    except (AgreementError, lockrange.SearchError, ImportError, *lock.ERRORS) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for line in found.lines():
        print(line)
    print(f"model_range_mhz = {model_hz / 1e6:.3f}")
    print(f"error_pct = {difference + 0.0:.2f}")
    print(f"error_min_pct = {bounds[0]:.2f}")
    print(f"error_max_pct = {bounds[1]:.2f}")
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
