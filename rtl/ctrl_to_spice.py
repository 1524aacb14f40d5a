#!/usr/bin/env python3
"""Type the SPICE subcircuit of a synthesised cell of pump5v's logic from its Yosys netlist.

    python3 rtl/ctrl_to_spice.py build/ctrl/pump5v_gate.v build/ctrl/pump5v_gate.spice
    python3 rtl/ctrl_to_spice.py build/ctrl/pump5v_sup.v build/ctrl/pump5v_sup.spice

Reads the flat structural Verilog that rtl/synth.tcl writes for one module (kit cells
sky130_fd_sc_hd__* with named port connections) and writes

    .subckt pump5v_gate CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW OVQ VDD VSS
    .subckt pump5v_sup CK1 EN RUN SKW OVQ HIC READY VDD VSS

with one X line per kit cell, its pins in the kit cell's SPICE port order (read from the kit's
sky130_fd_sc_hd.spice), VPWR/VPB on VDD and VGND/VNB on VSS. It fails loudly (non-zero exit, no
output file) on anything it cannot map: an unknown module, an unknown cell, a pin left
unconnected or connected to an unknown net, a constant, an assign statement, a bus, a second
module, or a port list that is not the module's. A bus that Yosys has split into escaped bits
(wire \\count[3] ;) is written as plain nets (count_3); a split name that collides with another
net fails.
"""
import os
import re
import sys

# the cells of the logic and their SPICE port order (the order cells/pump5v.spice wires them in)
MODULES = {
    "pump5v_gate": ["CK1", "CKW", "EN", "AMP", "SKIP", "OVR", "HIC", "HOLD", "DIS", "FULL", "RUN",
                    "SKW", "OVQ"],
    "pump5v_sup": ["CK1", "EN", "RUN", "SKW", "OVQ", "HIC", "READY"],
}
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_cell_ports(path):
    """Map kit cell name -> list of its SPICE ports, from the kit's .subckt lines (with '+')."""
    ports = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            ports[words[0]] = [w for w in words[1:] if "=" not in w]
        i += 1
    if not ports:
        raise NetlistError(f"no .subckt found in {path}")
    return ports


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


IDENT = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
INST_RE = re.compile(r"^\s*(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)\s*$", re.S)
PIN_RE = re.compile(r"^\s*\.(" + IDENT + r")\s*\(\s*(.*?)\s*\)\s*$", re.S)


def plain_name(name):
    """A net or instance name usable in SPICE; escaped identifiers lose the backslash."""
    if name.startswith("\\"):
        name = name[1:]
        # one bit of a bus that splitnets split: count[3] -> count_3
        name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    if not re.fullmatch(r"[A-Za-z0-9_$.]+", name):
        raise NetlistError(f"name {name!r} cannot be written to SPICE")
    return name


