import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "layout")]
import loopnets  # noqa: E402
import merge  # noqa: E402
from tools.netlist import NetlistError, number, subckt  # noqa: E402

CASES = ROOT / "tests/cases"


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3.33u", 3.33e-6), (".5p", 0.5e-12),
                                         ("-4n", -4e-9), ("1m", 1e-3), ("7", 7.0)])
def test_numbers(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["10meg", "1.5fF", "abc", "", "1..2", "u"])
def test_unread_numbers_fail(text):
    with pytest.raises(NetlistError):
        number(text)


def test_subckt_joins_continuations_and_fails_without_ends():
    ports, body = subckt((CASES / "wiring.spice").read_text(), "ota")
    assert ports[:4] == ["INP", "INN", "OUTP", "OUTN"]
    assert "C2 OUTP  VSS 2f" in body
    with pytest.raises(NetlistError):
        subckt(".subckt ota A B\nC1 A B 1f\n", "ota")
    with pytest.raises(NetlistError):
        subckt((CASES / "wiring.spice").read_text(), "integrator2")


def test_wiring_outside_the_ota():
    caps = loopnets.wiring((CASES / "wiring.spice").read_text())
    assert caps["SUMP"] == pytest.approx(30.5e-15)
    assert caps["SUMN"] == pytest.approx(10e-15)
    assert caps["OUTP"] == pytest.approx(40e-15)
    assert caps["OUTN"] == 0
    assert "VREFP" not in caps


def test_wiring_fails_on_a_garbled_or_short_netlist():
    text = (CASES / "wiring.spice").read_text()
    with pytest.raises(NetlistError):
        loopnets.wiring(text.replace("C4 SUMN VSS 10f", "C4 SUMN VSS 10x"))
    with pytest.raises(NetlistError):
        loopnets.wiring(text.replace("C1 INN VSS 1.5f", "C1 INN VSS 40f"))
    with pytest.raises(NetlistError):
        loopnets.wiring(text.split(".subckt ota")[0])


def test_merge_sums_fingers_in_either_orientation():
    merged = merge.merge((CASES / "fingers.spice").read_text())
    devices = [line.split() for line in merged.splitlines() if line.startswith("X")]
    assert len(devices) == 2
    first = dict(word.split("=") for word in devices[0] if "=" in word)
    assert devices[0][1:5] == ["A", "G", "B", "VSS"]
    assert (first["w"], first["ng"]) == ("4u", "2")
    # the second finger's source (as=7p) lies on A, the first's drain net
    assert float(first["ad"]) == pytest.approx(8e-12)
    assert float(first["as"]) == pytest.approx(8e-12)
    assert float(first["pd"]) == pytest.approx(14e-6)
    assert float(first["ps"]) == pytest.approx(14e-6)
    assert dict(word.split("=") for word in devices[1] if "=" in word)["l"] == "1u"
    assert "C0 A VSS 1.5e-15" in merged


def test_merge_keeps_unequal_junctions_on_their_nets():
    text = (CASES / "fingers.spice").read_text().replace("ad=5p as=7p", "ad=5p as=70p")
    line = next(line for line in merge.merge(text).splitlines() if "ng=2" in line)
    first = dict(word.split("=") for word in line.split() if "=" in word)
    assert (float(first["ad"]), float(first["as"])) == pytest.approx((71e-12, 8e-12))


def test_merge_fails_on_garbled_or_stray_devices():
    text = (CASES / "fingers.spice").read_text()
    with pytest.raises(NetlistError):
        merge.merge(text.replace("w=2u l=1u", "w=two l=1u"))
    with pytest.raises(NetlistError):
        merge.merge(text + "X9 A G B VSS sg13_hv_nmos w=2u l=0.45u\n")
