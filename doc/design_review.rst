..  ---------------------------------------------------------------------------
..  design_review.rst    review findings of the transconductor and their tests
..  ---------------------------------------------------------------------------

Transconductor design review
============================

1. Findings
-----------

The plan of the transconductor was read against the specification before any
layout was drawn, and a second reading added one case on the output stage. The
findings are listed below in order of severity, each with the fix that the
design carries and the test or run that covers it. The column "now" says
whether that test exists in this repository today. A test marked "later"
comes with the part named in its row of signoff/pending. The figures quoted
in the table come from the runs named in "Transconductor benches and
sign-off figures", sections 4, 6 and 7.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 26 6

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Now
   * - R1
     - serious
     - A low-voltage cascode on the diode M13 pulls its drain to a few
       hundred millivolts while the copy M14 sits at S2. The copy ratio rises
       above two and the positive loop through M2, M6, M8, M13, M14 and S2
       latches with I2 several times I1.
     - M10 and M13 are plain diodes. Only the output device M12 has a cascode,
       whose gate bias holds the drain of M12 near the gate voltage of M13.
     - tests/test_r1_latch.py runs the operating point on the schematic
       netlist at tt 27 °C, ff −40 °C and ss −40 °C from two starting points
       of the M13 gate (0.8 V and 2.5 V). It fails if the two solutions differ
       or if abs(I1 − I2) at V = 0 exceeds 1% of I_B. The thd bench runs
       under `signoff` at all nine conditions after extraction, these three
       among them, and the THD was −59.5, −46.7 and −50.4 dB there.
     - yes
   * - R2
     - serious
     - Doubling the width of M3 lowers only Vx3, so Gm drops to about 0.85
       times and fails the gm row only at 85 °C and the THD row only at
       −40 °C, by small margins.
     - The fault patch changes M3 alone, each fault entry names the condition
       expected to fail, and the sizing script prints the catch margins. An
       escape is listed as a miss and the design is not weakened.
     - The fault entries m3_width_gm and m3_width_thd of
       signoff/transconductor.toml apply tests/faults/m3_width.patch to a
       copy, rebuild the views and run the gm and the thd row at nine
       conditions after extraction. Both were caught: Gm 6.976 µA/V at ss
       85 °C (1.02 µA/V past the limit, 0.97 in the hand analysis) and THD
       −37.44 dB at ff −40 °C (2.56 dB past, 1.9 in the hand analysis), with
       the figures in "Transconductor benches and sign-off figures",
       section 5.
       tests/test_sizing.py holds the hand margins and lists a miss when one
       is not positive. tests/test_faults.py checks that the patch changes
       the width of M3 alone.
     - yes
   * - R3
     - moderate
     - At 4·I_B the sinks leave saturation at 85 °C, no linear range remains
       on 3.3 V and the hand window disagrees with simulation.
     - The dc bench sweeps at I_B/4, I_B/2 and I_B, each at its centred common
       mode, and the tuning range is I_B/16 to I_B.
     - The dc bench (three I_B values) runs under `signoff` at nine
       conditions, and `make compare` holds the hand window within 20% of
       the bench's at nominal I_B. The cm bench sweeps the common mode at
       nine conditions, so a sink that leaves saturation lowers Gm there, and
       tests/test_cm_post.py holds its lower end at tt 27 °C within 0.1 V
       below and 0.05 V above the hand edge (1.64 V against 1.714 V on the
       schematic). The tune bench runs I_B/16 and I_B at nine conditions
       after extraction. Its ratio is 4.896 at ss 85 °C and at least that
       everywhere, and tests/test_tune_bench.py holds it within 5% of the
       hand ratio at tt 27 °C (5.067 against 5.196 on the schematic).
     - yes
   * - R4
     - moderate
     - ngspice .noise with OUT held by a voltage source returns exactly zero,
       so the noise row would print 0.
     - The noise bench senses the output current through a 0 V source and an
       H element, and a zero or nan figure fails.
     - The noise bench prints 170.0 to 254.7 nV/√Hz at 10 kHz over nine
       conditions after extraction. tests/test_noise_bench.py holds it at tt
       27 °C within 15% of the hand noise (211.7 against 205.0 nV/√Hz on the
       schematic), and runs the same deck with OUT held directly, which reads
       zero and must fail. tests/test_noise_post.py fails zero, negative and
       missing densities.
     - yes
   * - R5
     - moderate
     - The kit's LVS deck extracts a tap as a device only inside its substrate
       marker, so a device-level peer test of the guard ring either never
       passes or always passes.
     - The guard ring is compared by nets and tap area with a ring tiled from
       ptap1 or ntap1.
     - Peer test on the clean ring, with a ring cut on one side and an empty
       cell that must both fail.
     - later
   * - R6
     - moderate
     - A DC sweep to ±1.2 V at I_B/4 and ss −40 °C stalled in gmin stepping,
       and nothing outside `signoff` turned the stall into a failure.
     - Every ngspice run the project starts itself goes through
       harlin/ngspice.py, which fails on a wall-clock limit and names the
       missing figure. Sweeps stop near 1.5·Vx.
     - tests/test_ngspice_runner.py checks that a run past its limit and a
       run missing a figure both fail.
     - yes
   * - R7
     - moderate
     - The offset budget used wrong multipliers for the input quad and the
       source-node errors.
     - The offset estimate uses one half for each of M1 to M4 and ε·Vx/4 for
       the sinks and mirrors, counting M5, M6, M8 and M13 twice.
     - The offset row runs 40 samples at nine conditions after extraction
       (sigma 1.452 to 1.509 mV). tests/test_offset_bench.py runs 40 samples
       of the same bench on the schematic at tt 27 °C and holds their sigma
       within 25% of the sizing script's estimate (1.441 against 1.420 mV).
     - yes
   * - R8
     - moderate
     - Gm moves from 0.85 to 1.19 times its typical value over the corners,
       so a centre of 9.8 µA/V leaves 3% at the top.
     - I_B is chosen so that Gm at tt 27 °C is near 9.7 µA/V.
     - The gm row at nine conditions after extraction, under `signoff`:
       8.307 µA/V at ss 85 °C and 11.547 µA/V at ff −40 °C, 3.8% inside each
       limit, as the sizing script predicted. The same centring sets the
       small margins of the M3 fault (R2).
     - yes
   * - O1
     - moderate
     - Every bench holds OUT at 1.65 V, so a cascode bias of M12 set too high
       leaves the lower part of the stated output range with only the
       resistance of M12, and no row notices.
     - The out bench sweeps OUT from 0.2 V to 3.3 V at V = 0 and ±0.3 V. It
       prints the least output resistance between 1.2 V and 2.7 V, and the
       compliance edges, where the output resistance falls below the 500 MΩ
       minimum of the own rout row (a cascode leaving saturation). Own rows
       rout, out_low and out_high hold them at nine conditions.
     - The out bench under `signoff` at nine conditions.
       tests/test_out_post.py checks the post-processing and raises the gate
       of the M12 cascode 0.5 V above its bias in a copy of the schematic
       netlist at tt 27 °C, which must fail rout and out_low.
     - yes

