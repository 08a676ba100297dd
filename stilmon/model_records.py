"""Long records on the model, outside CI: linearity from a slow ramp and a long spectrum."""

import sys

import numpy as np

from stilmon.model import Corner, SimulationError, characterise, print_parameters, run_model
from stilmon.spectrum import enob, linearity, sndr_db

RAMP_CONVERSIONS = 256 * 32
RAMP_SPAN = 1.02 * 200e-9
SPECTRUM_CONVERSIONS = 16384
SPECTRUM_CYCLES = 67
AMPLITUDE = 0.9 * 200e-9


def record_linearity(corner, params):
    codes, currents = run_model(corner.directory, params, RAMP_CONVERSIONS, name="ramp",
                                timeout=3600, ramp_start=-RAMP_SPAN, ramp_stop=RAMP_SPAN)
    dnl, inl = linearity(codes, currents)
    np.savetxt(corner.directory / "transfer.csv", np.column_stack([currents, codes])[::8],
               fmt=["%.4e", "%d"], delimiter=",", header="iin_a,code", comments="")
    table = np.column_stack([np.arange(1, 256), np.append(dnl, np.nan), inl])
    np.savetxt(corner.directory / "linearity.csv", table, fmt=["%d", "%.4f", "%.4f"],
               delimiter=",", header="transition,dnl_lsb,inl_lsb", comments="")
    print(f"dnl_min_lsb = {np.min(dnl):.3f}")
    print(f"dnl_max_lsb = {np.max(dnl):.3f}")
    print(f"inl_min_lsb = {np.min(inl):.3f}")
    print(f"inl_max_lsb = {np.max(inl):.3f}")
    print(f"missing_codes = {int(np.sum(dnl <= -0.99))}")


def record_spectrum(corner, params):
    codes, _ = run_model(corner.directory, params, SPECTRUM_CONVERSIONS, name="spectrum",
                         timeout=3600, amplitude=AMPLITUDE, cycles=SPECTRUM_CYCLES)
    samples = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power_db = 10 * np.log10(np.maximum(power / power[SPECTRUM_CYCLES], 1e-30))
    bins = np.arange(len(power))
    np.savetxt(corner.directory / "spectrum.csv", np.column_stack([bins, power_db]),
               fmt=["%d", "%.2f"], delimiter=",", header="bin,dbc", comments="")
    sndr = sndr_db(codes, SPECTRUM_CYCLES)
    print(f"long_sndr_db = {sndr:.3f}")
    print(f"long_enob_bits = {enob(sndr):.3f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    records = {"linearity": record_linearity, "spectrum": record_spectrum}
    if len(arguments) != 1 or arguments[0] not in records:
        print(f"usage: model_records {{{','.join(records)}}}", file=sys.stderr)
        return 2
    corner = Corner.from_environment()
    try:
        params = characterise(corner)
        print_parameters(params)
        records[arguments[0]](corner, params)
    except (SimulationError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
