"""Production trim: the bank code that puts the free-running tank nearest the target."""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, rawfile, resonance, spicerun

T_ENABLE = 5e-9
RECORD = 100e-9
WINDOW = 20e-9
BITS = 6
TANK = ["v(xdut.tank_p)", "v(xdut.tank_n)"]


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    f_free: float
    target: float
    measured: dict = field(default_factory=dict)    # code: free-running frequency
    resonances: list | None = None    # .ac resonance at every code, when the search started from it

    @property
    def residual(self):
        return self.f_free - self.target


def free_running(setup, code, f_lo, temp=None):
    """Free-running frequency at one code, injection off, from the settled part of a short transient."""
    try:
        plot = spicerun.transient(setup, f"free_c{code:02d}", {"f_lo": f_lo, "t_en": T_ENABLE, "inj": 0, "code": code},
                                  RECORD, TANK, temp=temp)
    except (spicerun.SimulationError, rawfile.RawFileError) as error:
        raise TrimError(f"code {code}: {error}") from None
    return settled_frequency(plot["time"], plot["v(xdut.tank_p)"] - plot["v(xdut.tank_n)"], code)


def settled_frequency(time, tank, code=None):
    """Frequency over 20 ns once every cycle's amplitude is within 1% of its final value."""
    label = "" if code is None else f"code {code}: "
    try:
        settled = T_ENABLE + measure.settle_time(time, tank, T_ENABLE, tolerance=0.01)
    except measure.MeasureError as error:
        raise TrimError(f"{label}the oscillation never settles: {error}") from None
    if settled + WINDOW > time[-1]:
        raise TrimError(f"{label}the amplitude settles at {settled * 1e9:.1f} ns, too late for a "
                        f"{WINDOW * 1e9:.0f} ns window in a {time[-1] * 1e9:.0f} ns record")
    return measure.frequency(time, tank, settled, settled + WINDOW)


