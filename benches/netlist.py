"""What the logic's command benches (reset, logic, flow) read from the netlist that signoff hands
them ($SIGNOFF_NETLIST): the ports of the logic's two cells and the flops in them, so that a bench
of the RTL fails when the circuit's typed netlists no longer match what it ran."""
import os
import re

# the logic's cells (rtl/pump5v_gate.sv, rtl/pump5v_sup.sv, wired by rtl/pump5v_ctrl.sv) with
# their ports in the typed netlist's order, the supplies that rtl/ctrl_to_spice.py adds last
LOGIC_CELLS = {
    "pump5v_gate": ["CK1", "CKW", "EN", "AMP", "SKIP", "OVR", "HIC", "HOLD", "DIS", "FULL", "RUN",
                    "SKW", "OVQ", "VDD", "VSS"],
    "pump5v_sup": ["CK1", "EN", "RUN", "SKW", "OVQ", "HIC", "READY", "VDD", "VSS"],
}


class NetlistError(Exception):
    """A netlist that is missing or doesn't hold what a bench needs."""


def _lines(text):
    """SPICE lines with comments dropped and '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """(ports, body lines) of subcircuit NAME; one definition only."""
    found = []
    lines = _lines(text)
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            body = []
            for inner in lines[i + 1:]:
                if inner.split()[0].lower() == ".ends":
                    break
                body.append(inner)
            else:
                raise NetlistError("subckt %s has no .ends" % name)
            ports = [w for w in words[2:] if "=" not in w]
            found.append((ports, body))
    if len(found) != 1:
        raise NetlistError("expected one subckt %s, found %d" % (name, len(found)))
    return found[0]


def flop_count(body):
    """Kit flip-flops (sky130_fd_sc_hd__df*) instantiated in a subcircuit's body."""
    n = 0
    for line in body:
        words = line.split()
        if words[0][0] in "xX" and re.match(r"sky130_fd_sc_hd__df", words[-1]):
            n += 1
    return n


def logic_from_env():
    """({cell: ports}, flops in all) of the logic's cells in $SIGNOFF_NETLIST, each cell's ports
    checked against LOGIC_CELLS."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise NetlistError("SIGNOFF_NETLIST is not set")
    with open(path) as fh:
        text = fh.read()
    ports, flops = {}, 0
    for name, want in LOGIC_CELLS.items():
        got, body = subckt(text, name)
        if got != want:
            raise NetlistError("%s's ports are %s, expected %s" % (name, got, want))
        ports[name] = got
        flops += flop_count(body)
    return ports, flops
