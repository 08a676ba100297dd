import numpy as np
import pytest

from stilmon import conversion
from stilmon.waveform import average, read_wrdata, rising_edges

PERIOD = conversion.CLOCK_PERIOD
CLOCKS = conversion.CONVERSION_CLOCKS


def synthetic_table(codes, supply=1.8, current=1.2e-6, reset_offsets=None, first_current=None):
    """Back-to-back conversions with known codes, supply current and reset levels.

    An unreported conversion comes first, as after reset, with VALID low and
    the code lines at 0, and `codes` are the reported ones. The supply current
    is `first_current` in the first reported conversion (default `current`)
    and five times `current` outside the conversions.
    """
    codes = [codes] if isinstance(codes, int) else list(codes)
    codes = [None] + codes
    count = len(codes)
    time = np.linspace(0.0, (count * CLOCKS + 40) * PERIOD, 20 * (count * CLOCKS + 40) + 1)
    start = 10 * PERIOD
    table = {"time": time, "vdda": np.full_like(time, supply)}
    table["idda"] = np.full_like(time, 5 * current)
    table["valid"] = np.zeros_like(time)
    table["rst"] = np.zeros_like(time)
    table["vrst"] = np.full_like(time, supply / 2)
    for bit in range(8):
        table[f"code{bit}"] = np.zeros_like(time)
    reset_offsets = reset_offsets or [0.0] * 8
    for index, code in enumerate(codes):
        begin = start + index * CLOCKS * PERIOD
        end = begin + CLOCKS * PERIOD
        inside = (time >= begin) & (time < end)
        level = current if index != 1 or first_current is None else first_current
        table["idda"][inside] = level
        if code is None:
            code = 0
        else:
            table["valid"][(time >= end) & (time < end + PERIOD)] = supply
        for bit in range(8):
            table[f"code{bit}"][time >= end] = supply if (code >> bit) & 1 else 0.0
        for trial, offset in enumerate(reset_offsets):
            trial_start = begin + trial * 263 * PERIOD
            in_reset = (time >= trial_start) & (time < trial_start + 6 * PERIOD)
            table["rst"][in_reset] = supply
            table["vrst"][in_reset] = supply / 2 + offset
    return table


def test_known_conversion():
    figures = conversion.measure(synthetic_table(243, current=1.2e-6), 180e-9, conversions=2)
    assert figures["code"] == 243
    assert figures["code_error_lsb"] == pytest.approx(243 - 243.2, abs=1e-9)
    assert figures["analog_power_uw"] == pytest.approx(1.8 * 1.2, rel=2e-3)


def test_sign_of_input_matters():
    figures = conversion.measure(synthetic_table(13), -180e-9, conversions=2)
    assert figures["code_error_lsb"] == pytest.approx(13 - 12.8, abs=1e-9)
    swapped = conversion.measure(synthetic_table(13), 180e-9, conversions=2)
    assert swapped["code_error_lsb"] < -200


@pytest.mark.parametrize("codes, worst", [([127, 128], -1.0), ([128, 126], -2.0),
                                          ([130, 128], 2.0), ([128, 131], 3.0)])
def test_first_and_steady_conversions_in_both_orders(codes, worst):
    figures = conversion.measure(synthetic_table(codes), 0.0, conversions=3)
    assert figures["code_first"] == codes[0]
    assert figures["code"] == codes[1]
    assert figures["code_error_lsb"] == pytest.approx(worst, abs=1e-9)


def test_power_is_that_of_the_last_conversion():
    table = synthetic_table([128, 128], current=1.0e-6, first_current=3.0e-6)
    figures = conversion.measure(table, 0.0, conversions=3)
    assert figures["analog_power_uw"] == pytest.approx(1.8, rel=2e-3)


def test_conversions_before_the_step_are_not_read():
    table = synthetic_table([255, 186, 185])
    figures = conversion.measure(table, 90e-9, conversions=4, step_after=2)
    assert figures["code_first"] == 186
    assert figures["code"] == 185
    figures = conversion.measure(table, 90e-9, conversions=4, step_after=1)
    assert figures["code_first"] == 255
    with pytest.raises(ValueError, match="no conversion after"):
        conversion.measure(table, 90e-9, conversions=4, step_after=4)