def parse_netlist(text):
    """Return (module name, port names, {net}, [(cell, inst, {pin: net})])."""
    text = strip_comments(text)
    mods = re.findall(r"\bmodule\s+(" + IDENT + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(mods) != 1:
        raise NetlistError(f"expected exactly one module, found {len(mods)}")
    if len(re.findall(r"\bmodule\b", text)) != 1:
        raise NetlistError("garbled module structure")
    name, portlist, body = mods[0]
    ports = [p.strip() for p in portlist.split(",") if p.strip()]
    nets = set()
    directions = {}
    cells = []
    for stmt in body.split(";"):
        stmt = stmt.strip()
        if not stmt:
            continue
        kw = stmt.split()[0]
        if kw in ("input", "output", "inout", "wire"):
            rest = stmt[len(kw):].strip()
            if "[" in rest and not rest.startswith("\\"):
                raise NetlistError(f"bus declaration not supported: {stmt!r}")
            if kw != "wire" and rest.startswith("wire"):
                rest = rest[4:].strip()
            for n in rest.split(","):
                n = n.strip()
                if not re.fullmatch(IDENT, n):
                    raise NetlistError(f"cannot parse declaration: {stmt!r}")
                nets.add(n)
                if kw != "wire":
                    directions[n] = kw
            continue
        if kw == "assign":
            raise NetlistError(f"assign statement cannot be mapped: {stmt!r} "
                               "(have yosys insert buffers: insbuf)")
        m = INST_RE.match(stmt)
        if not m:
            raise NetlistError(f"cannot parse statement: {stmt!r}")
        cell, inst, conns = m.groups()
        pins = {}
        for c in re.split(r",(?![^()]*\))", conns):
            if not c.strip():
                raise NetlistError(f"empty connection in {inst}")
            pm = PIN_RE.match(c)
            if not pm:
                raise NetlistError(f"instance {inst}: cannot parse connection {c.strip()!r} "
                                   "(positional or garbled)")
            pin, net = pm.groups()
            if not net:
                raise NetlistError(f"instance {inst}: pin {pin} unconnected")
            if re.match(r"^\d*'[bBhHdD]|^\d+$", net):
                raise NetlistError(f"instance {inst}: pin {pin} tied to constant {net} "
                                   "(map constants to a tie cell)")
            if not re.fullmatch(IDENT, net):
                raise NetlistError(f"instance {inst}: pin {pin} on {net!r}, not a plain net")
            if pin in pins:
                raise NetlistError(f"instance {inst}: pin {pin} connected twice")
            pins[pin] = net
        cells.append((cell, inst, pins))
    for p in ports:
        if p not in directions:
            raise NetlistError(f"port {p} has no direction")
    for _, inst, pins in cells:
        for pin, net in pins.items():
            if net not in nets:
                raise NetlistError(f"instance {inst}: pin {pin} on undeclared net {net}")
    return name, ports, directions, cells


def nets_of(cells):
    return {net for _, _, pins in cells for net in pins.values()}


def to_spice(verilog_text, cell_ports, source="build/ctrl/NAME.v"):
    name, ports, directions, cells = parse_netlist(verilog_text)
    if name not in MODULES:
        raise NetlistError(f"module is {name}, expected one of {sorted(MODULES)}")
    order = MODULES[name]
    if sorted(ports) != sorted(order):
        raise NetlistError(f"ports {ports}, expected {order}")
    if not cells:
        raise NetlistError("no cell instances")
    plain = {}
    for n in sorted(nets_of(cells)):
        q = plain_name(n)
        if q in plain and plain[q] != n:
            raise NetlistError(f"nets {plain[q]!r} and {n!r} both become {q!r} in SPICE")
        plain[q] = n
    driven = set()
    out = [
        f"* {name}: GENERATED by rtl/ctrl_to_spice.py from {source}",
        f"* (Yosys netlist of rtl/{name}.sv on sky130_fd_sc_hd, rtl/synth.tcl). Do not edit:",
        "* rerun the synthesis and the script. One X line per kit cell, pins in the kit's SPICE",
        "* port order; VPWR/VPB on VDD, VGND/VNB on VSS.",
        f".subckt {name} {' '.join(order)} VDD VSS",
    ]
    for cell, inst, pins in cells:
        if not cell.startswith(PREFIX) or cell not in cell_ports:
            raise NetlistError(f"instance {inst}: unknown cell {cell}")
        spice_ports = cell_ports[cell]
        signal = [p for p in spice_ports if p not in SUPPLY]
        extra = set(pins) - set(signal)
        if extra:
            raise NetlistError(f"instance {inst}: {cell} has no pin(s) {sorted(extra)}")
        missing = [p for p in signal if p not in pins]
        # a tie cell may leave its unused HI or LO open; every other pin must be connected
        if cell.startswith(PREFIX + "conb_"):
            if not any(p in pins for p in ("HI", "LO")):
                raise NetlistError(f"instance {inst}: tie cell with no output used")
            missing = []
        if missing:
            raise NetlistError(f"instance {inst}: {cell} pin(s) {missing} unconnected")
        nodes = []
        for p in spice_ports:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif p in pins:
                nodes.append(plain_name(pins[p]))
            else:
                nodes.append(f"{plain_name(inst)}_{p}_nc")
        out.append(f"X{plain_name(inst)} {' '.join(nodes)} {cell}")
        driven.update(pins.values())
    for p in ports:
        if p not in driven:
            raise NetlistError(f"port {p} reaches no cell")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: ctrl_to_spice.py NETLIST.v OUT.spice", file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            text = f.read()
        spice = to_spice(text, read_cell_ports(kit_spice_path()), source=src)
    except (NetlistError, OSError) as e:
        print(f"ctrl_to_spice: ERROR: {e}", file=sys.stderr)
        return 1
    with open(dst, "w") as f:
        f.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
