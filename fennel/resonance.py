"""The tank's .ac resonance at every bank code, from bench/resonance.spice."""

import re

from . import spicerun

DECK = spicerun.ROOT / "bench" / "resonance.spice"
CODE_LINE = re.compile(r"(?m)^f_code\s*=\s*(\S+)")
CODES = 64


def resonances(setup, temp=None, f_lo=2.42e9):
    """Resonance in Hz at every code, in code order, with the pair on and injection off."""
    params = {"f_lo": f_lo, "t_en": 5e-9, "inj": 0, "code": 0}
    deck = spicerun.write_deck(setup, "resonance", params, [f'.include "{DECK}"'], temp)
    found = [float(value) for value in CODE_LINE.findall(spicerun.run(setup, deck))]
    if len(found) != CODES:
        raise spicerun.SimulationError(f"the .ac sweep gave {len(found)} resonances, {CODES} were expected")
    return found


def nearest_code(frequencies, target):
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] - target))
