"""Codes, power and reset level of the conversions in a transistor run.

Run as the post script of the conversion bench: it reads the table the deck
wrote into $SIGNOFF_DIR and prints the bench's figures.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from stilmon.waveform import average, read_wrdata, rising_edges, value_at

ROOT = Path(__file__).resolve().parent.parent
CLOCK_PERIOD = 250e-9
CONVERSION_CLOCKS = 8 * 263
REFERENCE_CURRENT = 200e-9
CODE_BITS = 8
CONVERSIONS = 2  # the deck's default
UNREPORTED = 1  # conversions after reset that raise no VALID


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


def conversion_figures(table, end, supply):
    """Code, analog power and worst reset level of the conversion that ends at `end`."""
    time = table["time"]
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
    return code, power, worst_deviation(levels), start


def measure(table, input_current, conversions=CONVERSIONS, step_after=0,
            reference_current=REFERENCE_CURRENT):
    """Figures of the conversions after the input step: the first valid one and the last.

    The record must hold exactly `conversions` conversions after reset, of
    which the first `step_after` still read the input before the step. The
    first conversion raises no VALID, so the record holds one VALID fewer.
    """
    time = table["time"]
    supply = float(np.median(table["vdda"]))

    reported = conversions - UNREPORTED
    valid_edges = rising_edges(time, table["valid"], 0.5 * supply)
    if len(valid_edges) == 0:
        raise ValueError("no conversion finished in the record")
    if len(valid_edges) != reported:
        raise ValueError(f"{len(valid_edges)} conversions in the record, expected {reported}")
    if not 0 <= step_after < conversions:
        raise ValueError(f"no conversion after the input step ({step_after} of {conversions} before it)")

    first = max(step_after, UNREPORTED) - UNREPORTED
    first_code, _, _, first_start = conversion_figures(table, valid_edges[first], supply)
    code, power, reset_level, _ = conversion_figures(table, valid_edges[-1], supply)
    first_error = code_error_lsb(first_code, input_current, reference_current)
    steady_error = code_error_lsb(code, input_current, reference_current)

    figures = {
        "code_first": first_code,
        "code": code,
        "code_error_first_lsb": first_error,
        "code_error_steady_lsb": steady_error,
        "code_error_lsb": worst_deviation([first_error, steady_error]),
        "analog_power_uw": power * 1e6,
        "reset_level_mv": reset_level * 1e3,
    }
    if "int" in table:
        figures["int_at_start_v"] = value_at(time, table["int"], first_start)
    return figures


def logic_power_uw(folder):
    """OpenSTA power of the routed sequencer, from a run of the flow script in `folder`."""
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    (Path(folder) / "run.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"the sequencer's flow failed (exit {result.returncode}), see {folder}")
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name == "logic_power_uw":
            return float(value)
    raise ValueError(f"the sequencer's flow printed no logic_power_uw, see {folder}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / "conversion.dat"
    if "SIGNOFF_IIN" not in os.environ:
        print("conversion: SIGNOFF_IIN is not set", file=sys.stderr)
        return 2
    input_current = float(os.environ["SIGNOFF_IIN"])
    conversions = int(float(os.environ.get("SIGNOFF_CONVERSIONS", CONVERSIONS)))
    step_after = int(float(os.environ.get("SIGNOFF_STEP_AFTER", 0)))
    try:
        figures = measure(read_wrdata(path), input_current, conversions, step_after)
        # The stretch row reads the total at typical and 0 nA alone, and one
        # flow run takes minutes, so the other runs skip it.
        if os.environ.get("SIGNOFF_CORNER") == "tt" and input_current == 0.0:
            logic = logic_power_uw(folder / "flow")
            figures["logic_power_uw"] = logic
            figures["total_power_uw"] = figures["analog_power_uw"] + logic
    except (ValueError, KeyError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
