#!/usr/bin/env python3
# ==============================================================================
# model_cases.py           Writes the synthetic loop parameter cases
# ==============================================================================
# The cases are made up from the loop's design equations, not from a
# simulation, so the tests know their answers. Run from the repository root
# to rewrite tests/cases/model_*.json.

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from calring.model import LoopParameters, NoiseSource, centre_currents  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def ring_table(f_1ma, gamma):
    currents = [0.1e-3 * 1.25 ** step for step in range(20)]
    return currents, [f_1ma * (current / 1e-3) ** gamma for current in currents]


def case(label, f_1ma, gamma, minimum, top):
    unit = (top - minimum) / 63
    bits = [unit * 2 ** bit for bit in range(6)]
    centre = centre_currents(minimum, bits)
    ring_current, ring_frequency = ring_table(f_1ma, gamma)
    prop_offset = [step * 0.05 for step in range(-8, 9)]
    int_offset = [step * 0.05 for step in range(-8, 9)]
    g_p, g_i = 0.3e-3, 0.7e-3
    return LoopParameters(
        label=label,
        f_ref=25e6,
        ring_current=ring_current,
        ring_frequency=ring_frequency,
        centre_current=centre,
        pump_p_current=[current / 32 for current in centre],
        pump_i_current=[current / 64 for current in centre],
        prop_offset=prop_offset,
        prop_current=[50e-6 + g_p * 0.6 * math.tanh(x / 0.6) for x in prop_offset],
        int_offset=int_offset,
        int_current=[250e-6 + g_i * x for x in int_offset],
        g_p=g_p,
        g_i=g_i,
        pole_p=50e6,
        pole_i=5e6,
        r_p=20e3,
        c_r=1e-12,
        c_i=60e-12,
        vrefp=1.08,
        vrefi=1.08,
        vint_preset=1.08,
        vint_min=0.73,
        vint_max=1.43,
        pfd_reset_width=200e-12,
        wide_threshold=1e-9,
        divider_latency=2,
        ring_noise_1mhz=-100.0,
        ring_flicker_corner=100e3,
        noise=[
            NoiseSource("dac", "ring_node", "A^2/Hz", [1e3, 1e6, 1e8], [(100e-12) ** 2] * 3),
            NoiseSource("v2i_p", "ring_node", "A^2/Hz", [1e3, 1e6, 1e8], [(20e-12) ** 2] * 3),
            NoiseSource("r_p", "vprop", "V^2/Hz", [1e3, 1e6, 1e8], [4 * 1.38e-23 * 300 * 20e3] * 3),
            NoiseSource("reference", "reference", "dBc/Hz", [1e3, 1e6, 1e8], [-150.0] * 3),
        ],
    )


def main():
    cases = {
        # gamma 0.8, code 0 near 385 MHz and code 63 near 963 MHz
        "model_typical.json": case("synthetic typical corner (tests/cases/model_cases.py)",
                                   512e6, 0.8, 0.4e-3, 1.9e-3),
        # code 63 centre at 1134.6 MHz, 5.8 % below 1200 MHz
        "model_slow.json": None,
        # code 0 centre at 424 MHz, above 400 MHz
        "model_fast.json": None,
    }
    slow = case("synthetic slow corner (tests/cases/model_cases.py)", 1.0, 0.8, 0.4e-3, 1.9e-3)
    top = slow.centre_current[63] + slow.int_at(0.0) + slow.prop_at(0.0)
    cases["model_slow.json"] = case(slow.label, 1134.6e6 / (top / 1e-3) ** 0.8, 0.8, 0.4e-3, 1.9e-3)
    fast = case("synthetic fast hot corner (tests/cases/model_cases.py)", 1.0, 0.8, 0.4e-3, 1.9e-3)
    bottom = fast.centre_current[0] + fast.int_at(0.0) + fast.prop_at(0.0)
    cases["model_fast.json"] = case(fast.label, 424e6 / (bottom / 1e-3) ** 0.8, 0.8, 0.4e-3, 1.9e-3)
    for name, parameters in cases.items():
        parameters.to_json(os.path.join(HERE, name))

    # Broken copies of the typical case, which loading must refuse
    with open(os.path.join(HERE, "model_typical.json"), encoding="ascii") as handle:
        text = handle.read()
    missing = "\n".join(line for line in text.splitlines() if '"c_i"' not in line)
    with open(os.path.join(HERE, "model_missing.json"), "w", encoding="ascii") as handle:
        handle.write(missing + "\n")
    garbled = text.replace('"r_p": 20000.0', '"r_p": NaN')
    if garbled == text:
        raise SystemExit("r_p not found in model_typical.json")
    with open(os.path.join(HERE, "model_garbled.json"), "w", encoding="ascii") as handle:
        handle.write(garbled)


if __name__ == "__main__":
    main()
