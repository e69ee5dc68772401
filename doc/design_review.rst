Design review table
===================

Every finding of the design review of the architecture (first round, R1 to R12), every case of
the second review of the plan (S1 to S4), the sign-off fault found in the first slice (T1), the
findings of the sizing step's probes (P1 to P4), the decision on the SG13G2 peer XOR's pin
square (X1) and the five cases of the review of the architecture's section 2.4, on the low-current
end at 125 C (L1 to L5), the finding of the gradient study on the layout check's limit (G1) and the findings
of the array primitives (A1 to A5), is listed here with the test or run that covers it. A row is covered only where the
named file is in this repository and runs in CI or in a study's ``make``. Otherwise it says "open" and names the
step of the build order (the architecture, section 6) that brings the cover.

Severity: high where a signed-off block could miss a specification row unseen, or a row could fail
whatever the sizing; medium where a budget, check or planted fault is wrong but a row still judges
the block; low where only cost, tooling or files are affected.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - sg13_lv_nmos of 2/6 um conducts 18 nA at VGS = 0 (ff, 125 C), so a 17:12 NMOS mirror fed
       10 nA is off by +624 % (ss, 125 C) to 16x (ff, 125 C)
     - high
     - Inputs into PMOS diodes, stage 2 NMOS carrying sums of 24 nA or more, an off-current budget
       at ff, 125 C and a range-end probe as the first sizing gate.
     - SG13G2 unit mirrors: ``benches/nmirror_dc.sp`` at every corner in
       ``signoff/butterfly_sg13g2.toml`` (the NMOS range row misses at every corner, worst at
       ff_hot, and stands in ``signoff/pending``), and the R1 record at 10 nA of
       ``study/sg13g2_unit_mirror/`` (input node voltage, error and off current per corner), whose
       off current at ff, 125 C ``tests/test_off_current.py`` holds to a second simulation of the
       library's own netlist. The range-end probe ``tests/test_range_end.py`` (decks in
       ``tests/cases/range_end/``) runs the 12:17 mirror of both polarities on both kits at 10 nA
       at 125 C in CI, and the off-current budget of ``sutmirrorlib/sizing.py`` is judged at ff,
       125 C (``tests/test_sizing.py``). The SG13G2 PMOS unit leaks too, so the SG13G2 twiddle
       misses its row at the hot corners (``study/topology_sg13g2/Makefile``)
   * - R2
     - a passive 65-gate twiddle node cannot meet both the Monte Carlo row and the 5 us settling
       row (t x sigma^2 of about 1.3e-9 s for one branch against 2e-9 s)
     - high
     - Twiddle gate driven by a follower with its own bias (port ibias) and a kit capacitor at the
       input node, unless the sizing model shows a passive option within both rows.
     - ``sutmirrorlib/sizing.py`` prints t x sigma^2 for every node it sizes
       (``tests/test_sizing.py``); the topology runs ``study/topology_sky130/Makefile`` and
       ``study/topology_sg13g2/Makefile`` give passive twiddles within the Monte Carlo row and,
       in signoff's step form, the settling row on the schematic (t x sigma^2 of 1.47e-9 s and
       1.03e-9 s), so the twiddle stays passive on both kits. Open: twiddle_mc and
       twiddle_step benches (step 5)
   * - R3
     - settling budgeted as a time constant allowed 15 to 20 us, where a weak-inversion node
       stepped 10 to 100 nA needs 6.9 tau to reach 1 %
     - medium
     - Settling budgeted and measured as the 1 % time itself, band, step and window printed.
     - ``benches/nmirror_step.sp`` and ``benches/pmirror_step.sp`` at every corner in
       ``signoff/butterfly_sky130.toml``; ``tests/test_benches.py`` holds the measurement to
       tau ln(100) either side of 5 us. The sizing model budgets the 1 % time
       (``tests/test_sizing.py`` holds a weak-inversion step to 6.90 tau) and
       ``tests/test_sizing_ngspice.py`` holds its step of each unit mirror on both kits to
       ngspice's 1 % time within 30 %
   * - R4
     - same-sign stage errors of 1 %, 1.5 % and 1 % add to 2.29 % of full scale at x0 = a = b =
       1 uA, over the 2 % row
     - medium
     - Allocation of 0.5 % per unit stage and 0.8 % for the twiddle, 1.2 % of full scale in all.
     - ``benches/nmirror_dc.sp`` and ``benches/pmirror_dc.sp`` print each unit stage's error at
       every corner; ``sutmirrorlib/sizing.py`` budgets 0.5 % per unit stage and 0.8 % for the
       twiddle, with the cases just past each in ``tests/test_sizing.py``
   * - R5
     - the next cell's PMOS diode at 2.41 uA needs VSG of 1.54 V at W/L 1/3 (SKY130, ss, -40 C,
       1.60 V), leaving no room for the NMOS output
     - high
     - Headroom budget at 2.41 uA at the low supply and -40 C, and SKY130 PMOS diodes of W/L 5 or
       more.
     - unit mirrors: ``study/sky130_unit_mirror/benches.spice`` (headroom bench of the unit-mirror
       study) and ``benches/nmirror_dc.sp``, which loads the NMOS output with the PMOS diode and
       prints ``vout_v``, on SKY130 and SG13G2; ``study/sg13g2_unit_mirror/`` has the same headroom
       bench for SG13G2 (34 mV short at ss_hot for the drawn NMOS). The sizing model judges the
       headroom budget at every corner (``tests/test_sizing.py``) and gives -36 mV at ss_hot for
       the same cell. Open: twiddle and butterfly benches (step 5)
   * - R6
     - a zeroed partner input leaks 0.13 nA (SKY130) to 103 nA (SG13G2) at ff, 125 C into the
       branch it shares, so a per-branch bench fails or flatters the row
     - high
     - Every twiddle branch on its own pin, and no bench zeroes an input.
     - open: twiddle and butterfly benches (step 5)
   * - R7
     - planted faults that cannot fail (a Python patch without a build, a tap short that reaches
       the netlist too, a fixed track pitch, drain-net grouping)
     - medium
     - Every fault entry has a build, tap_short lives in the layout path only, router_spacing cuts
       the drawn gap with a test, groups come from the description.
     - open: router_spacing with the router (step 4), twiddle_16_units and tap_short with the
       blocks (step 5); side_by_side and no_guard_ring rebuild the cells before ``make check``
       (``tests/faults/side_by_side.patch``, ``tests/faults/no_guard_ring.patch``)
   * - R8
     - grouping by drain net merges the summed drains of the twiddle and the butterfly, and a
       one-device group can never meet 1 % of a pitch
     - medium
     - Groups keyed by (gate net, drain net) from the layout's own connectivity and texts, matched
       to the description's devices, two or more segments each (the placement generator gives every
       group at least two).
     - ``tests/test_layout_check.py`` with ``sutmirrorlib/checks/layout.py`` (the worst partner in
       both orders, summed-source and self-cascode groups) and ``tests/test_placement.py``
   * - R9
     - the SG13_dev PCell draws no gate contact and adds HeatTrans, a label and pin shapes, so a
       plain XOR is never empty
     - medium
     - XOR of the core device on every drawing layer the PCell draws, labels and pin purposes
       left out, gate contact drawn apart.
     - ``tests/test_peer_xor.py`` with ``sutmirrorlib/peer.py``, over the cases of
       ``tests/cases/peer_xor.toml``. Every case is empty, with the PCell's own pin-function
       shapes left out on the peer side (see X1)
   * - R10
     - an ideal Verilog-A model checked to 1 % of full scale fails a butterfly at 1.5 % that meets
       its 2 % row
     - low
     - The model carries fitted path gains and the check tests the model, not the circuit.
     - open: Verilog-A view (step 6)
   * - R11
     - the ignore list let GDS, waveforms, extraction output and the environment in
     - low
     - Ignore list widened to the architecture's list (section 5).
     - ``.gitignore``; ``tests/test_tracked.py`` fails on a tracked file of those kinds
   * - R12
     - stepping one input leaves outputs with no step, whose 1 % band is 1 % of zero
     - medium
     - All eight inputs stepped together, each output's own step, a fixed window.
     - ``tests/test_benches.py`` (a flat output makes the settling measurement fail). Open:
       butterfly_step bench (step 5)
   * - S1
     - the plan's PMOS follower puts the twiddle's input node at -0.99 to -1.31 V (SKY130, ss,
       -40 C, 1.60 V), where a real NMOS sink carries nothing; an ideal sink hides it
     - high
     - NMOS follower (20/1 um keeps the node at 1.13 to 1.45 V), its VGS in the headroom budget,
       and real drivers on every input.
     - ``study/second_review/case1_headroom.sp`` (the probe run); ``benches/pmirror_dc.sp``,
       ``benches/nmirror_dc.sp``, ``benches/nmirror_step.sp`` and ``benches/pmirror_step.sp`` drive
       the DUT from the complementary unit mirror, with the ideal source at the driver's input,
       in both signoff configurations; ``tests/test_benches.py`` holds the step benches to two
       lags in series (driver and DUT) by hand calculation. Open: twiddle and butterfly benches
       (step 5). The follower is not used: see P3
   * - S2
     - rows judged at 1 uA or as a share of full scale pass a wire that is 58 % wrong at 24 nA
       (SG13G2, ff, 125 C)
     - high
     - Project rows on each wire's own ideal current over 10 nA to 1 uA, at every corner, on the
       extracted netlist.
     - ``benches/nmirror_dc.sp`` and ``benches/pmirror_dc.sp`` (``gain_err_range_pct``, rows
       nmirror_gain_err_range and pmirror_gain_err_range in ``signoff/butterfly_sky130.toml``).
       Open: negative cell and butterfly (step 5)
   * - S3
     - the buffered loop is least damped at 1 uA (15 to 20 degrees of phase margin, 65 to 77 %
       overshoot on a 900 nA to 1 uA step) and no row steps to 1 uA
     - high
     - Project rows twiddle_settle_1u and butterfly_settle_1u, steps to and from 1 uA at every
       corner.
     - ``study/second_review/case3_tt_125.sp``, ``study/second_review/case3_ff_125.sp`` and
       ``study/second_review/case3_ss_m40.sp`` (the probe run). Open: the rows' benches (steps
       3, 5)
   * - S4
     - an all-equal DC sweep gives every output 2.414 I whatever the wiring, so a swapped wire
       passes
     - high
     - One-input-raised vectors with ideals from the complex equations, and the planted fault
       swapped_t_wires.
     - open: butterfly_dc bench and the fault (step 5)
   * - T1
     - signoff passed nmirror_gain_err_range on the 0 left behind by 13 ngspice control-block
       parse errors (a vector named ``ge``)
     - high
     - None in the tool, which the project does not edit; the row stands in ``signoff/pending``
       as sutmirrorlib:tool:control_parse_errors and a stand-in run holds every bench.
     - ``tests/test_benches.py`` runs each bench's control block on stand-in cells and fails on
       any ngspice error line; ``tests/test_bench_standins.py`` fails when a configured bench has
       no stand-in case
   * - P1
     - ngspice stamps its default gmin of 1e-12 S across the junctions of every finger, which
       moves the SKY130 12:17 PMOS weight by +2.7 to +4.2 % at 10 nA at 125 C, and signoff ran at
       that default
     - high
     - Both signoff configurations set ``gmin=1e-15`` in their ``[spice]`` table, as the studies
       and the sizing fit do.
     - ``signoff/butterfly_sky130.toml`` and ``signoff/butterfly_sg13g2.toml``;
       ``tests/test_range_end.py`` solves every point at both gmin values
   * - P2
     - the SKY130 kit scales each instance's threshold offset by its ``mult`` parameter, not by
       ``m``, so a netlist line with m=k and no mult draws one offset of a single unit's sigma for
       all k fingers and overstates a Monte Carlo sigma; the library's netlist writes m only
     - medium
     - None yet: it bears on the twiddle_mc_sigma row only, whose bench comes with the twiddle
       cell, and the netlist writer must then give SKY130 instances their mult.
     - open: twiddle_mc bench and the netlist writer (step 5)
   * - P3
     - the follower of the architecture, section 2.1 (an NMOS follower on the PMOS twiddle) pushes
       the PMOS input device into triode at 10 nA at 125 C on both kits, because the follower's VGS
       exceeds the input device's VSG there
     - high
     - The twiddle stays passive on both kits; on SKY130 only a native 3.3 V follower worked, which
       is outside the project's devices.
     - ``study/topology_sky130/Makefile`` and ``study/topology_sg13g2/Makefile`` (the topology runs, every corner)
   * - P4
     - the library's netlist gives SKY130 fingers no junction geometry, so schematic runs of its
       cells leave out a drain leakage of 16 to 53 pA a finger at 125 C, which a 12-unit twiddle
       branch of hundreds of fingers carries after extraction (that figure is the sizing fit's,
       whose fingers each have an end strip; the drawn shared strips leak less, see the fix)
     - medium
     - The netlist writer gives every SKY130 finger the ad, as, pd and ps of its drawn strips, a
       strip between two gates split between them as Magic's extraction splits it, and the
       range-end and reference decks take them as parameters. The shared strips leak far less
       than the end strip of the sizing model's fit. The 12:17 PMOS at 10 nA, ff_hot moves from
       0.709215 to 0.709413 with them, and the model's SKY130 hot points still miss.
     - ``tests/test_junctions.py`` (the writer against the strips read back from the GDS, one
       finger and a shared pair) and ``tests/test_range_end.py`` (the 12:17 PMOS weight with and
       without the junctions); ``tests/test_sizing_ngspice.py`` lists the SKY130 hot points as
       misses with both figures
   * - X1
     - every pmos case of the SG13G2 peer XOR differs from the SG13_dev PCell by a 0.3 um square
       (0.09 um2) on Substrate 40/0, which the PCell's pmos code draws through its pin function
       (MkPin) for terminal B on the drawing purpose
     - medium
     - The square is taken as a pin shape, because the pin function draws it for a named terminal
       whatever purpose it lands on. The peer run gives every shape that the pin function draws
       the terminal's name as GDS property 1, and the comparison leaves out on the peer side
       exactly those shapes, one by one and only on a layer the MOS code hands that function for
       that terminal. The library's side is never filtered.
     - ``tests/test_peer_xor.py`` with ``sutmirrorlib/peer.py`` and
       ``sutmirrorlib/peer_pcell.py``: every case of ``tests/cases/peer_xor.toml`` is empty and
       carries its pin labels (``test_core_equals_pcell``, ``test_peer_labels_pin_shapes``). The
       square added to the library's device and the square on the peer without its label are
       both seen (``test_square_added_to_library_device_is_seen``,
       ``test_pin_square_without_label_is_seen``). A label on another layer, for another
       terminal or under another property leaves its shape in
       (``test_pin_label_leaves_out_only_its_own_shapes``), and a pin shape is skipped, not
       subtracted (``test_pin_shape_is_skipped_not_subtracted``)
   * - L1
     - stacks of short NMOS fingers as the cure: 32 in series hold +0.88 % at 10 nA, ff, 125 C but
       need 1.158 V at 2.41 uA, ss, -40 C on a 1.08 V supply, 8 fit and give +4.3 % into a fixed
       0.6 V, and the lv PMOS gets worse (review of the architecture, section 2.4)
     - high
     - Stacks are no candidate. The bound reproduces the four probe points to every printed digit
       and runs every stack into the library's complementary input, where the 32-stack of 0.15 um
       fingers reads +1.62 % and misses its diode share. Wide stacks (2 and 4 um fingers) serve as
       the units of the attempts.
     - ``study/low_current_125c/bound/Makefile`` (the probe table and the unit table of
       ``results.txt``); ``tests/test_bound.py`` holds the 8-stack at ff_hot and ss_cold to a
       second deck, ``tests/cases/low_current_125c/bound_stack8.sp``
   * - L2
     - a one-transistor regulated input must be common-gate, so its bias flows through the input
       device into every output, with a few % of sigma at 100 nA and under 10 degrees of phase
       margin at 1 uA (reviewer's estimates)
     - high
     - Attempt 2 holds the input drain with a differential pair that has its own tail and drives the
       mirror's gate. No bias current flows through MI or MO. Start-up, phase margin at 10 nA to
       2.41 uA, the 10 to 100 nA step and the 1 uA steps are recorded at five corners.
     - ``study/low_current_125c/regulated_input/attempt.toml`` run by
       ``study/low_current_125c/harness/lc.py`` (``results.txt``: start-up, loop gain, steps and
       Monte Carlo), with ``tests/test_lc_harness.py`` for the measures
   * - L3
     - a shifted diode cures saturation, not DIBL, and the low-DIBL units need 1.191 V or 0.981 V
       with the shift, leaving nothing for the driver
     - high
     - Attempt 3 keeps the drains equal through a cascode biased from the same shift. Its headroom
       margins at 2.41 uA, ss_cold are printed beside the errors, and the bound shows that no pair
       of grid units fits both interfaces with a 0.1 V shift and equal-drain outputs.
     - ``study/low_current_125c/shifted_diode/attempt.toml`` run by
       ``study/low_current_125c/harness/lc.py``, and the split of
       ``study/low_current_125c/bound/Makefile``
   * - L4
     - the bound was not defined: the headroom budget had no line for the NMOS diode plus the PMOS
       output, and the probe's fixed 0.6 V output flatters the error
     - medium
     - The bound splits 0.98 V (SG13G2) and 1.50 V (SKY130) per interface, gives each unit's error
       into the drawn complementary input (about 1.2 V at 10 nA, ff_hot on SG13G2, twice the probe's
       error), with equal drains and with the drains 10 mV apart, and the 12:17 sigma at 100 nA.
     - ``study/low_current_125c/bound/Makefile`` and ``tests/test_bound.py``
       (``test_stack8_hot_against_second_simulation``, ``test_split_fits_the_budget``)
   * - L5
     - the mismatch budget had no width term: a 12:17 of single 0.15/8 um PMOS units loses about
       1.0 % of ratio sigma to the kit's 4 nm width sigma and about 1.7 % in all
     - medium
     - The sizing model's unit sigma gains the kit's width and length sigma, read from the kit's
       mismatch files, with PSP's own width and length gains. L5's case reads 1.99 %, over the
       1.4 % budget. t_settle x sigma^2 was rerun with the terms and stays under 2e-9 s.
     - ``tests/test_sizing_mc.py`` (the model against a Monte Carlo of one-finger mirrors,
       ``tests/cases/sizing/mc_narrow_sg13g2.sp``) and ``tests/test_sizing_mismatch.py`` (the
       reader of both kits and a hand calculation of one unit)
   * - G1
     - a centroid limit of half a unit pitch (the first draft of the layout check) lets a unit
       mirror lose 3.8 % (SKY130) and 5.7 % (SG13G2) of gain at 100 nA under a threshold gradient
       of 0.1 mV/um, because its segments are 39 um and 67 um long
     - medium
     - The check holds 1 % of a unit pitch, the architecture's figure, added to the generator's
       least offset where the counts forbid an exact common centroid; cases just past and just
       inside 1 % on both kits.
     - ``study/gradient/run_gradient.py`` (the gradient study) and ``tests/test_layout_check.py``
   * - A1
     - the array spaced its rows by each row's own bus count, so the unit mirrors drawn in four rows
       (A, B, B, A) put the groups' centroids 0.03 to 0.08 of a pitch apart in y although the
       arrangement is exact
     - medium
     - Active rows are spaced evenly, each as deep and as tall as the largest, with as many bus
       tracks; the layout check found the miss and passes every row count now.
     - ``tests/test_array.py`` (one to four rows of every cell through the layout check, even row
       spacing)
   * - A2
     - the kit's KLayout LVS keeps a dummy whose gate and diffusion sit on a net other than the
       bulk (a pair's end dummies on its common source), so pair_nmos did not match there
     - low
     - Such dummies are written to the netlist as devices; a dummy on the bulk is still left out.
     - ``tests/test_array.py`` (the pair's netlist in one and two rows) and ``sutmirrorlib/lvskit.py``
       (``make lvs-kit`` on pair_nmos)
   * - A3
     - the kit's KLayout LVS makes every text on a metal's own text layer a pin, so naming the
       self-cascode nodes there fails it with two unmatched pins a cell
     - low
     - Inner nets are named on a text layer of their own (TEXT 63/0 on SG13G2, which the kit's
       deck does not connect, and met1.label on SKY130); the layout check reads it.
     - ``tests/test_layout_readback.py`` (every inner net named once over first metal) and
       ``sutmirrorlib/lvskit.py`` (``make lvs-kit``)
   * - A4
     - a tall array holds diffusion beyond the kits' latch-up reach from a tap: a PMOS
       17:12:12:12:12 in five rows failed LU.3 (15 um) on SKY130 in 17 places
     - medium
     - A tap line of the ring's kind under every row above the first, joined to the ring's sides.
     - ``tests/test_array.py`` (all diffusion of the five-row case within 15 um and 20 um of a tap,
       and the case without its tap lines fails that test)
   * - A5
     - a gate bar that spans a dummy slot or a pair's other input passes 95 nm above their end
       caps, under the poly spacing (poly.2, Gat.b), in a three-row 17:12:12:12:12
     - medium
     - The bar is lifted by the poly spacing wherever it spans gates it does not join.
     - ``tests/test_array.py`` (the bar's clearance over every gate it spans without joining, in the
       three-row case and the pair)
