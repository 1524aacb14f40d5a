"""The real-number model's command benches: its parameters from short block runs, then the model.

signoff runs this as the command of the benches `model` and `model_loop` (signoff/pump5v.toml),
once a corner, from the project's root, with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP,
SIGNOFF_VREF, SIGNOFF_HEADER (the corner's models), SIGNOFF_NETLIST (the cells, the core
extracted) and SIGNOFF_DIR (this run's folder) set. Everything it builds and writes stays in
SIGNOFF_DIR: no results are shared with other benches and nothing is cached.

    python3 benches/model.py open    block runs, the model open-loop, the transistors
                                     open-loop (as benches/open.sp): open_error_pct at full
                                     swing; the model alone at the regulator's floor
    python3 benches/model.py loop    block runs and the model closed-loop at 0 and 50 uA, AMP = 1
    python3 benches/model.py sweep   block runs and the model open-loop at each load of
                                     SWEEP_LOADS (the datasheet's curve; no row uses it)

Block runs (each its own short ngspice deck, one thread), and what they give the model:
- cap: the extracted core with every switch off. A 0.1 V step of P1 (one copy) and of P2 (the
  other) gives alpha = Cp/(Cp+Cs) of every pumped node (as layout/core_alpha.sp does), and the
  P1 step's pull on each b the coupling cab between a stage's two nodes (cap_params); a charge
  step into VOUT, once with stage 4's node b joined to it through MP2 (a held low) and once with
  every switch off, gives that node's whole capacitance C = Cp + Cs from the difference (a 1 pF
  reference capacitor on VOUT in both copies keeps the steps alike). cp = alpha C, cs = C - cp.
- sw: a DC run of the stage's switches and the discharge NMOS (the sizes of cells/pump5v_core.spice)
  at two gate drives spanning the working range and 50 mV across the channel, source on the body
  (the wells follow the pumped nodes): the square-law beta and Vth of each.
- drv: pump5v_clkdrv driving the extracted core (with the divider and the comparator loading) from
  the settled open-loop presets of benches/open.sp, four periods: each plate's delay from its
  clock (50 % to 50 %), its 10-90 % edges, its swing, and CK1 to CKC and CKW.
- cmp: pump5v_cmp, three copies whose VFB alternates by +-2, +-5 and +-50 mV about VREF every
  period (both inputs through 1 kOhm onto 2 pF, so each decision sees its intended input); CKC
  from a bench source: CKC's rise to SKIP settled (90 % rising, 10 % falling), the worst of four
  decisions; t_dec = t0 + tau ln(v1/|vin|) fitted by least squares in ln|vin| (v1 = 10 mV).
- div: the divider's DC ratio k and its resistance at VOUT = 5 V, and the over-voltage stop's
  string's resistance there (it loads VOUT whatever the divider does).
- ovp: benches/ovp_trip.sp as it stands, pump5v_ovp alone with VOUT ramped through its trip
  point: the trip point v_ov and CK1's rise to CKO's (t_cko).
- amp (open and loop modes): benches/blk_amp.sp as it stands, the regulator's floor under the
  drivers' largest draw (vddp_floor_load); drv_floor: the drivers with FULL low for 400 ns (the
  regulator's bias settles from the uic start in about 0.2 us), the plates' swing over VDDP in
  the last period. The model's VDDP while FULL is low is that floor scaled by the floor's swing
  ratio over the full-swing vclk_ratio, so its plates swing as the transistors' do.
Then the model (model/pump5v.sv with the logic's RTL, built by Verilator in SIGNOFF_DIR) runs
open-loop at 50 uA until settled (the drift rule of benches/loopmeas.py: at most 5 mV/us over the
last 1 us) in the open mode, or closed-loop at 0 and 50 uA (regulated mean over whole limit cycles,
ripple) in the loop mode.
Figures are printed as 'name = number'; a failed simulation, a missing figure or an unsettled
full-swing open-loop run exits non-zero. At the floor only the model runs (vout_model_floor); the
transistors' twin is the open bench's run at full = 0, and docs/results.py compares the two
(open_floor_error_pct, no row).
"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
import loopmeas  # noqa: E402
from measure import MeasureError  # noqa: E402

IOPEN = 50e-6             # the open-loop comparison's load (row model_open)
LOADS = (0.0, 50e-6)      # closed-loop runs of the model
SWEEP_LOADS = (0.0, 10e-6, 25e-6, 50e-6, 75e-6)   # the sweep mode's open-loop loads
T_OPEN_US = 40.0          # model open-loop run (it settles within about 10 us)
T_LOOP_US = {0.0: 60.0, 50e-6: 20.0}     # model closed-loop runs
T_LOOP_FROM_US = {0.0: 20.0, 50e-6: 8.0}   # whole cycles counted from here (start-up over)
MAX_DRIFT_MV_US = 5.0     # the open-loop figure counts only once settled (docs/design.md, "Budgets")
V1_CMP = 0.01             # the comparator law's reference input (V)
AMP_FLOOR = "vddp_floor_load"   # blk_amp's floor under the drivers' largest draw (V)
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- parsing and measurement

_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """The figures 'name = number' that a deck echoed, for each of names (all must be there).

    A name printed twice takes its last value; a missing name, or a value that is not a finite
    number, raises BenchError.
    """
    got = {}
    for line in text.splitlines():
        m = _FIG.match(line)
        if m and m.group(1) in names:
            try:
                v = float(m.group(2))
            except ValueError as e:
                raise BenchError(f"garbled figure line {line.strip()!r}") from e
            if not math.isfinite(v):
                raise BenchError(f"non-finite figure {line.strip()!r}")
            got[m.group(1)] = v
    missing = [n for n in names if n not in got]
    if missing:
        raise BenchError(f"figures missing from the run: {', '.join(missing)}")
    return got


def square_law(g1, i1, g2, i2, vds):
    """beta and Vth of a MOSFET from two triode points at the same small vds.

    I = beta (Vgs - Vth - vds/2) vds: the line through (g1, i1) and (g2, i2) has slope beta vds
    and crosses zero at Vth + vds/2. Currents as magnitudes; g2 > g1 and i2 > i1 > 0 required.
    """
    if not (g2 > g1 and i2 > i1 > 0 and vds > 0):
        raise BenchError(f"switch DC points not ordered: ({g1}, {i1}), ({g2}, {i2}), vds {vds}")
    beta = (i2 - i1) / ((g2 - g1) * vds)
    vth = g1 - i1 / (beta * vds) - vds / 2
    return beta, vth


def fit_decision(vin, tdec, v1=V1_CMP):
    """t0 and tau of t_dec = t0 + tau ln(v1/|vin|), least squares over the points (tau > 0)."""
    vin = np.abs(np.asarray(vin, dtype=float))
    tdec = np.asarray(tdec, dtype=float)
    if len(vin) < 2 or len(vin) != len(tdec) or np.any(vin <= 0) or len(set(vin)) < 2:
        raise BenchError("the comparator's delay fit needs two or more distinct inputs")
    x = np.log(v1 / vin)
    tau, t0 = np.polyfit(x, tdec, 1)
    if tau <= 0:
        raise BenchError(f"the comparator's delay does not grow towards the tie (tau {tau:.3g})")
    return float(t0), float(tau)


def read_trace(path):
    """The model bench's trace (model/pump5v_tb.sv) as named columns; time in s."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no trace {path}")
    with open(path) as f:
        head = f.readline().split()
    want = ["t_ns", "vout", "vfb", "hold", "dis", "skip", "ready", "en", "iload"]
    if head != want:
        raise BenchError(f"{path}: header {head} is not {want}")
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path}: unreadable ({e})") from e
    if a.shape[1] != len(want) or a.shape[0] < 100 or not np.all(np.isfinite(a)):
        raise BenchError(f"{path}: shape {a.shape} or values unusable")
    w = {n: a[:, i] for i, n in enumerate(want)}
    w["time"] = w.pop("t_ns") * 1e-9
    return w


