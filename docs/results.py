"""Type the README's table of results from a sign-off run.

    python3 docs/results.py "RUN NAME"   (after `make signoff`)

Reads signoff's tables of the last whole run of each configuration (build/signoff/NAME/spec/
table.md for pump5v, pump5v_core, pump5v_cmp and pump5v_div) and the project's pending list
(signoff/pending), and rewrites the block between the results markers of README.md: one line per
row with its limit, worst figure, unit, where it was worst, the netlist its bench simulates, and
its state as signoff printed it, the model against the transistors open-loop at the regulator's
floor (the model bench's and the open bench's run folders), and the names of the pending rows.
The netlist is read from the bench's deck and its configuration: the drawn blocks (core, comparator, divider) that the deck
holds (all of them where it includes the top, cells/pump5v.spice, or the loop's harness) and that
the configuration names a layout for are extracted, the other blocks schematics. signoff's own
state says "on the schematic" while any block of a run is a schematic. It fails if a table or a
marker is missing, a row of a table has an unexpected shape, or a row's bench can't be found.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "build" / "signoff" / "pump5v" / "spec" / "table.md"
BLOCK_TABLES = [ROOT / "build" / "signoff" / n / "spec" / "table.md"
                for n in ("pump5v_core", "pump5v_cmp", "pump5v_div")]
# each configuration with the locked limits it includes
CONFIG_SETS = [[ROOT / "signoff" / n for n in names] for names in (
    ("pump5v.limits.toml", "pump5v.toml"), ("pump5v_core.limits.toml", "pump5v_core.toml"),
    ("pump5v_cmp.limits.toml", "pump5v_cmp.toml"), ("pump5v_div.toml",))]
DRAWN = {"pump5v_core": "core", "pump5v_cmp": "comparator", "pump5v_div": "divider"}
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


def deck_netlist(deck_text, drawn):
    """What a deck simulates: the drawn blocks it holds that its configuration names a layout for
    (drawn), extracted, or schematics only. A deck that includes the top or the loop's harness
    holds every block."""
    lines = "\n".join(l for l in deck_text.splitlines() if not l.lstrip().startswith("*"))
    whole = re.search(r"cells/pump5v\.spice|benches/loop_dut\.inc", lines)
    used = [DRAWN[b] for b in DRAWN if b in drawn and (whole or re.search(rf"\b{b}\b", lines))]
    if not used:
        return "schematic"
    return "extracted " + ", ".join(used) + "; other blocks schematic"


# what each command bench simulates (signoff/pump5v.toml)
COMMAND_NETLIST = {
    "model": "model, its parameters from block runs on the extracted core, comparator and divider; transistors extracted as the loop's",
    "model_loop": "model, its parameters from block runs on the extracted core, comparator and divider",
    "logic": "RTL inside the model",
    "reset": "RTL",
    "flow": "routed logic",
}


def netlists():
    """{row's about text: netlist words} from the configurations' rows, benches, cells and decks."""
    out = {}
    for files in CONFIG_SETS:
        specs, decks, drawn = [], {}, set()
        for c in files:
            cfg = tomllib.loads(c.read_text())
            specs += cfg.get("spec", [])
            for b in cfg.get("bench", []):
                decks[b["name"]] = b.get("deck")
            drawn |= {cell["name"] for cell in cfg.get("cell", []) if "layout" in cell}
        for sp in specs:
            bench = sp["figure"].split(".")[0]
            deck = decks.get(bench)
            if bench not in decks:
                out[sp["about"]] = "not built"
            elif deck is None:
                out[sp["about"]] = COMMAND_NETLIST.get(bench, "command")
            else:
                out[sp["about"]] = deck_netlist((ROOT / deck).read_text(), drawn)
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


def figure_in(path, name):
    """The number printed as 'name = number' in a bench's log, or None where there is none."""
    if not path.is_file():
        return None
    m = re.search(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.M)
    return float(m.group(1)) if m else None


def floor_error_line():
    """The model against the transistors open-loop at the floor, 50 uA: the model bench's
    vout_model_floor beside the open bench's own run at full = 0 (the same deck), by corner."""
    spec = TABLE.parent
    parts, missing = [], []
    for corner in ("tt", "ss_cold", "ff_hot"):
        model = figure_in(spec / "model" / corner / "command.log", "vout_model_floor")
        drift = figure_in(spec / "model" / corner / "command.log", "vout_model_floor_drift_mv_us")
        runs = sorted((spec / "open").glob(f"{corner}_full_0*"))
        tr = figure_in(runs[0] / "post.log", "vout") if runs else None
        tr_drift = figure_in(runs[0] / "post.log", "vout_drift_mv_us") if runs else None
        if None in (model, drift, tr, tr_drift):
            missing.append(corner)
            continue
        pct = abs(model - tr) / tr * 100.0
        note = "" if max(abs(drift), abs(tr_drift)) <= 5.0 else ", a side drifting more than 5 mV/us"
        parts.append(f"{pct:.2f} % at {corner} (model {model:.3f} V, transistors {tr:.3f} V{note})")
    if missing:
        raise SystemExit(f"no floor figures of the model or the open bench at {', '.join(missing)}")
    return ("The model against the transistors open-loop at 50 uA at the regulator's floor "
            "(`open_floor_error_pct`, no row, target 3 %; the model bench's `vout_model_floor` "
            "beside the `open` bench's run at the floor): " + "; ".join(parts) + ".")


def pending_keys():
    """The keys of signoff/pending, comment lines left out."""
    return [line.split()[0] for line in PENDING.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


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
    nets = netlists()
    lines = [BEGIN,
             f"Typed by docs/results.py from signoff's tables of {run}. Worst: the worst figure over "
             "the row's corners, loads and samples; Where: the corner (and load) where it was worst; "
             "Netlist: what the row's bench simulates (signoff's State says \"on the schematic\" "
             "while any block of a run is a schematic).",
             "",
             "| Row | Limit | Worst | Unit | Where | Netlist | State |",
             "|---|---|---|---|---|---|---|"]
    for table in [TABLE] + BLOCK_TABLES:
        if not table.is_file():
            raise SystemExit(f"no {table}: run `make signoff` first")
        for r in rows(table.read_text()):
            if r["Row"] not in nets:
                raise SystemExit(f"{table}: row {r['Row']!r} is in no configuration")
            lines.append(f"| {r['Row']} | {r['Limit']} | {r['Worst']} | {r['Unit']} | {r['Where']} | "
                         f"{nets[r['Row']]} | {r['Status']} |")
    lines.append("")
    lines.append(floor_error_line())
    lines.append("")
    if pend:
        lines.append("A missed row is pending: " + ", ".join(sorted(pend)) + " (signoff/pending "
                     "holds each one's best figure and reason, and every CI run prints the list).")
    else:
        families = sorted({k.split(":", 1)[0] for k in pending_keys() if ":" in k})
        lines.append("No row of the sign-off is pending; signoff/pending (which every CI run "
                     "prints) lists what is still not met outside the rows, under the keys "
                     + ", ".join(f"`{f}:`" for f in families) + ".")
    lines.append(END)
    new = text[:text.index(BEGIN)] + "\n".join(lines) + text[text.index(END) + len(END):]
    README.write_text(new)


if __name__ == "__main__":
    main(sys.argv)
