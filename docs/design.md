# pump5v design notes

What pump5v is, how it works, and the numbers it is designed to. The limits are the
specification's (signoff/pump5v.limits.toml, an unchanged copy of the locked limits); the targets
below sit inside them. Each figure names the run that made it. "Hand estimate" marks a number
worked out on paper that a bench has yet to confirm. "The first cut's whole run" is the sign-off
run whose table README.md, "Results", held at commit d16f495 (`signoff run signoff/pump5v.toml
-v`, 2026-12-25, schematic with estimated wire loads); "the whole CI run" is `bash .ci/run` on a
clean clone of commit 773c84b (2026-12-25, the design with the clock-amplitude regulator, the loop
benches on the extracted core), whose table README.md, "Results", now holds. Figures of the
full-swing design before the regulator name their own runs and commits. doc/design_review.rst lists each failure case found in review
with its fix and the run that covers it; docs/failures.md keeps each design failure met on the way.

## What pump5v is

A regulated 5.0 V rail on chip, from the 1.8 V core supply (1.62 to 1.98 V, -40 to 85 C), in
SKY130, for the photodiode bias of an imaging sensor whose pixel array draws in bursts (0 to 50 uA,
50 pF on the rail). A four-stage Pelliconi charge pump is held at 5.0 V by frozen-phase pulse
skipping: once a clock period a clocked comparator looks at a divided copy of the output and, while
the output is high enough, the logic freezes the pump in a legal half-cycle. Disabled, the output
is discharged to ground.

## Blocks and ports

```
 CK1 ──────┬───────────────────────┐                         VOUT (5.0 V, 50 pF, 0-50 uA)
 CK2 ──────┼─────┐                 │                            ▲
           │  ┌──▼─────────────────▼┐ P1,P2 ┌────────────────┐    │
           │  │ pump5v_clkdrv       │──────▶│ pump5v_core    │────┤
           │  │ gating, slew-limited│       │ 4 stages, well │    │
           │  │ chains, CKC, CKW    │ DIS ─▶│ selectors, DIS │    │
           │  └──▲────────┬──┬─────┘       └────────────────┘ ┌──▼──────────┐
           │     │ HOLD   │  │ CKC (CK1 + about 3 ns)          │ pump5v_div  │
           │     │    CKW │  └──────────────┐                  │ res_high_po │
           │  ┌──┴────────▼──┐  SKIP ┌──────▼───────────┐ VFB  │ + speed-up C│
 EN ───────┼─▶│ pump5v_gate  │◀──────│ pump5v_cmp       │◀─────└─────────────┘
           ├─▶│ + pump5v_sup │       │ StrongARM, latch,│
           │  │ sky130_fd_sc │       │ 2 pF on VREF     │◀─┬─ VREF (1.2 V)
           │  └──▲───┬───────┘       └──────────────────┘  │
           │   OVR   └──▶ READY      ┌──────────────────┐  │
           │     └───────────────────│ pump5v_ovp       │◀─┘
           └────────────────────────▶│ own string, CKO, │◀──── VOUT
                                     │ pump5v_cmp       │
                                     └──────────────────┘
```

Top cell `pump5v` (cells/pump5v.spice), ports `VOUT VREF CK1 CK2 EN AMP VDD VSS READY`. It only wires
the blocks. One block a file, its sizes argued in comments beside the devices. The over-voltage
stop pump5v_ovp is a second sense path beside the loop ("Over-voltage stop"). The logic,
rtl/pump5v_ctrl.sv, is two synthesised cells: the regulation path pump5v_gate and the overload
supervisor pump5v_sup (the reason is under "Benches").

| Block | Ports | What it does |
|---|---|---|
| `pump5v_clkdrv` | CK1 CK2 HOLD P1 P2 CKC CKW VDDP VDD VSS | `P1 = CK1 OR HOLD`, `P2 = CK2 AND NOT HOLD`, each through a predriver and a slew-limited output stage (1.8 V devices) into the four bottom plates of its phase. Only the two output stages run from VDDP, so the plates swing 0 to VDDP; the gating, the predrivers, CKC and CKW run from VDD. The plate edges hold 0.35 to 0.9 V/ns at full swing and at the floor, the non-overlap positive at the plates in both modes. CKC = CK1 delayed about 3 ns by inverters, the comparator's clock. CKW = CKC delayed by a res_high_po and MIM RC, the logic's window clock (CK1 to CKW 4.8 ns at tt, 5.7 ns at ss_cold, 4.8 ns at ff_hot) |
| `pump5v_amp` | FULL VREF VDDP VDD VSS | the clock-amplitude regulator: with FULL low VDDP is held at the floor, the threshold of a replica of the core's switch pfet plus VREF/3; with FULL high a PMOS switch ties VDDP to VDD. A follower output stage, an active pull-down with no standing bleed and MOS decoupling ("Clock-amplitude regulation") |
| `pump5v_core` | VIN VOUT P1 P2 DIS VSS | four identical cross-coupled stages (node a pumped by P1, b by P2), each with its well selectors; a g5v0d10v5 NMOS from VOUT to VSS, on while DIS is high |
| `pump5v_div` | VOUT VFB VSS | VFB = k VOUT, k = 6/25 (19 units over 6, trip point 5.000 V), from identical res_high_po units of 33 kOhm (0.83 MOhm in all, about 6 uA), with a MIM speed-up pair so the ratio holds from DC to 100 MHz; drawn as one common-centroid row ("Drawn comparator and divider") |
| `pump5v_cmp` | CKC VFB VREF SKIP VDD VSS | StrongARM evaluating while CKC is high, NMOS input pair sized for an offset sigma of at most 2.5 mV, NAND SR latch; SKIP = 1 when VFB > VREF; a 2.0 pF MIM from VREF to VSS, inputs drawn symmetric |
| `pump5v_ovp` | VOUT VREF CK1 OVR VDD VSS | the over-voltage stop: its own res_high_po string from VOUT (28 units, k_ov = 6/28, trip point 5.6 V, about 1 uA), its own speed-up pair, CKO made from CK1 by its own chain, and an instance of pump5v_cmp on CKO; OVR = 1 above the trip point, held between decisions. Schematic with estimated wire loads, its comparator the drawn cell ("Over-voltage stop") |
| `pump5v_gate` | CK1 CKW EN AMP SKIP OVR HIC HOLD DIS FULL RUN SKW OVQ VDD VSS | SystemVerilog (rtl/pump5v_gate.sv) synthesised onto sky130_fd_sc_hd; rtl/ctrl_to_spice.py types its SPICE (cells/pump5v_gate.spice), which the loop simulates as the kit cells' transistors. The enable synchroniser, SKIP taken at CKW (SKW), OVR taken at CK1 (OVQ), HOLD, DIS and FULL; RUN = enabled, for the supervisor |
| `pump5v_sup` | CK1 EN RUN SKW OVQ HIC READY VDD VSS | SystemVerilog (rtl/pump5v_sup.sv) synthesised and typed the same way (cells/pump5v_sup.spice): the no-SKIP counter, the hiccup HIC (HOLD and DIS forced) and READY |

The VREF capacitor is there because of the VREF kickback case: fed straight through its 10 kOhm
source, VREF is dipped by the StrongARM's tail at every decision (tau = 10 kOhm x 35 fF, longer
than the decision; hand estimate: tens to hundreds of mV) while VFB is held by the divider's
speed-up pair, and the loop would regulate low. With 2.0 pF on VREF the dip is 7.8 mV (the `comp`
bench's `vref_dip_mv`, tt, in the first cut's whole run).

## The technique: frozen-phase pulse skipping

A Pelliconi stage must never rest with both clocks low (both PMOS then conduct backwards from the
output) nor both high. So a skip never stops the clocks. HOLD freezes the pump in its CK1 state:
every a high and delivering, every b low and refilling, a legal half-cycle in which no switch
conducts backwards and the output droops by its load alone. HOLD changes only while CK1 is high and
CK2 is low, when P1 is already high and P2 already low: no phase is cut short and no runt pulse
reaches the output stages. Off (EN low) is the same frozen state with the output discharged.

The comparator evaluates at CKC, about 3 ns into CK1-high, once the packet launched by CK1's edge
has landed, so each decision sees all the charge delivered so far (sampling at CK1's own edge would
decide at the noisiest instant); its SR latch moves only then.

HOLD's window holds by construction, not by the comparator being quick. A near-tie decision
resolves late: in the first cut, where the logic passed SKIP straight to HOLD, SKIP settled only
0.36 ns before CK1 fell (`reg` at ss_cold, 0 uA, `hold_margin_ns`, first cut's whole run). So the
drivers make a window clock CKW and the logic takes SKIP at CKW's rising edge (the flop skip_w).
HOLD then moves at CKW plus a flop delay, at least 2 ns before CK1 falls at every corner, and a
decision later than CKW waits a period: a late decision costs one period of latency, never a cut
phase.

CKW is CKC's chain tapped at d3 and delayed by a res_high_po and MIM RC, then squared by two
inverters. A chain matched to CKC's own tracked the comparator well but spread with CKC, and at
the crossing ss, 1.62 V, 85 C, where the inverters are slowest, it left HOLD only 0.86 ns before
CK1 fell (docs/failures.md). The RC spreads only with the resistor and the MIM (about -26 % to
+30 %), and it is shortest at the low res and cap corner, which runs cold, where the comparator
is fast. CK1 to CKC is 3.06, 3.86 and 2.64 ns and CK1 to CKW 4.84, 5.71 and 4.75 ns at tt,
ss_cold and ff_hot (`signoff sim signoff/pump5v.toml blk_clkdrv --corner C --samples 0`,
2026-12-25). HOLD then moves 4.36, 3.30 and 4.52 ns before CK1 falls, and 2.13 ns at ss, 1.62 V,
85 C; the 1 mV decision lands 0.064, 0.48 and 0.98 ns inside CKW - CKC - 0.5 ns (`tie`,
`hold_margin_ns` and `skip_1mv_slack_ns`, `signoff sim signoff/pump5v.toml tie --corner C
--samples 0` and `signoff sim crossings/crossings.toml tie --corner ss_1v62_85c --samples 0`,
2026-12-25).

## Timing in one period (T = 20 ns)

| t (ns) | event |
|---|---|
| 0 | CK1 rises: P1 rises (second packet of the last release, or nothing if frozen); the logic takes OVR and an over-voltage sets HOLD |
| about 3 | CKC rises: the comparator decides |
| about 4.8 (5.7 at ss_cold) | CKW rises: the logic takes SKIP; HOLD moves at least 2 ns before 9.5 |
| about 5.1 (5.8 at ss_cold) | CKO rises: the over-voltage stop decides, until CK1 falls |
| 9.5 | CK1 falls: P1 falls unless HOLD |
| 10 | CK2 rises: P2 rises unless HOLD: first packet |
| 19.5 | CK2 falls (both clocks low for 0.5 ns: a brief transient, costed by `reg`) |

A release gives two packets (t = 10 and 20); the next decision (t = 23) sees both. The benches'
clocks are 0 to {vdd}, 100 ps edges, 0.5 ns between 50 % points: CK1 high 0 to 9.55 ns, CK2 high
10.05 to 19.55 ns (benches/loop_sources.inc).

## Clock-amplitude regulation

Frozen-phase skipping delivers one packet a release, and the packet is set by the pump's excess,
its open-loop output less the regulated one. At full swing that excess is 2.3 V at ss_cold, 3.1 V
at tt and 3.9 V at ff_hot at 50 uA, and the ripple followed it (69, 123 and 171 mV in the last
full-swing release run). Every volt taken off the plate swing takes N alpha = 3.96 V off the
excess, so the swing is the lever. It cannot follow the load down to the design equation's
0.9 V: a Pelliconi switch's gate drive is the swing itself (A - B = alpha VDDP), and the
g5v0d10v5 pfet needs about 1.15 V at ss_cold, 0.98 V at tt and 0.82 V at ff_hot plus overdrive.
So the drivers' output stages run from VDDP, which pump5v_amp holds at a floor that tracks the
binding switch, while pulse skipping still regulates the output. AMP = 1 is the default mode;
AMP = 0 is the full-swing bypass, the behaviour before the regulator.

The floor is T = |Vtp| + VREF/3:

- A replica of the core's switch pfet (g5v0d10v5, W/L = 4 at 2 uA, the switch's current density
  near the end of a transfer, n-well on its source as in the core) sits on R2 = 200 kOhm, and the
  current through both is VREF/R1 (R1 = 600 kOhm). R1's current is made by a small amplifier whose
  VREF input is only a gate, so VREF carries no DC load. Both resistors are res_high_po units, so
  the VREF term follows neither sheet resistance nor temperature to first order.
