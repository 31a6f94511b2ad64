"""Quadrature error of the free-running macro at the code whose .ac resonance lies nearest 2.42 GHz."""

import sys

from . import lock, measure, spicerun
from .resonance import nearest_code, resonances

F_LO = 2.42e9
T_ENABLE = 5e-9
RECORD = 40e-9
WINDOW = (25e-9, 40e-9)

# I and Q share the tank's integration error, so a 4 ps step reads their phase as a 2 ps step does.
MAX_STEP = 4e-12


def main():
    try:
        setup = spicerun.from_environment()
        frequencies = resonances(setup)
        code = nearest_code(frequencies, F_LO)
        plot = spicerun.transient(setup, f"quad_c{code:02d}", {"f_lo": F_LO, "t_en": T_ENABLE, "inj": 0, "code": code},
                                  RECORD, ["v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)"], max_step=MAX_STEP)
        time = plot["time"]
        i_out = plot["v(lo_ip)"] - plot["v(lo_in)"]
        q_out = plot["v(lo_qp)"] - plot["v(lo_qn)"]
        rising, falling, lead = measure.phase_lead_edges(time, i_out, q_out, *WINDOW)
        f_free = measure.frequency(time, i_out, *WINDOW)
    except lock.ERRORS as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"f_ac_ghz = {frequencies[code] / 1e9:.5f}")
    print(f"f_free_ghz = {f_free / 1e9:.5f}")
    print(f"q_lead_rising_deg = {rising:.3f}")
    print(f"q_lead_falling_deg = {falling:.3f}")
    print(f"q_lead_deg = {lead:.3f}")
    print(f"error_deg = {lead - 90:.3f}")
    print(spicerun.cpu_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())
