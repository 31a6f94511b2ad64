import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import rawfile

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "bench" / "fixture.spice"
CELLS = ["bias", "pulse_slimmer", "ilo_core", "trim_bank", "tank_buffer", "polyphase", "lo_buffer"]
DRAWN = ["ilo_core", "trim_bank"]    # taken as extracted in the macro's benches

# Typical corner for runs by hand; every other corner comes from signoff.
TYPICAL = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27.0}

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|no such vector|could not find a valid modelname", re.I)


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where the models, the cells and the run folders of one corner and sample are."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    temp: float
    environment: dict


def from_environment(folder=None, extracted=False):
    """The corner that signoff hands a command bench, or the typical corner when run by hand."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise SimulationError(f"SIGNOFF_HEADER is set but {name} is not")
        return Setup(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(folder or os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                     float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), dict(os.environ))
    return by_hand(Path(folder or ROOT / "build" / "runs"), extracted)


def by_hand(folder, extracted=False):
    """Header and cells for the typical corner, from the kit and the netlists in build/xschem.

    With extracted set, the drawn cells come from build/extracted as the macro's benches take them.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.exists():
        raise SimulationError(f"no model library at {library}; set PDK_ROOT")
    header = folder / "header.spice"
    header.write_text(f".lib {library} {TYPICAL['process']}\n.option seed=1 reltol=1e-3\n"
                      f".temp {TYPICAL['temp']}\n.param vdd={TYPICAL['vdd']}\n")

    # xschem comments out the cell's own .subckt and .ends lines
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if extracted and cell in DRAWN:
            path = ROOT / "build" / "extracted" / f"{cell}.reduced.spice"
        if not path.exists():
            raise SimulationError(f"no netlist {path}; run make netlists extracted first")
        text = path.read_text()
        parts.append(re.sub(r"(?m)^\*\*\.(subckt|ends)\b", r".\1", text).replace("\n.end\n", "\n"))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))

    # Runs by hand read the same start-up settings as signoff's.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return Setup(header, netlist, folder, TYPICAL["name"], TYPICAL["vdd"], TYPICAL["temp"], environment)


def transient(setup, name, params, stop, vectors, temp=None, max_step=2e-12, minutes=None, alter=()):
    """Run the whole macro in its fixture and return the saved vectors as a RawPlot."""
    raw = f"{name}.raw"
    control = [".control", "set num_threads=1", *alter, "save " + " ".join(vectors),
               f"tran 1p {stop:.6g} 0 {max_step:.6g}", f"write {raw} " + " ".join(vectors), ".endc"]
    deck = write_deck(setup, name, params, control, temp)
    (deck.parent / raw).unlink(missing_ok=True)
    run(setup, deck, minutes)
    if not (deck.parent / raw).exists():
        raise SimulationError(f"ngspice wrote no waveform for {deck}")
    return rawfile.read(deck.parent / raw, [vector.lower() for vector in vectors])


def write_deck(setup, name, params, body, temp=None):
    """A deck of the macro in its fixture, in a run folder of its own."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* fennel_lock {name} at {setup.corner}",
             f'.include "{setup.header}"',
             *([f".temp {temp}"] if temp is not None else []),
             f'.include "{setup.netlist}"',
             *(f".param {key} = {value}" for key, value in params.items()),
             f'.include "{FIXTURE}"',
             *body,
             ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(setup, deck, minutes=None):
    """One ngspice run. Under signoff the bench's own minutes bound it, so no time-out is set by default,
    because a run on a loaded machine can take several times its usual wall time."""
    log = deck.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=setup.environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              timeout=None if minutes is None else 60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log.write_text(done.stdout)
    bad = [line.strip() for line in done.stdout.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): "
                              + ("; ".join(bad[:3]) or "see " + str(log)))
    return done.stdout


def cpu_line():
    """CPU time of every simulation this process has run, for the record of bench times."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}"