- An amplifier drives the gate of a native NMOS follower (200 um) so that its sensed input sits on
  T. While FULL is low it senses VDDP itself, so the follower's Vgs shift under the drivers' draw
  is taken out. While FULL is high it senses a replica follower, which keeps the gate near its
  working level and lets VDDP come down onto the floor without a slewing gate behind it.
- The follower is biased at 150 uA by a pull-down of 75 replica units whose gates sit on a
  five-times copy of the replica stack. The pull-down is the output stage's bias and backs off as
  VDDP dips; it is opened while FULL is high, so it never fights the switch, and after FULL falls
  it brings VDDP down to the floor. Its gates are kept off the replica itself,
  because VDDP's fall coupled through them into T (docs/failures.md).
- FULL high turns on a 150 um PMOS switch from VDD (28 Ohm at ss_cold, 14 mV at 0.5 mA).
- 120 pF of thin-oxide MOS decoupling on VDDP carries the first half-period after a freeze (about
  8 pC) while the follower's current rises.

At ss_cold T (1.59 V) lies within 30 mV of VDD, and the gate amplifier runs out of headroom: the
floor there is 1.45 V, which is what the follower can give, and the pump still carries its load
there (below). A case found in review, a slow error amplifier and a Miller-compensated PMOS pass
device, sagged VDDP by 0.17 V a period; the follower holds it.

| blk_amp and amp_ac | tt | ss_cold | ff_hot |
|---|---|---|---|
| Floor, pump frozen (V) | 1.396 | 1.446 | 1.271 |
| Floor, 0.4 mA (V) | 1.395 | 1.422 | 1.272 |
| Floor less T (mV) | -24 | -144 | +17 |
| Sag, frozen to pumping every period (V) | 0.057 | 0.048 | 0.066 |
| Deepest dip (V) | 0.064 | 0.054 | 0.069 |
| Drop across the FULL switch, 0.5 mA (mV) | 10.9 | 13.8 | 9.5 |
| Quiescent current (uA) | 197 | 140 | 204 |
| Phase margin, the worse of the two loops, 0 to 0.4 mA (deg) | 70.3 | 75.8 | 67.5 |

(`signoff sim signoff/pump5v.toml blk_amp --corner C --samples 0` and `... amp_ac ...`,
2026-12-25.) In blk_amp the drivers and the pump core are the load: the pump is frozen, then
released every period with VOUT held at 4.9 V, so the draw steps within a period from nothing to
0.41 to 0.64 mA. vddp_sag is the frozen floor less the lowest VDDP at the end of a plate-high
half-period after the step. amp_ac breaks each loop in turn (the VREF/R1 loop at R1's top, the
follower loop at its sense input) and reads the phase margin at 0, 0.1, 0.2 and 0.4 mA. At
ss_cold, at two of those loads, the follower loop sits in dropout (VDDP more than 20 mV under T) and has no gain
at DC; the bench prints those cases as `dropout_cases` and judges the margin on the rest.

The quiescent current (140 to 204 uA) and the decoupling's area (14,400 um2) miss their targets
(30 uA and 8,000 um2): a 20 uA follower sagged 0.18 V at ff_hot, and the sag row binds
(docs/failures.md). The supply current at tt, 50 uA, stays under its limit (0.672 mA against
1.2 mA).

