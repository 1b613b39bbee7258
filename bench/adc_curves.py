#!/usr/bin/env python3
"""Transfer curves of the logic bench's behavioural ADC, written to tests/cases/."""

import os
import sys

CODES = 1024
SPAN_V = 0.8
BOTTOM_V = -0.4
LSB_V = SPAN_V / CODES


def ideal():
    return {code: BOTTOM_V + code * LSB_V for code in range(1, CODES)}


def resized(widths_lsb):
    """Ideal curve with the given codes resized, keeping every other transition in place."""
    curve = ideal()
    for code in sorted(widths_lsb):
        curve[code + 1] = curve[code] + widths_lsb[code] * LSB_V
    return curve


def gain_error(gain):
    return {code: gain * level for code, level in ideal().items()}


# Code 600 is 2 LSB wide and 601 and 602 take half an LSB each, so the codes above stay ideal.
# Code 400 is missing and 401 takes its width. Transitions 300 and 301 flicker within 150 uV.
# A gain of 1.15 puts every transition from code 1002 up past the model's 0.44 V swing.
CURVES = {
    "ideal": (ideal(), {}),
    "wide_narrow": (resized({600: 2.0, 601: 0.5}), {}),
    "missing": (resized({400: 0.0}), {}),
    "flicker": (ideal(), {300: 150e-6, 301: 150e-6}),
    "gain_error": (gain_error(1.15), {}),
}


def write_curve(path, curve, flicker):
    with open(path, "w") as handle:
        handle.write("# code, lower transition (V), flicker half-band (V)\n")
        for code in range(1, CODES):
            if code in flicker:
                handle.write(f"{code} {curve[code]:.9f} {flicker[code]:.9f}\n")
            else:
                handle.write(f"{code} {curve[code]:.9f}\n")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "tests", "cases")
    for name, (curve, flicker) in CURVES.items():
        write_curve(os.path.join(folder, f"adc_{name}.txt"), curve, flicker)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
