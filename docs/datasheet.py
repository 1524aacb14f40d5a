"""Type the datasheet's table of figures and its pending list (docs/pump5v.md).

    python3 docs/datasheet.py "RUN NAME" [VALUES.csv ...]

Reads the rows of the configurations (signoff/*.toml: name, about, figure, limits, unit,
stretch) and the figures that signoff wrote to values.csv (one line per row and place: row,
where, value, unit, netlist), by default those of a whole sign-off run of each configuration
(build/signoff/NAME/spec/values.csv of pump5v, pump5v_core, pump5v_cmp and pump5v_div); any
`signoff sim` folders' values.csv may be given instead. For each row and load it types the least,
the typical (tt, no mismatch) and the greatest figure over the corners, with where the least and
greatest fell; a row with mismatch samples gives their least, mean and greatest. Each line says
what the row's bench simulates (extracted core, schematic, the model, or not built) as
docs/results.py reads it from the bench's deck. It also types signoff/pending, each line as the
file holds it, with the date of the file's last commit. It rewrites the blocks between the
figures and pending markers of docs/pump5v.md, and fails if a file or marker is missing, a
values.csv line is garbled, or a figure names a row no configuration holds.
"""
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "docs"))
import results  # noqa: E402

SHEET = ROOT / "docs" / "pump5v.md"
DEFAULT_VALUES = [ROOT / "build" / "signoff" / n / "spec" / "values.csv"
                  for n in ("pump5v", "pump5v_core", "pump5v_cmp", "pump5v_div")]
FIG_BEGIN, FIG_END = "<!-- figures:begin -->", "<!-- figures:end -->"
PEND_BEGIN, PEND_END = "<!-- pending:begin -->", "<!-- pending:end -->"
# a row's other parameters (amp, full) are fixed by the row itself, so they are read past
WHERE = re.compile(r"^(?P<corner>\w+)(?: (?:amp|full)=[-+0-9.eE]+)*(?: iload=(?P<iload>[-+0-9.eE]+))?"
                   r"(?: sample (?P<sample>\d+)|, (?P<stat>[\w/]+ of \d+ samples))?$")


class SheetError(Exception):
    pass


def spec_rows():
    """The configurations' rows in order: name, about, bench, limits, unit, stretch, netlist."""
    nets = results.netlists()
    out = []
    for c in [f for files in results.CONFIG_SETS for f in files]:
        for sp in tomllib.loads(c.read_text()).get("spec", []):
            out.append({"name": sp["name"], "about": sp["about"], "bench": sp["figure"].split(".")[0],
                        "min": sp.get("min"), "max": sp.get("max"), "unit": sp.get("unit", ""),
                        "stretch": sp.get("stretch", False), "samples": sp.get("samples"),
                        "statistic": sp.get("statistic"), "netlist": netlist_word(nets[sp["about"]]),
                        "corners": sp.get("corners"), "iloads": iloads(sp.get("at", {}))})
    return out


def iloads(at):
    """The loads a row names (in A), or None for a row without a load."""
    il = at.get("iload")
    if il is None:
        return None
    return [float(x) for x in (il if isinstance(il, list) else [il])]


def keeps(row, corner, il):
    """Whether a figure at this corner and load belongs to the row as the row names them (a sweep
    made for a curve also leaves figures at other loads and corners)."""
    if row.get("corners") and corner not in row["corners"]:
        return False
    if row.get("iloads") is not None and il is not None:
        return any(abs(il - x) <= 1e-12 for x in row["iloads"])
    return True


def netlist_word(words):
    """Short form of docs/results.py's netlist words for the datasheet."""
    if words.startswith("extracted"):
        return "extracted"
    if words.startswith("model"):
        return "model"
    return words