The logic sets FULL ("The logic") from AMP and from the SKIPs: start-up, the retry after a hiccup
and an overload run at full swing, so the start rows are those of the full-swing pump, and a load
step that the floor cannot carry is met at full swing after FULL_PERIODS = 4 periods without a
SKIP. At tt and ff_hot the floor carries 50 uA alone and the longest run without a SKIP is 2
periods (`reg`, noskip_max), so 4 is twice that. At ss_cold the floor is in dropout (1.42 V under
the drivers' draw) and carries about 50 uA but hardly climbs: there the loop runs a few periods at
the floor and then a full-swing burst every 4 periods, noskip_max is 6 and the ripple 45 mV
(`signoff sim signoff/pump5v.toml reg --corner ss_cold --samples 0 --at iload=5e-5 --at amp=1`,
2026-12-26). A larger FULL_PERIODS (20) made the logic bench's slow start at 280 uA end in a
hiccup: after the first SKIP the floor ran 20 periods under an overload that full swing barely
carries, and the recovery then passed the supervisor's 64 periods (docs/failures.md). The only change between the two modes at the drivers is VDDP, and the plate
edges hold 0.35 to 0.9 V/ns at both (pump5v_clkdrv).

Supply current barely falls with the swing: the plates' charge comes from VDD whatever VDDP is
(the follower drops the rest), and only the plates' parasitic CV f falls, while the regulator
adds its own bias.

## Over-voltage stop

The loop has one sense path: the divider's tap, one comparator on CKC, and HOLD registered at CKW.
If that path breaks (the divider's top open, its tap shorted low, the comparator's latch stuck low,
CKC or CKW stuck), the pump runs every period at full swing and the output climbs toward its
open-loop value, 7.0 to 8.8 V at 50 uA. The supervisor's hiccup comes 512 periods later and bounds
how long that lasts, not how high the output goes. pump5v_ovp is a second path that shares only
VREF, CK1 and the supplies with the first. It has its own res_high_po string, its own clock CKO
made from CK1, and its own instance of pump5v_cmp. OVR is 1 while VOUT is above VREF / k_ov =
5.6 V. It is held between decisions, and the logic takes it at the next CK1 rise and sets HOLD
("The logic").

| Port | Direction | Use |
|---|---|---|
| VOUT | in | the output, read through the string |
| VREF | in | the 1.2 V reference, shared with the loop's comparator |
| CK1 | in | the block's only clock |
| OVR | out | 1 when VOUT > VREF / k_ov, settled 6.0 to 7.7 ns after CK1 rises |
| VDD, VSS | | 1.8 V supply |

- String. 28 identical units (W = 0.69, L = 460 um), 22 over 6, so k_ov = 6/28, with a dummy at
  each end. It draws about 1 uA at 6 V (0.80 to 1.22 uA over the corners in `ovp_trip`). At
  ss_cold the plates' floor is in dropout and the open-loop output at the floor falls away with
  every microampere taken from it: 120 um units (4.6 uA) left `open` at the floor falling through
  5.28 V at 45 mV/us (docs/failures.md). The inner nodes are T1..T21 and B1..B5, preset by the
  loop benches at T(n) = VOUT (6+n)/28 and B(m) = VOUT m/28.
- Speed-up pair. Ctop is 2 x 14.7 um (0.87 pF) and Cbot 2 x 27.6 um (3.08 pF), about 4 pF on the
  tap, because VREF carries 4 pF in the top cell (2 pF in each comparator). With 2 pF here the tap
  took twice VREF's kick and the comparator tripped 8.9 mV high at its pins. Ctop/Cbot is 0.28,
  a little above Rbot/Rtop = 0.27, to offset the string's own capacitance to the substrate
  (set on the 120 um units, whose ratio stayed within 3.1 % of DC to 100 MHz; not run again on the
  460 um units, which carry about four times that capacitance).
- CKO. CK1 passes two long-L inverters and an RC (0.69 x 30 um res_high_po into a 10 x 10 um
  MIM), then a squaring inverter, a NAND with CK1 and a buffer sized as CKC's. It rises 5.1, 5.8
  and 5.5 ns after CK1 at tt, ss_cold and ff_hot and falls with CK1. The decision lands after
  CKC's and after P1's edge, more than 3.5 ns before CK1 falls and P1 and P2 move, and OVR is
  settled at least 11.5 ns before the logic takes it. The inverters and the RC spread in opposite
  senses over the corners, which keeps CKO within 4.99 to 5.55 ns; an RC alone gave 5.2 to 7.5 ns.
- Comparator. pump5v_cmp unchanged, CKO on its clock and VOV on its VFB input; in the loop
  benches it is the drawn, extracted cell, as the loop's own comparator is.

The block is a schematic with estimated wire loads (5 fF on VOV and on CKO); it is not drawn.

The stop's comparator kicks VREF too. Its evaluation ends at CK1's fall, and what VREF's 10 kOhm
and 4 pF still hold of its kick at the next CKC is 2.5 to 2.9 mV (`ovp_trip`'s `vref_kick_mv`).
That moves the loop's trip point as the loop sees it from -0.30 to +3.26 mV at tt (`comp`, no
mismatch, with and without the stop beside it, `signoff sim signoff/pump5v.toml comp --corner tt
--samples 0`, 2026-12-26), about +13 mV at the output; +2.07 and +2.61 mV at ss_cold and ff_hot.
The error budget takes it from `comp` ("Error budget").

The bench `ovp_trip` holds the block with CK1 and VREF driven as in the loop benches, an idle
pump5v_cmp on VREF (the loop's comparator, which is also how the bench reaches the drawn cell) and
one flop input's capacitance on OVR. It starts from an operating point at VOUT = 5.42 V, so the
string stands at its true ratio (a string preset by hand would hide a slip in it: the tap sits
about 1 MOhm behind 4 pF), and ramps VOUT to 5.86 V at 12 mV a period; `ovp_trip` is VOUT
averaged over the 20 ns before the CKO rise that first sets OVR, and a trip point outside the ramp
prints no figure. The trip sits 21 to 46 mV above VREF / k_ov, what the kicks leave at the
decision:

| Corner | ovp_trip, no mismatch (V) | five fixed-seed samples (V) | ovr_delay_ns | vref_kick_mv | cko_delay_ns |
|---|---|---|---|---|---|
| tt | 5.633 | 5.609 to 5.657 | 6.15 to 6.35 | 2.79 to 2.88 | 5.11 |
| ss_cold | 5.646 | 5.610 to 5.681 | 7.01 to 7.74 | 2.51 to 2.57 | 5.77 |
| ff_hot | 5.633 | 5.609 to 5.657 | 6.04 to 6.27 | 2.52 to 2.65 | 5.46 |

(The samples and their delays and kicks: row ovp_trip in the whole CI run of commit 276dfa3; the
figures without mismatch: the same deck in that run's model bench, which reads the trip point
and CKO's delay for the model.) The string draws 0.80 to 1.22 uA at 6 V over the corners. With
the main sense path broken the stop holds the output under 6.0 V at every corner:

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| divider's top open, 0 uA (`ovp_open`) | 5.755 V | 5.664 V | 5.886 V |
| divider's top open, 50 uA (`ovp_open`) | 5.717 V | 5.639 V | 5.815 V |
| CKC held low at the comparator, 50 uA (`ovp_clock`) | | | 5.806 V |

(Rows ovp_open_peak and ovp_clock_peak in the same run.) The overshoot past the trip is the
packets that land before the logic takes OVR: the decision at CKO sees the P1 packet of its
period, and the P2 packet of that period and the next P1 packet land before HOLD rises, which is
0.25 V at ff_hot, 0 uA, where the packets are largest. At the crossing ff, 1.98 V, -40 C the
open-divider peak is 5.833 V at 0 uA and 5.765 V at 50 uA (`signoff sim crossings/crossings.toml
ovp_open --corner ff_1v98_m40c --samples 0 --at iload=I`, 2026-12-26, the divider and the
comparators as schematics there).

The planted fault tests/faults/ovp_tap_off.patch wires the string's last unit from B2 instead of
B1, 22 units over 5: the trip moves to about 6.5 V, and the row ovp_trip finds no trip point in
its ramp at any sample (caught in the same run's faults).

The stop does not cover two cases. VREF itself too high moves both trip points alike, so the
output follows it up; the hiccup still acts after 512 periods. An external clock that stops or
sticks stops the stop's clock too, and is the chip's to watch. A stuck CKO or a stuck latch in
the stop itself is a second fault, which nothing watches (signoff/pending).

## The logic

rtl/pump5v_ctrl.sv wires two modules, each synthesised into a cell of its own: pump5v_gate, the
regulation path (the synchronisers, HOLD, DIS and FULL), and pump5v_sup, the overload supervisor (the
no-SKIP counter, the hiccup HIC and READY). The loop benches hold the first alone, with HIC low,
because the second would make each loop run 2.9 times as long ("Benches"). The logic's own checks
below take pump5v_ctrl, the two together.

EN is asynchronous. A two-flop synchroniser clocked on CK1 rising takes both of its edges, so HOLD
and DIS move only inside the safe window, on enable and on disable alike (a synchroniser with an
asynchronous clear would move HOLD at any phase). There is no asynchronous clear: EN low for two
CK1 periods is the reset, and EN stays low through power-up. DIS = NOT en_sync OR hiccup moves just
after CK1 rises. HOLD = NOT en_sync OR skip_w OR hiccup is registered: the flop hold_w takes
NOT en_sync OR SKIP OR hiccup at CKW, so HOLD is a flop's output with no gate after it, and moves
at CKW (the window's timing at the kit's slow Liberty needs it: docs/failures.md, "The logic's
window at the kit's slow Liberty"). en_sync and hiccup move at CK1 rising, before CKW, so HOLD
follows them at CKW of the same period, while CK1 is still high: on a disable DIS turns on at the
second CK1 edge and HOLD about 5 ns later, and the pump is frozen at that period's CK1 fall either
way. The counter reads the same flop as skip_w (where en_sync is 1 and hiccup 0 it is SKIP as
taken at CKW), so one flop takes SKIP and a decision landing at CKW can't be read two ways.

The over-voltage stop reaches HOLD by its own path ("Over-voltage stop"). The flop ovr_q takes OVR
at CK1 rising, and while it is high it sets hold_w asynchronously, so HOLD rises just after the
CK1 edge that takes OVR (0.40 to 0.94 ns, blk_ctrl's `ovr_hold_ns` with CKW held low), well inside
CK1-high. HOLD falls only at a CKW edge after ovr_q has fallen, so the path needs neither CKW nor
CKC, and HOLD still moves only while CK1 is high and CK2 low. ovr_q moves only at CK1 edges, so
the set cannot glitch, and its release comes about 5 ns before CKW. The set flop (dfstp) is slower
from CKW than the plain flop it replaced: CKW to HOLD grew from 0.47 to 0.69 ns at ss_cold
(blk_ctrl), and `tie`'s HOLD margin at ss_cold from 3.30 to 3.08 ns.

FULL asks the clock-amplitude regulator for full swing ("Clock-amplitude regulation"):

    FULL = NOT AMP OR (no SKIP since enable or retry) OR (no SKIP for FULL_PERIODS periods)

It is a flop on CK1 with no gate after it, so it moves just after CK1 rises, in the same window as
en_sync. AMP is a static pin but asynchronous. It has no synchroniser of its own: it feeds nothing
but FULL's flop, through a single OR term that cannot glitch, and a metastable FULL settles either
way into a legal FULL for that period, behind the regulator's 120 pF. FULL is set while RUN is low,
during the hiccup and while AMP is low; a SKIP (skip_w read at CK1, as the supervisor reads it)
clears it, and the counter quiet sets it again at the CK1 edge that ends the FULL_PERIODS-th period
without a SKIP. The flag "no SKIP since enable or retry" is FULL itself, since only a SKIP clears
it. quiet is a 2-bit twisted-ring counter (00, 01, 11, 10), which needs no XOR but makes
FULL_PERIODS even; it wraps freely while FULL is set. The gate is 7 flops and 219 devices, where
the binary counter and a two-flop AMP synchroniser made 10 and 325, which every loop run paid for
at every time point (docs/failures.md). The over-voltage stop's two flops made it 8 flops and 254
devices. FULL_PERIODS is twice the longest run of periods without a SKIP that
the loop shows at the floor at 50 uA ("Clock-amplitude regulation"), well under the supervisor's
64, so a load step past the floor's strength is met at full swing long before the supervisor acts.

READY rises at the first SKIP after enable (or after a retry) and falls when EN falls, when the
hiccup starts, or at an over-voltage stop; it only reports. It is the supervisor's flag ready_q
gated by the EN pin itself, so it is low whenever EN is low once VDD is up: the registers power up
in either state and only the CK1 edges of the reset clear them, and before the gate READY rose to
VDD for up to 26 ns of a power-up with EN low (docs/failures.md). Gating a report cannot cut a
phase, so HOLD and DIS keep their synchronous path. OVR clears ready_q, which is set again only
by a SKIP taken while OVR is low, so READY falls at the CK1 edge after the one that takes OVR
and stays low while the stop holds the output above the window.
A gate on OVQ would drop READY a period sooner but could glitch when OVR lasts one
period, because ovr_q and ready_q move at the same edge. A counter of periods without a SKIP is armed at every enable and every
retry, whatever READY says: before the first SKIP its limit is 512 periods (10.2 us, longer than
any legal start, 188 periods at ss_cold; the start bench's limit is 5 us), after it 64 periods.
OVR is not a SKIP: it neither clears the count nor sets the flag seen that picks the limit, so
with the main sense path broken the hiccup still comes. Reaching the limit (an overload, a shorted
output, an open divider, VREF too high) starts the hiccup: HOLD and DIS forced for 1024 periods,
then a retry as from enable, again and again while the fault lasts. DIS is high during the
hiccup, so the load can't drag the frozen output below ground. The hiccup bounds how long a
broken sense path lasts, not how high the output goes; the over-voltage stop bounds that.

The logic's own checks (command benches in signoff/pump5v.toml, one run each, no corner):

- `reset` (benches/reset/): Icarus runs the RTL from power-up, every register X, EN low for two
  CK1 periods with CKW running, SKIP and OVR driven both ways, then counts the outputs and register
  bits (read hierarchically) still X or Z: `unknown_outputs = 0` over 21 register bits (`signoff
  sim signoff/pump5v.toml reset`, 2026-12-26). It fails if the typed netlist has a flop the test
  does not check.
- `logic` (benches/logic/): a self-checking bench around the real-number model (which holds the
  RTL), built with Verilator each run, 18 cases from power-up at tt: enable, disable and
  re-enable at 50 uA; near ties (regeneration slowed to 600 ps) and late decisions (every one
  2.6 ns after CKC, after CKW); a slow start by a 280 uA load (first SKIP 298 periods after
  enable with k = 6/25: READY rises, no hiccup); a short at enable (hiccup 512 periods after en_sync rises,
  DIS and HOLD high 1024 periods); a short through three hiccups with the 512-period retries
  between; the divider's top open from enable (the stop holds VOUT at most 5.81 V, 5.83 V after
  the retry, the hiccup still comes at 512 periods and again after the retry, READY stays low);
  the divider's top opening while regulating (READY falls one period after OVR is taken, the
  hiccup 65 edges after the last SKIP, VOUT at most 5.79 V); OVR while regulating, from VREF
  raised to 1.4 V for 40 periods (VOUT at most 5.77 V, READY falls, and rises again only at the
  first SKIP with OVR low, the SKIPs taken while OVR is still high not counting); CKC held low at
  the comparator (the hiccup 65 edges after the last SKIP, VOUT at most 5.78 V, READY low); VREF at 0 V while
  regulating (the pump frozen, VOUT falling, no hiccup) and at 2.5 V (hiccup, VOUT at most 5.84 V,
  under the stop's trip plus 0.25 V); READY's edges, and the 64-period limit after the last SKIP (the
  hiccup 65 CK1 edges after the period of the last SKIP taken); FULL at enable, after a load step
  (set again FULL_PERIODS periods after the last SKIP), through the hiccup and at the retry, and
  AMP toggled while regulating (FULL high at the next CK1 edge after AMP falls). Every case also
  checks that HOLD and DIS never move while CK1 is low or within 2 ns of CK1 falling, that DIS is
  never high at a CK1 fall with HOLD low, and that HOLD is high whenever OVR has been taken.
  `failures = 0` in all 18 cases (`signoff sim signoff/pump5v.toml logic`, 2026-12-26), the model
  at its defaults, the stop's trip point 5.621 V and CKO 5.11 ns after CK1 (tt's, from the model
  bench's `ovp_trip` run).
  The planted fault tests/faults/hiccup_limits_swapped.patch (the two limits swapped) fails nine
  cases (`signoff sim signoff/pump5v.toml logic` on a patched copy, 2026-12-26: slow_start,
  short_enable, short_three, open_divider, divider_opens, ckc_stuck, vref_high, ready,
  full_hiccup).
- `flow` (flow/): the stock OpenROAD flow (flow/config.mk, sky130hd, a 40 x 40 um core, both the
  kit's slow ss_n40C_1v60 and fast ff_n40C_1v95 Liberty, no port buffers), then OpenSTA on the
  routed netlist and its SPEF one corner at a time (flow/sta.tcl) with the 5 % derate and that
  corner's driver delays (CKC 3.86 and CKW 5.71 ns at slow, as ss_cold; 2.64 and 4.75 ns at fast,
  as ff_hot, from `blk_clkdrv`; flow/pump5v_ctrl.sdc): CK1 20 ns, CKW generated from CK1, EN a
  false path into the synchroniser, SKIP from CKC plus 1 ns, OVR from 0.5 to 12 ns after CK1,
  HOLD, DIS, FULL and READY 2 ns before CK1 falls, and the set of hold_w timed through to HOLD
  and checked for recovery and removal against CKW. Setup slack +0.210 ns (slow: CKW to HOLD),
  hold +0.224 ns, 0 route DRC and antenna violations (`signoff sim signoff/pump5v.toml flow`,
  2026-12-26). Until this cut the constraint held CKW at 6.6 ns at slow, the delay of a window
  chain that the RC replaced ("The technique"); with the set flop the slack there read -0.630 ns
  (docs/failures.md).

## The pump core

Stage k (k = 1..4) has input v(k-1) (v0 = VIN = VDD) and output vk (v4 = VOUT). Devices: MN1 (a to
input, gate b), MN2 (b to input, gate a), MP1 (a to output, gate b), MP2 (b to output, gate a); CA
from a to P1, CB from b to P2. The switches are nfet/pfet_g5v0d10v5: within a stage terminal pairs
see up to about 2.9 V (hand estimate in regulation). Each cap is cap_mim_m3_1 with its top plate
(c0, capm) on the pumped node and its bottom plate (c1, met3) on the clock, so the bottom-plate
parasitic loads the driver, not the charge transfer. Cp is 2 x 2 units of 23 x 23 um of MIM a node (2116 um2, the
46 x 46 um the strength line below asked for): 3.77 pF at ss_cold (low cap), 4.24 pF at tt,
4.76 pF at ff_hot (the kit's MIM parameters). Cs is what a pumped node carries besides Cp:
top-plate fringe, switch junctions and gates, the selectors, wiring. The first cut estimated it
from the kit's layer capacitances (about 0.12 pF, alpha = Cp/(Cp+Cs) about 0.97) and wrote it as
wire loads; the drawn core's extraction replaced them (about 31 to 42 fF, alpha 0.990 to 0.994,
"Drawn core" below), and the loop benches now simulate the extracted core.

The wells follow the pumped nodes, not a fixed tie. The NMOS pair sits in its own p-well inside a
deep n-well, one deep n-well a stage:
- the n-well (one net with the deep n-well) is pulled to the higher pumped node by two small pfets
  from a and from b, each gated by the other node;
- the p-well is pulled to the lower pumped node by the mirror pair of small nfets; the stage input
  is then a channel terminal in that p-well, not a junction.

A fixed tie forward-biases: at start-up from 0 V every stage input is above its output, so a deep
n-well tied to the output sits below its p-well; in the both-low gap a pumped node falls with its
plate until its nfet turns on, and with the p-well tied to the input the nfet's n+ drain
forward-biased its p-well (0.66 V in `reg` at ff_hot, docs/failures.md); and after a re-enable
with the output discharged (the re-enable case below).

Off (DIS high), the g5v0d10v5 NMOS discharges VOUT to VSS: a defined off state that the pixel load
can't drag below ground. Without it, a disabled pump floats and 50 uA on 50 pF falls 1 V/us, past
0 V within microseconds, forward-biasing the output's well into the substrate before the pump is
even enabled. The start bench holds the 50 uA sink on from the supply ramp: VOUT stayed at -9.3
to -9.6 mV before EN at all three corners (`vout_before_en`, the first cut's whole run and the
6 us start runs of 2026-12-25), and at -9.5 to -9.6 mV at the end of the `reenable` bench's 1 us
disable (`vout_dis_end`).

**The well rule.** In every bench, no junction of a well (p-well to deep n-well, deep n-well or
n-well to substrate, a switch's drain to its well) is forward-biased by more than 0.5 V while the
pump is enabled; a transient at disable is shown and bounded. In silicon such current goes to the
substrate through the vertical bipolars, which ngspice does not model, so a bench can pass while
the chip injects into the imager. Besides the selectors, the fast case is a boosted node: it starts
alpha Vclk minus the stage step, about 1.1 V at ff_hot (hand estimate), above its output, and only
the switch's channel keeps the drain junction under 0.5 V: bottom-plate edges of 1 to 2 ns and
switches wide enough to carry the packet. The plates count too: each driver's output NMOS drain
sits in the substrate and its output PMOS drain in an n-well on VDDP. Benches print `well_fwd_max`,
the worst forward bias of a - w, b - w, VO - w, pw - a, pw - b, pw - VI, pw - w, -w, -VOUT, -P and
P - VDDP for both plates (benches/loopmeas.py; `plate_fwd_max` is the plates' part alone); the
project rows well_forward_reg, _start, _step, _reenable and _mode judge it. The plates once took
it to 0.50 V at ff_hot (a rising plate floated while the other fell, because its output PMOS's gate
was held off at VDD and had first to fall to VDDP; the gate is now held off at VDDP,
docs/failures.md).

**The re-enable case.** EN low for 1 us while regulating: DIS discharges VOUT while the inner
stages keep their charge, so at the re-enable stage 4's input sits about 4 V above its output.
With the n-well pulled by a cross-coupled pair from the stage's input and output, the well of
stage 4 forward-biased by 1.03 V after the re-enable (`blk_core` at tt, its disable copy, on the
core patched by tests/cases/well_selector_from_input_output.patch); with the selectors from a and b it
was 0.62 V in the same bench with ideal 1.5 ns plates. In the loop, with the slew-limited drivers,
the `reenable` bench gave 0.499 V at tt, 0.364 V at ss_cold and 0.496 V at ff_hot on the first
cut's blocks (schematic core); on the merged blocks with the extracted core (`signoff sim
signoff/pump5v.toml reenable --samples 0 --at iload=5e-5`, 2026-12-25) 0.407 V at tt, 0.390 V at
ss_cold and 0.438 V at ff_hot, each 51 ns after EN rose. Row well_forward_reenable.

## The design equation and its current ceiling

Vo = VDD + N (alpha Vclk - Io / (2 f (Cp + Cs))), Rout = N / (2 f (Cp + Cs)), N = 4, f = 50 MHz,
Vclk the drivers' swing at the plates, alpha = Cp / (Cp + Cs).

The equation ignores a ceiling. A switch's gate drive at the end of a half-period is
a - b = alpha Vclk - dQ/Cp, so a packet carries at most Cp (alpha Vclk - Vth), and the pump
delivers at most

    I_max = 2 f Cp (alpha Vclk - Vth)

whatever its output. Both switches of a stage see the same gate drive |a - b|, so the pfet's higher
threshold binds: 1.15 V at ss_cold against the nfet's 0.93 V (constant-current Vth of the
g5v0d10v5 devices, a dc run noted in cells/pump5v_core.spice). Cp is sized from that strength line
at ss_cold, for the start-up:

    2 f Cp (alpha Vclk - Vth) >= Io + Idiv + Cout 4.85 V / t_start
                               = 50 uA + 5 uA + 50 pF x 4.85 V / 4 us = 116 uA (target 120 uA)

With alpha Vclk = 0.97 x 1.62 = 1.58 V and the pfet's 1.15 V: Cp >= 120 uA / (2 x 50 MHz x
0.43 V) = 2.8 pF (hand estimate). Sized instead to the open-loop output target alone (about 1.7 pF)
the climb would take 7 to 12 us against the 5 us limit; sized for a 2 us start, the ripple at
ff_hot would reach 176 to 212 mV against 200 mV (hand estimates). Start-up and ripple pull Cp
opposite ways. Measured: 72 uA with a 37 x 37 um MIM (2.44 pF at ss_cold), 108 uA with
46 x 46 um and W = 30 um pfets (`blk_core`, its xceil copy with VOUT held at 4.85 V, ss_cold),
still short of the 120 uA target (113 uA on the extracted core, `blk_core` at ss_cold); start_time
3.76 us at ss_cold in the first cut's whole run, 3.42 us on the extracted core (`signoff sim
signoff/pump5v.toml start --samples 0 --at iload=5e-5`, 2026-12-25; limit 5,
target 4).

## Stability and start-up

The output loop is a clocked bang-bang loop, bounded by construction, whose limit cycle the
ripple and step rows show and whose start-up the start rows show. At 0 uA only the divider's
current (at least 5 uA) discharges the 50 pF. At full swing a release lifts the output by about
0.1 to 0.2 V and the limit cycle lasted up to 2 us (ff_hot); at the floor the packets are small and
it lasts about 0.27 us at ss_cold and 0.5 us at tt (`reg`, 0 uA, AMP = 1, 2026-12-25).

pump5v_amp holds the linear loops: the VREF/R1 loop and the follower's gate loop. Each has its
dominant pole on its high-impedance node (MOS capacitance on R1's top and on the follower's gate),
and `amp_ac` shows the worse margin of the two at 0 to 0.4 mA at every corner (row
amp_phase_margin, at least 60 deg). No block is self-biased: the regulator's tails run from
resistors to VDD and its currents from VREF, so there is no zero-current state. Its start-up from
the supply ramp is in `start` and `powerup`, where the whole top cell powers up.

## Benches

One deck a bench in benches/, plain ngspice, run by `signoff` (signoff/pump5v.toml). The loop
benches feed CK1 and CK2 at 50 MHz, 0 to {vdd}, non-overlapping by 0.5 ns, 100 ps edges, each
through 1 kOhm; VREF = {vref} through 10 kOhm; EN through 1 kOhm; a 50 pF load and a sink {iload}
(benches/loop_sources.inc). Decks start from a supply ramp with `uic` (the pump's floating nodes
have no DC solution); `reg`, `step`, `open` and `reenable` preset VOUT and the stage nodes near
their working levels with `.ic`, so that only `start` climbs from zero. The supply current comes
from the transient. The time step is 50 ps at most: coarser steps do not resolve the comparator
and the slew-limited plates (`reg` at tt, 50 uA, first cut: 5.203 V and 427 mV of ripple with
`.tran 1n`, 5.175 V and 257 mV with 200p, against 5.026 V and 119 mV with 50p). Every transient
deck without a .noise analysis runs ngspice's KLU solver (`.option klu`). Shown against a 25 ps
run with the default solver, the same bench at tt, 50 uA gave 4.9917 V and 53.6 mV of ripple with
KLU at 50 ps, against 4.9905 V and 49.4 mV, in 61 s of CPU against 131 s (`signoff sim
signoff/pump5v.toml reg --corner tt --samples 0 --at iload=5e-5 --at amp=1`, commit 09b13b7 and
a copy with `.tran 25p` and KLU off, 2026-12-26): within the 2 mV of mean and 5 mV of ripple that
a change of step or solver is held to. Figures of the loop benches come from benches/loopmeas.py
(signoff's post).

The loop benches `start`, `reg`, `step`, `mode` and `reenable` hold benches/loop_dut.inc: the top
cell's blocks wired as cells/pump5v.spice wires them (tests/test_loop_dut.py holds the two equal) less
the overload supervisor pump5v_sup, whose output HIC is held low through 1 kOhm there. The
supervisor is about two thirds of the loop's transistors (51 kit cells, about 550 transistors),
and with it every loop run took 2.9 times as long, past the 30 min of CI (docs/failures.md,
"Logic"). It never acts in a loop run, and each run shows it: the benches print what it would
have counted at each CK1 edge, `skip_periods` (periods from enable to the first SKIP, against its
limit of 512) and `noskip_max` (the longest run of periods without a SKIP after the first, against
64), under the rows supervisor_start and supervisor_quiet_*. Its own transistors run alone in
`blk_sup` at every corner (rows supervisor_limit, supervisor_ready_rise, supervisor_ready_fall),
and its whole behaviour, the 512 and 1024 periods included, in the logic's bench on the RTL.

| Bench | Holds | Prints | Simulated time |
|---|---|---|---|
| `reg` | the loop, regulating from the presets at the measured frozen state, VOUT just above the trip point | `cycles` (whole limit cycles from the first release after `vddp_settled_us`), and over at least two of them `vout_mean`, `ripple_pp`, `idd_ma`; `well_fwd_max`, `plate_fwd_max`, `hold_margin_ns`, `nonoverlap_ns`, plate edges, `skip_periods`, `noskip_max`, `ovr_periods` | 0.9, 0.65 and 0.72 us at 50 uA; 1.0, 1.55 and 2.15 us at 0 uA (ss_cold, tt, ff_hot) |
| `start` | the loop, load on from the supply ramp, EN rising at 0.3 us | `t_reach_us` (to 4.85 V), `vout_peak`, `well_fwd_max`, `plate_fwd_max`, `vout_before_en`, `skip_periods`, `noskip_max`, `ovr_periods` | 4.7, 2.3 and 1.7 us (ss_cold, tt, ff_hot) |
| `step` | the loop, 5 to 50 uA with a 1 ns edge at 0.7 us | `vout_min`, `t_back_us` (back in 4.85 to 5.15 V, and staying), `well_fwd_max`, `noskip_max`, `ovr_periods` | 1.9 us |
| `reenable` | the loop, regulating from the presets, EN low from 0.3 to 1.3 us | `well_fwd_max` (after the re-enable), `well_fwd_t_us`, `vout_dis_end`, `well_fwd_dis` | 1.6 us |
| `open` | drivers, regulator and core with HOLD and DIS low, the divider, comparator and over-voltage stop loading, FULL high (row vout_open) or low (row open_floor) | `vout` (mean of the last 0.5 us), `vout_drift_mv_us` (over the last 1 us) | 4 us |
| `comp` | comparator, VFB through the divider's impedance (VOUT ramped 14 mV either side of VREF + 3 mV at VFB, 1.2 mV a period, every node preset), VREF through 10 kOhm, the over-voltage stop beside it on VREF and VOUT, in the loop's configuration (both blocks extracted); signoff/pump5v_cmp.toml runs benches/comp_cell.sp as its `comp`, the same body (benches/comp_body.inc) without the stop, centred on VREF (the comparator extracted, the divider's schematic) | `offset_mv` a sample, `offset_pin_mv`, `vref_dip_mv`, `t_dec_ns` | 1.03 us |
| `div_ratio` | the divider alone at VOUT = 5.0 V (signoff/pump5v_div.toml, extracted) | `ratio_err_pct` a sample, `idiv_ua` | an operating point |
| `mode` | the loop at 50 uA, AMP falling at 0.9 us and rising at 1.6 us | whole-cycle means in each of the three spans (`mode_mean_min`, `mode_mean_max`), `mode_vout_max`, `well_fwd_max`, `vddp_min`, `ovr_periods` | 2.3 us |
| `blk_amp` | pump5v_amp with the drivers and the pump core as its load: FULL high, then low with the pump frozen, then pumping every period with VOUT held at 4.9 V, then 0.4 mA frozen, then FULL high at 0.5 mA | `vddp_floor`, `vddp_floor_load`, `vddp_sag`, `vddp_dip_max`, `vddp_floor_err_mv`, `full_drop_mv`, `iq_ua` | 1.45 us |
| `amp_ac` | pump5v_amp with each loop broken in turn at 0, 0.1, 0.2 and 0.4 mA | `phase_margin_deg` (the least), `loop_gain_db`, `unity_mhz`, `dropout_cases` | AC |
| `powerup` | the whole top cell, the supervisor too, supply ramping from 0 in 50 ns, EN low | `ready_max_pct` (READY's highest level, percent of VDD) | 0.21 us |
| `tie` | drivers, divider, comparator and the regulation path of the logic without the core (OVR held low: the stop's kick on VREF is in `comp`); VOUT held 0.15 us, then ramped so that VFB crosses the trip point by 0.1 mV a period, through the divider's impedance, the comparator preset precharged and VFB 3 mV low for the decisions' kicks | `hold_margin_ns` (HOLD edge to the next CK1 fall), the decision times, `late_decisions`, `skip_1mv_slack_ns` | 1.35 us at 20 ps |
| `ovp_trip` | pump5v_ovp alone, VOUT ramped from 5.42 to 5.86 V at 12 mV a period from presets, an idle comparator on VREF | `ovp_trip` (VOUT over the period before the deciding CKO edge), `ovr_delay_ns`, `vref_kick_mv`, `cko_delay_ns`, `offset_pin_mv` | 0.8 us |
| `ovp_open` | the loop with the divider's top cut from VOUT (its tap falls to VSS through the lower units), VOUT preset at 5.5 V | `vout_peak`, `ovr_periods`, `skip_periods_seen` | 0.3 us |
| `ovp_clock` | the loop with the comparator's CKC input on VSS and its latch at SKIP = 0, VOUT preset at 5.5 V | `vout_peak`, `ovr_periods`, `skip_periods_seen` | 0.3 us |
| `blk_*` | each block alone (`make crossings` runs them at the crossings) | the block's own figures | 0.24 to 3.5 us |
| `blk_sup` | the supervisor alone: the reset, a first SKIP, then 64 periods without one | `hic_periods`, `ready_rise_periods`, `ready_fall_lag_ns` | 1.5 us |
| `model` | command (benches/model.py open): block runs for the model's parameters on the extracted core (with `blk_amp`, the drivers at the floor and `ovp_trip`), the model open-loop at 50 uA at full swing and at the floor, and the transistors open-loop at full swing (as `open`) | `open_error_pct`, the parameters, `vout_model`, `vout_transistors`, `vout_model_floor` (its transistor twin is `open` at the floor: docs/results.py prints `open_floor_error_pct`) | the block runs, the model's 2 x 40 us, 4 us of transistors |
| `model_loop` | command (loop): the same block runs, the model closed-loop at 0 and 50 uA with AMP = 1 | `model_mean_min`, `model_mean_max` and each load's mean and ripple | the block runs, the model's 20 to 60 us |
| `model_sweep` | command (sweep), no row: the model open-loop at 0 to 75 uA, for the datasheet | `vout_model_*ua` | |
| `logic`, `reset`, `flow` | commands (no corners): Verilator bench around the model, Icarus reset test, OpenROAD flow | `failures`, `unknown_outputs`, `setup_slack_ns`, `hold_slack_ns`, `violations` | |

The rows reg_cycles (at least two whole cycles in every `reg` run), hold_window (`tie`) and
hold_window_reg (`reg`, both loads; at least 2 ns from a HOLD edge to the next CK1 fall) are the
project's own, beside the well rows.

`start` runs about 0.6 us past its climb to 4.85 V at each corner (3.82, 1.40 and 0.84 us from EN
at ss_cold, tt and ff_hot, the peak 0.07 to 0.43 us later), so the first releases and the peak
fall inside. A start that has not reached 4.85 V by the end of its run prints no `t_reach_us`, and
its row fails; a step still outside the window at the end prints the run's span after the step,
at least 1.2 us, a lower bound that fails its row. Either way a note says so.

`reg` judges the loop from the first release after VDDP has settled: the first time after
0.25 us at which VDDP is within 30 mV of its median over the run's second half
(`vddp_settled_us`). FULL holds VDDP at VDD until the first SKIP, so an earlier release carries
the preset's packet, not the floor's (61 mV of ripple at ff_hot, 50 uA, against 44 to 51 mV in the
settled cycles). At least two whole cycles must still follow.

The open-loop figure is judged settled when it drifts by at most 5 mV/us over the last 1 us. At
full swing its presets are the settled levels of 14 us runs of the same deck at each CI corner,
written as a straight line in {vdd} for the stage step (benches/open.sp); the 4 us run then
drifts by 0.44 mV/us at ss_cold, 0.27 at tt and 0.10 at ff_hot (`signoff sim
signoff/pump5v.toml open --corner C --samples 0 --at iload=5e-5`, 2026-12-25). At the floor the
regulator's inner nodes start at 0 V under uic and kick the output in the first 0.5 us whatever
the presets, so the floor's step is chosen for where the output lands after that kick, against
10 us runs: at ss_cold, where the floor is in dropout and the output settles with a time constant
of about 8 us. The 4 us runs at the floor then drift by -1.7 (ss_cold), +2.3 (tt) and -1.9 mV/us
(ff_hot) in the whole CI run, where the former presets left 5.1 and 5.4 mV/us at ss_cold and
ff_hot.

## Budgets

Design targets inside the locked limits.

| Quantity | Limit | Target | Set by |
|---|---|---|---|
| Current ceiling 2 f Cp (alpha Vclk - Vth), ss_cold | (start row) | >= 120 uA | Cp, switch Vth |
| From EN to 4.85 V, 50 uA, from 0 V | <= 5 us | <= 4 us at ss_cold | the ceiling |
| Open-loop output, 50 uA, ss_cold | >= 5.6 V | >= 6.0 V | Cp, switch widths, swing |
| Ripple, 50 uA | <= 200 mV | <= 150 mV at ff_hot | packet size, decision timing |
| Ripple at typical (stretch) | <= 100 mV | try | packet size |
| Ripple at 50 uA, AMP = 1, every corner | <= 200 mV (project row ripple_low: <= 100 mV) | <= 60 mV | the floor, its overdrive |
| Open-loop output at 50 uA at the floor | (project row open_floor: >= 5.3 V) | about 1 V over 5.0 V | the floor |
| VDDP sag, the draw stepping from frozen to pumping every period | (project row vddp_sag: <= 0.1 V) | <= 0.07 V | follower bias, decoupling |
| VDDP drop across the FULL switch, 0.5 mA, ss_cold | - | <= 15 mV (30 Ohm) | FULL switch |
| pump5v_amp phase margin, every loop, corner and load | (project row amp_phase_margin: >= 60 deg) | >= 60 deg | dominant poles |
| pump5v_amp quiescent current | - | <= 30 uA | follower bias (missed: 140 to 204 uA) |
| pump5v_amp area (switch and decoupling) | - | <= 8,000 um2 | MOS capacitance (missed: 14,400 um2) |
| Peak from EN | <= 5.4 V | <= 5.25 V | packets after the crossing |
| Load step: minimum / back in window | >= 4.70 V / <= 1 us | >= 4.85 V / <= 0.2 us | loop delay |
| Mean error, 3 sigma plus corner spread | +-150 mV | +-100 mV | ratio, offset, ripple shift |
| Comparator offset sigma / its mean | < 4 mV / - | <= 2.5 mV / <= 2 mV | pair area; VREF decoupling |
| Divider ratio sigma | - | <= 0.2 % | unit resistor area |
| Well forward bias, any bench | - | <= 0.5 V | edges, switch width, selectors |
| Supply current, tt, 50 uA | <= 1.2 mA | <= 0.5 mA | ideal 5 x 55 uA = 0.275 mA, drivers 0.1, rest 0.1 |
| Model against transistors | <= 3 % | <= 1.5 % | parameters per corner |
| HOLD edge to the next CK1 fall | - | >= 2 ns, every corner and crossing | the CKW chain |
| Comparator decision, CKC to SKIP, 1 mV input | - | <= CKW - CKC - 0.5 ns (1.35 ns at ss_cold, CKW - CKC 1.85 ns in `tie`) | StrongARM |
| Whole limit cycles in each `reg` judgement | - | >= 2 (three releases), every corner and load | run length, presets |
| Open-loop figure settled | - | drift <= 5 mV/us over the last 1 us | presets, run length |
| Whole CI on 8 cores | - | <= 30 min (33 min at commit 4ba93be with the over-voltage stop, not met; "CI budget") | short runs; the loop's cost per time point |
| Loop configuration's summed run time | - | <= 10,000 core-seconds (10,810 with the over-voltage stop, not met; "CI budget") | KLU, the gate's device count, run lengths by corner |
| Whole CI on 2 cores | CI's 120 min | <= 100 min (129 min with the over-voltage stop, not met; "CI budget") | the summed run time |

Where the mean comes from: `vout_mean` is the time average over whole limit cycles only, from the
first to the last release (a fall of HOLD) in the run: a mean over a window that is not whole
cycles leans to wherever the window cuts the sawtooth. Every `reg` judgement must hold at least two
whole cycles (three releases), shown as the figure `cycles`; a 0 uA run then lasts about 6 us, or
about 4.5 us with VOUT preset just under the trip point (hand estimates from the 2 us cycle at
ff_hot). In the first cut's 2 us window, the ff_hot, 0 uA run held no release at all, and its
5.171 V was the mean of one droop, not of cycles.

## Error budget

The output is untrimmed: Vout = (VREF + Vos) / k + ripple shift, with k = 6/25 = 0.24
(cells/pump5v_div.spice), against 4.85 to 5.15 V (rows regulate and vout_mismatch). The trip
point VREF / k is 5.000 V. The full-swing design had it 50 mV under 5.0 V (k = 8/33), because its
large packets put the means well above the trip point; in the default mode the packets are small
and the ripple shift with them, so the divider is centred on 5.0 V itself: the means sat at 4.986
to 5.029 V, and the bypass mode's at 50 uA at 4.993 to 5.051 V (`reg` in the whole CI run of
commit 8958f1c). The over-voltage stop's comparator, beside the loop's on VREF, lifts the loop's
trip point by about 3 mV at VFB, 10 to 13 mV at the output ("Over-voltage stop"); the block below
takes that from `comp` with the stop beside the comparator.

The terms and where each comes from:
- Systematic, in the simulated means: `reg` at each corner and load without mismatch on the
  extracted core holds the comparator's systematic offset, the ripple shift of pulse skipping
  (the mean of a sawtooth above the level at which the comparator releases, plus the packets that
  land after a decision) and the divider's dynamic ratio error (at most 3.1 % from 1 kHz to
  100 MHz on the extracted divider, `blk_div`; about 3 mV at the output for 100 mV of ripple).
- The comparator's systematic offset: `comp` without mismatch at each corner (offset_mv: the
  average of VFB over the period before the deciding CKC edge, minus VREF, as the loop sees it,
  the over-voltage stop's kick on VREF included).
  It sets the trip point (VREF + Vos) / k; the ripple shift is each mean less that trip point.
- Random, added as 3 sigma at the output, root sum of squares at each corner: the comparator's
  offset under fixed-seed mismatch (`comp` on the extracted comparator and divider, 30 samples at
  tt; sigma / k), its input-referred noise of one decision (`cmp_noise`; sigma / k) and the
  divider's ratio under fixed-seed mismatch (`div_ratio` on the extracted divider, 30 samples of
  the ratio at DC at tt; sigma x the mean). The drawn blocks' samples were run at tt only, and
  tt's sigmas stand for the other corners: the schematic's sigmas at the three corners were
  within 2 % of each other.
- The model's means: a column beside the transistors' with its own ripple shift, for the
  model's agreement; in no total. It is filled by `python3 docs/budget.py --model CSV` (columns
  corner,iload_ua,vout_mean_v), here from the `model_loop` runs of the whole CI run named in the
  block (their model_mean_0ua and model_mean_50ua at each corner, the model's parameters from
  those runs' own block runs on the extracted core, comparator and divider).

The comparator's noise term is an estimate: ngspice has no periodic noise analysis. The deck
benches/cmp_noise.sp measures the integration time tint on the real cell in a transient (CKC's
rise to the StrongARM's outputs falling to 0.9 VDD with both inputs equal: the drains have
discharged by a threshold and regeneration takes over), then runs .noise on a replica of the
input pair and tail biased as at the start of evaluation (tail on, drains at VDD), the VFB gate fed
by the real divider at its trip point and the VREF gate through 10 kOhm and the 2.0 pF MIM. The
output is the pair's drain-current difference; the input-referred density is weighted by the
integration window, sinc^2(pi f tint), whose noise bandwidth is 1/(2 tint), and integrated from
1 kHz to 100 GHz. The pair's thermal noise dominates (5.0 nV/rtHz at tt with the 21/0.5 pair,
tint = 200 ps: about 2.5 GHz of noise bandwidth); the divider's and the 10 kOhm's noise reach the gates
filtered by their 2 pF (kT/C, about 45 uV, which the deck prints as vfb_noise_uv: 43.8 uV at tt,
so the poly resistors do make noise). Left out: the latch's own noise during regeneration, the
bias moving as the drains fall, and the reference's own noise. Per decision this is a dither of
about a tenth of the offset's sigma (0.20 to 0.32 mV against 2.3 mV); over the many decisions of a
mean it averages down, so adding it to the mean as 3 sigma is pessimistic.

<!-- budget:begin -->
Typed by docs/budget.py from docs/budget.toml (each input with its run) and the model's means; do not edit by hand.

| Term | tt | ss_cold | ff_hot | 3 sigma at the output, largest | Run |
|---|---|---|---|---|---|
| Comparator offset sigma (mV) | 2.36 | 2.36 | 2.36 | 29.5 mV | the whole CI run of commit 276dfa3, the loop configuration (comp, 30 fixed-seed samples at tt, 2026-12-26); tt's sigma and mean stand for ss_cold and ff_hot |
| Comparator input noise, one decision (uV rms, estimate) | 267 | 203 | 320 | 4.0 mV | `signoff sim signoff/pump5v.toml cmp_noise --corner C --samples 0` (2026-12-26, commit cab4cd9, the 21/0.5 pair; an estimate: the method is described above) |
| Divider ratio sigma (%) | 0.133 | 0.133 | 0.133 | 20.1 mV | the whole CI run of commit 8958f1c, signoff/pump5v_div.toml (div_ratio, 30 fixed-seed samples at tt, 2026-12-26); tt's sigma stands for ss_cold and ff_hot |
| All three, root sum of squares |  |  |  | 35.9 mV | |
| Comparator systematic offset (mV; in the means, sets the trip point) | +3.26 | +2.07 | +2.61 | | `signoff sim signoff/pump5v.toml comp --corner C --samples 0` (2026-12-26, the benches of commit 276dfa3), no mismatch |

Each corner and load (k = 0.24000, VREF = 1.2 V; trip point (VREF + Vos) / k with the systematic offset; ripple shift = mean - trip point; 3 sigma = 3 x the root sum of squares of offset / k, noise / k and ratio x mean at the corner). Means: row regulate of the whole CI run of commit 276dfa3 (`taskset -c 2-7 bash .ci/run` on a clean clone, 6 cores beside the 2-core run, 2026-12-26).

| Corner, load | Mean, transistors (V) | Trip point (V) | Ripple shift (mV) | Model mean (V) | Model shift (mV) | 3 sigma (mV) | Mean - 3 sigma (V) | Mean + 3 sigma (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 0 uA | 5.0277 | 5.0136 | +14.1 | 5.0348 | +21.2 | 35.9 | 4.9918 | 5.0635 |
| tt, 50 uA | 4.9950 | 5.0136 | -18.6 | 5.0089 | -4.7 | 35.8 | 4.9592 | 5.0308 |
| ss_cold, 0 uA | 5.0115 | 5.0086 | +2.9 | 5.0125 | +3.8 | 35.7 | 4.9758 | 5.0473 |
| ss_cold, 50 uA | 4.9907 | 5.0086 | -17.9 | 4.9981 | -10.5 | 35.7 | 4.9550 | 5.0264 |
| ff_hot, 0 uA | 5.0377 | 5.0109 | +26.8 | 5.0354 | +24.5 | 35.9 | 5.0017 | 5.0736 |
| ff_hot, 50 uA | 4.9923 | 5.0109 | -18.5 | 5.0105 | -0.3 | 35.8 | 4.9565 | 5.0282 |

**Total:** 4.955 V (ss_cold, 50 uA) to 5.074 V (ff_hot, 0 uA) against 4.85 to 5.15 V: inside, 105 mV to spare at the bottom and 76 mV at the top.

The loop's mismatch samples (row vout_mismatch; the whole CI run of commit 276dfa3 (`taskset -c 2-7 bash .ci/run` on a clean clone, 6 cores beside the 2-core run, 2026-12-26), its fixed-seed samples of each corner and load, the comparator and divider mismatched together) against the means without mismatch: their rms deviation beside the sigma that the offset and ratio terms predict (the loop's runs hold no noise):

| Corner, load | Samples | Least (V) | Greatest (V) | Rms deviation (mV) | Predicted sigma (mV) |
|---|---|---|---|---|---|
| tt, 0 uA | 5 | 5.0120 | 5.0271 | 10.7 | 11.9 |
| tt, 50 uA | 5 | 4.9797 | 4.9929 | 11.5 | 11.9 |
| ss_cold, 0 uA | 5 | 4.9923 | 5.0121 | 14.5 | 11.9 |
| ss_cold, 50 uA | 5 | 4.9672 | 4.9896 | 16.0 | 11.9 |
| ff_hot, 0 uA | 5 | 5.0187 | 5.0366 | 13.0 | 11.9 |
| ff_hot, 50 uA | 5 | 4.9769 | 4.9923 | 10.9 | 11.9 |

All 30 samples: rms deviation 12.9 mV against a predicted 11.9 mV; least 4.9672 V, greatest 5.0366 V. With the samples' rms deviation in place of the offset and ratio terms (and the noise beside it), the total would be 4.952 to 5.077 V: inside 4.85 to 5.15 V.
<!-- budget:end -->

In the default mode the ripple shift runs from -10.6 mV (ss_cold, 50 uA: the load pulls the
output under the trip point between releases about as far as the small packets lift it above) to
+27.1 mV (ff_hot, 0 uA: the largest packets at the floor, and only the divider's 5 uA to bring the
output down); at full swing it ran up to +98 mV (ff_hot, 0 uA, the release run of commit 7b47cc4).
The drawn comparator's systematic offset, -0.8 to +0.6 mV at VFB as the loop sees it, moves the
trip point by -3.3 to +2.3 mV at the output. Of the random terms the comparator's offset still
dominates (28.7 mV of the 35.3 mV), the divider's ratio gives 20.1 mV and the noise 4.0 mV; the
schematic's 3.6 mV pair gave 44.7 mV of 48.4 mV.

The loop's own mismatch samples (the last table of the block; seeds 1 to 5 at every corner and
load, the comparator and the divider mismatched together) spread by 14.4 mV rms about the means
against the 11.7 mV that the offset and ratio sigmas predict. Five draws give a poor rms (a 90 %
interval of about 0.5 to 1.5 times the true sigma), so this neither confirms nor refutes the
budget; it may also show mismatch that the budget leaves out, such as the pump's and drivers'
mismatch moving the packets and so the ripple shift. Taken at the samples' rms, the total is
4.943 to 5.073 V, still inside the window. Every sample lay inside it (4.955 to 5.028 V).

## Drawn core

pump5v_core is drawn by one short gdstk script (layout/), from devices made by the kit's own Magic
generators. The generator draws a cap_mim_m3_1 of at most 30 x 30 um, so each Cp is a 2 x 2 array
of identical units (about 23 x 23 um, the same 2116 um2 as 46 x 46), repeated as four instances in
the schematic. Floor plan: the four stages in a row, VDD end to VOUT end; each stage its two MIM
arrays side by side with the switch cluster between them, mirror-symmetric about the stage's centre
line, so a and b carry the same Cs and the same bottom-plate parasitic. P1 and P2 run as two met3
trunks along the bottom plates, the same length to every stage. Every net a bench presets or probes
(v1 to v3, each stage's a, b, w, pw) is labelled in the top cell, so the benches still reach them
under a layout fault (a fault "caught" by a lost probe is no catch). Checks are signoff's: Magic and
KLayout DRC, netgen LVS, capacitance extraction; signoff/pump5v_core.toml judges the drawn core
alone (row core_open, at least 5.6 V at 50 uA on the slow corner).

From the extraction (`signoff run signoff/pump5v_core.toml`, parasitics = "c"; the bench
layout/core_alpha.sp, run with `signoff sim signoff/pump5v_core.toml core_alpha --corner C`,
steps P1 or P2 by 0.1 V with the switches off and each pumped node at its stage input, 2026-12-25):

| Corner | alpha, a | alpha, b | Cs a node | First-cut estimate |
|---|---|---|---|---|
| tt | 0.9921 | 0.9919 | 34 to 36 fF | alpha 0.97, Cs 0.12 pF |
| ss_cold | 0.9896 | 0.9894 | 40 to 42 fF | |
| ff_hot | 0.9936 | 0.9934 | 31 to 32 fF | |

All four stages agree within 0.05 %, and a with b within 0.03 % (the mirror symmetry). About 31 fF
(a) and 32 fF (b) of Cs is wiring; the rest is the switches' and selectors' junctions and gates,
taken here with the switches off (while a switch conducts, Cs is higher). The estimate of 0.12 pF
counted the other side's gates in full. A pumped node also has about 197 fF of extracted wiring to
its own clock beyond the MIM device (top-plate straps over the bottom plate; it may count part of
the MIM's edge twice), which acts as about 4.6 % more Cp. Bottom-plate parasitic: the whole P1 net
carries 214 fF to VSS and P2 217 fF (four plates, trunk and straps); the trunk is about 62 fF by
the kit's layer capacitances, leaving about 38 fF a plate against the 37 fF estimate. P1 to P2:
7.1 fF. P1 couples about 2.1 fF to each of v1 to v3 (the CA straps cross the met2 channel), P2
about 0.35 fF.

What extraction does not give: the wells' junctions come out as linear capacitances (p-well to deep
n-well about 29 fF, deep n-well and n-well to substrate about 80 fF a stage), never as diodes that
conduct, so a forward-biased well shows only as the voltage that `well_fwd_max` measures (and the
vertical bipolars' substrate current is modelled by neither). Area 561 x 72 um, 40,550 um2.

## Drawn comparator and divider

The output's accuracy rests on two matching-critical blocks, so both are drawn and every loop bench
simulates them extracted, beside the core. Each has its own gdstk script (layout/pump5v_cmp.py,
layout/pump5v_div.py) placing devices from the kit's Magic generators, its own configuration of
kind analog (signoff/pump5v_cmp.toml, signoff/pump5v_div.toml: DRC, LVS, extraction, one row on
the block alone and one planted layout fault), and a schematic that repeats the drawn fingers and
units without m=.

pump5v_cmp is drawn mirror-symmetric about its vertical axis. From the bottom: the tail, the input
pair in two rows, the latch NMOS, the latch and precharge PMOS, the VDD rail, then the isolation
inverters, the SR latch and the buffers as eleven columns, mirrored about the axis where they come
in pairs; the VREF MIM (four 15.8 um units, 2 pF) on the right and a substrate ring around the
block. CKC runs up the axis on met3 and along met4, away from the StrongARM's outputs. Every port
and the inner nets SN, RN, OM, OP, XP, XM, TAIL, SMB, RMB, Q, QB, SB, NQ, NB and SD are labelled.

- The input pair was sized for the 2.5 mV target before it was drawn: at the schematic's 3.59 mV a
  fresh 30-sample estimate passes the 4 mV row about one time in six, and a drawn pair draws fresh
  samples. Each side is 21/0.5 (2.1 times the former 10/0.5), four 5.25/0.5 fingers, drawn ABBA
  over BAAB with a dummy at each row end. The width grew, not the length, so gm/I rises and the
  latch's own mismatch is divided by a larger gain.
- Offset sigma over 30 fixed-seed samples at tt: 2.37 mV extracted (mean -0.19 mV; `signoff run
  signoff/pump5v_cmp.toml`), 2.56 mV on the schematic (the two netlists list their devices in
  another order, so they draw different samples; a 30-sample sigma is uncertain by about 13 %).
- The drawn wiring leaves small asymmetries (CKC couples 0.70 fF to OM and 0.59 fF to OP, VREF to
  XM 2.25 fF and VFB to XP 2.0 fF), which move the systematic offset by about +2.5 mV against the
  schematic; the loop's means hold it.
- The VREF dip at the decision doubled with the pair's gate area, to about 16 mV; VFB, on about
  2 pF too, carries the same kick, so it stays common.
- The decision at 1 mV of input on the extracted comparator, with the run's slowest latch time
  added, leaves +0.14, -0.29 and +0.66 ns to CKW - CKC - 0.5 ns at tt, ss_cold and ff_hot (`tie`,
  `skip_1mv_slack_ns`, the whole CI run): at ss_cold such a decision waits a period, which never
  cuts a phase (signoff/pending). The HOLD margin stays 3.3 to 4.5 ns.
- Area 3,085 um2 (64 x 48 um). Planted fault: one finger of the upper pair row drawn on the VREF
  side (tests/faults/cmp_pair_finger_swapped.patch, caught by LVS).

pump5v_div is one row of 27 res_high_po units (0.69 x 69 um, 33 kOhm each): 19 upper and 6 lower
units with a dummy at each end. The lower units stand at slots 2, 7, 10, 14, 17 and 22 of the 25,
symmetric about the middle one, so a gradient along the row moves both strings alike. The upper
string runs left to right, turning at the unit heads, so VOUT enters at the bottom left and VFB
leaves at the top right, about 5 um of wire up to met4 and onto both speed-up plates; VOUT runs on
the outermost track, under the row, into Ctop's bottom plate. The speed-up pair (Cbot 27.6 um,
Ctop 15.8 um) sits beside the row and the substrate is tapped around the block. Every tap (T1 to
T18, B1 to B5) is labelled, because the loop benches preset them.

- k = 6/25 puts the trip point VREF / k on 5.000 V. In the default mode the packets are small, so
  the ripple shift is small too, and the means sit close to the trip point ("Error budget").
- The 69 um unit keeps the string at 0.83 MOhm (6 uA at tt). 25 units of 25 kOhm (10 uA at
  ss_cold) left the open-loop output at the floor at ss_cold falling through 5.49 V, since the
  floor is in dropout there and the pump's output resistance is high (docs/failures.md).
- Ratio sigma by hand: 0.31 % a unit (body and head), (1 - k) x 0.31 % x sqrt(1/6 + 1/19) = 0.11 %.
  Extracted, 30 fixed-seed samples at tt: 0.133 % against the row's 0.2 % (`signoff run
  signoff/pump5v_div.toml`, 2026-12-26).
- The AC ratio error on the extracted divider is at most 2.9 % (tt), 3.1 % (ss_cold) and 2.7 %
  (ff_hot) from 1 kHz to 100 MHz (`blk_div`), about 3 mV at the output for 100 mV of ripple.
- Area 6,241 um2 (70 x 89 um). Planted faults: the bottom string's ground strap taken from the
  wrong head of its last unit (tests/faults/div_vss_strap_low.patch, caught by LVS), and, in the
  loop configuration, the tap one unit low, drawn and in the schematic alike
  (tests/faults/div_tap_low.patch, caught by the model's row model_regulate_high).

## Corners, crossings and mismatch

CI runs three corners: tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -40 C, low res and cap: the weakest
pump); ff_hot (ff, 1.98 V, 85 C, high res and cap: the largest packets, most ripple and overshoot,
the slowest divider), with fixed-seed mismatch: `vout_mismatch` (5 samples a corner and load),
`comp` (30 samples at tt, in the loop's configuration and in the drawn comparator's own),
`div_ratio` (30 samples at tt, in the drawn divider's own). At most five corners ever run in CI.

The crossings run once outside CI (`make crossings`, configuration crossings/crossings.toml,
results with their failures in docs/crossings.md): each block's bench (benches/blk_*.sp) at ff,
1.62 V, 85 C (fast and hot at low supply); ff, 1.98 V, -40 C (largest packets); ss, 1.62 V, 85 C;
sf and fs at 1.62 V, -40 C (NMOS against PMOS); ss, 1.62 V, -40 C with high res and cap, and ff,
1.98 V, 85 C with low res and cap (passives against transistors). A block that fails there is
mended and the case kept as a row, or listed. The first crossings' run (2026-12-25, first-cut
blocks) found: the re-enable case missed at the two fast high-supply crossings (0.573 and 0.545 V
against 0.5 V, the `reenable` bench run there); CKC's delay longest at ss, 1.62 V, 85 C (4.76 ns,
3.83 at ss_cold), the corner where CKW's window is tightest; the current ceiling lowest at sf,
1.62 V, -40 C (100 uA); the rest as in docs/crossings.md.

docs/crossings.md is that run's, of the full-swing design. With the regulator, `blk_amp` ran at
every crossing and CI corner (`signoff sim crossings/crossings.toml blk_amp --corner C --samples
0`, 2026-12-25): the floor 1.25 to 1.48 V, the sag 0.046 to 0.066 V (row vddp_sag: at most
0.1 V), the FULL switch's drop 8.8 to 14.0 mV at 0.5 mA, the quiescent current 116 to 264 uA
(ff, 1.98 V, 85 C with low res and cap the most). `tie` ran at ss, 1.62 V, 85 C (HOLD 2.13 ns
before CK1 falls) and `blk_clkdrv` at every crossing (the fastest plate edge 1.13 and 1.25 V/ns at
the two ff, 1.98 V crossings, signoff/pending). `reenable` was not run at the crossings with the
regulator, and docs/crossings.md was not typed again. No crossing was run again with the drawn
comparator and divider and the drivers' output gates held off at VDDP.

## CI budget

A later machine, and so CI, may have only 2 cores, and a CI run past 120 minutes does not land.
The budgets: the loop configuration's summed run time at most 10,000 core-seconds, the whole CI at
most 30 min on 8 cores, and at most 100 min on 2 cores (`taskset -c 0,1 bash .ci/run` on a clean
clone). Core-seconds are read by docs/cost.py as the span between the oldest and the newest file
of each run folder in build/signoff/pump5v/spec/ (one ngspice thread a run).

The over-voltage stop made every loop run about a quarter slower: its comparator, its chain and
the gate's two flops are 91 more devices (2,847 circuit equations against 2,291), at the same time
points (`reg` at tt, 50 uA: 92 s against 69 s side by side, docs/failures.md). The loop
configuration took 10,810 core-seconds in the CI run of commit bfe4197 (8 cores, the stop in
every loop run, 2026-12-26), against 9,437 at commit 8958f1c before the stop; the budget of 10,000
is not met (signoff/pending). The levers taken with the stop, none of which drops a row, corner,
mismatch sample, load or planted fault:

- `reg` at each corner and load as long as the releases of the CI run of commit 4ba93be need
  (three after VDDP has settled, with the samples whose first release came last): 1.0, 1.55 and
  2.15 us at 0 uA, 0.9, 0.65 and 0.72 us at 50 uA (ss_cold, tt, ff_hot), against 1.25, 2.0, 2.6
  and 1.0 us.
- `step` at 0.7 us and 1.9 us long (2.5 us), `mode` 2.3 us (2.6 us), `start` about 0.6 us past its
  climb (1 us), `powerup` 0.21 us (0.4 us), `tie` from presets with a 0.15 us hold (0.4 us).
- `comp` at 1.2 mV a period (0.96 mV), 1.03 us a sample with the stop beside the comparator; the
  comparator's own configuration runs the same body without the stop (comp_cell).
- The model bench's transistor run at the floor dropped: the `open` bench's own run at the floor
  is its twin, and docs/results.py sets the two side by side; its full-swing run 3 us (4 us).
- Tried and undone: `tie` with a 0.15 us hold and no presets found no trip point at tt and
  ff_hot; `comp` at 11 mV either side lost a 3.3-sigma sample (docs/failures.md).

The final commit's whole CI on 6 cores, beside the 2-core run on the other two (`taskset -c 2-7
bash .ci/run` on a clean clone of commit 276dfa3, 2026-12-26): 42 min, SIGNOFF PASS on all four
configurations, the runs slowed by the machine's load:

<!-- cost:begin -->
| Bench | Runs | Seconds a run | Core-seconds |
|---|---|---|---|
| `reg` | 39 | 59 to 317 | 5,254 |
| `comp` | 30 | 33 to 40 | 1,098 |
| `start` | 3 | 185 to 503 | 948 |
| `mode` | 3 | 243 to 259 | 755 |
| `model` | 3 | 241 to 242 | 724 |
| `open` | 4 | 160 to 179 | 676 |
| `step` | 3 | 197 to 210 | 613 |
| `tie` | 3 | 162 to 173 | 506 |
| `reenable` | 3 | 143 to 165 | 464 |
| `model_loop` | 3 | 94 to 95 | 283 |
| `powerup` | 3 | 66 to 69 | 204 |
| `ovp_open` | 6 | 27 to 33 | 185 |
| `ovp_trip` | 15 | 10 to 12 | 156 |
| `blk_sup` | 3 | 44 to 45 | 134 |
| `blk_amp` | 3 | 29 to 34 | 92 |
| `flow` | 1 | 72 to 72 | 72 |
| `logic` | 1 | 47 to 47 | 47 |
| `ovp_clock` | 1 | 37 to 37 | 37 |
| `amp_ac` | 3 | 1 to 1 | 3 |
| `reset` | 1 | 0 to 0 | 0 |
| all | 131 | | 12,254 |
<!-- cost:end -->

The whole CI on 2 cores (`taskset -c 0,1 bash .ci/run` on a clean clone of commit 276dfa3, the same
machine, 2026-12-26, its first 40 min beside the 6-core run) took 129 min, against the 100 min
budget and CI's 120 min (98 min at commit b2229b9, before the stop). Its loop runs ended at
119 min, and the drawn core's configuration, run niced beside them, lost its core_open run at
ss_cold to signoff's 30 min time-out. The budget is not met (signoff/pending).
The crossings (`make crossings`) and the long records (`make records`) are outside CI.

## The model

model/pump5v.sv is a real-number SystemVerilog model of the whole IP, run in Verilator 5.046
(`--binary --timing`), with the logic's RTL inside it as it is (rtl/pump5v_ctrl.sv with
rtl/pump5v_gate.sv and rtl/pump5v_sup.sv). It runs what CI's transistor runs can't: long records,
load bursts, the hiccup, a lost feedback path (docs/records.md), and it is what the logic's own
bench (`logic`) drives. model/pump5v_tb.sv drives it from a stimulus file and writes a trace.

What it holds, block by block:

- Drivers: P1 = CK1 OR HOLD, P2 = CK2 AND NOT HOLD; each plate a straight ramp from 0 to
  Vclk = vclk_ratio VDD, its 50 % point a measured delay after its clock's edge, its length the
  measured 10-90 % edge over 0.8. The non-overlap is what the clocks' 0.5 ns gap, these delays and
  ramps leave, as in the circuit. CKC and CKW are CK1 delayed by their measured delays.
- Core: each pumped node has Cp to its plate, Cab to its stage's other node and C in all, and four
  square-law switches (beta and Vth from a DC run; no current under Vth, which makes the current
  ceiling 2 f Cp (alpha Vclk - Vth)); v1 to v3 hold only about 0.1 pF, so in each half-period stage
  k's boosted node and stage k+1's refilling node share charge through MP(k) and MN(k+1) with
  tau = (R_p + R_n) C / 2, and the edges (both plates moving, the pfets' backward conduction while
  both are low) come out of the same node equations. With complete transfers these reduce to the
  design equation. VOUT: 50 pF and the divider's pair, the load, the divider, a short (gshort) and
  the discharge NMOS on DIS (its beta and Vth from the same DC run).
- Divider: VFB = k VOUT (the speed-up pair keeps the ratio to 100 MHz), current VOUT/Rdiv; with
  the top open VFB = 0 and no current.
- Comparator: decides at CKC on VFB - VREF - vos; SKIP moves t0 + tau ln(10 mV/|vin|) later
  (regeneration); a decision that lands after CKW is taken by the logic a period later, as in the
  circuit. With CKC held low (ckc_low) it never decides and SKIP stays 0.
- Over-voltage stop: CKO = CK1 delayed by t_cko; at CKO's rise OVR = (VOUT > v_ov), on VOUT
  itself, moving t0 later and held to the next decision; the RTL takes OVR at CK1 and sets HOLD.
  Its string draws VOUT/Rovp whatever the divider does. v_ov, t_cko and Rovp come from the
  command's own `ovp_trip` and divider runs at the corner.

Its parameters come from short block runs at each corner, in the command benches `model` and
`model_loop` (benches/model.py; each run builds the model in its own folder and shares nothing):
the extracted core with its switches off (a 0.1 V plate step for alpha and the a-b coupling, a
charge step into VOUT through stage 4's pfet for C), a DC run of the switches at two gate drives
(0.85 and 1.15 VDD, 50 mV across), the drivers into the extracted core from the open-loop presets
(plate delays, edges, swing, CKC and CKW), the comparator at 2, 5 and 50 mV, the divider and the
stop's string at DC, and `ovp_trip` as it stands (the stop's trip point and CKO's delay).
The model's defaults are tt's from that run. `model` then runs the model open-loop at 50 uA until
settled (40 us; the drift rule of the `open` bench) and the transistors' own open-loop run (4 us
from the settled presets of benches/open.sp, through the same header and netlist) and prints
`open_error_pct`; `model_loop` runs the model closed-loop at 0 and 50 uA instead (means over
whole limit cycles after the start), for the rows model_regulate_low and model_regulate_high.

Agreement (`signoff sim signoff/pump5v.toml model --corner C --samples 0`, 2026-12-25, commit
dd07c84; the transistor figure is each run's own `open` deck, drift under 0.8 mV/us):

| Corner | alpha | C (pF) | Cp (pF) | Cab (fF) | design equation (V) | model (V) | transistors (V) | open_error_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 0.9921 | 4.676 | 4.638 | 57.2 | 8.412 | 8.112 | 8.065 | 0.58 |
| ss_cold | 0.9897 | 4.171 | 4.128 | 51.5 | 7.428 | 7.251 | 7.197 | 0.75 |
| ff_hot | 0.9934 | 5.211 | 5.176 | 63.7 | 9.374 | 8.873 | 8.866 | 0.08 |

The bare design equation (with the switches-off alpha, the measured C and Vclk, the divider's
current) reads 3.2 to 5.7 % high; the switches' resistance and the edges take most of that (the
model without its a-b coupling read 1.46, 1.75 and 0.93 %), and the a-b coupling (the
cross-coupled switches' gate overlaps and the wiring between a stage's two nodes, 52 to 64 fF)
the rest: both plates move at once in opposite senses, so a node moves by Cp/(C + Cab) of the
plate, 1.2 % less than the alpha a single plate's step gives (docs/failures.md, "The model").
Full swing, before the regulator, the model's closed loop in the same runs: means 5.021 / 4.995 V
(tt, 0 / 50 uA), 4.978 / 4.953 V (ss_cold), 5.050 / 5.028 V (ff_hot), against the transistors'
5.007 / 4.974, 4.973 / 4.944 and 5.043 / 5.008 V (`reg`, the CI run of commit ef1dddd): 5 to 21 mV high; ripple at 50 uA 140, 59 and 196 mV
against 123, 69 and 171 mV. Its start at ss_cold (from a 50 ns supply ramp, EN at 0.3 us, 50 uA; model/pump5v_tb.sv run by
hand with the ss_cold run's parameters, 2026-12-25) reaches 4.85 V 3.88 us after EN against the
transistors' 3.42 us (`start`, the CI run of commit ef1dddd):
near the ceiling the square law with a Vth extrapolated from the working range carries less than
the real switch's weak-inversion tail.

The clock-amplitude regulator enters the model as VDDP: vdd while the RTL's FULL is high, else a
floor, to which VDDP moves at once when FULL moves. The floor comes from the same command's own
runs: `blk_amp` as it stands gives the floor under the drivers' largest draw (1.395 V at tt), and
a 400 ns run of the drivers with FULL low gives the plates' swing over VDDP there (0.997 at tt),
which scales that floor onto the model's full-swing vclk_ratio. `model_loop` runs the loop with
AMP = 1, the default mode: 4.985 / 4.959 V at tt (0 / 50 uA), against the transistors' 4.969 /
4.943 V (`reg`, AMP = 1), ripple 72 / 71 mV against 57 / 51 mV (`signoff sim signoff/pump5v.toml
model_loop --corner tt --samples 0`, 2026-12-25). `model` also runs the model open-loop at the
floor (`vout_model_floor`); its transistor twin is the `open` bench's own run at the floor, the
same deck, and docs/results.py sets the two side by side (`open_floor_error_pct`, target 3 %),
so the circuit is not simulated twice in one CI run. Before that split the model bench ran it
itself: 6.59 against 6.36 V at tt, 3.6 % (`signoff sim signoff/pump5v.toml model --corner tt
--samples 0`, 2026-12-25). The
switches' square law is fitted at gate drives of 0.85 and 1.15 VDD, and the floor drives them at
about 0.78 VDD, where the fitted Vth leaves too much overdrive (signoff/pending). model_open
stays the full-swing comparison.

Not in the model: the wells and their diodes (the well rule stays the transistor benches'), body
effect, weak inversion, the plates' undershoot and slow last tenth (the transistors' plates go
0.23 V under ground after a fall and creep over their last 70 mV for several ns, ss_cold), the
comparator's noise, kickback and mismatch (vos is a parameter, 0 by default), the logic's gate
delays (the RTL moves at its clock edges), and the drivers' and comparator's supply dependence
during a supply ramp (their parameters are the corner's). VOUT is floored at -0.6 V (the discharge
NMOS's drain junction).

Run times (each alone on the shared 8-core machine, 2026-12-25, wall): `model` 183 s (tt), 155 s
(ss_cold), 162 s (ff_hot), of which the transistors' open-loop run 116 to 137 s, the Verilator
build 13 to 16 s, the five block runs 18 to 22 s and the model's three runs 4 to 6 s; `model_loop`
44 to 45 s a corner.

`make records` (model/records.py) writes docs/records.md and its plots from the model at tt: 200 us
of a random load, a power-up under a 100 us supply ramp, the hiccup under a short and under an open
divider; `make records-tr` first runs the transistor record (20 us of a random load at tt, bench
record_tr, outside CI) that docs/records.md sets beside the model's. The random record runs in
both modes: at AMP = 0 it stayed in 4.92 to 5.09 V (mean 5.009 V), at AMP = 1 in 4.92 to 5.02 V
(mean 4.973 V) (`make records`, 2026-12-25, commit 773c84b). The transistor record was not run
again with the regulator: under a loaded machine it passed signoff's 30 min limit and timed out
(2026-12-25), so docs/records.md holds the model's records alone. Its last comparison, on the
full-swing design (commit 467dadc, 18 min wall), put the model's mean over 3 to 20 us of the same
random load 16.6 mV above the transistors' (5.0088 against 4.9923 V), its highest 28 mV and its
lowest 7 mV above. In the records the power-up reached 4.85 V 1.16 us after EN with no overshoot past 5.06 V; the
short and the open divider each gave hiccups of 1024 periods every 1536, the first 64 periods
after the fault, and READY again about 15 us after the fault cleared. With the divider's top open
the over-voltage stop holds the output at most 5.79 V through every retry (`make records`,
2026-12-26), where without it the output climbed to 8.19 V in every retry's 512 periods. In the
power-up record the load, an ideal 50 uA sink, drags VOUT to the model's -0.6 V floor while the
supply is under the discharge NMOS's threshold (the first 31 us of the ramp), where DIS can't
hold it; the transistor benches ramp the supply in 50 ns and do not meet this.

## Milestones

1. The whole loop on first-cut transistors with the logic it needs, regulating at typical; a bench
   for every transistor row; gm/ID and delay tables. (Done: the first cut.)
2. Corners and fixed-seed mismatch closed, crossings run; the core drawn, checked, extracted and
   put back in the loop; planted circuit and layout faults. (Done.)
3. The real-number model and its agreement, READY, the hiccup and the rest of the logic with its
   bench, reset test and flow, the error budget and the datasheet; planted model and logic faults.
   (Done: docs/pump5v.md is the datasheet; what is not met stands in signoff/pending.)
4. The clock-amplitude regulator as the default mode (AMP), FULL in the logic and the model, the
   drivers' slew limit at both swings, the bypass mode's rows, the regulator's own rows and its
   planted fault. (Done; the regulator's quiescent current and area miss their targets,
   signoff/pending.)
5. The loop's cost cut to fit a 2-core machine (KLU, a 7-flop gate, run lengths by corner); the
   comparator's pair sized for 2.5 mV; the comparator and the divider drawn, each with its own
   configuration, row and layout fault, and both extracted in every loop bench; k centred on
   5.0 V; the plates' junctions in the well rule. (Done; the comparator's decision at 1 mV misses
   its window target at ss_cold, signoff/pending.)
6. An over-voltage stop that reads neither the divider nor the main comparator's clocks:
   pump5v_ovp with its own string, clock and comparator instance, OVR into HOLD without CKW or
   CKC, READY's rule around OVR, its rows, the model's OVP path and its planted fault. (Done; a
   missing decision of the stop's own comparator is not watched, signoff/pending.)
