pump5v design review
====================

The design was reviewed before any circuit existed, again after the first cut, again before the
clock-amplitude regulator was built, and once more on the landed design and the plans for the
drawn blocks and the over-voltage stop. Each review worked
concrete cases through the design by hand and reported only faults it could show. The table keeps
every finding: the failing case, its severity, the fix (or why there is none) and the test or run
that now covers it. The rows named are rows of ``signoff/pump5v.toml`` unless marked otherwise;
their figures are in README.md, "Results", and in the datasheet, each with its run. Design
sections cited are those of docs/design.md.

Severity: *serious* breaks a row or the chip; *moderate* costs margin or a target; *minor* is a
wording or drawing fault.

.. list-table::
   :header-rows: 1
   :widths: 30 10 32 28

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - VREF through its 10 kOhm source straight into the StrongARM: the clock edge's kickback dips
       VREF at each decision, a mean offset that moves the regulated output and that a sigma row
       cannot see
     - serious
     - 2 pF MIM from VREF to VSS inside pump5v_cmp, inputs drawn symmetric
     - ``comp`` (row comparator_offset, figure ``vref_dip_mv``), regulate_tt
   * - Disabled pump floats: the 50 uA sink drags VOUT below ground before enable and the output
       well forward-biases
     - serious
     - DIS turns on a g5v0d10v5 NMOS that discharges VOUT while disabled or in the hiccup
     - ``start`` (``vout_before_en``), ``reenable`` (``vout_dis_end``)
   * - Well junctions forward-biased: fixed well ties at start-up and after a re-enable, and the
       boosted node 1.1 V above its n-well at ff_hot
     - serious
     - per-stage n-well and p-well selectors that follow the pumped nodes, slew-limited plate
       edges, switches wide enough for the packet ("The pump core")
     - rows well_forward_reg, well_forward_start, well_forward_step, well_forward_reenable and
       well_forward_mode
   * - Overload, a shorted output, an open divider or VREF too high: nothing acts, and the open
       divider takes VOUT to about 9 V
     - serious
     - the supervisor's hiccup (512 periods without a SKIP before the first, 64 after, then 1024
       forced periods and a retry); the datasheet states the open-feedback hazard. An
       over-voltage stop that does not read VFB is later work
     - ``logic`` cases short_enable, short_three, open_divider, vref_high (row logic_bench),
       ``blk_sup`` (rows supervisor_*); the open divider's peak stays listed in signoff/pending
       (records:div_open_peak)
   * - Cp sized from the open-loop equation: the start takes 7 to 12 us at ss_cold, or the ripple
       reaches 212 mV at ff_hot
     - serious
     - Cp from the current ceiling 2f Cp (alpha Vclk - Vth) at ss_cold ("The design equation and
       its current ceiling")
     - rows start_time, ripple; ``blk_core`` (``iceil_ua``)
   * - Loop runs too long for CI (6.5 to 7.5 us each, 33 to 37 min in all)
     - serious
     - ``reg``, ``step``, ``open``, ``reenable`` and ``mode`` preset the stage nodes; only
       ``start`` climbs from zero
     - CI's time ("CI budget"), ``open`` (``vout_drift_mv_us``)
   * - Asynchronous disable moved HOLD at any phase
     - moderate
     - both EN edges through the two-flop synchroniser on CK1; no asynchronous clear of HOLD or DIS
     - ``reset`` (row logic_reset), ``blk_ctrl``, the disable of ``reenable``
   * - CK1 drawn into the core in the block diagram
     - minor
     - diagram corrected; the core has no clock port
     - cells/pump5v.spice
   * - The MIM model has no bottom-plate parasitic
     - moderate
     - estimated wire loads until the core was drawn, then its extraction
     - every loop bench simulates the extracted core; signoff/pump5v_core.toml (DRC, LVS)
   * - Both-low gap of the 0.5 ns non-overlap
     - minor
     - non-overlap kept positive at the plates in both modes
     - ``reg`` (``nonoverlap_ns``), ``blk_clkdrv``
   * - The comparator sampled at the edge that launches a packet
     - moderate
     - CKC = CK1 delayed about 3 ns, so each decision sees the landed packet
     - ``reg`` (``hold_margin_ns``), ``tie``
   * - A 0 uA limit cycle longer than the measuring window: the mean leans to wherever the window
       cuts the sawtooth
     - serious
     - ``vout_mean`` over whole limit cycles only, at least two, and not printed with fewer
     - row reg_cycles; tests/test_loopmeas.py
   * - Open-loop runs past the MIM model's 5 V
     - minor
     - none: simulation only, the datasheet says so
     - ``open``, ``blk_core`` (no row)
   * - Back-to-back decisions may leave 110 to 135 mV of ripple at tt, against the 100 mV stretch
     - moderate
     - the clock-amplitude regulator ("Clock-amplitude regulation")
     - rows ripple_tt (stretch) and ripple_low
   * - The hiccup fired at most once, or tripped a slow legal start
     - serious
     - a no-SKIP counter armed at every enable and retry, 512 periods before the first SKIP and 64
       after; READY only reports
     - ``logic`` cases short_three, slow_start; rows supervisor_start, supervisor_quiet_*
   * - HOLD's window had no closing edge: an inverter delay spreads like CKC, and HOLD could move
       0.1 ns before CK1 falls at ss_cold
     - serious
     - the window clock CKW from the drivers; SKIP taken at CKW
     - ``tie`` (row hold_window), row hold_window_reg; planted fault
       tests/faults/ckw_early_tap.patch
   * - The kit's generator draws no MIM over 30 x 30 um, and inner nets not labelled in the top
       cell are lost under a layout fault
     - serious
     - each Cp a 2 x 2 array of 23 um units in layout and schematic; every preset or probed net
       labelled in the top cell
     - signoff/pump5v_core.toml (DRC, LVS, row core_open); planted fault
       tests/faults/cb_strap_short.patch
   * - Two whole limit cycles do not fit a 3 us ``reg`` at ff_hot, 0 uA
     - serious
     - ``cycles`` counts whole cycles and fails below two; run lengths by corner
     - row reg_cycles
   * - The ff_hot packet leaves the 0 uA cycle 0.2 V above the trip point, and k was not centred
       on the simulated means
     - serious
     - k centred on the simulated means ("Error budget"); the regulated swing shrinks the packet
     - rows regulate, vout_mismatch; the error budget
   * - Files cited documents outside the project, reviews by number and issues
     - minor
     - docs/design.md holds the design notes; files cite it by section title
     - none in CI: a text search over the tree before each landing
   * - ``start`` carried the re-enable case and ran 7.8 us
     - minor
     - ``start`` cut to 6 us; the re-enable case in its own ``reenable`` bench
     - rows start_time, well_forward_reenable
   * - ``open`` still drifted 25 mV/us in its last microsecond
     - moderate
     - presets at the settled open-loop levels; the drift printed
     - ``open`` (``vout_drift_mv_us``), signoff/pump5v_core.toml row core_open_settled
   * - The regulator's reservoir sized for one edge: with a slow Miller-compensated pass device
       VDDP sags 0.165 V a period when the draw steps to a release every period, and VOUT falls to
       about 4.71 V after a load step
     - serious
     - a native follower biased at 150 uA by the pull-down, its gate amplifier sensing VDDP, and
       120 pF of MOS decoupling: sag 0.048 to 0.066 V; FULL after 4 periods without a SKIP
     - ``blk_amp`` (row vddp_sag), ``amp_ac`` (row amp_phase_margin), ``step`` (``vddp_min``,
       rows step_min, step_back)
   * - A floor biased from VDD tracks the supply: 1.68 V at ff_hot, ripple 90 to 124 mV
     - serious
     - floor = |Vtp| of a replica of the core's switch + VREF/3, the VREF term from a res_high_po
       ratio and an amplifier whose VREF input is only a gate; at ss_cold the follower's headroom
       holds it at 1.45 V, and FULL takes over there every 4 periods
     - ``blk_amp`` (row amp_floor, its planted fault amp_r1_half), rows ripple_low and open_floor
       at every corner
   * - The full-swing path drops too much: 200 Ohm costs 26 uA of the start's ceiling for each
       0.1 V and 6.2 us to 4.85 V at ss_cold
     - moderate
     - FULL closes its own PMOS switch from VDD, at most 30 Ohm at ss_cold and 0.5 mA
     - ``blk_amp`` (``full_drop_mv``), ``start`` (``vddp_min``, row start_time)
   * - A bleed that settles VDDP after FULL falls costs 30 uA or more, above the block's budget
     - moderate
     - no bleed: the pull-down is the follower's own bias, opened while FULL is high and backing
       off as VDDP dips. Holding the sag costs 140 to 204 uA of quiescent current, against the
       block's 30 uA target (missed; signoff/pending)
     - ``blk_amp`` (``iq_ua``, ``vddp_settle_ns``), row supply_current
   * - The 1 to 2 ns plate-edge target cannot hold at full swing and at the floor
     - minor
     - the edge target becomes a slew limit, 0.35 to 0.9 V/ns at both swings, set by a Miller MIM
       and a res_high_po on each output gate
     - ``blk_clkdrv`` at both swings (a design target, not a row; 1.13 and 1.25 V/ns at two ff
       crossings, signoff/pending)
   * - READY at power-up: with the supply ramping in 50 ns and EN low, the supervisor's register
       powers up set and READY reads high for up to 26 ns at tt
     - moderate
     - READY gated by the EN pin, so it is low whenever EN is low once VDD is up; HOLD and DIS
       keep their synchronous path
     - ``powerup`` (row ready_powerup)
   * - HOLD edge to the next CK1 fall 0.86 ns at ss, 1.62 V, 85 C, where the window chain is
       slowest
     - moderate
     - CKW made by a res_high_po and MIM RC after CKC's chain: 2.13 ns there
     - ``tie`` (row hold_window) at the CI corners, and at that crossing (`signoff sim
       crossings/crossings.toml tie --corner ss_1v62_85c`)
   * - ``tie`` loaded the drivers with plate estimates made before the core was drawn
     - minor
     - plate loads taken from the extracted core
     - ``tie``
   * - The ``model`` bench also ran the closed loop that only ``model_loop`` uses
     - minor
     - each mode runs only its own figures
     - ``model`` (row model_open), ``model_loop`` (rows model_regulate_*)
   * - The CI budget cannot hold the drawn comparator and divider: the loop configuration took
       13,400 to 17,200 core-seconds, and the whole CI 124.8 min on 2 cores, over CI's 120
     - serious
     - KLU in every loop deck (the same figures, about 16 % less CPU), ``start`` run only about
       1 us past its climb at each corner, ``reg``'s 0 uA runs cut to what their seeds need, a
       cheaper ``comp`` and a 7-flop pump5v_gate; no row, corner, sample, load or planted fault
       dropped ("CI budget")
     - the whole CI on 8 and on 2 cores (README.md, "CI"; docs/design.md, "CI budget": 9,437
       core-seconds, 25 min on 8 cores, 98 min on 2 cores); ``reg`` at tt, 50 uA against a 25 ps
       run of the same bench
   * - The drawn comparator's offset row is a gamble at the schematic's pair size: at a true
       3.59 mV sigma a fresh 30-sample estimate passes 4 mV about one time in six
     - serious
     - the input pair sized for the 2.5 mV target before it was drawn, its decision time checked
       against CKW - CKC - 0.5 ns
     - signoff/pump5v_cmp.toml (row cmp_offset_drawn, 2.37 mV extracted); ``comp`` (row
       comparator_offset, 2.30 mV), ``tie`` (``skip_1mv_slack_ns``, -0.29 ns at ss_cold,
       signoff/pending; row hold_window)
   * - The plates went 0.45 V below VSS at ff_hot (0.50 V in ``start``), forward-biasing each
       driver's NMOS drain into the substrate, and no figure watched it
     - moderate
     - the plates' junctions (below VSS, and above VDDP for the output PMOS's n-well) join
       ``well_fwd_max``. Cause: at the floor the rising plate's output PMOS, its gate held off at
       VDD, conducted only after its gate had fallen VDD - VDDP, so the plate floated while the
       other plate fell. The output gates are now held off at VDDP: 0.25 V at ff_hot
     - rows well_forward_reg, _start, _step, _reenable and well_forward_mode (``plate_fwd_max``
       printed); tests/test_loopmeas.py
   * - ``reg`` judged its first cycle with VDDP still settling from the preset (61 mV of ripple
       against 44 to 51 mV settled at ff_hot, 50 uA)
     - minor
     - releases count from the first after VDDP is within 30 mV of its level over the run's
       second half, still at least two whole cycles
     - ``reg`` (``vddp_settled_us``, row reg_cycles); tests/test_loopmeas.py
   * - The 50 ps time step looked like a lever for the CI budget
     - minor
     - none: 25 ps agrees within 0.23 mV of the mean, and 100 ps leaves the StrongARM's
       regeneration unresolved; any change of step, tolerance or solver is shown against a 25 ps
       run
     - ``reg`` at tt, 50 uA, 50 ps with KLU against 25 ps ("CI budget")
   * - The over-voltage stop as first planned shared the clocks it must survive: with CKC stuck low
       (an open in its last inverter) at ff_hot, 50 uA, neither StrongARM decides, SKIP and OVR
       hold, the pump runs every period and VOUT passes 8 V within 64 periods, at every retry;
       CKW stuck is the same, since HOLD is registered at CKW
     - serious
     - pump5v_ovp clocks its own comparator by CKO, made from CK1 by its own chain; OVR is taken
       at CK1 and sets the HOLD register asynchronously, so HOLD rises just after CK1 rises
       without CKW or CKC and still moves only while CK1 is high. Not built: a period without a
       decision of the stop's own comparator counting as OVR (the comparator cell, used
       unchanged, shows only its latched output; signoff/pending)
     - ``ovp_clock`` (row ovp_clock_peak, CKC held low at the comparator, ff_hot, 50 uA);
       ``blk_ctrl`` (``ovr_hold_ns`` with CKW held low); the logic's bench (case ckc_stuck)
   * - The stop's trip row and the peak row did not close together: with the main divider's top
       open at ff_hot, 0 uA and a trip at 5.85 V, the full-swing packets after the trip add about
       140 mV, a peak of about 5.99 V, and the ff, 1.98 V, -40 C crossing passes 6.0 V
     - moderate
     - the trip row at 5.45 to 5.80 V (k_ov = 6/28, 5.62 V nominal), with fixed-seed mismatch;
       the open-divider peak also run at that crossing (outside CI)
     - ``ovp_trip`` (row ovp_trip, five samples a corner), ``ovp_open`` (row ovp_open_peak, 0 and
       50 uA, every corner), and ``ovp_open`` at ff, 1.98 V, -40 C (docs/design.md,
       "Over-voltage stop")
   * - READY stayed high while the stop held VOUT above the window: the divider's top opening
       while regulating at ff_hot, 0 uA, holds VOUT at 5.45 to 6.0 V for about 50 periods before
       the hiccup, with READY high
     - moderate
     - OVR clears READY's flag, which only a SKIP taken while OVR is low sets again; the count
       that picks the hiccup's limit is apart from it, so OVR is still not a SKIP
     - the logic's bench (cases divider_opens, ovr_ready, open_divider); ``blk_sup`` (rows
       supervisor_limit, supervisor_ready_rise, supervisor_ready_fall)
   * - READY, loaded by a kit-cell input on the rising supply, rises far above 10 % of VDD before
       its and2 gate conducts
     - minor
     - datasheet: READY not defined while VDD ramps
     - none; ``powerup`` loads 5 fF to ground
