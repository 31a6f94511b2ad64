import shutil
import subprocess

import numpy as np
import pytest

from fennel import rawfile
from fennel.rawfile import RawFileError

RC = 1e3 * 1e-12

DECK = """\
rawfile reader check
vdd vdd 0 dc 1.8
vin in 0 pwl(0 0 1n 0 1.001n 1) ac 1
xdut in vdd rc_load

.subckt rc_load a supply
r1 a tank_p 1k
c1 tank_p 0 1p
rleak supply 0 10k
.ends

.control
set num_threads=1
tran 2p 6n
write tran_binary.raw v(in) v(xdut.tank_p) i(vdd)
set filetype=ascii
write tran_ascii.raw v(in) v(xdut.tank_p) i(vdd)
ac dec 10 1meg 10g
write ac_ascii.raw v(xdut.tank_p)
set filetype=binary
write ac_binary.raw v(xdut.tank_p)
set appendwrite
setplot tran1
write two_plots.raw v(in)
setplot ac1
write two_plots.raw v(xdut.tank_p)
.endc
.end
"""

HAND_WRITTEN = """\
Title: hand-written plot
Date: Thu Jan  1 00:00:00 1970
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tV(OUT)\tvoltage
Values:
 0\t1.0e+06,0.0e+00
\t5.0e-01,-2.5e-01

 1\t2.0e+06,0.0e+00
\t1.0e-01,3.0e-01

"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    for name in ("tran_binary", "tran_ascii", "ac_binary", "ac_ascii", "two_plots"):
        assert (folder / f"{name}.raw").is_file(), f"ngspice wrote no {name}.raw\n{done.stdout}"
    return folder


# NGSPICE FILES

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_transient(runs, form):
    data = rawfile.read(runs / f"tran_{form}.raw", ["time", "v(in)", "v(xdut.tank_p)", "i(vdd)"])
    assert data.name == "Transient Analysis"
    assert list(data) == ["time", "v(in)", "v(xdut.tank_p)", "i(vdd)"]
    assert all(vector.dtype == np.float64 for vector in data.values())

    t = data["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(6e-9)
    assert np.all(np.diff(t) > 0)
    expected = np.where(t > 1e-9, 1 - np.exp(-np.clip(t - 1e-9, 0, None) / RC), 0.0)
    assert np.max(np.abs(data["v(xdut.tank_p)"] - expected)) < 5e-3
    # A source delivering current reads negative.
    assert np.allclose(data["i(vdd)"], -1.8 / 10e3, rtol=1e-6)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac(runs, form):
    data = rawfile.read(runs / f"ac_{form}.raw", ["frequency", "v(xdut.tank_p)"])
    assert data.name == "AC Analysis"
    frequency, response = data["frequency"], data["v(xdut.tank_p)"]
    assert frequency.dtype == np.float64 and response.dtype == np.complex128
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(10e9)
    expected = 1 / (1 + 2j * np.pi * frequency * RC)
    assert np.allclose(response, expected, rtol=1e-6, atol=0)


def test_binary_and_ascii_agree(runs):
    for analysis in ("tran", "ac"):
        binary = rawfile.read(runs / f"{analysis}_binary.raw")
        ascii = rawfile.read(runs / f"{analysis}_ascii.raw")
        assert list(binary) == list(ascii)
        for name in binary:
            assert np.allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-300)


def test_file_with_two_plots(runs):
    with pytest.raises(RawFileError, match="2 plots"):
        rawfile.read(runs / "two_plots.raw")
    plots = rawfile.read_plots(runs / "two_plots.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert list(plots[0]) == ["time", "v(in)"]
    assert np.iscomplexobj(plots[1]["v(xdut.tank_p)"])


def test_absent_vector(runs):
    path = runs / "tran_binary.raw"
    with pytest.raises(RawFileError, match=r"no vector 'v\(nope\)'"):
        rawfile.read(path, ["time", "v(nope)"])
    data = rawfile.read(path)
    with pytest.raises(RawFileError, match="i\\(vdd\\)"):
        data["v(xdut.tank_n)"]
    assert data["V(XDUT.TANK_P)"] is data["v(xdut.tank_p)"]
    assert issubclass(RawFileError, ValueError)


def test_truncated_binary(runs, tmp_path):
    whole = (runs / "tran_binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(whole[:-20])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)
    path.write_bytes(whole[:whole.index(b"Binary:\n") + 8])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)
    path.write_bytes(whole[:whole.index(b"\nVariables:") + 1])
    with pytest.raises(RawFileError, match="header ends"):
        rawfile.read(path)


def test_truncated_ascii(runs, tmp_path):
    whole = (runs / "tran_ascii.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(whole[:len(whole) // 2])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)
    path.write_text(whole.rstrip()[:-3])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


# HAND-WRITTEN FILES

def test_hand_written_complex_plot(tmp_path):
    path = tmp_path / "hand.raw"
    path.write_text(HAND_WRITTEN)
    data = rawfile.read(path)
    assert data.name == "AC Analysis"
    assert data["frequency"].tolist() == [1e6, 2e6]
    assert data["v(out)"].tolist() == [0.5 - 0.25j, 0.1 + 0.3j]


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
    with pytest.raises(RawFileError, match="cannot read"):
        rawfile.read(tmp_path)
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")
    (tmp_path / "blank.raw").write_text("\n\n")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(tmp_path / "blank.raw")


@pytest.mark.parametrize("old, new, message", [
    ("Flags: complex", "Flavour: complex", "unknown header"),
    ("Title: hand-written plot", "* a SPICE deck, not a raw file", "unknown header"),
    ("Flags: complex", "Flags: complex unpadded", "flags"),
    ("Flags: complex", "Flags: real complex", "flags"),
    ("No. Points: 2\n", "No. Points: 2\nDimensions: 1,2\n", "multi-dimensional"),
    ("No. Points: 2\n", "", "no. points"),
    ("No. Points: 2", "No. Points: two", "bad"),
    ("No. Points: 2", "No. Points: 0", "no data"),
    ("No. Points: 2", "No. Points: 3", "truncated"),
    ("No. Points: 2", "No. Points: 1", "more than"),
    ("No. Variables: 2", "No. Variables: 3", "variable"),
    ("\t1\tV(OUT)", "\t2\tV(OUT)", "expected variable 1"),
    ("\t1\tV(OUT)\tvoltage", "\t1\tfrequency\tvoltage", "duplicate"),
    ("5.0e-01,-2.5e-01", "5.0e-01,garbage", "non-number"),
    (" 1\t2.0e+06", " 7\t2.0e+06", "numbered"),
])
def test_garbled_headers_and_values(tmp_path, old, new, message):
    assert old in HAND_WRITTEN
    path = tmp_path / "garbled.raw"
    path.write_text(HAND_WRITTEN.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        rawfile.read(path)
