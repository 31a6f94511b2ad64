import math
import threading
import time
import types

import pytest

import fennel
from fennel import agreement, lockrange, spicerun
from fennel.lockrange import Point, SearchError


def fake_probe(edges, calls=None, fail_at=None):
    """A lock that holds up to a known edge on each side, with the lock time growing toward it."""
    lock = threading.Lock()

    def probe(side, offset):
        with lock:
            if calls is not None:
                calls.append((side, offset))
        if fail_at is not None and (side, offset) == fail_at:
            raise spicerun.SimulationError("ngspice failed on the fake deck")
        locked = offset < edges[side]
        lock_time = 40e-9 / math.sqrt(1 - (offset / edges[side]) ** 2) if locked else None
        return Point(side, offset, locked, lock_time, 30.0 if side == "above" else -30.0, -35.0)
    return probe


# SEARCH

@pytest.mark.parametrize("edge", [5.07e6, 6.1e6, 9.63e6, 12.2e6, 14.9e6])
def test_finds_the_edge_within_the_bracket(edge):
    found = lockrange.search(fake_probe({"above": edge, "below": edge}))
    for side in ("above", "below"):
        bracket = found.edges[side]
        assert bracket.low < edge <= bracket.high
        assert bracket.high - bracket.low <= 0.3e6
        assert found.edges[side].middle == pytest.approx(edge, abs=0.15e6)


def test_each_side_finds_its_own_edge():
    found = lockrange.search(fake_probe({"above": 11.3e6, "below": 7.4e6}))
    assert found.edges["above"].middle == pytest.approx(11.3e6, abs=0.15e6)
    assert found.edges["below"].middle == pytest.approx(7.4e6, abs=0.15e6)


@pytest.mark.parametrize("above, below", [(11.3e6, 7.4e6), (7.4e6, 11.3e6)])
def test_smaller_side_is_the_range(above, below):
    found = lockrange.search(fake_probe({"above": above, "below": below}))
    assert found.smaller == pytest.approx(7.4e6, abs=0.15e6)
    assert "lock_range_mhz = 7." in found.lines()[-1]


def test_upper_end_is_run_and_rounds_are_fixed():
    calls = []
    lockrange.search(fake_probe({"above": 9.6e6, "below": 8.1e6}, calls))
    assert ("above", lockrange.UPPER) in calls and ("below", lockrange.UPPER) in calls
    assert len(calls) == lockrange.ROUNDS * lockrange.JOBS
    assert len(set(calls)) == len(calls)


def test_every_point_is_reported_in_order_of_its_round():
    seen = []
    found = lockrange.search(fake_probe({"above": 9.6e6, "below": 8.1e6}), report=seen.append)
    assert len(seen) == sum(len(edge.points) for edge in found.edges.values())
    assert all(point.locked == (point.offset < {"above": 9.6e6, "below": 8.1e6}[point.side]) for point in seen)


def test_no_more_than_four_runs_at_once():
    active, most = [0], [0]
    guard = threading.Lock()
    inner = fake_probe({"above": 9.6e6, "below": 8.1e6})

    def probe(side, offset):
        with guard:
            active[0] += 1
            most[0] = max(most[0], active[0])
        time.sleep(0.01)
        with guard:
            active[0] -= 1
        return inner(side, offset)

    lockrange.search(probe)
    assert most[0] == lockrange.JOBS


def test_a_slow_side_does_not_hold_the_other_back():
    moved_on = threading.Event()
    calls = []
    inner = fake_probe({"above": 9.6e6, "below": 8.1e6}, calls)

    def probe(side, offset):
        if side == "above" and len([call for call in calls if call[0] == "above"]) >= 2:
            moved_on.set()
        if side == "below" and offset == lockrange.UPPER and not moved_on.wait(5):
            raise RuntimeError("the above side waited for the below side's first round")
        return inner(side, offset)

    found = lockrange.search(probe)
    assert found.edges["below"].middle == pytest.approx(8.1e6, abs=0.15e6)


@pytest.mark.parametrize("edge", [4.2e6, 5.0e6])
def test_edge_below_the_locked_end_fails(edge):
    with pytest.raises(SearchError, match="below the search"):
        lockrange.search(fake_probe({"above": 9.6e6, "below": edge}))


def test_lower_end_is_run_only_when_nothing_locked():
    calls = []
    with pytest.raises(SearchError):
        lockrange.search(fake_probe({"above": 9.6e6, "below": 4.2e6}, calls))
    assert ("below", lockrange.LOWER) in calls
    assert ("above", lockrange.LOWER) not in calls