def releases(t, hold, t0):
    """Times of HOLD's falls (a release of the frozen pump) at or after t0."""
    h = np.asarray(hold) > 0.5
    idx = np.nonzero(h[:-1] & ~h[1:])[0] + 1
    return [float(t[i]) for i in idx if t[i] >= t0]


def regulated(w, t0, min_cycles=2):
    """Mean and peak-to-peak of VOUT over whole limit cycles (first to last release after t0).

    Returns (mean, ripple, cycles); raises when fewer than min_cycles whole cycles are in the run,
    or when HOLD never moves (the loop is not regulating).
    """
    t, v = w["time"], w["vout"]
    rel = releases(t, w["hold"], t0)
    cycles = len(rel) - 1
    if cycles < min_cycles:
        raise BenchError(f"{max(cycles, 0)} whole limit cycles after {t0 * 1e6:.1f} us, "
                         f"{min_cycles} needed")
    ta, tb = rel[0], rel[-1]
    m = (t >= ta) & (t <= tb)
    mean = float(np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0]))
    return mean, float(v[m].max() - v[m].min()), cycles


def open_error_pct(vout_model, vout_transistors):
    if not vout_transistors > 0:
        raise BenchError(f"transistor open-loop output {vout_transistors} is not positive")
    return abs(vout_model - vout_transistors) / vout_transistors * 100.0


def design_equation(vdd, alpha, vclk, c_node, iload, r_div, f=50e6, n=4):
    """Vo = VDD + N (alpha Vclk - (Io + Vo/Rdiv) / (2 f C)), C = Cp + Cs, solved for Vo."""
    rs = 1.0 / (2 * f * c_node)
    return (vdd + n * (alpha * vclk - iload * rs)) / (1 + n * rs / r_div)


# ---------------------------------------------------------------- running

