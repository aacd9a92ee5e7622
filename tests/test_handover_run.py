"""Tests of the handover bench's switch probes"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import handover_run  # noqa: E402

PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def netlist(skip=None):
    lines = [".subckt leg_array VDD VSS G NIN NOUT NCAL", f"X0 d0 G S0 VDD {PFET} w=20 l=4"]
    count = 1
    for leg in range(3):
        for node in ("NIN", "NCAL", "NOUT"):
            if (leg, node) == skip:
                continue
            lines.append(f"X{count} {node} GX d{leg} VDD {PFET} w=10 l=0.5")
            lines.append(f"X{count + 1} d{leg} GX\n+ {node} VDD {PFET} w=10 l=0.5")
            count += 2
    lines += [f"X{count} d1 G NIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5", ".ends"]
    return "\n".join(lines)


def test_both_fingers_in_either_orientation():
    print("checking that a switch gathers both of its fingers")
    probes = handover_run.switch_probes(netlist())
    assert probes["in0"] == [f"@m.xarr.x1.m{PFET}[id]", f"@m.xarr.x2.m{PFET}[id]"]
    assert probes["out2"] == [f"@m.xarr.x17.m{PFET}[id]", f"@m.xarr.x18.m{PFET}[id]"]
    assert len(probes) == 9
    assert all(len(terms) == 2 for terms in probes.values())


def test_leg_pfet_and_nmos_are_not_switches():
    print("checking that the leg device and an NMOS are left out")
    probes = handover_run.switch_probes(netlist())
    assert not any(".x0." in term or ".x19." in term for terms in probes.values() for term in terms)


def test_missing_switch_fails():
    print("checking that a missing switch fails")
    with pytest.raises(handover_run.BenchError, match="d1 and NCAL"):
        handover_run.switch_probes(netlist(skip=(1, "NCAL")))


def test_missing_subcircuit_fails():
    print("checking that a netlist without leg_array fails")
    with pytest.raises(handover_run.BenchError):
        handover_run.switch_probes(".subckt other A B\nX1 A B C D model\n.ends")
    with pytest.raises(handover_run.BenchError):
        handover_run.switch_probes(netlist().replace(".ends", ""))


def test_deck_fills_markers_and_puts_parameters_last():
    print("checking the written deck")
    template = "title line\n.param hirange=1\nsave v(a)\n* SWITCH SAVES\ntran 1n 10n\n* SWITCH CURRENTS\n.include $ROOT/x.spice\n.end\n"
    probes = {"in0": ["@a[id]", "@b[id]"]}
    params = {"header": "h.spice", "netlist": "n.spice", "values": {"vdd": "5.5", "hirange": "0"}}
    deck = handover_run.deck_text(template, probes, Path("/root/dir"), params)
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [".include h.spice", ".include n.spice"]
    assert "+ @a[id] @b[id]" in lines
    assert "let i_sw_in0 = @a[id] + @b[id]" in lines
    assert ".include /root/dir/x.spice" in lines
    assert lines[-3:] == [".param vdd=5.5", ".param hirange=0", ".end"]


def test_deck_without_marker_fails():
    print("checking that a deck without its markers fails")
    with pytest.raises(handover_run.BenchError, match="SWITCH CURRENTS"):
        handover_run.deck_text("t\n* SWITCH SAVES\n.end\n", {}, Path("/"), {"header": "h", "netlist": "n", "values": {}})
