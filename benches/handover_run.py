#!/usr/bin/env python3
"""Handover bench on the netlist that sign-off simulates"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "handover.sp"
LEGS = (0, 1, 2)
NODES = {"in": "NIN", "cal": "NCAL", "out": "NOUT"}
PFET = "msky130_fd_pr__pfet_g5v0d10v5"


class BenchError(Exception):
    pass


def subcircuit(netlist, name):
    """Device lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in netlist.splitlines():
        line = raw.strip()
        if re.match(rf"\.subckt\s+{name}\b", line, re.I):
            inside = True
        elif inside and re.match(r"\.ends\b", line, re.I):
            return lines
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    raise BenchError(f"the netlist has no complete subcircuit {name}")


def switch_probes(netlist):
    """For each switch of legs 0 to 2, the drain currents of its devices.

    A drawn switch is extracted as one device per finger, and Magic may take either end of a finger as its drain.
    ngspice gives a BSIM4 device's id in the direction that it conducts, whichever end is named the drain,
    so the fingers add with one sign.
    """
    probes = {}
    devices = [line.split() for line in subcircuit(netlist, "leg_array") if line[0] in "xXmM"]
    for leg in LEGS:
        drain = f"d{leg}"
        for switch, node in NODES.items():
            terms = []
            for words in devices:
                if len(words) < 6 or "pfet" not in words[5].lower():
                    continue
                if {words[1].lower(), words[3].lower()} != {drain, node.lower()}:
                    continue
                terms.append(f"@m.xarr.{words[0].lower()}.{PFET}[id]")
            if not terms:
                raise BenchError(f"no device joins {drain} and {node} in leg_array")
            probes[f"{switch}{leg}"] = terms
    return probes


def fill_switches(template, probes, more_saves=""):
    """The handover deck with the switch probes saved and their currents defined."""
    saves = " ".join(term for terms in probes.values() for term in terms)
    currents = "\n".join(f"let i_sw_{name} = {' + '.join(terms)}" for name, terms in probes.items())
    for marker in ("* SWITCH SAVES", "* SWITCH CURRENTS"):
        if template.count(marker) != 1:
            raise BenchError(f"the handover deck must hold the line '{marker}' once")
    return template.replace("* SWITCH SAVES", f"+ {saves} {more_saves}".rstrip()).replace("* SWITCH CURRENTS", currents)


def deck_text(template, probes, root, params):
    """The handover deck with the switch currents filled in and the corner's parameters last."""
    body = fill_switches(template, probes).replace("$ROOT", str(root))
    body = re.sub(r"(?im)^\.end\s*$", "", body).rstrip("\n")
    title, rest = body.split("\n", 1)
    lines = [title, f".include {params['header']}", f".include {params['netlist']}", rest]
    lines += [f".param {name}={value}" for name, value in params["values"].items()]
    return "\n".join(lines) + "\n.end\n"


def simulate(deck, folder):
    path = folder / "handover_run.sp"
    path.write_text(deck)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / "handover_run.log").write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*Error\b", line) or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed: {errors[:2] or done.returncode}")
    return text


def main():
    environment = os.environ
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not environment.get(name):
            raise BenchError(f"{name} is not set")
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
    values = {"vdd": environment["SIGNOFF_VDD"], "vddl": environment.get("SIGNOFF_VDDL", "1.8")}
    if environment.get("SIGNOFF_HIRANGE"):
        values["hirange"] = environment["SIGNOFF_HIRANGE"]
    print("handover: finding the drain switches of legs 0 to 2", file=sys.stderr)
    params = {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"], "values": values}
    deck = deck_text(DECK.read_text(), switch_probes(netlist), ROOT, params)
    print("handover: running ngspice", file=sys.stderr)
    text = simulate(deck, Path(environment["SIGNOFF_DIR"]))
    for line in text.splitlines():
        if re.match(r"\s*\w+\s*=\s*\S", line) and not re.search(r"\b(from|at|targ|trig)\s*=", line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"handover: {error}", file=sys.stderr)
        sys.exit(1)