class Run:
    def __init__(self):
        need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [n for n in need if not os.environ.get(n)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        for p in (self.header, self.netlist):
            if not Path(p).is_file():
                raise BenchError(f"missing {p}")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
        self.corner = os.environ["SIGNOFF_CORNER"]
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        self.times = {}

    def spice(self, name, body):
        """Write and run one deck; return its output. A failed run raises."""
        deck = self.dir / f"{name}.sp"
        deck.write_text(f"* model bench: {name} (benches/model.py)\n"
                        f".include {self.header}\n.include {self.netlist}\n.option klu\n{body}\n.end\n")
        t = time.time()
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True,
                           text=True)
        self.times[name] = time.time() - t
        out = r.stdout + r.stderr
        (self.dir / f"{name}.log").write_text(out)
        if r.returncode != 0:
            raise BenchError(f"ngspice failed on {deck} (exit {r.returncode}); see {name}.log")
        for line in out.splitlines():
            low = line.lower()
            if low.startswith("error") or "fatal" in low or "measure failed" in low or (
                    "failed" in low and "meas" in low):
                raise BenchError(f"{deck}: {line.strip()}")
        return out


def cell_sizes():
    """W and L of the stage's switches and of the discharge NMOS, from cells/pump5v_core.spice."""
    text = (ROOT / "cells" / "pump5v_core.spice").read_text()
    out = {}
    for dev in ("XMN1", "XMP1", "XMDIS"):
        m = re.search(rf"^{dev}\s.*?\bW=([0-9.]+)\s+L=([0-9.]+)\s+ad=([0-9.]+)\s+as=([0-9.]+)"
                      rf"\s+pd=([0-9.]+)\s+ps=([0-9.]+)", text, re.M)
        if not m:
            raise BenchError(f"cells/pump5v_core.spice: no sizes for {dev}")
        out[dev] = dict(zip(("W", "L", "ad", "as", "pd", "ps"), (float(x) for x in m.groups())))
    return out


