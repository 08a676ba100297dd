"""model_match: the model against the transistors at the same input, in steady state.

The first conversion after reset raises no VALID, so the transistors' two
conversions report one code. The model reports two and its second is
compared, because the model starts from INT at VRST and the transistors from
a rail.
"""

import os
import sys

from stilmon.conversion import measure
from stilmon.model import Corner, SimulationError, characterise, print_parameters, run_deck, run_model
from stilmon.waveform import read_wrdata


def main():
    corner = Corner.from_environment()
    if "SIGNOFF_IIN" not in os.environ:
        print("model_match: SIGNOFF_IIN is not set", file=sys.stderr)
        return 2
    input_current = float(os.environ["SIGNOFF_IIN"])
    try:
        params = characterise(corner)
        codes, _ = run_model(corner.directory, params, 2, name="match", iin=input_current)
        run_deck("benches/conversion.sp", corner, [], params={"iin": input_current})
        transistor = measure(read_wrdata(corner.directory / "conversion.dat"), input_current)
    except (SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print_parameters(params)
    print(f"model_code = {codes[-1]}")
    print(f"transistor_code_first = {transistor['code_first']}")
    print(f"transistor_code = {transistor['code']}")
    print(f"code_diff_lsb = {codes[-1] - transistor['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
