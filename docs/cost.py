"""Core-seconds of a sign-off run, by bench, from its run folders.

    python3 docs/cost.py [SPEC_DIR ...]   (default build/signoff/pump5v/spec)

Each run folder (SPEC_DIR/BENCH/PLACE/) is one ngspice thread or one command bench; its time is
the span between the oldest and the newest modification time of the files in it, which signoff
writes when the run starts (the deck) and when it ends (the log and the post's output). Prints a
Markdown table: runs, the least and the most seconds a run, and the sum for each bench, then the
total. Fails on a folder with no runs.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_seconds(folder):
    times = [f.stat().st_mtime for f in folder.rglob("*") if f.is_file()]
    if not times:
        raise SystemExit(f"cost: {folder} holds no files")
    return max(times) - min(times)


def bench_costs(spec):
    costs = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [run_seconds(r) for r in sorted(bench.iterdir()) if r.is_dir()]
        if runs:
            costs[bench.name] = runs
    if not costs:
        raise SystemExit(f"cost: no run folders under {spec}")
    return costs


def table(costs):
    lines = ["| Bench | Runs | Seconds a run | Core-seconds |", "|---|---|---|---|"]
    for name, runs in sorted(costs.items(), key=lambda kv: -sum(kv[1])):
        lines.append(f"| `{name}` | {len(runs)} | {min(runs):.0f} to {max(runs):.0f} | {sum(runs):,.0f} |")
    total = sum(sum(r) for r in costs.values())
    lines.append(f"| all | {sum(len(r) for r in costs.values())} | | {total:,.0f} |")
    return "\n".join(lines)


def main(argv):
    specs = [Path(a) for a in argv] or [ROOT / "build" / "signoff" / "pump5v" / "spec"]
    for spec in specs:
        if not spec.is_dir():
            raise SystemExit(f"cost: no folder {spec}")
        print(f"{spec}:\n{table(bench_costs(spec))}\n")


if __name__ == "__main__":
    main(sys.argv[1:])