def open_circuit(iload, full=1):
    """The open-loop circuit of benches/open.sp (drivers, regulator, core, divider and comparator
    with HOLD and DIS low, 50 pF and the sink, preset at the settled levels), read from that deck
    up to its .save line, with the load and FULL set."""
    lines = (ROOT / "benches" / "open.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".save"):
            break
        body.append(line)
    else:
        raise BenchError("benches/open.sp: no .save line ends its circuit")
    return "\n".join(body) + f"\n.param iload={iload}\n.param full={full}\n"


def deck_cap():
    nodes = [f"xs{k}_{s}" for k in range(1, 5) for s in "ab"]
    lines = ["""* alpha: P1 steps 0.1 V in copy xca, P2 in xcb; every switch off (nodes at their stage input,
* stage steps of 0.5 V, n-wells 1.5 V above their input), as layout/core_alpha.sp
Vvin vin 0 {vdd}
Vstep ps 0 pwl(0 0 2n 0 3n 0.1)
Vdis dis 0 0
Xca vin vouta ps 0 dis 0 pump5v_core
Xcb vin voutb 0 ps dis 0 pump5v_core
Cla vouta 0 50p
Clb voutb 0 50p"""]
    for c in ("xca", "xcb"):
        lines.append(f".ic v(vout{c[-1]})={{vdd+2.0}} v({c}.v1)={{vdd+0.5}} v({c}.v2)={{vdd+1.0}} "
                     f"v({c}.v3)={{vdd+1.5}}")
        for k in range(1, 5):
            lines.append(f"+ v({c}.xs{k}_a)={{vdd+{0.5 * (k - 1)}}} v({c}.xs{k}_b)={{vdd+{0.5 * (k - 1)}}} "
                         f"v({c}.xs{k}_pw)={{vdd+{0.5 * (k - 1)}}} v({c}.xs{k}_w)={{vdd+{0.5 * (k - 1) + 1.5}}}")
    lines.append("""* charge step into VOUT, 10 uA for 20 ns, with 1 pF on it. In xcon every node sits at L = vdd+1.7
* but stage 4's b and VOUT at H = vdd+3.2: MP2 of stage 4 (gate a = L) joins b to VOUT, every
* other switch is off (or joins equal nodes). In xcoff every node, VIN too, sits at H: all off.
Vinon vinon 0 {vdd+1.7}
Vinoff vinoff 0 {vdd+3.2}
Iqon 0 vouton pwl(0 0 2n 0 2.1n 10u 22n 10u 22.1n 0)
Iqoff 0 voutoff pwl(0 0 2n 0 2.1n 10u 22n 10u 22.1n 0)
Xcon vinon vouton 0 0 0 0 pump5v_core
Xcoff vinoff voutoff 0 0 0 0 pump5v_core
Crefon vouton 0 1p
Crefoff voutoff 0 1p""")
    for c, out, lo in (("xcon", "vouton", "{vdd+1.7}"), ("xcoff", "voutoff", "{vdd+3.2}")):
        hi = "{vdd+3.2}"
        lines.append(f".ic v({out})={hi} v({c}.v1)={lo} v({c}.v2)={lo} v({c}.v3)={lo}")
        for k in range(1, 4):
            lines.append(f"+ v({c}.xs{k}_a)={lo} v({c}.xs{k}_b)={lo} v({c}.xs{k}_pw)={lo} "
                         f"v({c}.xs{k}_w)={lo}")
        lines.append(f"+ v({c}.xs4_a)={lo} v({c}.xs4_b)={hi} v({c}.xs4_pw)={lo} v({c}.xs4_w)={hi}")
    saves = " ".join(f"v(xca.{n}) v(xcb.{n})" for n in nodes)
    lines.append(f".save {saves} v(vouton) v(voutoff) v(xcon.xs4_b)")
    # (both copies save every pumped node: the P1 step's pull on each b gives the a-b coupling)
    lines.append(".tran 10p 30n uic")
    lines.append(".control\nrun")
    for n in nodes:
        c = "xca" if n.endswith("_a") else "xcb"
        lines.append(f"meas tran x0 find v({c}.{n}) at=1.9n\nmeas tran x1 find v({c}.{n}) at=4n\n"
                     f"let al = (x1 - x0)/0.1\necho \"alpha_{n} = $&al\"")
    for k in range(1, 5):
        # in xca (P1 steps, P2 still) stage k's b moves by Cab/C of a's move
        lines.append(f"meas tran x0 find v(xca.xs{k}_b) at=1.9n\nmeas tran x1 find v(xca.xs{k}_b) at=4n\n"
                     f"meas tran y0 find v(xca.xs{k}_a) at=1.9n\nmeas tran y1 find v(xca.xs{k}_a) at=4n\n"
                     f"let r = (x1 - x0)/(y1 - y0)\necho \"cross_xs{k} = $&r\"")
    lines.append("""meas tran on0 find v(vouton) at=1.9n
meas tran on1 find v(vouton) at=28n
meas tran b0 find v(xcon.xs4_b) at=1.9n
meas tran b1 find v(xcon.xs4_b) at=28n
meas tran off0 find v(voutoff) at=1.9n
meas tran off1 find v(voutoff) at=28n
let dvon = on1 - on0
let dvb = b1 - b0
let dvoff = off1 - off0
echo "dv_on = $&dvon"
echo "dv_b4 = $&dvb"
echo "dv_off = $&dvoff"
.endc""")
    return "\n".join(lines)


CAP_Q = 10e-6 * 20e-9      # the charge step's charge (C)


def cap_params(fig):
    """alpha, C, cp, cs, cab from the cap run's figures.

    A pumped node's whole capacitance C = cp + cs + cab: cp to its plate, cs to ground, cab to the
    other pumped node of its stage (wiring and the cross-coupled switches' gate overlaps). With the
    switches off, a step of one plate moves its node by alpha = C cp / (C^2 - cab^2) and the other
    node by cab/C of that (cross); the charge step gives C. Hence cab = cross C and
    cp = alpha (C^2 - cab^2) / C. In the pump both plates move at once, in opposite senses, so
    cab works against the boost: the node moves by cp/(C + cab) of the plate, not by alpha.
    C comes from the charge step with the node's pfet on (the state in which it delivers), alpha
    and cab with every switch off; the model needs only C, cp and cab (cs = C - cp - cab is not
    used, and is not formed from these two states).
    """
    alphas = [fig[f"alpha_xs{k}_{s}"] for k in range(1, 5) for s in "ab"]
    alpha = float(np.mean(alphas))
    if not all(0.5 < a < 1.0 for a in alphas):
        raise BenchError(f"alpha out of range: {alphas}")
    cross = [fig[f"cross_xs{k}"] for k in range(1, 5)]
    if not all(0.0 <= r < 0.2 for r in cross):
        raise BenchError(f"a-b coupling out of range: {cross}")
    if abs(fig["dv_on"] - fig["dv_b4"]) > 0.2 * abs(fig["dv_on"]):
        raise BenchError(f"stage 4's b did not follow VOUT in the charge step ({fig['dv_on']:.4g} "
                         f"against {fig['dv_b4']:.4g} V): MP2 was not on")
    if not (0 < fig["dv_on"] < fig["dv_off"]):
        raise BenchError(f"charge steps not ordered: {fig['dv_on']:.4g}, {fig['dv_off']:.4g} V")
    c = CAP_Q / fig["dv_on"] - CAP_Q / fig["dv_off"]
    cab = float(np.mean(cross)) * c
    cp = alpha * (c * c - cab * cab) / c
    return alpha, c, cp, c - cp - cab, cab


VDS_SW = 0.05


def deck_sw(sizes):
    """Switches at two gate drives, vdd 0.85 and 1.15 (a stage's |a - b| runs from about its step
    to 2 alpha Vclk minus it), |Vds| = 50 mV, source on the body."""
    n, p, d = sizes["XMN1"], sizes["XMP1"], sizes["XMDIS"]

    def inst(name, dd, gg, ss, model, s):
        return (f"{name} {dd} {gg} {ss} {ss} sky130_fd_pr__{model} W={s['W']} L={s['L']} "
                f"ad={s['ad']} as={s['as']} pd={s['pd']} ps={s['ps']}")
    return "\n".join([
        "Vg1 g1 0 {0.85*vdd}", "Vg2 g2 0 {1.15*vdd}", f"Vd dd 0 {VDS_SW}",
        "Vpg1 pg1 0 {-0.85*vdd}", "Vpg2 pg2 0 {-1.15*vdd}", f"Vpd pd 0 {-VDS_SW}",
        "Vn1 dd dn1 0", "Vn2 dd dn2 0", "Vp1 pd dp1 0", "Vp2 pd dp2 0", "Vq1 dd dq1 0", "Vq2 dd dq2 0",
        inst("XN1", "dn1", "g1", "0", "nfet_g5v0d10v5", n),
        inst("XN2", "dn2", "g2", "0", "nfet_g5v0d10v5", n),
        inst("XP1", "dp1", "pg1", "0", "pfet_g5v0d10v5", p),
        inst("XP2", "dp2", "pg2", "0", "pfet_g5v0d10v5", p),
        inst("XQ1", "dq1", "g1", "0", "nfet_g5v0d10v5", d),
        inst("XQ2", "dq2", "g2", "0", "nfet_g5v0d10v5", d),
        ".control", "op",
        "let in1 = i(Vn1)", "let in2 = i(Vn2)", "let ip1 = -i(Vp1)", "let ip2 = -i(Vp2)",
        "let iq1 = i(Vq1)", "let iq2 = i(Vq2)", "let g1v = v(g1)", "let g2v = v(g2)",
        'echo "i_n1 = $&in1"', 'echo "i_n2 = $&in2"', 'echo "i_p1 = $&ip1"', 'echo "i_p2 = $&ip2"',
        'echo "i_q1 = $&iq1"', 'echo "i_q2 = $&iq2"', 'echo "g1 = $&g1v"', 'echo "g2 = $&g2v"',
        ".endc"])


def deck_drv():
    return open_circuit(IOPEN) + """.save v(ck1) v(ck2) v(p1) v(p2) v(ckc) v(ckw) v(vdd)
.tran 50p 100n uic
.control
run
meas tran vd find v(vdd) at=55n
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
* period 4: CK1 rises at 60.05 ns, falls at 69.55 ns; CK2 rises at 70.05, falls at 79.55
meas tran d1r trig v(ck1) val=$&v50 rise=1 td=58n targ v(p1) val=$&v50 rise=1 td=58n
meas tran d1f trig v(ck1) val=$&v50 fall=1 td=58n targ v(p1) val=$&v50 fall=1 td=58n
meas tran d2r trig v(ck2) val=$&v50 rise=1 td=58n targ v(p2) val=$&v50 rise=1 td=58n
meas tran d2f trig v(ck2) val=$&v50 fall=1 td=58n targ v(p2) val=$&v50 fall=1 td=58n
meas tran e1r trig v(p1) val=$&v10 rise=1 td=58n targ v(p1) val=$&v90 rise=1 td=58n
meas tran e1f trig v(p1) val=$&v90 fall=1 td=58n targ v(p1) val=$&v10 fall=1 td=58n
meas tran e2r trig v(p2) val=$&v10 rise=1 td=58n targ v(p2) val=$&v90 rise=1 td=58n
meas tran e2f trig v(p2) val=$&v90 fall=1 td=58n targ v(p2) val=$&v10 fall=1 td=58n
meas tran p1hi find v(p1) at=69n
meas tran p1lo find v(p1) at=79n
meas tran p2hi find v(p2) at=79n
meas tran p2lo find v(p2) at=89n
meas tran dckc trig v(ck1) val=$&v50 rise=1 td=58n targ v(ckc) val=$&v50 rise=1 td=58n
meas tran dckw trig v(ck1) val=$&v50 rise=1 td=58n targ v(ckw) val=$&v50 rise=1 td=58n
let x = d1r*1e12
echo "t_p1r_ps = $&x"
let x = d1f*1e12
echo "t_p1f_ps = $&x"
let x = d2r*1e12
echo "t_p2r_ps = $&x"
let x = d2f*1e12
echo "t_p2f_ps = $&x"
let x = (e1r + e2r)/2*1e12
echo "edge_rise_ps = $&x"
let x = (e1f + e2f)/2*1e12
echo "edge_fall_ps = $&x"
let x = ((p1hi - p1lo) + (p2hi - p2lo))/2/vd
echo "vclk_ratio = $&x"
let x = dckc*1e12
echo "t_ckc_ps = $&x"
let x = dckw*1e12
echo "t_ckw_ps = $&x"
.endc"""


def deck_drv_floor():
    """The drivers at the floor (FULL low): the plates' swing over VDDP, once the regulator's bias
    has settled from the uic start (about 0.2 us)."""
    return open_circuit(IOPEN, 0) + """.save v(p1) v(p2) v(vddp)
.tran 50p 400n uic
.control
run
* period 20: CK1 high 380.05 to 389.55 ns, CK2 high 390.05 to 399.55 ns
meas tran p1hi find v(p1) at=389n
meas tran p1lo find v(p1) at=399n
meas tran p2hi find v(p2) at=399n
meas tran p2lo find v(p2) at=389n
meas tran vp avg v(vddp) from=360n to=400n
let x = ((p1hi - p1lo) + (p2hi - p2lo))/2/vp
echo "swing_per_vddp = $&x"
.endc"""


# The comparator's inputs at VFB (V). Driven from 1 kOhm on both inputs, the drawn comparator
# never decided high at +5 mV at ff_hot (nor at +2 mV at tt and ss_cold): its own offset there is
# larger than the 1.7 to 2.6 mV at its pins behind the divider (comp, offset_pin_mv).
CMP_D = (0.01, 0.02, 0.05)


def deck_cmp():
    lines = ["""* CKC from a bench source (100 ps edges, high 9.5 ns of 20), rising at 20 ns + k 20 ns. VFB
* from a source through 1 kOhm onto 2 pF (the size of the divider's speed-up pair), VREF through
* 1 kOhm onto the comparator's own 2 pF: each kick settles within the period, so every decision
* sees its intended input (behind the divider's 0.15 MOhm the kicks' average takes a microsecond
* to settle). DC operating point first (CKC low: precharge), no presets.
Vdd vdd 0 {vdd}
Vck ckc 0 pulse(0 {vdd} 20n 100p 100p 9.4n 20n)
Vref vrefs 0 {vref}"""]
    for i, d in enumerate(CMP_D, 1):
        # VFB steps mid-precharge (at 14 ns + k 20 ns, 1 ns edges): high for the decisions at
        # 20 + 40 j ns, low for those at 40 + 40 j ns
        lines.append(f"Vf{i} vfs{i} 0 pulse({{vref-{d}}} {{vref+{d}}} 14n 1n 1n 19n 40n)")
        lines.append(f"Rf{i} vfs{i} vfb{i} 1k")
        lines.append(f"Cf{i} vfb{i} 0 2p")
        lines.append(f"Rref{i} vrefs vref{i} 1k")
        lines.append(f"Xc{i} ckc vfb{i} vref{i} skip{i} vdd 0 pump5v_cmp")
    lines.append(".save v(vdd) v(ckc) " + " ".join(f"v(skip{i})" for i in range(1, 4)))
    lines.append(".tran 10p 190n")
    lines.append(""".control
run
meas tran vd find v(vdd) at=50n
let vh = 0.5*vd
let v9 = 0.9*vd
let v1 = 0.1*vd""")
    # the decisions at 100, 120, 140, 160 ns: high input at 100 and 140, low at 120 and 160
    for i in range(1, 4):
        lines.append("let worst = 0")
        for k in range(4):
            td = 100 + 20 * k
            lines.append(f"meas tran tr when v(ckc)=$&vh rise=1 td={td - 1}n")
            if k % 2 == 0:
                lines.append(f"meas tran ts when v(skip{i})=$&v9 rise=1 td={td - 1}n")
            else:
                lines.append(f"meas tran ts when v(skip{i})=$&v1 fall=1 td={td - 1}n")
            lines.append("let dt = (ts - tr)*1e12\nif dt > worst\n  let worst = dt\nend")
        lines.append(f'echo "tdec{i}_ps = $&worst"')
    lines.append(".endc")
    return "\n".join(lines)


def deck_div():
    return """Vdd vdd 0 {vdd}
Vout vout 0 5.0
Vckc ckc 0 0
Vref vrefs 0 {vref}
Rref vrefs vref 10k
Xdiv vout vfb 0 pump5v_div
Xcmp ckc vfb vref skip vdd 0 pump5v_cmp
Vout2 vout2 0 5.0
Vck1 ck1 0 0
Xovp vout2 vref ck1 ovr vdd 0 pump5v_ovp
.control
op
let ratio = v(vfb)/v(vout)
let rdiv = v(vout)/(-i(Vout))
let rovp = v(vout2)/(-i(Vout2))
echo "k_div = $&ratio"
echo "r_div = $&rdiv"
echo "r_ovp = $&rovp"
.endc"""


def deck_ovp():
    """benches/ovp_trip.sp as it stands, less its title line and .end: the stop's trip point."""
    lines = (ROOT / "benches" / "ovp_trip.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def deck_open(full=1):
    return open_circuit(IOPEN, full) + """.save v(vout)
.tran 50p 3u uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata open.dat v(vout)
.endc"""


def deck_amp():
    """benches/blk_amp.sp as it stands, less its title line and .end: the regulator's floor."""
    lines = (ROOT / "benches" / "blk_amp.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


def block_params(run, floor=True):
    """Run the block decks; return the model's plusargs (dict) and figures to print. floor: also
    the regulator's floor (the sweep mode runs full swing only and needs none)."""
    p, figs = {}, {}
    f = parse_figures(run.spice("cap", deck_cap()),
                      [f"alpha_xs{k}_{s}" for k in range(1, 5) for s in "ab"]
                      + [f"cross_xs{k}" for k in range(1, 5)] + ["dv_on", "dv_b4", "dv_off"])
    alpha, c, cp, cs, cab = cap_params(f)
    p.update(cnode=c, cp=cp, cab=cab)
    figs.update(alpha=alpha, c_node_pf=c * 1e12, cp_pf=cp * 1e12, cab_ff=cab * 1e15)

    f = parse_figures(run.spice("sw", deck_sw(cell_sizes())),
                      ["i_n1", "i_n2", "i_p1", "i_p2", "i_q1", "i_q2", "g1", "g2"])
    g1, g2 = f["g1"], f["g2"]
    p["beta_n"], p["vth_n"] = square_law(g1, f["i_n1"], g2, f["i_n2"], VDS_SW)
    p["beta_p"], p["vth_p"] = square_law(g1, f["i_p1"], g2, f["i_p2"], VDS_SW)
    p["beta_dis"], p["vth_dis"] = square_law(g1, f["i_q1"], g2, f["i_q2"], VDS_SW)
    figs.update(beta_n_ma=p["beta_n"] * 1e3, vth_n=p["vth_n"], beta_p_ma=p["beta_p"] * 1e3,
                vth_p=p["vth_p"], beta_dis_ma=p["beta_dis"] * 1e3, vth_dis=p["vth_dis"])

    f = parse_figures(run.spice("drv", deck_drv()),
                      ["t_p1r_ps", "t_p1f_ps", "t_p2r_ps", "t_p2f_ps", "edge_rise_ps",
                       "edge_fall_ps", "vclk_ratio", "t_ckc_ps", "t_ckw_ps"])
    p.update(t_p1r=f["t_p1r_ps"], t_p1f=f["t_p1f_ps"], t_p2r=f["t_p2r_ps"], t_p2f=f["t_p2f_ps"],
             tr_plate=f["edge_rise_ps"] / 0.8, tf_plate=f["edge_fall_ps"] / 0.8,
             vclk_ratio=f["vclk_ratio"], t_ckc=f["t_ckc_ps"], t_ckw=f["t_ckw_ps"])
    figs.update({k: f[k] for k in f})

    f = parse_figures(run.spice("cmp", deck_cmp()), ["tdec1_ps", "tdec2_ps", "tdec3_ps"])
    tdec = [f["tdec1_ps"], f["tdec2_ps"], f["tdec3_ps"]]
    p["t0_cmp"], p["tau_cmp"] = fit_decision(CMP_D, tdec)
    p["v1_cmp"] = V1_CMP
    figs.update(tdec_10mv_ps=tdec[0], tdec_20mv_ps=tdec[1], tdec_50mv_ps=tdec[2],
                t0_cmp_ps=p["t0_cmp"], tau_cmp_ps=p["tau_cmp"])

    f = parse_figures(run.spice("div", deck_div()), ["k_div", "r_div", "r_ovp"])
    p.update(k_div=f["k_div"], r_div=f["r_div"], r_ovp=f["r_ovp"])
    figs.update(k_div=f["k_div"], r_div_mohm=f["r_div"] / 1e6, r_ovp_mohm=f["r_ovp"] / 1e6)

    f = parse_figures(run.spice("ovp", deck_ovp()), ["ovp_trip", "cko_delay_ns"])
    p.update(v_ov=f["ovp_trip"], t_cko=f["cko_delay_ns"] * 1e3)
    figs.update(f)

    if not floor:
        return p, figs

    # the floor under the drivers' draw when the pump runs every period, and the plates' swing
    # over VDDP there (the rising edge is the device's at the floor, so it falls short of VDDP
    # more than at full swing); the model's plates swing vclk_ratio * vddp_floor
    f = parse_figures(run.spice("amp", deck_amp()), [AMP_FLOOR])
    g = parse_figures(run.spice("drv_floor", deck_drv_floor()), ["swing_per_vddp"])
    p["vddp_floor"] = f[AMP_FLOOR] * g["swing_per_vddp"] / p["vclk_ratio"]
    figs.update(vddp_floor=f[AMP_FLOOR], swing_per_vddp_floor=g["swing_per_vddp"],
                vddp_floor_model=p["vddp_floor"])
    return p, figs


# ---------------------------------------------------------------- the model

def build_model(run):
    obj = run.dir / "obj"
    cmd = ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
           "-CFLAGS", "-O2", "--top-module", "pump5v_tb", "-Mdir", str(obj),
           str(ROOT / "model" / "pump5v_tb.sv"), str(ROOT / "model" / "pump5v.sv")]
    cmd += sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))     # the logic's RTL, as it is
    t = time.time()
    # no compiler cache (OBJCACHE empty): the build is this run's own
    r = subprocess.run(cmd, cwd=run.dir, capture_output=True, text=True,
                       env=dict(os.environ, OBJCACHE="", TMPDIR="/tmp"))
    run.times["verilator_build"] = time.time() - t
    (run.dir / "verilator.log").write_text(r.stdout + r.stderr)
    exe = obj / "Vpump5v_tb"
    if r.returncode != 0 or not exe.is_file():
        raise BenchError(f"Verilator build failed (exit {r.returncode}); see verilator.log")
    return exe