def search(target, measure_code):
    """Binary search from the MSB (a higher code gives a lower frequency), then the nearer of the last two codes."""
    measured = {}

    def at(code):
        if code not in measured:
            measured[code] = measure_code(code)
        return measured[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if at(trial) >= target:
            code = trial

    # code is the highest one still at or above the target, except at the ends of the range.
    top_code = 2**BITS - 1
    if code == 0 and at(0) < target or code == top_code and at(top_code) > target:
        raise TrimError(f"target {target / 1e9:.4f} GHz lies outside the tuning range, "
                        f"code {code} runs at {at(code) / 1e9:.4f} GHz")

    candidates = [code] + ([code + 1] if code < top_code else [])
    best = min(candidates, key=lambda each: abs(at(each) - target))
    return TrimResult(best, measured[best], target, dict(sorted(measured.items())))


def search_from_estimate(target, measure_codes, estimate):
    """The binary search's code, found by transients near the code that an estimate of every code predicts.

    measure_codes(codes) runs a batch of codes together and returns their frequencies. The estimate
    (the .ac resonances) is shifted by its error at the measured code nearest the target, and each
    batch runs the predicted code and the one after it inside the bracket still open. Whenever the
    frequency falls with the code, the bracket closes on the highest code at or above the target,
    which is where the binary search ends.
    """
    if len(estimate) != 2**BITS:
        raise TrimError(f"the estimate holds {len(estimate)} codes, not {2**BITS}")
    top_code = 2**BITS - 1
    measured = {}
    batch = [max(code for code in range(top_code + 1) if estimate[code] >= target)
             if estimate[0] >= target else 0]
    while True:
        found = measure_codes(batch)
        if sorted(found) != sorted(batch):
            raise TrimError(f"codes {batch} were run, but {sorted(found)} came back")
        measured.update(found)

        # Highest code known at or above the target, lowest known below it
        above = max((code for code, f in measured.items() if f >= target), default=-1)
        below = min((code for code, f in measured.items() if f < target), default=top_code + 1)
        if below == above + 1:
            break
        if below < above:
            raise TrimError(f"code {below} runs below the target and code {above} above it: "
                            f"the frequency does not fall with the code")

        nearest = min(measured, key=lambda code: abs(measured[code] - target))
        shift = measured[nearest] - estimate[nearest]
        predicted = max((code for code in range(top_code + 1) if estimate[code] + shift >= target), default=-1)
        predicted = min(max(predicted, above), below - 1)
        batch = [code for code in (predicted, predicted + 1) if 0 <= code <= top_code and code not in measured]

    code = above
    if code < 0 or code == top_code and measured[top_code] > target:
        code = max(code, 0)
        raise TrimError(f"target {target / 1e9:.4f} GHz lies outside the tuning range, "
                        f"code {code} runs at {measured[code] / 1e9:.4f} GHz")
    candidates = [code] + ([code + 1] if code < top_code else [])
    best = min(candidates, key=lambda each: abs(measured[each] - target))
    return TrimResult(best, measured[best], target, dict(sorted(measured.items())), list(estimate))


def trim(setup, f_lo, temp=None):
    """The .ac resonances first, then two transients at a time from the code they predict."""
    estimate = resonance.resonances(setup, temp, f_lo)

    def measure_codes(codes):
        with ThreadPoolExecutor(max_workers=len(codes)) as pool:
            return dict(zip(codes, pool.map(lambda code: free_running(setup, code, f_lo, temp), codes)))

    return search_from_estimate(f_lo, measure_codes, estimate)


def binary_trim(setup, f_lo, temp=None):
    """The tester's own procedure: six transients from the MSB, then the next code."""
    return search(f_lo, lambda code: free_running(setup, code, f_lo, temp))


def trim_and_report(setup):
    """The bench's target frequency and the trim's result at it, printed as the tester logs it."""
    f_lo = lo_frequency()
    result = trim(setup, f_lo)
    report(result)
    return f_lo, result


def write_tuning(result, resonances, path):
    """Every code's .ac resonance and the trim's free-running frequencies, for the datasheet."""
    lines = ["code,f_ac_ghz,f_tran_ghz"]
    for code, f_ac in enumerate(resonances):
        f_tran = result.measured.get(code)
        lines.append(f"{code},{f_ac / 1e9:.5f}," + ("" if f_tran is None else f"{f_tran / 1e9:.5f}"))
    path.write_text("\n".join(lines) + "\n")


def report(result, stream=sys.stdout):
    for code, f_free in result.measured.items():
        print(f"trim code {code:2d}: {f_free / 1e9:.5f} GHz", file=stream)
    print(f"code = {result.code}", file=stream)
    print(f"f_free_ghz = {result.f_free / 1e9:.5f}", file=stream)
    print(f"residual_mhz = {result.residual / 1e6:.3f}", file=stream)


def lo_frequency(default=2.42e9):
    """The target LO frequency: a row's lo_ghz under signoff, else 2.42 GHz."""
    value = os.environ.get("SIGNOFF_LO_GHZ")
    try:
        return float(value) * 1e9 if value else default
    except ValueError:
        raise TrimError(f"SIGNOFF_LO_GHZ is not a number: {value!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fennel.trim", description=__doc__)
    parser.add_argument("--lo-ghz", type=float, help="target LO frequency (default 2.42, or the row's lo_ghz)")
    parser.add_argument("--out", type=Path, help="file to write the code to (default build/trim/code)")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR or build/runs)")
    parser.add_argument("--binary", action="store_true", help="the tester's binary search, seven transients")
    arguments = parser.parse_args(argv)
    try:
        f_lo = arguments.lo_ghz * 1e9 if arguments.lo_ghz else lo_frequency()
        setup = spicerun.from_environment(arguments.folder)
        result = (binary_trim if arguments.binary else trim)(setup, f_lo)
    except (TrimError, spicerun.SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    report(result)
    out = arguments.out or spicerun.ROOT / "build" / "trim" / "code"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"{result.code}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