def parse_where(where):
    """(corner, iload in A or None, sample number or None, statistic or None) of a values.csv
    place: "tt iload=5e-05", "ss_cold iload=0 sample 2", "tt, sigma of 30 samples"."""
    m = WHERE.match(where.strip())
    if not m:
        raise SheetError(f"values.csv: unread place {where!r}")
    il = m.group("iload")
    sm = m.group("sample")
    return (m.group("corner"), None if il is None else float(il), None if sm is None else int(sm),
            m.group("stat"))


def read_values(text, name="values.csv"):
    """[(row, corner, iload, sample, statistic, value)] from one values.csv."""
    rd = csv.DictReader(text.splitlines())
    if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
        raise SheetError(f"{name}: unexpected header {rd.fieldnames}")
    out = []
    for r in rd:
        try:
            v = float(r["value"])
        except (TypeError, ValueError):
            raise SheetError(f"{name}: garbled line {r}") from None
        out.append((r["row"], *parse_where(r["where"]), v))
    return out


def first_of_each(values):
    """One figure a row and place: the first given (runs that repeat a place, such as a mismatch
    run that also runs the nominal rows, add nothing)."""
    seen, out = set(), []
    for v in values:
        if v[:5] not in seen:
            seen.add(v[:5])
            out.append(v)
    return out


def fmt(v):
    if v is None:
        return ""
    a = abs(v)
    if a != 0 and (a >= 1000 or a < 0.01):
        return f"{v:.3g}"
    return f"{v:.4g}"


def limit_text(row):
    lo, hi = row["min"], row["max"]
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    if lo is not None:
        return f">= {fmt(lo)}"
    if hi is not None:
        return f"<= {fmt(hi)}"
    return ""


def corner_order(c):
    """The CI corners first, in the limits' order, then any other by name."""
    ci = ["tt", "ss_cold", "ff_hot"]
    return (ci.index(c), "") if c in ci else (len(ci), c)


def summarise(values):
    """Per (row, iload): least, typical, greatest over the corners; for samples, least, mean,
    greatest over them. Each entry: min, min_at, typ, max, max_at, n, sampled."""
    groups = {}
    for row, corner, il, sm, stat, v in values:
        groups.setdefault((row, il), []).append((corner, sm, v, stat))
    out = {}
    for key, pts in groups.items():
        samp = [p for p in pts if p[1] is not None]
        nom = [p for p in pts if p[1] is None]
        use = samp if samp else nom
        lo = min(use, key=lambda p: p[2])
        hi = max(use, key=lambda p: p[2])
        if samp:
            typ = sum(p[2] for p in samp) / len(samp)
        else:
            tts = [p[2] for p in nom if p[0] == "tt"]
            typ = tts[0] if tts else None
        stats = sorted({p[3] for p in use if p[3]})
        place = (lambda p: p[0] + (f" sample {p[1]}" if p[1] is not None else ""))
        out[key] = {"min": lo[2], "min_at": place(lo), "typ": typ, "max": hi[2], "max_at": place(hi),
                    "n": len(use), "sampled": bool(samp),
                    "corners": sorted({p[0] for p in use}, key=corner_order), "stats": stats}
    return out


def load_text(il):
    return "" if il is None else f"{il * 1e6:g} uA"


