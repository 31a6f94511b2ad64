"""Block runs at the corner, then the Adler model: lock range, locked phase noise and trim yield."""

import math
import sys

import numpy as np

from . import blocks, model, spicerun


def main():
    try:
        setup = spicerun.from_environment()
        found = blocks.measure_blocks(setup)
        p = found.parameters
        range_hz = model.lock_range(p)
        excess = model.pn_excess_db(p)
        locked = model.locked_noise(p, 1e6)[0]
        free = model.free_running_noise(p, 1e6)[0]
        slimmer = model.slimmer_noise(p, 1e6)[0]
        share = model.trim_yield(found.frequencies, range_hz)
        quad_sigma = abs(model.quadrature_error_deg(model.F_LO, 1.0, 1 / (2 * math.pi * model.F_LO),
                                                    model.POLYPHASE_RC_SIGMA, 0.0))
    except (*blocks.ERRORS, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # BLOCK RUNS
    print(f"code = {found.code}")
    print(f"f0_ghz = {p.f0_hz / 1e9:.5f}")
    print(f"q = {p.q:.3f}")
    print(f"c_tank_pf = {p.c_tank_f * 1e12:.4f}")
    print(f"g_tank_ms = {found.tank.fit.g * 1e3:.4f}")
    print(f"i_inj7_ua = {p.i_inj7_a * 1e6:.2f}")
    print(f"i_inj_peak_ma = {found.injection.peak * 1e3:.3f}")
    print(f"pulse_width_ps = {found.injection.width * 1e12:.1f}")
    print(f"i_tail_ma = {p.i_tail_a * 1e3:.4f}")
    print(f"amplitude_v = {p.amplitude_v:.4f}")
    print(f"f_free_ghz = {found.free.frequency / 1e9:.5f}")
    print(f"tank_noise_pa_rthz = {math.sqrt(p.tank_noise_a2_hz) * 1e12:.3f}")
    print(f"tank_noise_nyquist = {found.tank.noise_ratio:.3f}")
    print(f"tank_own_noise_nyquist = {found.tank.own_ratio:.3f}")
    print(f"ramp_current_ua = {found.slimmer.current * 1e6:.2f}")
    print(f"ramp_noise_1m_pa_rthz = {math.sqrt(found.slimmer.offset) * 1e12:.3f}")
    print(f"ramp_noise_1g_pa_rthz = {math.sqrt(found.slimmer.white) * 1e12:.3f}")
    print(f"poly_noise_nyquist = {found.slimmer.resistor_ratio:.4f}")

    # MODEL
    print(f"lock_range_mhz = {range_hz / 1e6:.3f}")
    print(f"l_free_1m_dbc = {10 * math.log10(free):.2f}")
    print(f"l_slimmer_1m_dbc = {10 * math.log10(slimmer):.2f}")
    print(f"l_locked_1m_dbc = {10 * math.log10(locked):.2f}")
    print(f"pn_excess_db = {excess:.3f}")
    print(f"trim_yield_pct = {100 * share:.2f}")
    print(f"quad_rc_sigma_deg = {quad_sigma:.4f}")
    write_profile(p, setup.folder / "phase_noise.csv")
    print(spicerun.cpu_line())
    return 0


def write_profile(p, path):
    """The locked profile and its parts from 10 kHz to 1 GHz, for the datasheet."""
    offsets = np.logspace(4, 9, 51)
    parts = [model.HARMONIC**2 * model.reference_noise(offsets), model.free_running_noise(p, offsets),
             model.locked_noise(p, offsets)]
    lines = ["offset_hz,reference_x7_dbc,free_dbc,locked_dbc"]
    for index, offset in enumerate(offsets):
        lines.append(f"{offset:.4g}," + ",".join(f"{10 * math.log10(part[index]):.2f}" for part in parts))
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
