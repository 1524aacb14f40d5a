"""Type the README's table of results from a sign-off run.

    python3 docs/results.py "RUN NAME"   (after `make signoff`)

Reads signoff's table of the last whole run (build/signoff/pump5v/spec/table.md) and the
project's pending list (signoff/pending), and rewrites the block between the results markers of
README.md: one line per row with its limit, worst figure, unit, where it was worst, and its state
as signoff printed it, and the names of the pending rows. It fails if
the table or a marker is missing, or a row of the table has an unexpected shape.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "signoff" / "pump5v" / "spec" / "table.md"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def pending_rows():
    """Names of the rows that signoff/pending lists (keys pump5v:spec:ROW)."""
    out = []
    for line in PENDING.read_text().splitlines():
        m = re.match(r"pump5v:spec:(\w+)\s", line.strip() + " ")
        if m:
            out.append(m.group(1))
    return out


def rows(table_text):
    lines = [l for l in table_text.splitlines() if l.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"{TABLE}: no rows")
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    want = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if head != want:
        raise SystemExit(f"{TABLE}: unexpected header {head}")
    out = []
    for l in lines[2:]:
        cells = [c.strip() for c in l.strip("|").split("|")]
        if len(cells) != len(want):
            raise SystemExit(f"{TABLE}: garbled row {l!r}")
        out.append(dict(zip(want, cells)))
    return out


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    run = argv[1]
    if not TABLE.is_file():
        raise SystemExit(f"no {TABLE}: run `make signoff` first")
    text = README.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("README.md has no results markers")
    pend = pending_rows()
    lines = [BEGIN,
             f"Typed by docs/results.py from signoff's table of {run}. Worst: the worst figure over "
             "the row's corners, loads and samples; Where: the corner (and load) where it was worst.",
             "",
             "| Row | Limit | Worst | Unit | Where | State |",
             "|---|---|---|---|---|---|"]
    for r in rows(TABLE.read_text()):
        lines.append(f"| {r['Row']} | {r['Limit']} | {r['Worst']} | {r['Unit']} | {r['Where']} | "
                     f"{r['Status']} |")
    lines.append("")
    lines.append("A missed row is pending: " + ", ".join(sorted(pend)) + " (signoff/pending holds "
                 "each one's best figure and reason, and every CI run prints the list).")
    lines.append(END)
    new = text[:text.index(BEGIN)] + "\n".join(lines) + text[text.index(END) + len(END):]
    README.write_text(new)


if __name__ == "__main__":
    main(sys.argv)