def figures_block(run, rows, summary):
    known = {r["name"] for r in rows}
    for (row, _il) in summary:
        if row not in known:
            raise SheetError(f"values: row {row!r} is in no configuration")
    lines = [FIG_BEGIN,
             f"Typed by docs/datasheet.py from {run}. Min and Max: the least and greatest figure over "
             "the corners the row names (and their place); Typ: the figure at tt without mismatch; for a "
             "row with mismatch samples, Min, Typ and Max are the samples' least, mean and greatest. "
             "Netlist: what the row's bench simulates (extracted: the drawn blocks that it holds, of "
             "the core, the comparator and the divider, extracted with capacitance, the other blocks "
             "schematics).",
             "",
             "| Figure | Load | Min | Typ | Max | Unit | Limit | Netlist | Bench, corners |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        keys = sorted([k for k in summary if k[0] == r["name"]], key=lambda k: (k[1] is None, k[1] or 0))
        about = r["about"] + (" (stretch)" if r["stretch"] and "stretch" not in r["about"] else "")
        if not keys:
            state = "not built" if r["netlist"] == "not built" else "not in this run"
            lines.append(f"| {about} |  |  |  |  | {r['unit']} | {limit_text(r)} | {r['netlist']} | "
                         f"{r['bench']}: {state} |")
            continue
        for k in keys:
            s = summary[k]
            if s["n"] > 1 and s["min"] == s["max"]:
                mn = mx = f"{fmt(s['min'])} (all)"
            else:
                mn = f"{fmt(s['min'])} ({s['min_at']})" if s["n"] > 1 else fmt(s["min"])
                mx = f"{fmt(s['max'])} ({s['max_at']})" if s["n"] > 1 else fmt(s["max"])
            where = (f"{r['bench']}, " + " ".join(s["corners"]) + f", {s['n']} samples in all" if s["sampled"]
                     else f"{r['bench']}, " + " ".join(s["corners"]))
            if s["stats"]:
                where += ", " + ", ".join(s["stats"])
            lines.append(f"| {about} | {load_text(k[1])} | {mn} | {fmt(s['typ'])} | {mx} | {r['unit']} | "
                         f"{limit_text(r)} | {r['netlist']} | {where} |")
    lines.append(FIG_END)
    return "\n".join(lines)


def pending_block(text, dated):
    keys = [ln.split()[0] for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]
    own = sorted({k.split(":", 1)[0] for k in keys if ":" in k and not k.startswith("pump5v")})
    lines = [PEND_BEGIN,
             f"Typed by docs/datasheet.py from signoff/pending ({dated}); keys with a colon are rows of "
             f"the sign-off (NAME:spec:ROW) or the project's own ({', '.join(own)}), those without "
             "one parts not built yet.",
             "",
             "| Key | Reason |",
             "|---|---|"]
    n = 0
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        if len(parts) != 2:
            raise SheetError(f"signoff/pending: a line without a reason: {s!r}")
        lines.append(f"| {parts[0]} | {parts[1].replace('|', '/')} |")
        n += 1
    if n == 0:
        raise SheetError("signoff/pending: no rows")
    lines.append(PEND_END)
    return "\n".join(lines)


def replace_block(text, begin, end, block):
    if begin not in text or end not in text:
        raise SheetError(f"docs/pump5v.md has no {begin} ... {end} markers")
    return text[:text.index(begin)] + block + text[text.index(end) + len(end):]


def pending_date():
    r = subprocess.run(["git", "log", "-1", "--format=%cs, commit %h", "--", "signoff/pending"],
                       cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0 or not r.stdout.strip():
        raise SheetError("signoff/pending: no commit found")
    return "as committed " + r.stdout.strip()


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    run = argv[1]
    paths = [Path(p) for p in argv[2:]] or DEFAULT_VALUES
    values = []
    for p in paths:
        if not p.is_file():
            raise SheetError(f"no {p}: run the sign-off (or the sims) first")
        values += read_values(p.read_text(), str(p))
    if not values:
        raise SheetError("no figures in the values given")
    values = first_of_each(values)
    rows = spec_rows()
    by_name = {r["name"]: r for r in rows}
    values = [v for v in values if v[0] not in by_name or keeps(by_name[v[0]], v[1], v[2])]
    # a row without a load (step's) may come from a run made with --at iload=X: one line for it
    values = [(v[0], v[1], None, *v[3:]) if v[0] in by_name and by_name[v[0]]["iloads"] is None else v
              for v in values]
    text = SHEET.read_text()
    text = replace_block(text, FIG_BEGIN, FIG_END, figures_block(run, rows, summarise(values)))
    text = replace_block(text, PEND_BEGIN, PEND_END,
                         pending_block(results.PENDING.read_text(), pending_date()))
    SHEET.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SheetError as e:
        raise SystemExit(f"datasheet: {e}")
