import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopnets  # noqa: E402
from tools.netlist import NetlistError  # noqa: E402

CMFB = (["OUTP", "OUTN", "CMC", "VCM", "CMREF", "P1", "P1B", "P2", "P2B", "VDD", "VSS"],
        ["XCCP CMC OUTP cap_cmim w=5u l=5u", "XSA1 ADP VCM P1 P1B VDD VSS cmswitch",
         "XCAP AGP ADP cap_cmim w=3u l=3u"])

TOP = """.subckt ocadelta INP INN VDD VSS
XINT1 INP INN VREFP VREFN dp dn dpb dnb v1p v1n VCM vcmi iota1 p1 p1b p1d p1db p2 p2b VDD VSS integrator1
XINT2 v1p v1n VREFP VREFN dp dn dpb dnb v2p v2n VCM vcmi iota2 p1 p1b p1d p1db p2 p2b p2d p2db
+ VDD VSS integrator2
* v2 runs to integrator3
CW1 v1p VSS 15f
CW2 v1n VSS 15f
CW3 v2p VSS 12f
CW4 v2p VSS 8f
CW5 v2n VSS 20f
.ends
"""


def test_top_wire_on_each_output():
    assert loopnets.top_wire("integrator1", TOP) == pytest.approx(15e-15)
    assert loopnets.top_wire("integrator2", TOP) == pytest.approx(20e-15)
    with pytest.raises(NetlistError):
        loopnets.top_wire("integrator2", TOP.replace("CW5 v2n VSS 20f", "CW5 v2n VSS 10f"))
    with pytest.raises(NetlistError):
        loopnets.top_wire("integrator3", TOP)


def test_replica_keeps_capacitors_and_switches():
    body = ["* a comment", "XSINP INP LEFTP P1D P1DB VDD VSS tgate", "XSSUP RIGHTP SUMP P2 P2B VDD VSS tgate",
            "XCSP RIGHTP LEFTP cap_cmim w=9u l=9u", "XCVV VCM VCMI cap_cmim w=9u l=9u", "CWSUMP SUMP VSS 3f",
            "XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDD VSS ota",
            "XCMFB OUTP OUTN CMC VCM CMREF P1 P1B P2 P2B VDD VSS cmfb"]
    lines = loopnets.replica(body, loopnets.replica_nets(loopnets.HELD), CMFB)
    assert lines[0] == "BQSINP VSS QLEFTP i = v(VSS, QLEFTP) * (v(P1D) > 1.5 ? 1 : 1e-12)"
    assert "BQSSUP QRIGHTP QSUMP i = v(QRIGHTP, QSUMP) * (v(P2) > 1.5 ? 1 : 1e-12)" in lines
    assert "XQCSP QRIGHTP QLEFTP cap_cmim w=9u l=9u" in lines
    assert "CQWSUMP QSUMP VSS 3f" in lines
    # a capacitor between two held nets, the OTA and CMREF's switch end are all left out
    assert not [line for line in lines if "XQCVV" in line or "OTA" in line]
    assert "XQCMFB_CCP QCMC QOUTP cap_cmim w=5u l=5u" in lines
    assert "BQCMFB_SA1 QXCMFB_ADP VSS i = v(QXCMFB_ADP, VSS) * (v(P1) > 1.5 ? 1 : 1e-12)" in lines
    assert "XQCMFB_CAP QXCMFB_AGP QXCMFB_ADP cap_cmim w=3u l=3u" in lines
    with pytest.raises(NetlistError):
        loopnets.replica(["XK OUTP OUTN LATCH Y YB IBIAS RUN VDD VSS comparator"],
                         loopnets.replica_nets(loopnets.HELD), CMFB)


def test_networks_of_the_three_integrators():
    netlist = ".subckt cmfb " + " ".join(CMFB[0]) + "\n" + "\n".join(CMFB[1]) + "\n.ends\n"
    loop = loopnets.loop_network("integrator3", "loopnet3", {"SUMP": 30e-15, "CMREF": 10e-15}, netlist)
    assert loop.splitlines()[0].endswith("QOUTP QOUTN QSUMP QSUMN replica=1")
    assert "XQCYP QRIGHTP QYACP cap_cmim w=4.54u l=4.54u" in loop
    assert "CQWSUMP QSUMP VSS 3.0000e-14" in loop and "CQWCMREF" not in loop
    assert "CTP OUTP VSS 5.0000e-15" in loop and "CQTP QOUTP VSS 5.0000e-15" in loop
    assert loop.index(".if (replica == 1)") < loop.index("XQCSP") < loop.index(".endif")
    load = loopnets.load_network("integrator3", "cs3load", netlist)
    assert load.splitlines()[0].endswith("QINP QINN replica=1")
    assert "BQSINP QINP QLEFTP i = v(QINP, QLEFTP) * (v(P1D) > 1.5 ? 1 : 1e-12)" in load
    # the load's own integrating capacitors sit between held nets
    assert "XQCIP1" not in load
    assert "RSQINP QINP VSS 1e12" in load
