"""Code, power and reset level of one transistor conversion.

Run as the post script of the conversion bench: it reads the table the deck
wrote into $SIGNOFF_DIR and prints the bench's figures.
"""

import os
import sys
from pathlib import Path

import numpy as np

from stilmon.waveform import average, read_wrdata, rising_edges, value_at

CLOCK_PERIOD = 250e-9
CONVERSION_CLOCKS = 8 * 263
REFERENCE_CURRENT = 200e-9
CODE_BITS = 8


def ideal_code(input_current, reference_current=REFERENCE_CURRENT):
    return 128.0 + 128.0 * input_current / reference_current


def code_error_lsb(code, input_current, reference_current=REFERENCE_CURRENT):
    return code - ideal_code(input_current, reference_current)


def read_code(table, at, supply):
    """Code on the bit columns code0 (LSB) to code7 at one time."""
    code = 0
    for bit in range(CODE_BITS):
        level = value_at(table["time"], table[f"code{bit}"], at)
        if 0.2 * supply < level < 0.8 * supply:
            raise ValueError(f"code bit {bit} sits at {level:.3f} V, between levels")
        code |= int(level > 0.5 * supply) << bit
    return code


def worst_deviation(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to choose from")
    return max(values, key=abs)


def measure(table, input_current, reference_current=REFERENCE_CURRENT):
    """Figures of the last whole conversion in the table."""
    time = table["time"]
    supply = float(np.median(table["vdda"]))

    valid_edges = rising_edges(time, table["valid"], 0.5 * supply)
    if len(valid_edges) == 0:
        raise ValueError("no conversion finished in the record")
    end = valid_edges[-1]
    start = end - CONVERSION_CLOCKS * CLOCK_PERIOD
    if start < time[0]:
        raise ValueError("the record does not hold a whole conversion")

    code = read_code(table, end + 0.5 * CLOCK_PERIOD, supply)
    power = average(time, table["vdda"] * table["idda"], start, end)

    # VRST at the end of every reset phase of the conversion
    reset_ends = [edge for edge in rising_edges(time, -table["rst"], -0.5 * supply)
                  if start < edge <= end]
    if len(reset_ends) != 8:
        raise ValueError(f"{len(reset_ends)} reset phases in the conversion, expected 8")
    levels = [value_at(time, table["vrst"] - 0.5 * table["vdda"], edge - 10e-9)
              for edge in reset_ends]

    return {
        "code": code,
        "code_error_lsb": code_error_lsb(code, input_current, reference_current),
        "analog_power_uw": power * 1e6,
        "reset_level_mv": worst_deviation(levels) * 1e3,
    }


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / "conversion.dat"
    if "SIGNOFF_IIN" not in os.environ:
        print("conversion: SIGNOFF_IIN is not set", file=sys.stderr)
        return 2
    input_current = float(os.environ["SIGNOFF_IIN"])
    try:
        figures = measure(read_wrdata(path), input_current)
    except (ValueError, KeyError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
