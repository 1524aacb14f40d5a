#!/usr/bin/env python3
"""The `reset` bench: pump5v_ctrl's RTL from power-up in Icarus (benches/reset/reset_tb.sv), EN low
for two CK1 periods, then the outputs and register bits still X or Z.

Compiles and runs in $SIGNOFF_DIR (else build/reset) and prints `unknown_outputs = N`. Exits
non-zero, printing no figure, if the simulation does not run, its output can't be read, or the
circuit's typed netlist ($SIGNOFF_NETLIST) has not the RTL's ports or has a flop that the test
does not check. Run from the project's root: python3 benches/reset/reset.py
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import netlist  # noqa: E402


OUTPUTS = 4   # HOLD, DIS, FULL, READY


class ResetError(Exception):
    """A run that failed or an output that can't be read."""


def parse(text):
    """(unknown outputs and bits, register bits checked) from reset_tb's output."""
    unknown = re.findall(r"^unknown_outputs = (\d+)\s*$", text, re.M)
    checked = re.findall(r"^register bits checked: (\d+)\s*$", text, re.M)
    bits = re.findall(r"^bit \S+ = (\S+)\s*$", text, re.M)
    if len(unknown) != 1 or len(checked) != 1:
        raise ResetError("expected one unknown_outputs line and one count of bits checked")
    n, regs = int(unknown[0]), int(checked[0])
    if len(bits) != regs + OUTPUTS:
        raise ResetError("%d bits printed, %d expected (%d outputs and %d register bits)"
                         % (len(bits), regs + OUTPUTS, OUTPUTS, regs))
    if any(b not in ("0", "1", "x", "z", "X", "Z") for b in bits):
        raise ResetError("a bit that is not 0, 1, x or z")
    if n != sum(b in ("x", "z", "X", "Z") for b in bits):
        raise ResetError("unknown_outputs does not count the bits printed")
    return n, regs


def main():
    _, flops = netlist.logic_from_env()
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR") or "build", "reset"))
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "reset_tb.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-o", vvp, "benches/reset/reset_tb.sv",
                           "rtl/pump5v_gate.sv", "rtl/pump5v_sup.sv", "rtl/pump5v_ctrl.sv"],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise ResetError("iverilog failed:\n" + comp.stdout + comp.stderr)
    sim = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True)
    with open(os.path.join(work, "reset_tb.log"), "w") as fh:
        fh.write(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise ResetError("vvp failed (exit %d):\n%s" % (sim.returncode, sim.stdout + sim.stderr))
    n, regs = parse(sim.stdout)
    if regs != flops:
        raise ResetError("the test checks %d register bits, the typed netlist has %d flops"
                         % (regs, flops))
    print("unknown_outputs = %d" % n)


if __name__ == "__main__":
    try:
        main()
    except (ResetError, netlist.NetlistError, OSError) as exc:
        print("reset.py: %s" % exc, file=sys.stderr)
        sys.exit(1)