def test_edge_above_the_upper_end_fails():
    with pytest.raises(SearchError, match="above the search"):
        lockrange.search(fake_probe({"above": 16e6, "below": 9.6e6}))


# SEARCH ABOUT THE MODEL'S RANGE

MODEL = 11.46e6


@pytest.mark.parametrize("ratio", [0.81, 0.87, 0.93, 1.0, 1.06, 1.16, 1.3])
def test_bracket_about_the_model_finds_the_edge(ratio):
    edge = ratio * MODEL
    found = lockrange.search(fake_probe({"above": edge, "below": edge}), rounds=agreement.ROUNDS,
                             **agreement.bracket(MODEL))
    for side in ("above", "below"):
        bracket = found.edges[side]
        assert bracket.low < edge <= bracket.high
        assert bracket.high - bracket.low <= agreement.RESOLUTION
        assert bracket.low_checked and bracket.high_checked


@pytest.mark.parametrize("above, below", [(12.2e6, 9.1e6), (9.1e6, 12.2e6)])
def test_smaller_bounds_come_from_the_smaller_side(above, below):
    found = lockrange.search(fake_probe({"above": above, "below": below}))
    low, high = found.smaller_bounds
    assert low < 9.1e6 <= high and high - low <= 0.6e6


def test_edge_near_the_model_takes_two_rounds():
    calls = []
    found = lockrange.search(fake_probe({"above": 1.04 * MODEL, "below": 0.99 * MODEL}, calls),
                             rounds=agreement.ROUNDS, **agreement.bracket(MODEL))
    assert len(calls) == 2 * lockrange.JOBS
    for side in ("above", "below"):
        own = [offset for each, offset in calls if each == side]
        assert sorted(own[:2]) == [round(0.9 * MODEL, -3), round(1.1 * MODEL, -3)]
    assert found.smaller == pytest.approx(0.99 * MODEL, abs=agreement.RESOLUTION / 2)


@pytest.mark.parametrize("above, below", [(1.04 * MODEL, 0.93 * MODEL), (0.93 * MODEL, 1.04 * MODEL)])
def test_bracket_about_the_model_keeps_the_smaller_side(above, below):
    found = lockrange.search(fake_probe({"above": above, "below": below}), rounds=agreement.ROUNDS,
                             **agreement.bracket(MODEL))
    assert found.smaller == pytest.approx(0.93 * MODEL, abs=agreement.RESOLUTION / 2)


@pytest.mark.parametrize("ratio, where", [(0.7, "below the search"), (1.4, "above the search")])
def test_edge_outside_the_bracket_about_the_model_fails(ratio, where):
    with pytest.raises(SearchError, match=where):
        lockrange.search(fake_probe({"above": ratio * MODEL, "below": ratio * MODEL}), rounds=agreement.ROUNDS,
                         **agreement.bracket(MODEL))


def test_first_round_outside_the_bracket_is_refused():
    with pytest.raises(SearchError, match="first round"):
        lockrange.search(fake_probe({"above": 9e6, "below": 9e6}), first=[4e6, 9e6])
    with pytest.raises(SearchError, match="first round"):
        lockrange.search(fake_probe({"above": 9e6, "below": 9e6}), first=[7e6, 8e6, 9e6])


def test_failed_simulation_fails_the_search():
    with pytest.raises(SearchError, match="ngspice failed"):
        lockrange.search(fake_probe({"above": 9.6e6, "below": 9.6e6}, fail_at=("below", lockrange.UPPER)))


def test_lock_that_comes_back_fails():
    def probe(side, offset):
        return Point(side, offset, offset < 6e6 or 8e6 < offset < 9e6)
    with pytest.raises(SearchError, match="not monotonic"):
        lockrange.search(probe)


def test_point_for_another_offset_fails():
    def probe(side, offset):
        return Point(side, offset + 1e3, offset < 9e6)
    with pytest.raises(SearchError, match="answered for"):
        lockrange.search(probe)


def test_bad_bounds_fail():
    probe = fake_probe({"above": 9e6, "below": 9e6})
    with pytest.raises(SearchError):
        lockrange.search(probe, lower=15e6, upper=5e6)
    with pytest.raises(SearchError):
        lockrange.search(probe, jobs=2)


def test_points_are_written_as_they_finish(tmp_path):
    path = tmp_path / "tt.csv"
    write = lockrange.point_writer(path, "tt")
    write(Point("above", 7.5e6, True, 61.25e-9, 41.0, -31.5))
    write(Point("below", 10e6, False, None, -12.0, -22.25))
    assert path.read_text().splitlines() == ["tt,above,7.500,1,61.25,-31.50,41.00",
                                             "tt,below,10.000,0,,-22.25,-12.00"]


