import os
import stat

import numpy as np
import pytest

from fennel import trim

TOP = 2.555e9
STEP = 4.7e6


def linear_bank(code):
    return TOP - STEP * code


# SEARCH

@pytest.mark.parametrize("code, offset", [(0, -0.3), (1, -0.3), (17, 0.3), (31, -0.3), (32, 0.3), (62, -0.3), (63, 0.3)])
def test_search_finds_every_code(code, offset):
    calls = []

    def measured(each):
        calls.append(each)
        return linear_bank(each)

    result = trim.search(linear_bank(code) + offset * STEP, measured)
    assert result.code == code
    assert result.residual == pytest.approx(-offset * STEP)
    assert len(calls) == len(set(calls)) <= 8


@pytest.mark.parametrize("fraction, expected", [(0.4, 10), (0.6, 11)])
def test_search_keeps_the_nearer_neighbour(fraction, expected):
    result = trim.search(linear_bank(10) - fraction * STEP, linear_bank)
    assert result.code == expected
    assert abs(result.residual) == pytest.approx(min(fraction, 1 - fraction) * STEP)


def test_search_follows_an_uneven_bank():
    # A bank whose MSB is 3 LSB too large still ends on the code nearest the target.
    def uneven(code):
        return linear_bank(code) - (3 * STEP if code >= 32 else 0)

    targets = np.linspace(uneven(63), uneven(0), 97)
    for target in targets:
        result = trim.search(target, uneven)
        nearest = min(range(64), key=lambda code: abs(uneven(code) - target))
        assert abs(result.residual) <= abs(uneven(nearest) - target) + 1e-3


@pytest.mark.parametrize("target", [TOP + 1e6, linear_bank(63) - 1e6])
def test_search_rejects_a_target_outside_the_range(target):
    with pytest.raises(trim.TrimError, match="outside the tuning range"):
        trim.search(target, linear_bank)


# SEARCH FROM AN ESTIMATE

def batches_of(bank):
    calls = []

    def measure_codes(codes):
        calls.append(list(codes))
        return {code: bank(code) for code in codes}

    return measure_codes, calls


def uneven_bank(code):
    return linear_bank(code) - (3 * STEP if code >= 32 else 0)


@pytest.mark.parametrize("bank", [linear_bank, uneven_bank])
@pytest.mark.parametrize("error", [-40e6, -14e6, 0.0, 9e6, 25e6])
def test_estimate_search_ends_where_the_binary_search_does(bank, error):
    estimate = [bank(code) - error - 0.2 * STEP * (code % 3) for code in range(64)]
    for target in np.linspace(bank(63), bank(0), 41):
        measure_codes, calls = batches_of(bank)
        found = trim.search_from_estimate(target, measure_codes, estimate)
        expected = trim.search(target, bank)
        assert (found.code, found.f_free) == (expected.code, expected.f_free)
        run = [code for batch in calls for code in batch]
        assert len(run) == len(set(run))
        assert all(len(batch) <= 2 for batch in calls)


def test_estimate_search_needs_few_transients_with_a_steady_offset():
    # The transient reads 14 MHz above the .ac at every code, about three codes.
    estimate = [linear_bank(code) - 14e6 for code in range(64)]
    measure_codes, calls = batches_of(linear_bank)
    result = trim.search_from_estimate(linear_bank(25) - 0.3 * STEP, measure_codes, estimate)
    assert result.code == 25
    assert len(calls) == 2
    assert sum(len(batch) for batch in calls) <= 3


@pytest.mark.parametrize("target", [TOP + 1e6, linear_bank(63) - 1e6])
def test_estimate_search_rejects_a_target_outside_the_range(target):
    measure_codes, _ = batches_of(linear_bank)
    estimate = [linear_bank(code) - 10e6 for code in range(64)]
    with pytest.raises(trim.TrimError, match="outside the tuning range"):
        trim.search_from_estimate(target, measure_codes, estimate)


def test_estimate_search_stops_on_a_bank_that_rises_with_the_code():
    # Code 24 lands three codes short, so the next batch runs codes 27 and 28 together.
    def broken(code):
        return {27: linear_bank(29), 28: linear_bank(20)}.get(code, linear_bank(code))

    measure_codes, calls = batches_of(broken)
    estimate = [linear_bank(code) - 14e6 for code in range(64)]
    with pytest.raises(trim.TrimError, match="does not fall with the code"):
        trim.search_from_estimate(linear_bank(27) - 0.5 * STEP, measure_codes, estimate)
    assert calls == [[24], [27, 28]]


