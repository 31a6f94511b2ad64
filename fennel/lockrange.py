"""Trim at 2.42 GHz, then bisect the one-sided lock range above and below the free-running frequency."""

import argparse
import csv
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import lock, locking, spicerun, trim

LOWER = 5e6     # detune locks here at every corner
UPPER = 15e6
ROUNDS = 4
JOBS = 4
SIDES = {"above": 1, "below": -1}

# Adler's lock time grows as 1/sqrt(f_L^2 - df^2), and the lock rule needs the phase held over the
# last 200 ns. Integrated Adler phases through the lock rule still read locked at 96.5% of a 7.3 MHz
# range and 99% of a 9.6 MHz range with 500 ns, against 80 to 90% of 7.3 MHz with 400 ns.
RECORD = 500e-9


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    side: str
    offset: float
    locked: bool
    lock_time: float | None = None
    phase_deg: float = math.nan
    spur_dbc: float = math.nan

    def line(self):
        shown = f"{self.lock_time * 1e9:7.1f}" if self.locked else "      -"
        return (f"{self.side:5s}  {self.offset / 1e6:10.3f}  {int(self.locked):6d}  {shown}  "
                f"{self.phase_deg:9.2f}  {self.spur_dbc:8.2f}")


HEADING = "side   offset_mhz  locked  lock_ns  phase_deg  spur_dbc"


@dataclass
class Edge:
    side: str
    low: float      # highest offset that locks
    high: float     # lowest offset that does not
    low_checked: bool = False
    high_checked: bool = False
    points: list = field(default_factory=list)

    @property
    def middle(self):
        return (self.low + self.high) / 2


@dataclass
class LockRange:
    edges: dict

    @property
    def smaller(self):
        return min(edge.middle for edge in self.edges.values())

    @property
    def smaller_bounds(self):
        """The smaller one-sided range lies between these two offsets."""
        return (min(edge.low for edge in self.edges.values()), min(edge.high for edge in self.edges.values()))

    def lines(self):
        found = []
        for side, edge in self.edges.items():
            found += [f"{side}_range_mhz = {edge.middle / 1e6:.3f}",
                      f"{side}_low_mhz = {edge.low / 1e6:.3f}",
                      f"{side}_high_mhz = {edge.high / 1e6:.3f}"]
        found.append(f"lock_range_mhz = {self.smaller / 1e6:.3f}")
        return found


# SEARCH

def search(probe, sides=tuple(SIDES), lower=LOWER, upper=UPPER, rounds=ROUNDS, jobs=JOBS, report=None,
           first=None, resolution=0.0):
    """Parallel k-section of each side's lock edge between a known-locked lower and an unlocked upper offset.

    probe(side, offset) returns a Point. Each side has its own share of the jobs and goes on to its
    next round as soon as its own points are in, because a run near the edge can take twice as long as
    the others. The first round spends a job per side on the upper end, or runs the offsets in first
    when they are given. A side stops before its rounds are spent once both ends of its bracket have
    been run and it is no wider than the resolution. A lower end that no point has confirmed is run
    after the last round, because a side with no locked point says nothing about it.
    """
    if not 0 < lower < upper:
        raise SearchError(f"the search needs 0 < lower < upper, not {lower} and {upper}")
    share = jobs // len(sides)
    if share < 2 or rounds < 1:
        raise SearchError(f"{jobs} jobs for {len(sides)} sides and {rounds} rounds leave no point inside the bracket")
    if first is not None and (not 0 < len(first) <= share or not all(lower < offset < upper for offset in first)):
        raise SearchError(f"the first round needs 1 to {share} offsets inside {lower / 1e6:.3f} to "
                          f"{upper / 1e6:.3f} MHz, not {first}")
    edges = {side: Edge(side, lower, upper) for side in sides}
    guard = threading.Lock()
    failed = threading.Event()

    def shown(point):
        if report:
            with guard:
                report(point)

    def bisect(edge):
        try:
            with ThreadPoolExecutor(max_workers=share) as pool:
                for number in range(rounds):
                    if failed.is_set():
                        return
                    narrow = edge.high - edge.low <= resolution
                    if narrow and edge.low_checked and edge.high_checked:
                        break
                    if number == 0 and first is not None:
                        offsets = list(first)
                    else:
                        offsets = [] if edge.high_checked else [edge.high]
                        inside = share - len(offsets)
                        offsets += [edge.low + (edge.high - edge.low) * (k + 1) / (inside + 1) for k in range(inside)]
                    _settle(pool, probe, edge, [round(offset, -3) for offset in offsets], shown)
                if not edge.low_checked and not failed.is_set():
                    _settle(pool, probe, edge, [edge.low], shown)
        except BaseException:
            failed.set()
            raise

    # Stop the other side after its current round once one side fails
    with ThreadPoolExecutor(max_workers=len(edges)) as pool:
        futures = [pool.submit(bisect, edge) for edge in edges.values()]
    errors = [str(future.exception()) for future in futures if isinstance(future.exception(), SearchError)]
    for future in futures:
        if future.exception() is not None and not isinstance(future.exception(), SearchError):
            raise future.exception()
    if errors:
        raise SearchError("; ".join(errors))
    return LockRange(edges)