def write_stim(path, rows):
    """Stimulus lines (t_ns, vdd, iload, gshort, en, div_open, open_loop) for model/pump5v_tb.sv."""
    with open(path, "w") as f:
        f.write("# t_ns vdd iload gshort en div_open open_loop\n")
        last = -1.0
        for r in rows:
            if len(r) != 7 or r[0] < last:
                raise BenchError(f"bad stimulus row {r}")
            last = r[0]
            f.write(f"{r[0]:.4f} {r[1]:.6g} {r[2]:.6e} {r[3]:.6g} {int(r[4])} {int(r[5])} {int(r[6])}\n")


def plusargs(params):
    return [f"+{k}={v:.9g}" for k, v in params.items()]


def run_model(run, exe, name, rows, t_end_us, params, vref, extra=()):
    stim, trace = run.dir / f"{name}.stim", run.dir / f"{name}.trc"
    write_stim(stim, rows)
    cmd = [str(exe), f"+stim={stim}", f"+trace={trace}", f"+t_end_ns={t_end_us * 1e3:.1f}",
           f"+vref={vref}"] + plusargs(params) + list(extra)
    t = time.time()
    r = subprocess.run(cmd, cwd=run.dir, capture_output=True, text=True)
    run.times[f"model_{name}"] = time.time() - t
    (run.dir / f"{name}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the model's run {name} failed (exit {r.returncode}); see {name}.log")
    return read_trace(trace)


