#!/usr/bin/env python3
"""The `logic` bench: the self-checking bench of the logic around the real-number model
(benches/logic/logic_tb.sv around model/pump5v.sv, which holds rtl/pump5v_ctrl.sv).

Builds the bench with Verilator (--binary --timing, no cache) in $SIGNOFF_DIR/logic (else
build/logic), runs each case of CASES from power-up, one at a time, and prints each failed check
and case, then `failures = N` (cases that failed). Exits non-zero, printing no figure, only if it
could not run: the build fails, a case crashes, its output can't be read, or the circuit's typed
netlist ($SIGNOFF_NETLIST) has not the RTL's ports. Run from the project's root:
python3 benches/logic/logic.py [CASE ...]
"""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import netlist  # noqa: E402

# case: the model's plusargs (tt defaults otherwise; docs/design.md, "The logic")
CASES = {
    "enable": [],
    # regeneration slowed from 38 to 600 ps: decisions within about 0.6 mV of the tie land after
    # CKW and wait a period
    "near_tie": ["+tau_cmp=600"],
    # every decision lands 2.6 ns after CKC, after CKW (2.1 ns after CKC at tt)
    "late_decision": ["+t0_cmp=2600"],
    # a load that slows the start past 188 periods (the slowest legal start, ss_cold)
    "slow_start": ["+start_iload=START_ILOAD"],
    "short_enable": [],
    "short_three": [],
    "open_divider": [],
    "divider_opens": [],
    "ovr_ready": [],
    "ckc_stuck": [],
    "vref_zero": [],
    "vref_high": [],
    "ready": [],
    "full_enable": [],
    # 5 to 150 uA: past what the floor carries at tt (no FULL at a 50 uA step; FULL from 150 uA),
    # within what full swing carries
    "full_step": ["+step_iload=1.5e-4"],
    "full_hiccup": [],
    "amp_toggle": [],
}
# 280 uA at tt: the first SKIP 258 periods after enable (218 at 270 uA, 410 at 300 uA), between
# the slowest legal start (188) and the limit (512)
START_ILOAD = "2.8e-4"
SOURCES = ["benches/logic/logic_tb.sv", "model/pump5v.sv", "rtl/pump5v_gate.sv", "rtl/pump5v_sup.sv",
           "rtl/pump5v_ctrl.sv"]


class BenchError(Exception):
    """A bench that could not run or whose output can't be read."""


def parse_case(name, text):
    """(passed, failed check lines) from one case's output."""
    verdicts = re.findall(r"^case (\S+): (pass|FAIL)\s*$", text, re.M)
    if len(verdicts) != 1 or verdicts[0][0] != name:
        raise BenchError("case %s: expected one verdict line for it, found %s" % (name, verdicts))
    checks = re.findall(r"^check (\S+): (ok|FAIL)(.*)$", text, re.M)
    if not checks:
        raise BenchError("case %s: no check printed" % name)
    failed = ["%s:%s" % (c, rest.rstrip()) for c, v, rest in checks if v == "FAIL"]
    passed = verdicts[0][1] == "pass"
    if passed != (not failed):
        raise BenchError("case %s: verdict %s disagrees with its checks" % (name, verdicts[0][1]))
    return passed, failed


def build(work):
    obj = os.path.join(work, "obj")
    shutil.rmtree(obj, ignore_errors=True)
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint",
           "-Wno-style", "--top-module", "logic_tb", "-Mdir", obj, "-o", "logic_tb",
           "-CFLAGS", "-O1"] + SOURCES
    env = dict(os.environ, CCACHE_DISABLE="1", OBJCACHE="")
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env)
    with open(os.path.join(work, "build.log"), "w") as fh:
        fh.write(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError("verilator failed:\n" + proc.stdout[-3000:] + proc.stderr[-3000:])
    return os.path.join(obj, "logic_tb")


def main(argv):
    netlist.logic_from_env()
    names = argv or list(CASES)
    for n in names:
        if n not in CASES:
            raise BenchError("unknown case %s" % n)
    work = os.path.abspath(os.path.join(os.environ.get("SIGNOFF_DIR") or "build", "logic"))
    os.makedirs(work, exist_ok=True)
    binary = build(work)
    failed_cases = []
    for n in names:
        args = [a.replace("START_ILOAD", START_ILOAD) for a in CASES[n]]
        proc = subprocess.run([binary, "+case=" + n] + args, capture_output=True, text=True)
        with open(os.path.join(work, n + ".log"), "w") as fh:
            fh.write(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise BenchError("case %s crashed (exit %d):\n%s"
                             % (n, proc.returncode, (proc.stdout + proc.stderr)[-2000:]))
        passed, failed = parse_case(n, proc.stdout)
        if not passed:
            failed_cases.append(n)
            print("failed case %s: %s" % (n, "; ".join(failed)))
    print("failures = %d" % len(failed_cases))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, netlist.NetlistError, OSError) as exc:
        print("logic.py: %s" % exc, file=sys.stderr)
        sys.exit(1)