def test_estimate_search_rejects_a_short_estimate():
    measure_codes, _ = batches_of(linear_bank)
    with pytest.raises(trim.TrimError, match="63 codes"):
        trim.search_from_estimate(2.42e9, measure_codes, [linear_bank(code) for code in range(63)])


def test_estimate_search_rejects_a_batch_answered_for_other_codes():
    estimate = [linear_bank(code) for code in range(64)]
    with pytest.raises(trim.TrimError, match="came back"):
        trim.search_from_estimate(2.42e9, lambda codes: {code + 1: linear_bank(code) for code in codes}, estimate)


# SETTLING

def tank_wave(envelope, f=2.42e9, stop=70e-9):
    time = np.linspace(0, stop, int(stop * f * 80))
    return time, envelope(time) * np.sin(2 * np.pi * f * time)


def test_settled_frequency_reads_the_settled_part():
    time, wave = tank_wave(lambda t: np.where(t > 5e-9, 0.6 * (1 - np.exp(-(t - 5e-9) / 3e-9)), 0.0))
    assert trim.settled_frequency(time, wave) == pytest.approx(2.42e9, rel=1e-4)


def test_settled_frequency_fails_when_it_never_settles():
    time, wave = tank_wave(lambda t: np.where(t > 5e-9, 0.01 * t / 1e-9, 0.0))
    with pytest.raises(trim.TrimError, match="never settles"):
        trim.settled_frequency(time, wave)


def test_settled_frequency_fails_when_it_settles_too_late():
    time, wave = tank_wave(lambda t: np.where(t > 5e-9, 0.6 * (1 - np.exp(-(t - 5e-9) / 11e-9)), 0.0))
    with pytest.raises(trim.TrimError, match="too late"):
        trim.settled_frequency(time, wave)


# RUNS THAT FAIL

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    """A corner as signoff hands it over, with a stand-in ngspice first on PATH."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    for name, value in {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice",
                        "DIR": tmp_path / "runs", "VDD": "1.8", "TEMP": "27", "CORNER": "tt"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SIGNOFF_LO_GHZ", raising=False)

    def stand_in(script, ac=True):
        # The .ac sweep of the trim's estimate answers with a linear bank unless ac is False.
        answer = ("for deck; do :; done\nif [ \"$deck\" = resonance.sp ]; then i=0; while [ $i -lt 64 ]; do "
                  "echo \"f_code = $((2555000000 - 4700000 * i))\"; i=$((i + 1)); done; exit 0; fi\n")
        path = tools / "ngspice"
        path.write_text("#!/bin/sh\n" + (answer if ac else "") + script)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)

    return stand_in


@pytest.mark.parametrize("ac", [True, False])
def test_failed_ngspice_run_stops_the_trim(signoff_environment, capsys, ac):
    signoff_environment("echo 'Error: no such model'\nexit 1\n", ac=ac)
    assert trim.main([]) != 0
    assert "ngspice failed" in capsys.readouterr().err


def test_short_ac_sweep_stops_the_trim(signoff_environment, capsys):
    signoff_environment("echo 'f_code = 2.42e9'\nexit 0\n", ac=False)
    assert trim.main([]) != 0
    assert "gave 1 resonances" in capsys.readouterr().err


def test_failed_run_stops_the_binary_trim(signoff_environment, capsys):
    signoff_environment("echo 'Error: no such model'\nexit 1\n", ac=False)
    assert trim.main(["--binary"]) != 0
    assert "ngspice failed" in capsys.readouterr().err


def test_missing_waveform_stops_the_trim(signoff_environment, capsys):
    signoff_environment("exit 0\n")
    assert trim.main([]) != 0
    assert "no waveform" in capsys.readouterr().err


def test_unreadable_waveform_stops_the_trim(signoff_environment, capsys):
    signoff_environment("for deck; do :; done\nbase=${deck%.sp}\necho 'not a raw file' > \"$base.raw\"\n")
    assert trim.main([]) != 0
    assert "trim:" in capsys.readouterr().err


def test_missing_ngspice_stops_the_trim(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert trim.main([]) != 0
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_garbled_target_stops_the_trim(signoff_environment, monkeypatch, capsys):
    signoff_environment("exit 0\n")
    monkeypatch.setenv("SIGNOFF_LO_GHZ", "two point four")
    assert trim.main([]) != 0
    assert "SIGNOFF_LO_GHZ" in capsys.readouterr().err
