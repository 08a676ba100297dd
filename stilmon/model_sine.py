"""model_sine: the model at one corner for a 90% full-scale sine of 3 cycles."""

import resource
import sys

from stilmon.model import Corner, SimulationError, characterise, print_parameters, run_model
from stilmon.spectrum import enob, sndr_db

CONVERSIONS = 4096
CYCLES = 3
AMPLITUDE = 0.9 * 200e-9


def main():
    corner = Corner.from_environment()
    try:
        params = characterise(corner)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        codes, _ = run_model(corner.directory, params, CONVERSIONS, name="sine",
                             amplitude=AMPLITUDE, cycles=CYCLES)
        model_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    except (SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    print_parameters(params)
    sndr = sndr_db(codes, CYCLES)
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob_bits = {enob(sndr):.3f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"model_cpu_s = {model_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