def model_open(run, exe, params, iload=IOPEN, name="open", floor=False):
    w = run_model(run, exe, name, [(0, run.vdd, iload, 0, 0, 0, 1)], T_OPEN_US, params, run.vref,
                  ["+open_floor"] if floor else [])
    f = loopmeas.open_loop(w)
    return f["vout"], f["vout_drift_mv_us"]


def model_loop(run, exe, params, iload):
    name = f"loop_{int(round(iload * 1e6))}ua"
    w = run_model(run, exe, name, [(0, run.vdd, iload, 0, 0, 0, 0), (100, run.vdd, iload, 0, 1, 0, 0)],
                  T_LOOP_US[iload], params, run.vref, ["+amp=1"])
    return regulated(w, T_LOOP_FROM_US[iload] * 1e-6)


def transistors_open(run, full=1):
    run.spice("open_tr", deck_open(full))
    w = loopmeas.load(run.dir / "open.dat")
    return loopmeas.open_loop(w)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("open", "loop", "sweep"):
        raise SystemExit(__doc__)
    mode = argv[0]
    run = Run()
    t_start = time.time()
    params, figs = block_params(run, floor=mode != "sweep")
    exe = build_model(run)
    out = dict(figs)
    if mode == "sweep":
        for il in SWEEP_LOADS:
            tag = f"{int(round(il * 1e6))}ua"
            vo, drift = model_open(run, exe, params, il, f"open_{tag}")
            if abs(drift) > MAX_DRIFT_MV_US:
                raise BenchError(f"the model's open-loop output at {tag} drifts {drift:.3g} mV/us")
            out[f"vout_model_{tag}"] = vo
        for k, v in out.items():
            print(f"{k} = {float(v):.6g}")
        return
    if mode == "loop":
        for il in LOADS:
            mean, ripple, cycles = model_loop(run, exe, params, il)
            tag = f"{int(round(il * 1e6))}ua"
            out[f"model_mean_{tag}"] = mean
            out[f"model_ripple_{tag}"] = ripple
            out[f"model_cycles_{tag}"] = cycles
        out["model_mean_min"] = min(out[f"model_mean_{int(round(il * 1e6))}ua"] for il in LOADS)
        out["model_mean_max"] = max(out[f"model_mean_{int(round(il * 1e6))}ua"] for il in LOADS)
    if mode == "open":
        vo_model, drift_model = model_open(run, exe, params)
        out["vout_model"] = vo_model
        out["vout_model_drift_mv_us"] = drift_model
        if abs(drift_model) > MAX_DRIFT_MV_US:
            raise BenchError(f"the model's open-loop output drifts {drift_model:.3g} mV/us")
        r_load = 1.0 / (1.0 / params["r_div"] + 1.0 / params["r_ovp"])
        out["vout_equation"] = design_equation(run.vdd, out["alpha"], params["vclk_ratio"] * run.vdd,
                                               params["cnode"], IOPEN, r_load)
        tr = transistors_open(run)
        out["vout_transistors"] = tr["vout"]
        out["vout_transistors_drift_mv_us"] = tr["vout_drift_mv_us"]
        if abs(tr["vout_drift_mv_us"]) > MAX_DRIFT_MV_US:
            raise BenchError(f"the transistors' open-loop output drifts {tr['vout_drift_mv_us']:.3g}"
                             " mV/us: no reference")
        out["open_error_pct"] = open_error_pct(vo_model, tr["vout"])

        # The model at the regulator's floor. Its transistor twin is the open bench's own run at
        # full = 0 (the same deck and presets), so the comparison is made from the two benches'
        # figures (docs/results.py) and the circuit is not simulated twice.
        vo_floor, drift_floor = model_open(run, exe, params, name="open_floor", floor=True)
        out["vout_model_floor"] = vo_floor
        out["vout_model_floor_drift_mv_us"] = drift_floor
    for k, v in run.times.items():
        out[f"time_{k}_s"] = v
    out["time_total_s"] = time.time() - t_start
    for k, v in out.items():
        if not math.isfinite(float(v)):
            raise BenchError(f"{k} is not finite")
        print(f"{k} = {float(v):.6g}")
    # the parameters handed to the model, for the records (model/records.py)
    with open(run.dir / "model_params.txt", "w") as fh:
        fh.write(" ".join(plusargs(params)) + "\n")
    print("params: " + " ".join(plusargs(params)), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        sys.exit(1)
