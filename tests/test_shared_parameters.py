import json
import threading
import time

import pytest

from model import parameters

HEADER = """* tt
.lib models.lib mos_tt
.temp 27
.param vdd=3.3
"""
NETLIST = """* The cells of bench sndr
.subckt ota INP INN OUTP OUTN
M1 OUTP INP 0 0 nmos w=1u l=1u
.ends
"""


@pytest.fixture
def calls(monkeypatch, tmp_path):
    """A stand-in for the block decks that logs each call and returns figures of its trim code."""
    made = []

    def fake(header, netlist, folder, temp, code=None):
        made.append((str(folder), code))
        time.sleep(0.2)
        code = 9 if code is None else code
        return {"a1": 0.5 + code / 100}, {"model_code": code, "model_a1": 0.5 + code / 100}

    monkeypatch.setattr(parameters, "measure", fake)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "spec" / "sndr" / "tt"))
    return made


def files(tmp_path, name, header=HEADER, netlist=NETLIST):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return folder / "header.spice", folder / "cells.spice", folder


def test_second_bench_reads_the_first_ones_record(calls, tmp_path):
    first = parameters.shared(*files(tmp_path, "sndr"), 27)
    header = HEADER.replace("* tt", "* tt vin_dc=0 0.3 -0.3")
    netlist = NETLIST.replace("bench sndr", "bench modulator")
    second = parameters.shared(*files(tmp_path, "modulator", header, netlist), 27, code=9)
    assert len(calls) == 1
    assert calls[0][0] == str(first[2])
    assert first[2].parent == tmp_path / "out" / "parameters"
    assert (first[3], second[3]) == (False, True)
    assert second[:3] == first[:3]


def test_another_netlist_runs_the_decks_again(calls, tmp_path):
    parameters.shared(*files(tmp_path, "one"), 27)
    parameters.shared(*files(tmp_path, "two", netlist=NETLIST.replace("w=1u", "w=2u")), 27)
    other = parameters.shared(*files(tmp_path, "three", header=HEADER.replace("mos_tt", "mos_ss")), 27)
    assert len(calls) == 3
    assert not other[3]


def test_another_trim_code_fails(calls, tmp_path):
    parameters.shared(*files(tmp_path, "sndr"), 27)
    with pytest.raises(parameters.ParameterError, match="trim code 4 against 9"):
        parameters.shared(*files(tmp_path, "modulator"), 27, code=4)
    assert len(calls) == 1


def test_garbled_record_fails(calls, tmp_path):
    first = parameters.shared(*files(tmp_path, "sndr"), 27)
    (first[2] / "record.json").write_text('{"parameters": {"a1": 0.59}')
    with pytest.raises(parameters.ParameterError, match="can't be read"):
        parameters.shared(*files(tmp_path, "modulator"), 27)
    assert len(calls) == 1


def test_outside_sign_off_each_bench_runs_its_own(calls, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR")
    header, netlist, folder = files(tmp_path, "plots")
    _, _, place, reused = parameters.shared(header, netlist, folder, 27)
    assert (place, reused) == (folder, False)
    assert calls == [(str(folder), None)]


def test_a_bench_waits_for_the_one_running_the_decks(calls, tmp_path):
    results = {}

    def bench(name):
        results[name] = parameters.shared(*files(tmp_path, name), 27)

    threads = [threading.Thread(target=bench, args=(name,)) for name in ("modulator", "sndr")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert sorted(result[3] for result in results.values()) == [False, True]
    record = json.loads((results["sndr"][2] / "record.json").read_text())
    assert record["figures"]["model_code"] == 9


def test_missing_source_fails(calls, tmp_path, monkeypatch):
    monkeypatch.setattr(parameters, "SOURCES", parameters.SOURCES + ("benches/nokit.sp",))
    with pytest.raises(FileNotFoundError):
        parameters.shared(*files(tmp_path, "sndr"), 27)