def test_unreported_first_conversion_is_skipped():
    table = synthetic_table([131])
    figures = conversion.measure(table, 0.0, conversions=2)
    assert figures["code_first"] == 131
    assert figures["code"] == 131


def test_missing_conversion_fails():
    with pytest.raises(ValueError, match="1 conversions in the record, expected 2"):
        conversion.measure(synthetic_table(128), 0.0, conversions=3)


@pytest.mark.parametrize("order", [1, -1])
def test_reset_level_keeps_worst_in_either_order(order):
    offsets = [0.001, -0.004, 0.002, 0.0, 0.003, -0.001, 0.0, 0.0005][::order]
    figures = conversion.measure(synthetic_table(128), 0.0, conversions=2)
    assert figures["reset_level_mv"] == pytest.approx(0.0, abs=1e-9)
    figures = conversion.measure(synthetic_table(128, reset_offsets=offsets), 0.0, conversions=2)
    assert figures["reset_level_mv"] == pytest.approx(-4.0, abs=1e-6)


@pytest.mark.parametrize("values, worst", [([1.5, -2.5], -2.5), ([-2.5, 1.5], -2.5),
                                           ([3.0, -1.0], 3.0), ([-1.0, 3.0], 3.0)])
def test_worst_deviation_in_both_orders(values, worst):
    assert conversion.worst_deviation(values) == worst


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        conversion.worst_deviation([])


def test_bit_between_levels_fails():
    table = synthetic_table(128)
    table["code3"] = np.where(table["code3"] > 0, 0.9, 0.9)
    with pytest.raises(ValueError, match="between levels"):
        conversion.measure(table, 0.0, conversions=2)


def test_record_without_valid_fails():
    table = synthetic_table(128)
    table["valid"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="no conversion"):
        conversion.measure(table, 0.0, conversions=2)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.9e")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "conversion.dat", synthetic_table([21, 20]))
    monkeypatch.setenv("SIGNOFF_CONVERSIONS", "3")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IIN", "-180e-9")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert conversion.main([]) == 0
    printed = capsys.readouterr().out
    assert "code_first = 21\n" in printed
    assert "code = 20\n" in printed
    assert "code_error_lsb = 8.2\n" in printed
    assert "total_power_uw" not in printed


def test_main_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IIN", "0")
    assert conversion.main([]) == 1


def test_main_fails_without_input_current(tmp_path, monkeypatch):
    write_table(tmp_path / "conversion.dat", synthetic_table(20))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_IIN", raising=False)
    assert conversion.main([]) == 2


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1\n1 2\n", "no column names"),
    ("time v\n0 1\n1\n", "fields"),
    ("time v\n0 1\n1 x\n", "could not convert"),
    ("time v\n0 1\n", "fewer than two"),
    ("time v\n0 1\n1 nan\n", "non-finite"),
    ("time v\n1 1\n0 2\n", "backwards"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 0.0, 2.0])
    assert rising_edges(time, signal, 0.5) == pytest.approx([0.5, 3.25])


def test_average_of_ramp():
    time = np.linspace(0.0, 1.0, 11)
    assert average(time, 2.0 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert average(time, 2.0 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        average(time, time, 0.5, 0.5)


def test_total_power_at_typical_and_zero_input(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "conversion.dat", synthetic_table([128], current=1.0e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IIN", "0")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(conversion, "logic_power_uw", lambda folder: 4.5)
    assert conversion.main([]) == 0
    printed = capsys.readouterr().out
    assert "total_power_uw = 6.300" in printed


class FakeFlow:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


@pytest.mark.parametrize("stdout, returncode", [("setup_slack_ns = 1.0\n", 0),
                                                ("logic_power_uw = 4.5\n", 1),
                                                ("logic_power_uw = x\n", 0)])
def test_flow_without_power_fails(tmp_path, monkeypatch, stdout, returncode):
    monkeypatch.setattr(conversion.subprocess, "run", lambda *args, **kwargs: FakeFlow(stdout, returncode))
    with pytest.raises(ValueError):
        conversion.logic_power_uw(tmp_path)


def test_flow_power_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(conversion.subprocess, "run",
                        lambda *args, **kwargs: FakeFlow("hold_slack_ns = 0.2\nlogic_power_uw = 5.25\n"))
    assert conversion.logic_power_uw(tmp_path) == 5.25
