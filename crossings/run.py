"""Run the crossings and write docs/crossings.md (this script generates that file).

    python3 crossings/run.py [--jobs 2]            (make crossings)

Runs every block bench of crossings/crossings.toml at every corner there (the crossings, and the
three CI corners for reference, named ci_*), once each, through
`signoff sim CONFIG BENCH --corner C --samples 0 --out build/crossings/BENCH/C`, at most --jobs
at a time (one ngspice thread each). Reads the figures each run printed, as 'name = number' lines
of its run.log (signoff's own summary line cuts long lists short), the least and the greatest
where a name was printed more than once, judges those that crossings/targets.toml names against
their targets, and writes
docs/crossings.md: the run (date, command, commit of the blocks), a table a bench (figures by
corner), and a list of what is off and by how much. crossings/notes.md, if present, is copied in
as the notes on the run. A run that fails or prints no figures, or a target figure that is
missing, is listed as a failure, never skipped.

    python3 crossings/run.py --from-logs           write the doc again from the last run's logs
                                                   (build/crossings/), running nothing
    python3 crossings/run.py --only BENCH          run one bench again, read the others' logs
"""
import argparse
import concurrent.futures as cf
import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
TARGETS = ROOT / "crossings" / "targets.toml"
NOTES = ROOT / "crossings" / "notes.md"
OUT = ROOT / "docs" / "crossings.md"
# Loop benches take the load of their row in signoff/pump5v.toml (well_forward_reenable: 50 uA).
AT = {"reenable": "iload=5e-05", "ovp_open": "iload=0"}   # ovp_open: its highest peak, at 0 uA
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def parse_figures(text, bench, corner):
    """The figures of the line 'BENCH CORNER...: a=1, b=2..3' in signoff's output, as a dict of
    (least, greatest): signoff prints 'lo..hi' where a run printed a name more than once."""
    for line in text.splitlines():
        head, sep, rest = line.partition(": ")
        words = head.split()
        if sep and len(words) >= 2 and words[0] == bench and words[1] == corner:
            out = {}
            for item in rest.split(","):
                m = re.fullmatch(rf"\s*(\w+)=({NUM})(?:\.\.({NUM}))?\s*", item)
                if not m:
                    raise ValueError(f"unparsed figure {item.strip()!r} in {line!r}")
                lo = float(m.group(2))
                hi = float(m.group(3)) if m.group(3) is not None else lo
                out[m.group(1)] = (min(lo, hi), max(lo, hi))
            if not out:
                raise ValueError(f"no figures in {line!r}")
            return out
    raise ValueError(f"no line of figures for {bench} at {corner}")


def parse_log(text):
    """Every 'name = number' line of a run's log (ngspice's meas lines too), as a dict of
    (least, greatest) over the times a name was printed."""
    out = {}
    for line in text.splitlines():
        m = re.match(rf"^(\w+)\s*=\s*({NUM})(?:\s|$)", line)
        if m:
            v = float(m.group(2))
            lo, hi = out.get(m.group(1), (v, v))
            out[m.group(1)] = (min(lo, v), max(hi, v))
    if not out:
        raise ValueError("no 'name = number' line in the run's log")
    return out


def judge(value, target):
    """(ok, how far off) of a figure (least, greatest) against {min, max}: the least is held to
    the min, the greatest to the max; off is positive, in the figure's unit."""
    if value is None or any(v != v for v in value):          # missing or nan
        return False, None
    least, greatest = value
    lo, hi = target.get("min"), target.get("max")
    if lo is not None and least < lo:
        return False, lo - least
    if hi is not None and greatest > hi:
        return False, greatest - hi
    return True, 0.0


def bound(target):
    lo, hi = target.get("min"), target.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def run_dir(bench, corner):
    return Path("build") / "crossings" / bench / corner


def read_run(bench, corner, code, text):
    """(figures, error) of one run: signoff's exit code and its summary line for the bench at the
    corner must be there (a run it voided has none), and the figures come from the run's log."""
    try:
        if code != 0:
            raise ValueError(f"signoff exited {code}")
        parse_figures(text, bench, corner)
    except ValueError as e:
        if "unparsed figure" not in str(e) or " more" not in str(e):   # a cut-short list is fine
            return {}, f"{e}; last output: {' '.join(text.split()[-30:])}"
    # the run's folder: the corner's name, with the load appended where the bench takes one
    folder = ROOT / run_dir(bench, corner) / "spec" / bench / (
        corner + ("_" + AT[bench].replace("=", "_") if bench in AT else ""))
    log = folder / "run.log"
    if not log.is_file():
        return {}, f"no run log {log.relative_to(ROOT)}"
    # a deck's own figures are in its run.log, those of its post script (loopmeas.py) in post.log
    post = folder / "post.log"
    text = log.read_text(errors="replace")
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    try:
        return parse_log(text), None
    except ValueError as e:
        return {}, f"{e} ({log.relative_to(ROOT)})"