2. Known weaknesses of the first build
--------------------------------------

The points below were found while the first layout and benches were built
and repaired. Most belong to a part that is still listed in signoff/pending.

- The first layout routes its trunks and the drops of the upper rows on
  Metal4, while the matched layout is planned on Metal1 to Metal3 only. The
  matched layout replaces it (common-centroid pair and cascode mirror rows).
- The mirror and sink areas of the first build were first estimates. The
  sizing script now sets them ("Transconductor hand analysis and sizing",
  section 5), and its offset estimate is 1.40 to 1.44 mV. The offset row
  measured 1.452 to 1.509 mV after extraction.
- The gm row has little room by nature. β spreads 1.39 times from ss 85 °C
  to ff −40 °C, which leaves at most 3.9% at each side with I_B centred.
- `signoff` runs no antenna rules, and the inputs reach only gates over long
  Metal3 and Metal4 routes. No own antenna check exists yet.
- Every routed connection uses a single via cut.
- The linear window is narrowest when cold, about 0.56 V at ff −40 °C, so
  Gm is within 5% of its value at V = 0 only up to about ±0.28 V, while the
  thd row drives 0.3 V peak. The cause is the quad's β, which rises with
  density ("Transconductor hand analysis and sizing", section 2). The thd
  bench measured −46.7 dB there after extraction, against −47.4 dB in the hand analysis.
