"""Type the table of the two modes in docs/pump5v.md from a sign-off run's values.csv.

    python3 docs/modes.py VALUES_CSV "RUN NAME"

Rewrites the block between the modes markers of docs/pump5v.md: for each corner, the regulated
mean at 0 and 50 uA and the ripple at 50 uA with AMP = 1 (rows regulate and ripple), at 50 uA with AMP = 0
(rows regulate_bypass and ripple_bypass), the regulator's floor (row amp_floor), its sag (row
vddp_sag), its phase margin (row amp_phase_margin) and the open-loop output at the floor (row
open_floor). A missing figure fails.
"""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "docs" / "pump5v.md"
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN, END = "<!-- modes:begin -->", "<!-- modes:end -->"


def read(path):
    """{(row, corner, iload, amp): value} from values.csv, samples left out."""
    out = {}
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            where = r["where"].split()
            if not where or "sample" in r["where"]:
                continue
            corner = where[0]
            kv = dict(re.findall(r"(\w+)=(\S+)", r["where"]))
            iload = float(kv.get("iload", "nan"))
            amp = float(kv.get("amp", "1"))
            out[(r["row"], corner, iload, amp)] = float(r["value"])
    return out


def get(v, row, corner, iload=float("nan"), amp=1.0):
    for (r, c, i, a), x in v.items():
        if r == row and c == corner and a == amp and (i == iload or (i != i and iload != iload)):
            return x
    raise SystemExit(f"modes: no figure for row {row} at {corner}, iload {iload}, amp {amp}")


def table(v, run):
    lines = [f"Typed by docs/modes.py from the values of {run}; do not edit by hand.", "",
             "| Corner | AMP = 1, 0 uA: mean | AMP = 1, 50 uA: mean, ripple | AMP = 0, 50 uA: mean, ripple "
             "| VDDP floor, frozen | VDDP sag | Regulator's phase margin | Open-loop output at the floor, 50 uA |",
             "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        m0 = get(v, "regulate", c, 0.0)
        m50 = get(v, "regulate", c, 5e-5)
        r50 = get(v, "ripple", c, 5e-5)
        mb = get(v, "regulate_bypass", c, 5e-5, 0.0)
        rb = get(v, "ripple_bypass", c, 5e-5, 0.0)
        floor = get(v, "amp_floor", c)
        sag = get(v, "vddp_sag", c)
        pm = get(v, "amp_phase_margin", c)
        vo = get(v, "open_floor", c, 5e-5)
        lines.append(f"| {c} | {m0:.3f} V | {m50:.3f} V, {r50 * 1e3:.0f} mV | {mb:.3f} V, "
                     f"{rb * 1e3:.0f} mV | {floor:.3f} V | {sag * 1e3:.0f} mV | {pm:.1f} deg | {vo:.2f} V |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    v = read(argv[0])
    text = SHEET.read_text()
    a, b = text.index(BEGIN), text.index(END)
    text = text[:a + len(BEGIN)] + "\n" + table(v, argv[1]) + "\n" + text[b:]
    SHEET.write_text(text)
    print(f"wrote the modes table of {SHEET.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
