import numpy as np
import pytest

from stilmon.spectrum import enob, linearity, sndr_db

RECORD = 4096
CYCLES = 3


def quantised_sine(bits, amplitude=0.9, cycles=CYCLES):
    levels = 2 ** bits
    phase = 2 * np.pi * cycles * np.arange(RECORD) / RECORD + 0.1
    return np.clip(np.floor(levels / 2 + levels / 2 * amplitude * np.sin(phase)), 0, levels - 1)


def theory_db(bits, amplitude=0.9):
    return 6.02 * bits + 1.76 + 20 * np.log10(amplitude)


@pytest.mark.parametrize("bits", [8, 7])
def test_ideal_quantiser_gives_theory(bits):
    assert sndr_db(quantised_sine(bits), CYCLES) == pytest.approx(theory_db(bits), abs=0.5)


def test_known_harmonic():
    phase = 2 * np.pi * CYCLES * np.arange(RECORD) / RECORD
    record = 100 * np.sin(phase) + 1 * np.sin(3 * phase) + 128
    assert sndr_db(record, CYCLES) == pytest.approx(40.0, abs=1e-6)


def test_wrong_cycle_count_fails():
    with pytest.raises(ValueError):
        sndr_db(quantised_sine(8), 2)


def test_enob():
    assert enob(49.92) == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("record,cycles", [([], 3), ([128] * 4096, 3), (list(range(4096)), 0.5),
                                           (list(range(4096)), 2048)])
def test_bad_record_fails(record, cycles):
    with pytest.raises(ValueError):
        sndr_db(record, cycles)


def ramp(missing=None, wide=None):
    currents = np.linspace(-200e-9, 200e-9, 256 * 16, endpoint=False) + 1e-12
    lsb = 400e-9 / 256
    edges = -200e-9 + (np.arange(1, 256) - 0.5) * lsb
    if wide is not None:
        edges[wide] += 0.5 * lsb
    codes = np.searchsorted(edges, currents, side="right")
    if missing is not None:
        codes[codes == missing] = missing + 1
    return codes, currents


def test_ideal_ramp_is_linear():
    dnl, inl = linearity(*ramp())
    assert np.max(np.abs(dnl)) < 0.1
    assert np.max(np.abs(inl)) < 0.1


def test_missing_code():
    dnl, _ = linearity(*ramp(missing=100))
    assert dnl[99] == pytest.approx(-1, abs=0.1)
    assert dnl[100] == pytest.approx(1, abs=0.1)
    assert np.argmin(dnl) == 99


def test_wide_code():
    dnl, _ = linearity(*ramp(wide=60))
    assert dnl[60] == pytest.approx(-0.5, abs=0.1)
    assert dnl[59] == pytest.approx(0.5, abs=0.1)


def test_falling_ramp_fails():
    codes, currents = ramp()
    with pytest.raises(ValueError):
        linearity(codes[::-1], currents[::-1])