- The catches of the M3 fault are small by nature: 1.02 µA/V on the gm row
  and 2.6 dB on the thd row at their best conditions. A Vx 5% larger would
  let the thd catch escape (R2).
- Every sign-off simulation runs with KLU and a 1e15 Ω shunt on each node,
  which KLU needs while the mirrors are off ("Transconductor benches and
  sign-off figures", section 2). The figures moved by at most 2.5e-4. The
  noise bench selects SPARSE before its analysis, because ngspice refuses
  .noise under KLU.
- The extracted block carries a systematic output current of 2.19 nA at
  V = 0 and tt 27 °C, about 0.23 mV at the input, against −4 pA on the
  schematic, and a common-mode transconductance ten times that of the
  schematic (cm and cmrr benches in the CI run of commit 976f3ff, section 7
  of the bench document). The wiring that causes them was not traced. The CMRR stays
  above 106.7 dB without mismatch.
- The cmrr row holds the CMRR of the matched cell. With mismatch it fell to
  92.97 dB at the worst of 40 samples, which was run at tt 27 °C only and
  outside the gate ("Transconductor benches and sign-off figures",
  section 7).
- The input-referred noise is set by the PMOS mirrors (about 70% of the
  output noise power at 10 kHz in the hand noise), and their drains sit
  0.33 V below VDD, near the edge of saturation. The quad gives 7%.
- At I_B/16 the quad runs at the bottom of the range over which the laws
  were fitted, and the hand tuning ratio lies up to 6.5% above the bench.
- The cm sweep starts at 0.5 V. Below it the quad is off and every point
  needed source stepping.
- The compliance edges no longer agree with the cascode Vdsat at the low
  edge. With M12 four 10 µm units long, M12 alone keeps 500 MΩ with MC12 in
  triode, and the low edge lies 0.10 V below V(N12) + Vdsat(MC12) at V = 0
  and tt 27 °C (a listed miss in tests/test_out_post.py). At V = +0.3 V the
  difference was 0.14 V already in the first build.
- The hand window leaves out the mirror chains and is 15% short of the
  simulated one at ss 85 °C.
- The guard rings are judged by `signoff` only inside the primitive rows,
  where LVS sees each ring as the bulk of its devices. A lone ring has no LVS,
  because the analog kind refuses a schematic with no device.
- A primitive's parameters are kept as a cell property, which GDS written
  with default options drops, so a primitive read back from a file is not
  reused.

3. Repairs after the first build
--------------------------------

Reading the tests and post scripts of the first build, and running them with
made-up inputs, found the faults below. Each was repaired at its cause, and
each repair has a test that fails on the case named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Repair
     - Test
   * - B1
     - A pytest file ran the kit's DRC deck on the primitive rows, judged its
       report by a rule count and never read the deck's exit status.
     - The file is removed. cells/primitives/layouts.py draws the rows with
       their netlists, and signoff/primitives.toml has `signoff` judge their
       DRC and LVS in `make test`.
     - tests/test_primitive_layouts.py checks the generator. DRC and LVS are
       judged by `signoff` only.
   * - B2
     - out_post.py took the absolute value of the output conductance, so a
       current rising with OUT (−1 GΩ) printed 1000 MΩ and passed.
     - The sign is kept, so a negative resistance fails the rout row. The AC
       check compares the signed admittance.
     - test_negative_resistance_fails_the_rout_row,
       test_negative_stretch_inside_the_range_fails and
       test_resistance_agrees_with_ac_admittance.
   * - B3
     - harlin/peer.py skipped X lines, so a child placed twice counted once.
     - The extracted netlist is flattened from its one top circuit.
     - test_child_placed_twice_counts_twice and
       test_unit_placed_twice_counts_twice, with undefined children, loops and
       multipliers that must fail.
   * - B4
     - Reuse of a drawn primitive was judged by outline, and an NMOS and a
       PMOS unit of one size share an outline.
     - Every parameter is stored on the cell and compared.
     - test_other_parameters_under_one_name_raise_both_orders and
       test_other_kind_under_one_name_raises.
   * - B5
     - A Gm window that never left its band was reported as the sweep span,
       and vx_v was tested only against its own formula.
     - A window that does not close fails. vx_v is compared with Vgs3 − VT3
       from the operating point at tt 27 °C.
     - test_window_that_never_closes_fails, test_one_open_side_fails and
       test_vx_agrees_with_the_overdrive_of_m3 (15%).
   * - B6
     - The compliance edges were compared with nothing.
     - The edges of the V = 0 sweep are compared with the drain of M12 plus
       the Vdsat of MC12 and the drain of M9 less the Vdsat of MC9.
     - test_edges_agree_with_the_operating_point (0.1 V).
   * - B7
     - Tests read sweep files from folders that were never cleared, and a
       "Nodeset on non-existent node" warning passed.
     - Each bench test runs in a fresh folder and requires the point count.
       Every ngspice warning fails a run.
     - test_ignored_statement_fails and test_parse_refuses_warning_lines.
   * - B8
     - test_unknown_model_fails and test_dc_gm_uses_the_points_beside_zero
       could pass for another cause.
     - The first names the ngspice error, the second requires one match
       for each sweep.
     - The two tests themselves.

4. Repairs after the sign-off
-----------------------------

A second reading of the code after the transconductor's first SIGNOFF PASS,
with runs outside the project, found the faults below. Each repair has the
test or run named beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Id
     - Failing case
     - Repair
     - Test or run
   * - C1
     - The primitive test layouts had no bench, and a pending row blamed
       `signoff` for the missing spec check.
     - The units bench runs both rows on their RC-extracted netlists at tt,
       ss and ff from −40 to 85 °C. Unit 1 of each row is the fitted mirror
       unit, read from beta_vt.toml, and is held within 5% of its
       square-law hand value. The equal units of each row are held within
       1% of each other. The 'tool:' row is gone.
     - `signoff run signoff/primitives.toml` (SIGNOFF PASS, figures in
       "Primitive test layouts", section 3) and tests/test_units_post.py.
   * - C2
     - test_fault_is_caught_by_the_hand_figures turned a margin of zero or
       less into an xfail at run time, so it could not fail. The listed miss
       of the output edge was not strict, so a repair would go unseen.
     - Both margins are asserted positive. The listed miss is marked
       strict.
     - The two tests themselves.
   * - C3
     - test_cm_post and test_thd_post held the span and THD against the
       specification's limits, which is the sign-off's judgement.
     - The span at tt 27 °C is held within 10% of the hand span (1.660
       against 1.586 V), and THD within 4.5 dB of the hand THD (−59.31
       against −62.75 dB).
     - test_span_against_the_hand_window and
       test_thd_against_the_hand_value. The THD test catches a doubling of
       the distortion but not a halving, because the bench lies 3.45 dB
       above the hand value.
   * - C4
     - Each unit size was written in fit.py, in sizing.py and in
       sizes.spice, so a unit changed in the fit alone was sized with a
       law fitted at another length.
     - The sizing script reads each role's width, length and series from
       beta_vt.toml, and stops when a role is missing or its rows disagree.
       The test rows of the primitives read their fitted unit the same way.
     - test_units_follow_the_fit_table, test_one_row_with_another_unit_fails,
       test_table_file_with_one_length_changed_fails,
       test_table_without_a_role_fails and
       test_fit_table_without_one_unit_fails.
   * - C5
     - The supply current had no cross-check, so an I_B counted twice
       would pass.
     - op.idd_ua at tt 27 °C on the schematic is held within 5% of the hand
       Idd (14.461 against 14.450 µA). One I_B more or less is 10%.
     - test_supply_current_against_the_hand_value.
   * - C6
     - cm_post.py took 3.3 V when SIGNOFF_VDD was missing. read_rows took
       any first line that did not start with a number as a header, so a
       first row of nan dropped out and the sweep passed short.
     - cm_post.py fails on a missing or garbled supply. Every post reads
       its sweep under a header of the exact vector names, and a first line
       that parses as numbers is never a header.
     - test_missing_or_garbled_supply_fails,
       test_headerless_sweep_with_a_garbled_first_row_fails,
       test_first_row_is_never_a_header, test_header_of_other_names_fails
       and test_other_vector_fails.
   * - C7
     - offset_check.py ran its own 40-sample Monte Carlo of the offset
       beside the one that `signoff` judges.
     - The Monte Carlo mode is removed, and `make mc` runs the offset bench
       through `signoff`. offset_check.py keeps the sensitivity of every
       unit and the null check of one sample. `make mc TEMP=27` gave a sigma
       of 1.405 mV from 200 samples at tt 27 °C on the extracted netlist
       (commit ba38eec).
     - test_command_line_has_no_monte_carlo,
       test_sample_at_a_missing_corner_fails and
       test_null_of_one_sample_follows_its_seed.
   * - C8
     - The simulator option rshunt=1e15 ties a floating node to ground
       without a warning.
     - The hazard is stated in the configuration's comment and in
       "Transconductor benches and sign-off figures", section 2.1: a gate
       joined to its diode only through 1 fF sat at 0 V with the shunt and
       no warning, so a planted open is judged against a gate at ground.
       thd, cm and offset were compared with and without the shunt at tt
       27 °C and agreed to every printed digit (offset sigma 1.478213 mV
       both ways).
     - The runs of "Transconductor benches and sign-off figures", sections
       2 and 2.1 (commit b644cab).
   * - C9
     - Every extracted operating point fell back to gmin stepping on a
       piece of net P8.
     - Recorded why the benches keep the fallback. Every node starts at 0 V
       and the kit's PSP source limits no voltage step, so the first Newton
       step at an off diode runs away and the iterate goes to nan. The piece
       of P8 is only the column where KLU stopped. A nodeset of nearly every
       net made seven benches converge directly and moved no figure by more
       than 1.2e-4, but it made the cm bench fall back 192 times, left the
       dc sweeps falling back, and would have to follow every resize.
     - The runs of "Transconductor benches and sign-off figures", section
       2.2 (commit b644cab). No bench was changed.
   * - C10
     - Figures of the hand analysis and of the README named no run, or a
       run that later changes did not repeat.
     - Every figure of "Transconductor hand analysis and sizing" names the
       command and commit that made it, and figures whose code changed were
       run again. Five were wrong and are replaced, among them the window
       edges at ss 85 °C (−0.94 and +0.96 V) and the single-unit β (97.8 and
       144.7 µA/V²). The README names the CI run behind its claim that every
       row is met.
     - The runs listed in "Transconductor hand analysis and sizing",
       sections 2 to 7, and the CI run of section 6 of "Transconductor
       benches and sign-off figures".
   * - C11
     - Gm leaves its row with I_B 6.9% off nominal, which the specification
       does not ask for but a user must know.
     - The stretch row gm_bias prints Gm at 0.9 and 1.1 I_B at the nine
       conditions. The dc bench scales I_B by its parameter ib_factor and
       writes the I_B it applied for vx_v.
     - The sign-off run of "Transconductor benches and sign-off figures",
       section 7.1 (I_B may lie 6.8% either side of nominal),
       test_dc_gm_follows_ib_factor and test_vx_takes_ib_from_the_applied_bias.

5. Findings on the primitive library
------------------------------------

The plan of the matched array, the cascode mirror, the common-centroid pairs,
the guard ring, the own checks and the gradient study was read before they
were drawn, with short ngspice and KLayout cases on the kit. The findings
that bear on the parts built so far are listed below. The others come with
the common-centroid pairs, the guard ring by nets and the own checks, each
listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - serious
     - An array of one unit size draws M3/M4 as one array. The M3 fault
       (m3_width.patch) doubles m3_w alone, so the quad build would stop
       or draw M3 at the wrong size, and the two M3 faults would end in a
       crash or an LVS failure instead of the gm and thd rows.
     - The array takes a W for each member at one column pitch, and
       interleave() builds the patterns from the unit counts, so a member
       may have more units than its partner.
     - test_interleave_gives_a_partner_more_units draws M1 with five units
       and M3 with ten in one row. That the m3_width faults are still caught
       on the matched block is for the common-centroid pairs to show.
   * - M2
     - serious
     - Joining series units in pattern order makes one chain per parallel
       unit, so M5 to M9 (two stages of six units) would have six middle
       nets where the schematic has one (M5_1). netgen merges parallel
       devices but not series ones, so block LVS would fail, and a peer test
       drawn alike on both sides would not notice.
     - Each stage of a member is one named net, joined by one track in each
       band, and every parallel unit of the stage lands on it.
     - test_each_stage_is_one_named_net, and lvs of pmos_mirror in
       `signoff run signoff/primitives.toml` against the instances copied
       from the block netlist (65 devices and 7 ports match).
       test_every_mirror_group_of_the_block_is_drawn traces the metal of
       every group and requires each net's tracks joined and no two nets
       joined.

Two more points were found while the matched array was built. Neighbouring
rows of an array face each other, and where they share a band the risers of
one column meet. Two rows with other nets in one column would therefore
have been shorted, which the first mirror hid because its facing rows carry
the same nets. The array now shares a band only where every column agrees,
and test_facing_rows_with_other_nets_keep_their_own_bands traces the metal
of two rows of ABBA and BAAB. The peer test showed that the kit's KLayout
deck drops a device whose four terminals share one net only where that
net is made in the device's own circuit. A PCell kept as a cell of its own
and shorted in its parent stays a device. The plan says only that the deck
drops shorted dummies, so the peer draws its dummies flat, as the array
does ("Primitive test layouts", section 8.2).

The four mirror groups drawn this way take 33,000 µm² inside their rings
("Primitive test layouts", section 6), against 30,725 µm² for the whole
first block layout and the 40,000 µm² of the area row. The quad, the bias
devices and the routing still have to fit, so the matched block will not
meet the area row with these groups as drawn. Most of the area is track
bands (0.9 µm per net) and the empty length of each cascode row. Tracks of
0.3 µm with the two cuts side by side, bands shared between the mirror and
its cascode row, and cascodes placed beside their legs instead of in a row
of their own are the changes to weigh when the block is laid out.

6. Repairs from the review of the matched array
-----------------------------------------------

The matched array, its tests and the stretch benches were read again after
the PMOS mirror was signed off. The faults found in the array and its tests
are listed below, each with the test that now covers it. Every mended test
fails on a planted bug, a patch in tests/faults/ that a test applies to a
copy of harlin/.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - A1
     - serious
     - The tie columns counted the ring as a tie one unit pitch past each
       end of a row, but on the right the ring lies beyond the Metal3
       jumper strip. An NMOS array of four rows at two fingers of 8.7 µm
       with eight jumpers left the middle of its last stretch 21.5 µm from
       any tie, past LU.b. Without a ring, dAd had no tie and dAAAAd left
       its end units 33 µm from one.
     - Tie columns are placed until the distance along each row to the
       nearest tie column or ring side, taken from the real cell width with
       the jumper strip, is at most 19 µm. A row without a ring gets a tie
       column at each end. A unit too wide for any placement is refused.
     - tests/test_tie_reach.py measures the drawn cell, not the plan: the
       largest distance from unit Activ (Activ that a gate crosses) to tap
       Activ is at most 20 µm for the three failing cases and every matched
       primitive test layout. On tie_reach.patch, which restores the first
       plan, the jumper strip case gave 21.5 µm, dAAAAd 32.9 µm and dAd
       no tie at all. The packed array puts the jumpers over the middle of
       the array, so the jumper strip case now gives 17.4 µm on the patch
       and stands as a listed miss of the planted test.
   * - A2
     - moderate
     - test_facing_rows_with_equal_nets_share_a_band drew the shared array
       but traced the metal of the one-row fixture, so a short in the shared
       band passed.
     - The test traces the metal of the array it draws.
     - The test fails on band_tracks_overlap.patch (tracks of a shared band
       overlap and join VDD, PA and PB), which the old form passed.
   * - A3
     - moderate
     - test_every_mirror_group_of_the_block_is_drawn took the unit count
       and the ports from netlist.group(), the call that made the cell. A
       group() that drops a port or four units of M5 to M9 passed.
     - Unit names and ports are read from the block netlist by a few lines
       of the test's own.
     - The test fails on group_port_dropped.patch and
       group_units_dropped.patch.
   * - A4
     - moderate
     - test_group_matches_pcell_peer compared the merged device count with
       stages from group(), which also made the own array and the peer, so
       a group() that drops units passed.
     - The stages and the drawn W are taken from sizes.spice.
     - The test fails on group_units_dropped.patch.

test_planted_tests.py runs each mended test on its patched copy and
requires it to fail with its own message and to import the copy's harlin.

`make deps` used to install harlin in editable form into the machine's
Python, so that a second clone on the same machine imported the first one's
code. The project's Python is now a venv in build/ that holds only klayout
and pytest, and harlin.pth in its site-packages names the checkout relative
to itself. tests/test_environment.py asserts that the harlin imported lies
inside the checkout under test.

7. Findings on the gradient study
---------------------------------

Two findings of the plan reviews bear on the gradient study: P3, from the
review of the packed array and the matched block, and M6, from the review
of the primitive library. They are listed below, each with its test. P1,
P2 and P5 are in section 8, and P4 comes with the common-centroid pairs.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P3
     - moderate
     - With one unit per stage, matching stages lie at least one column
       pitch (10.98 µm) apart in any layout, even where the weighted sum
       Σ S·r is zero. In s2_copy M13 counts twice, so 2·c13 = c14 + c12
       must cancel. A rule on the distance between stages would fail
       layouts that cancel and judge nothing that matters.
     - The study judges Σ S_i·(r_i − R) of each group in µV at 1 mV/mm,
       at tt 27 °C and the two extreme corners, with the sensitivity of
       every unit from the sensitivity run. The stage distance is printed
       for information.
     - test_stage_distance_is_printed_for_a_group_that_cancels (stages 30
       µm apart, sum 0), test_symmetric_layout_gives_zero,
       test_one_unit_moved_gives_the_hand_value and
       test_linear_sum_matches_a_dc_sweep, on M13 of s2_copy and M5 of
       pmos_mirror since the packed cells ("Primitive test layouts",
       sections 12.3 and 12.4).
   * - M6
     - minor
     - One gradient with one sign for NMOS and PMOS lets equal terms of
       opposite sign cancel, where independent gradients give twice the
       term.
     - ``Vos = g·(|Σ_N S·r| + |Σ_P S·r|)``, each type in its worst direction,
       with positions from the centre of the layout.
     - test_opposite_nmos_and_pmos_terms_add_in_magnitude (−5 and +5 µV
       give 10 µV) and
       test_worst_direction_of_one_type_is_the_vector_length.

8. Findings on the packed array
-------------------------------

Three findings of the review of the packed array and the matched block bear
on the group cells: P1, P2 and P5. The gradient study of the first cells
found a fourth, O1, and packing them found two more, R1 and R2. They are
listed below, each with the test or run that covers it. The figures come
from the runs named in "Primitive test layouts", section 13.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - P1
     - serious
     - A chain of M5 (two stages on one active strip) is two units wide, so
       a row of fifteen holds 1.5 chains per device. Devices with one
       parallel unit drawn as strips cannot be interleaved. With M3 in
       strips the M3 fault gives two chains where the schematic keeps
       shared stage nets, so the copy fails LVS and both M3 catches are
       lost.
     - Chains are allowed only for devices with two or more parallel
       units, as whole chains, an even number per row pair, chosen by one
       field per device in the sizes file. The packed cells draw no chains:
       M5 to M9 would need six rows of about 130 µm or two of about 340 µm,
       neither near the common width, and every other device has one
       parallel unit. Every stage stays one shared net, so the sizes file
       needs no chain field.
     - A fresh clone of commit 384560b with m3_width.patch applied was
       built with `make -B views` and passed drc and lvs of signoff's
       transconductor configuration (M3 drawn at 8/10 µm), a run outside
       CI. m3_width_gm and m3_width_thd are caught by the faults check of
       every sign-off of the block.
   * - P2
     - moderate
     - Four PMOS rows with the odd-share rule took 13,070 µm² before the
       cascodes in the review's probe, because reversed rows stop sharing
       source and drain bands. Folding to a square costs area on every
       group.
     - PMOS part 14,000 µm². Every group is folded to rows of about
       200 µm. The reversed row faces its partner across the gate band,
       where the gate nets agree column by column. The cascodes stand
       beside the lowest mirror row, in its zone and bands.
     - test_group_cells_keep_their_part_of_the_area_budget: pmos_mirror
       13,113 µm² against 14,000 µm², the area that sign-off reports in
       its run of commit d69cade.
   * - P5
     - minor
     - Area was checked only on the block, and the first group cells
       missed their parts by 40% or more.
     - Each group cell's test holds its part of the budget when it is
       drawn.
     - The same test: bias_sinks, s1_copy and s2_copy together 7,924 µm²
       against 8,500 µm² in the same run.
   * - O1
     - moderate
     - interleave() put every member with an odd share of a row into one
       middle run in letter order, the same in all four rows of
       pmos_mirror (dABCDEABCDEEDCBAd). The centroids of M7 and M5 lay
       7.3 µm apart, M9 and M5 14.6 µm, and the cell left 10.84 µV at
       1 mV/mm in x.
     - Rows with odd shares come in pairs, the second reversed, and an
       odd number of them is refused, also in patterns given by hand. A
       member of one unit, such as a cascode, is exempt.
     - test_shares_of_three_give_coinciding_centroids_per_stage (stage
       centroids of three members within 2 nm, and the unreversed rows
       refused), test_interleave_refuses,
       test_odd_shares_without_a_reversed_partner_are_refused, and
       test_group_cells_cancel_a_gradient (pmos_mirror 0.001 µV in x in
       `make gradient` on commit d69cade).
   * - R1
     - serious
     - With 0.2 µm stage tracks, the first packed NMOS cells kept their
       stages in reading order, so matched devices joined their stages
       over unequal lengths of track. In a sign-off run of commit e2c60e5
       s2_copy gave an M12 ratio error of 0.0222% against the 0.025% rows,
       and the PMOS mirror, with its jumpers at the right end, −0.0177% for
       M9.
     - The NMOS stage orders give every pair that a bench compares stage
       nets of equal length, using mirrored units, and the jumpers stand
       over the middle of the array.
     - The mirror and NMOS ratio rows of signoff/primitives.toml at every
       corner.
   * - R2
     - serious
     - The bulk rails were fed from the bar at the left end only. In
       bias_sinks the first stages of M16, M17 and M15 stand at slots 4,
       11 and 15 of the row, and the drop of 6 µA along the VSS rail gave
       M16 a ratio error of 0.040% at ff −40 °C, past the 0.025% row, in a
       sign-off run of commit 384560b.
     - A second bar at the right end feeds every rail from both ends, so
       the drop is least at the middle of the row.
     - The sinks rows of signoff/primitives.toml at every corner: M16
       0.0107% at ff −40 °C in the sign-off run of commit d69cade.