def run_one(bench, corner):
    out = run_dir(bench, corner)
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out)]
    if bench in AT:
        cmd += ["--at", AT[bench]]
    t0 = time.monotonic()
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    secs = time.monotonic() - t0
    text = p.stdout + p.stderr
    (ROOT / out / "signoff.out").write_text(f"exit {p.returncode} seconds {secs:.1f}\n{text}")
    figs, err = read_run(bench, corner, p.returncode, text)
    return bench, corner, figs, err, secs


def reread_one(bench, corner):
    """The same as run_one, from the files a run left (build/crossings/BENCH/CORNER/signoff.out)."""
    f = ROOT / run_dir(bench, corner) / "signoff.out"
    if not f.is_file():
        return bench, corner, {}, f"no {f.relative_to(ROOT)}", 0.0
    head, _, text = f.read_text().partition("\n")
    m = re.fullmatch(r"exit (-?\d+) seconds ([\d.]+)", head)
    if not m:
        return bench, corner, {}, f"garbled {f.relative_to(ROOT)}", 0.0
    figs, err = read_run(bench, corner, int(m.group(1)), text)
    return bench, corner, figs, err, float(m.group(2))


def commits():
    def git(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    blocks = git("log", "-1", "--format=%h %s", "--", "cells/")
    dirty = git("status", "--porcelain", "--", "cells/", "benches/")
    return head, blocks, dirty


def is_reference(corner):
    return corner.startswith("ci_")


def fmt(v):
    if v is None:
        return ""
    lo, hi = f"{v[0]:.4g}", f"{v[1]:.4g}"
    return lo if lo == hi else f"{lo}..{hi}"


def write_doc(cfg, targets, results, started, wall, jobs, out=OUT, at=None):
    corners = [c["name"] for c in cfg["corner"]]
    cdesc = {c["name"]: f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
             + (f", {c['res']} res and {c['cap']} cap" if "res" in c else "") for c in cfg["corner"]}
    head, blocks, dirty = at or commits()
    L = ["# pump5v crossings", "",
         "Generated by crossings/run.py (`make crossings`); do not edit by hand. Each block's bench",
         "(benches/blk_*.sp) once at each crossing corner of crossings/crossings.toml, outside CI",
         "(docs/design.md, \"Corners, crossings and mismatch\"). The pump core is the drawn one, extracted; the other blocks are schematics.", "",
         "## The run", "",
         f"- Date: {started:%Y-%m-%d %H:%M} UTC; wall time {wall / 60:.1f} min, {jobs} runs at a time, "
         f"one ngspice thread each; {sum(r[4] for r in results.values()):.0f} core-seconds in all.",
         f"- Command: `make crossings` (python3 crossings/run.py --jobs {jobs}), each run "
         "`signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0` (`--at iload=5e-05` for reenable, `--at iload=0` for ovp_open).",
         f"- Commit: {head}; the blocks (cells/) last changed at {blocks}."
         + (f" Uncommitted changes to cells/ or benches/ at the run: {dirty!r}." if dirty else
            " No uncommitted change to cells/ or benches/ at the run."), "",
         "| Corner | Process, supply, temperature, passives |", "|---|---|"]
    L += [f"| {c} | {cdesc[c]} |" for c in corners]
    if NOTES.is_file():
        L += ["", "## Notes on this run", "", NOTES.read_text().strip()]
    off, failed = [], []
    for bench in [b["name"] for b in cfg["bench"]]:
        tg = targets.get(bench, {})
        names = []
        for c in corners:
            for k in results[(bench, c)][2]:
                if k not in names:
                    names.append(k)
        for k in tg:
            if k not in names:
                names.append(k)
        secs = [results[(bench, c)][4] for c in corners]
        L += ["", f"## {bench}", "",
              f"Run time {min(secs):.0f} to {max(secs):.0f} s a corner. Target: from "
              "crossings/targets.toml; \"off\" marks a figure outside it.", "",
              "| Figure | Target | " + " | ".join(corners) + " |",
              "|---|---|" + "---|" * len(corners)]
        for k in names:
            row = [k, bound(tg[k]) if k in tg else ""]
            for c in corners:
                figs = results[(bench, c)][2]
                v = figs.get(k)
                cell = fmt(v)
                if k in tg and not results[(bench, c)][3]:
                    ok, by = judge(v, tg[k])
                    if not ok:
                        cell = (cell + " off") if v is not None else "missing"
                        off.append((bench, k, c, v, by, tg[k]))
                row.append(cell)
            L.append("| " + " | ".join(row) + " |")
        for c in corners:
            if results[(bench, c)][3]:
                failed.append((bench, c, results[(bench, c)][3]))
    L += ["", "## What is off", "",
          "Each figure off its target, with the crossings where it is off and by how much, then the",
          "same at the CI corners (ci_*): a figure off there too is the block's, not the crossing's.",
          ""]
    if not off and not failed:
        L.append("Nothing: every target figure is met at every corner.")
    for bench, c, err in failed:
        L.append(f"- {bench} at {c}: the run failed ({err}).")
    keys = []
    for bench, k, *_ in off:
        if (bench, k) not in keys:
            keys.append((bench, k))
    for bench, k in keys:
        t = targets[bench][k]
        parts = {True: [], False: []}
        for b2, k2, c, v, by, _ in off:
            if (b2, k2) == (bench, k):
                what = f"{c} missing" if by is None else f"{c} {fmt(v)} (by {by:.3g})"
                parts[is_reference(c)].append(what)
        L.append(f"- {bench} {k}, target {bound(t)} ({t['why']}): off at the crossings "
                 f"{', '.join(parts[False]) or 'nowhere'}; at the CI corners "
                 f"{', '.join(parts[True]) or 'nowhere'}.")
    out.write_text("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--from-logs", action="store_true",
                    help="write the doc again from the last run's files, running nothing")
    ap.add_argument("--only", action="append", default=[], metavar="BENCH",
                    help="run only this bench (again) and read the others from the last run's files")
    a = ap.parse_args(argv)
    cfg = tomllib.loads((ROOT / CONFIG).read_text())
    targets = tomllib.loads(TARGETS.read_text())
    benches = [b["name"] for b in cfg["bench"]]
    for b in targets:
        if b not in benches:
            raise SystemExit(f"{TARGETS}: {b} is not a bench of {CONFIG}")
    corners = [c["name"] for c in cfg["corner"]]
    # the longest benches first, so the runs end together
    order = sorted(benches, key=lambda b: {"blk_cmp": 0, "blk_core": 1}.get(b, 2))
    stamp = ROOT / "build" / "crossings" / "started"
    at = None
    if a.from_logs:
        if not stamp.is_file():
            raise SystemExit(f"no {stamp.relative_to(ROOT)}: no run to read")
        lines = stamp.read_text().split("\n")          # start and wall time, then the commits
        started_s, wall_s = lines[0].split()
        started, wall = datetime.datetime.fromisoformat(started_s), float(wall_s)
        at = tuple(lines[1:4]) if len(lines) >= 4 else None
        results = {(b, c): reread_one(b, c) for b in order for c in corners}
    else:
        started = datetime.datetime.now(datetime.timezone.utc)
        t0 = time.monotonic()
        results = {}
        for b in a.only:
            if b not in benches:
                raise SystemExit(f"--only {b}: not a bench of {CONFIG}")
        if a.only:
            results = {(b, c): reread_one(b, c) for b in order for c in corners if b not in a.only}
        with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
            futs = [ex.submit(run_one, b, c) for b in order for c in corners
                    if not a.only or b in a.only]
            for f in cf.as_completed(futs):
                b, c, figs, err, secs = f.result()
                results[(b, c)] = (b, c, figs, err, secs)
                print(f"{b} {c}: {'failed: ' + err if err else f'{len(figs)} figures'} "
                      f"({secs:.0f} s)", flush=True)
        wall = time.monotonic() - t0
        at = commits()
        stamp.write_text(f"{started.isoformat()} {wall:.1f}\n" + "\n".join(at) + "\n")
    write_doc(cfg, targets, results, started, wall, a.jobs, at=at)
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 1 if any(r[3] for r in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
