import math

import pytest

from trim import TARGET_A, TrimError, code_gain, trim
from trim.__main__ import run
from trim.tester import Tester


class FakeTester(Tester):
    """A part whose ITEST is master * gain(code); `bad` replaces chosen readings, in order of reading."""

    def __init__(self, master, bad=None):
        self.master, self.bad, self.code, self.count, self.codes = master, dict(bad or {}), None, 0, []

    def set_code(self, code):
        self.code = code
        self.codes.append(code)

    def read_itest(self):
        self.count += 1
        if self.count in self.bad:
            return self.bad[self.count]
        return self.master * code_gain(self.code)


def best_code(master):
    return min(range(16), key=lambda code: abs(master * code_gain(code) - TARGET_A))


@pytest.mark.parametrize("ratio", [0.80, 0.95, 1.02, 1.10, 1.30])
def test_good_parts_end_on_the_nearest_code(ratio):
    master = TARGET_A * 60 / 61 * ratio
    result = trim(FakeTester(master))
    assert result.code == best_code(master)
    assert abs(result.error) < 0.025
    assert result.before_a == pytest.approx(master * 61 / 60)


def test_search_starts_at_the_msb_and_goes_both_ways():
    low = FakeTester(TARGET_A * 0.85)
    high = FakeTester(TARGET_A * 1.15)
    assert trim(low).code > 8 and trim(high).code < 8
    assert low.codes[0] == 0b1000 and high.codes[0] == 0b1000
    # the second step adds bit 2 for a low part and drops bit 3 for a high part
    assert low.codes[1] == 0b1100 and high.codes[1] == 0b0100


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_target_between_two_codes_takes_the_nearer(share):
    # ITEST at codes 7 and 8 straddles the target; the nearer one must win, in both orders
    master = TARGET_A / (code_gain(7) + share * (code_gain(8) - code_gain(7)))
    result = trim(FakeTester(master))
    assert result.code == (7 if share < 0.5 else 8)


@pytest.mark.parametrize("ratio", [0.70, 0.757, 1.45])
def test_parts_beyond_the_range_are_rejected(ratio):
    # 0.757 of target is the plan's worst ff/wcs part with 3 sigma mismatch; it ends 5.3 % low
    with pytest.raises(TrimError):
        trim(FakeTester(TARGET_A * ratio))


def test_parts_just_inside_each_end_pass():
    assert trim(FakeTester(TARGET_A / code_gain(15) * 0.96)).code == 15
    assert trim(FakeTester(TARGET_A / code_gain(0) * 1.04)).code == 0


@pytest.mark.parametrize("bad", [math.nan, None, -10.2e-6, 10.2, 0.0102, 0.0, math.inf, "garbled"])
def test_a_bad_reading_twice_stops_the_trim(bad):
    with pytest.raises(TrimError):
        trim(FakeTester(TARGET_A, bad={1: bad, 2: bad}))


def test_one_bad_reading_is_retried():
    result = trim(FakeTester(TARGET_A, bad={1: math.nan}))
    assert result.code == best_code(TARGET_A)


def test_a_wrong_step_between_neighbours_is_caught():
    class Stuck(FakeTester):
        def read_itest(self):
            code = self.code if self.code != 9 else 8
            return self.master * code_gain(code)

    with pytest.raises(TrimError):
        trim(Stuck(TARGET_A / code_gain(9)))


@pytest.mark.parametrize("bad", [math.nan, None, -10.2e-6, 10.2])
def test_failed_trims_leave_the_log_as_it_was(tmp_path, bad):
    log = tmp_path / "trim.csv"
    log.write_text("die,code,itest_before_ua,itest_after_ua\nD1,0111,10.3000,9.9800\n")
    before = log.read_text()
    assert run(FakeTester(TARGET_A, bad={1: bad, 2: bad}), "D2", log) != 0
    assert log.read_text() == before


def test_a_good_trim_appends_one_record(tmp_path):
    log = tmp_path / "trim.csv"
    assert run(FakeTester(TARGET_A * 0.9), "D3", log) == 0
    lines = log.read_text().split("\n")
    assert lines[0] == "die,code,itest_before_ua,itest_after_ua"
    die, code, before, after = lines[1].split(",")
    assert die == "D3" and int(code, 2) == best_code(TARGET_A * 0.9)
    assert float(before) == pytest.approx(9.0 * 61 / 60, abs=1e-3)
    assert abs(float(after) / 10 - 1) < 0.05


def test_output_errors_against_each_target():
    from trim.tester import output_errors
    values = {"itest": 10.5e-6, "iota1": 9.5e-6, "iota2": 10e-6 / 3 * 1.02, "icmp": 10e-6}
    errors = output_errors(values)
    assert errors["itest"] == pytest.approx(5.0)
    assert errors["iota1"] == pytest.approx(-5.0)
    assert errors["iota2"] == pytest.approx(2.0)
    assert errors["icmp"] == pytest.approx(0.0)
    with pytest.raises(KeyError):
        output_errors({"itest": 10e-6})


def test_trim_pins_follow_the_code_and_the_supply_ramp():
    from trim.tester import trim_sources
    lines = trim_sources(0b1001, 3.0, 1e-7).splitlines()
    assert lines[0] == "VT0 ts0 0 pwl(0 0 1e-07 3.0)"
    assert lines[2] == "VT1 ts1 0 pwl(0 0 1e-07 0)"
    assert lines[6] == "VT3 ts3 0 pwl(0 0 1e-07 3.0)"
    with pytest.raises(ValueError):
        trim_sources(16, 3.3, 1e-7)


def test_tester_loads_are_the_blocks_own_input_diodes():
    from trim.tester import input_device
    assert input_device("ota", "XMREF").startswith("sg13_hv_nmos w=")
    assert input_device("comparator", "XMB").startswith("sg13_hv_nmos w=")
    with pytest.raises(LookupError):
        input_device("ota", "XNOSUCH")