def _settle(pool, probe, edge, offsets, report):
    """Run one round's points of a side together, then narrow its bracket; any failed run fails the search."""
    futures = {pool.submit(probe, edge.side, offset): offset for offset in offsets}
    failures = []
    for future in as_completed(futures):
        offset = futures[future]
        try:
            point = future.result()
        except Exception as error:
            failures.append(f"{edge.side} {offset / 1e6:.3f} MHz: {error}")
            continue
        if (point.side, point.offset) != (edge.side, offset):
            failures.append(f"{edge.side} {offset / 1e6:.3f} MHz: the run answered for {point.side} "
                            f"{point.offset / 1e6:.3f} MHz")
            continue
        edge.points.append(point)
        report(point)
    if failures:
        raise SearchError("; ".join(failures))
    _narrow(edge)


def _narrow(edge):
    points = sorted(edge.points, key=lambda point: point.offset)
    locked = [point.offset for point in points if point.locked]
    unlocked = [point.offset for point in points if not point.locked]
    if locked and unlocked and max(locked) > min(unlocked):
        raise SearchError(f"{edge.side}: locks at {max(locked) / 1e6:.3f} MHz but not at "
                          f"{min(unlocked) / 1e6:.3f} MHz, the lock is not monotonic in the offset")
    if unlocked and min(unlocked) <= edge.low:
        raise SearchError(f"{edge.side}: no lock at {min(unlocked) / 1e6:.3f} MHz, at or below the "
                          f"lower end of {edge.low / 1e6:.3f} MHz, so the edge lies below the search")
    if locked and max(locked) >= edge.high:
        raise SearchError(f"{edge.side}: locks at {max(locked) / 1e6:.3f} MHz, at or above the upper "
                          f"end of {edge.high / 1e6:.3f} MHz, so the edge lies above the search")
    if locked:
        edge.low, edge.low_checked = max(locked), True
    if unlocked:
        edge.high, edge.high_checked = min(unlocked), True


# TRANSISTORS

def prober(setup, code, f_free, record=RECORD):
    """Lock runs with the seventh harmonic offset from the free-running frequency, each in its own folder."""
    def probe(side, offset):
        f_lo = f_free + SIDES[side] * offset
        run = locking.locked_run(setup, f"lockrange_{side}_{offset / 1e3:.0f}k", code, f_lo, record=record)
        return Point(side, offset, run.lock.locked, run.lock.lock_time, run.lock.phase_deg, run.spur.worst_dbc)
    return probe


def measure_range(setup, f_lo, report=None, rounds=ROUNDS):
    """Trim, print the trim as the tester logs it, then bisect both sides."""
    result = trim.trim(setup, f_lo)
    trim.report(result)
    return range_at_code(setup, result.code, result.f_free, rounds=rounds, report=report)


def range_at_code(setup, code, f_free, rounds=ROUNDS, report=None, **bracket):
    """Bisect both sides about the free-running frequency at one code, printing every point."""
    print(HEADING, flush=True)

    def shown(point):
        print(point.line(), flush=True)
        if report:
            report(point)

    return search(prober(setup, code, f_free), rounds=rounds, report=shown, **bracket)


def point_writer(path, corner):
    """Rows of the points as they finish, so that a search stopped part way keeps its points."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")

    def write(point):
        with path.open("a", newline="") as stream:
            csv.writer(stream).writerow([
                corner, point.side, f"{point.offset / 1e6:.3f}", int(point.locked),
                f"{point.lock_time * 1e9:.2f}" if point.locked else "",
                f"{point.spur_dbc:.2f}", f"{point.phase_deg:.2f}"])
    return write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fennel.lockrange", description=__doc__)
    parser.add_argument("--points", type=Path, help="folder for a CORNER.csv of every point")
    parser.add_argument("--extracted", action="store_true", help="the drawn core and bank as extracted, when run by hand")
    parser.add_argument("--rounds", type=int, default=ROUNDS, help=f"rounds of the search (default {ROUNDS})")
    arguments = parser.parse_args(argv)
    try:
        setup = spicerun.from_environment(extracted=arguments.extracted)
        writer = point_writer(arguments.points / f"{setup.corner}.csv", setup.corner) if arguments.points else None
        found = measure_range(setup, trim.lo_frequency(), writer, arguments.rounds)
    except (SearchError, *lock.ERRORS) as error:
        print(f"lockrange: {error}", file=sys.stderr)
        return 1
    for line in found.lines():
        print(line)
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
