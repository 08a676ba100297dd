"""Spectrum and linearity of a record of codes."""

import numpy as np

FULL_SCALE_CODES = 256


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine with a whole number of cycles in the record.

    Every bin other than DC and the signal's is noise or distortion, so no
    window is needed.
    """
    samples = np.asarray(codes, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise ValueError("a record of at least 16 codes is needed")
    if not 0 < cycles < len(samples) / 2 or cycles != int(cycles):
        raise ValueError(f"{cycles} cycles do not fit the record coherently")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = spectrum[int(cycles)]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or signal < spectrum[1:].max():
        raise ValueError(f"bin {int(cycles)} does not hold the record's largest tone")
    if rest <= 0:
        return float("inf")
    return float(10 * np.log10(signal / rest))


def enob(sndr):
    return (sndr - 1.76) / 6.02


def linearity(codes, currents):
    """DNL and INL in LSB from a slow rising ramp.

    Each code transition is placed at the input where the code first reaches
    it. INL is taken about the least-squares line through the transitions 1 to
    255, so offset and gain are left out.
    """
    codes = np.asarray(codes)
    currents = np.asarray(currents, dtype=float)
    if len(codes) != len(currents) or len(codes) < 2:
        raise ValueError("codes and currents differ in length or are too short")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("the input is not a rising ramp")
    levels = np.full(FULL_SCALE_CODES, np.nan)
    running = np.maximum.accumulate(codes)
    for transition in range(1, FULL_SCALE_CODES):
        reached = np.nonzero(running >= transition)[0]
        if len(reached) and reached[0] > 0:
            levels[transition] = currents[reached[0]]
    levels = levels[1:]
    if np.any(np.isnan(levels)):
        raise ValueError("the ramp does not cross every code transition")
    index = np.arange(1, FULL_SCALE_CODES)
    slope, intercept = np.polyfit(index, levels, 1)
    dnl = np.diff(levels) / slope - 1
    inl = (levels - (slope * index + intercept)) / slope
    return dnl, inl