# AGREEMENT

def test_error_is_model_against_transistors():
    assert agreement.error_pct(11e6, 10e6) == pytest.approx(10.0)
    assert agreement.error_pct(8e6, 10e6) == pytest.approx(-20.0)
    assert agreement.error_pct(10e6, 8e6) == pytest.approx(25.0)


@pytest.mark.parametrize("model, transistors", [(0.0, 9e6), (9e6, 0.0), (-9e6, 9e6), (math.nan, 9e6),
                                                (9e6, math.inf), (None, 9e6), ("9e6", 9e6), (True, 9e6)])
def test_error_rejects_bad_ranges(model, transistors):
    with pytest.raises(agreement.AgreementError):
        agreement.error_pct(model, transistors)


def stand_ins(monkeypatch, range_hz, seen):
    blocks = types.ModuleType("fennel.blocks")
    model = types.ModuleType("fennel.model")

    def measure_blocks(setup, f_lo):
        seen.append((setup, f_lo))
        return types.SimpleNamespace(parameters={"f_lo": f_lo}, code=22,
                                     free=types.SimpleNamespace(frequency=2.4325e9))

    blocks.measure_blocks = measure_blocks
    model.lock_range = lambda parameters: range_hz
    for name, module in (("blocks", blocks), ("model", model)):
        monkeypatch.setitem(__import__("sys").modules, f"fennel.{name}", module)
        monkeypatch.setattr(fennel, name, module, raising=False)


def test_model_range_goes_through_the_block_parameters(monkeypatch):
    seen = []
    stand_ins(monkeypatch, 8.7e6, seen)
    assert agreement.model_range("setup", 2.42e9) == (8.7e6, 22, 2.4325e9)
    assert seen == [("setup", 2.42e9)]


@pytest.mark.parametrize("model_hz, transistor_middle, expected", [(8.7e6, 9.5e6, -8.42), (10.45e6, 9.5e6, 10.0)])
def test_bench_prints_the_error(monkeypatch, capsys, model_hz, transistor_middle, expected):
    stand_ins(monkeypatch, model_hz, [])
    monkeypatch.setattr(spicerun, "from_environment", lambda: "setup")
    edges = {"above": lockrange.Edge("above", 11e6, 11.2e6),
             "below": lockrange.Edge("below", transistor_middle - 0.1e6, transistor_middle + 0.1e6)}
    asked = []

    def range_at_code(setup, code, f_free, rounds, **bracket):
        asked.append((code, f_free, rounds, bracket))
        return lockrange.LockRange(edges)
    monkeypatch.setattr(lockrange, "range_at_code", range_at_code)
    assert agreement.main() == 0
    assert asked == [(22, 2.4325e9, agreement.ROUNDS, agreement.bracket(model_hz))]
    assert asked[0][3]["lower"] < model_hz / 1.2 and asked[0][3]["upper"] > model_hz / 0.8
    out = capsys.readouterr().out
    assert f"error_pct = {expected:.2f}" in out
    low, high = transistor_middle - 0.1e6, transistor_middle + 0.1e6
    assert f"error_min_pct = {agreement.error_pct(model_hz, high):.2f}" in out
    assert f"error_max_pct = {agreement.error_pct(model_hz, low):.2f}" in out
    assert f"lock_range_mhz = {transistor_middle / 1e6:.3f}" in out
    assert "below_low_mhz" in out and "cpu_s = " in out


def test_bench_fails_without_the_model(monkeypatch):
    monkeypatch.setitem(__import__("sys").modules, "fennel.model", None)
    monkeypatch.delattr(fennel, "model", raising=False)
    monkeypatch.setattr(spicerun, "from_environment", lambda: "setup")
    ran = []
    monkeypatch.setattr(lockrange, "range_at_code", lambda *arguments, **keywords: ran.append(1))
    assert agreement.main() == 1
    assert not ran


def test_bench_fails_on_a_failed_search(monkeypatch):
    stand_ins(monkeypatch, 9e6, [])
    monkeypatch.setattr(spicerun, "from_environment", lambda: "setup")

    def failed(*arguments, **keywords):
        raise SearchError("below 15.000 MHz: ngspice failed")
    monkeypatch.setattr(lockrange, "range_at_code", failed)
    assert agreement.main() == 1


def test_bench_fails_on_a_garbled_model_before_any_run(monkeypatch):
    stand_ins(monkeypatch, math.nan, [])
    monkeypatch.setattr(spicerun, "from_environment", lambda: "setup")
    ran = []
    monkeypatch.setattr(lockrange, "range_at_code", lambda *arguments, **keywords: ran.append(1))
    assert agreement.main() == 1
    assert not ran
