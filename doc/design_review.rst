=============================
heida design-review findings
=============================

This document records the findings of the reviews of the heida plan. Each
row gives the failing case, the fix adopted in the plan, the test, bench,
fault or run that must cover it, and its status.

1 Design review findings
========================

Rows 1 to 10 come from the first review. Its cases were backed by the probes
it names: small ngspice decks on the sky130 models, Magic DRC probes, GDS
writes and Python loops. Rows 11 to 14 are cases 1 to 4 of the second review
(issue 6). They were found by reading the plan only and were not simulated.
All four hold for the plan as written, and they concern parts that are not
built yet. Rows 15 to 17 were found by measuring the first landed
prim_mim_full (its GDS records counted, its capacitance-only extraction
summed per net), and rows 18 to 21 by one reviewer of the changed plan, with
each case checked before the plan was changed. Row 22 was found by
counting the GDS records of the landed heida_cmp. Row 23 was found by
running the noise bench twelve times on the landed heida_cmp, and row 24
by one reviewer of the plan changed after it. Section numbers refer to
the heida architecture document, and step numbers to its release plan
(section 8).

The table below lists every finding with its coverage and status.

.. list-table:: Design-review findings
   :header-rows: 1
   :widths: 4 14 7 27 22 16 10

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 1
     - Sampling-switch well forward-biased in hold
     - high
     - With the isolated p-well tied to the input side, the input stays at
       its 1.70 V peak (tt, -1 dBFS) while the top plate falls to about
       0.9 V during conversion. The drain junction then conducts about
       0.2 mA. At ss_hot half an LSB is lost above about -10 dBFS, and a
       loop with this leakage reached only 23.6 dB SNDR. The behavioural
       sndr row does not model it.
     - The well is tied to the input only while SAMPLE is high and to VSS
       while it is low (section 4.4).
     - The hold bench (droop at the -1 dBFS peak at every corner), the
       record bench and dnl_carry (steps 6 and 10).
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:cell:heida_bss``.
   * - 2
     - Inject order stored the input on Cser
     - high
     - Cser reached the top plate while node A was still held at 0.9 V, so
       Cser charged to VCM - x. For x = +0.5 V the first decision saw 0 V
       instead of about 0.37 V, and the later decisions saw only the DAC
       steps.
     - Cf shares onto Cser with A held and the B side of Cser floating.
       Then Cf is disconnected, A is released, and Cser is connected to B
       last, with non-overlapping controls (sections 4.5 and 4.6).
     - The injection-gain deck of the sndr bench, which also prints the
       signal at A for a known x, and the record bench (steps 7 and 10).
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:cell:heida_ef``.
   * - 3
     - Centroid rule for single units could not be met
     - high
     - The CDAC has eight single-unit groups, but only four or five grid
       positions lie within one pitch of the array centre. The check would
       reject a correct CDAC and break CI.
     - The single-unit groups form one point-symmetric set in the central
       block. The set's centroid must lie within 0.01 um of the array's,
       and each unit within 1.6 pitches (sections 4.2 and 6.3).
     - The layout check's tests with a CDAC-like placement, and the check
       on heida_cdac (steps 2 and 5).
     - Built. prim_mim_full and heida_cdac pass the check in
       ``make check-layout``: the P singles lie 0.71 pitches and the N
       singles 1.58 pitches from the centre, each with its point image.
       ``tests/test_mim_placement.py`` holds the set point-symmetric in
       the placement of every array.
   * - 4
     - Ring rule failed correct layouts
     - high
     - A rule that every ring encloses all devices of its cell rejects the
       comparator, whose PMOS n-well ring leaves out the NMOS. It also
       rejects the sampling switch, whose deep-n-well ring holds only the
       switch device.
     - Each ring's dictionary names the devices it guards, and the ring
       must enclose those (sections 3 and 6.3).
     - The layout check's tests, including a ring around part of a cell
       (step 2), and the check on heida_cmp, whose n-well ring guards the
       PMOS row only (step 4).
     - Built in step 2, with the fault ring_segment_deleted. heida_cmp
       passes the check with both rings closed around the devices they
       name.
   * - 5
     - MiM spacing fault could not fail DRC
     - high
     - Units of different groups sit on separate met3 plates and need
       1.48 um from capm to capm (KLayout capm.2b, Magic capm.11). A patch
       from 0.84 um to 0.80 um moves no drawn edge of a legal array. An
       array drawn at 0.84 um fails DRC before any fault is applied.
     - prim_mim_cc is drawn at 1.48 um, the patch cuts it to 1.40 um, and
       the fault's test confirms that the GDS changed (section 6.5). See
       the note in section 2.
     - The fault mim_spacing_cut: the drawn spacing of prim_mim_cc is cut
       from 1.48 um to 1.40 um and must fail drc, and a test confirms that
       the GDS changed (step 1).
     - Built in step 1.
   * - 6
     - Flat arrays broke the 50 KB file limit
     - high
     - A flat 612-unit MiM array wrote 157 KB to 800 KB of GDS and a flat
       LEF of 81 KB. Placed by reference, the same array wrote 37 KB of
       GDS.
     - Every repeated element is a subcell placed by reference. GDS is
       written with ``gds contacts yes`` and LEF with ``lef write -hide``.
       The CDAC has 128 units and a half unit per side instead of 256
       (sections 3, 4.2 and 4.8).
     - The output-size check (every built GDS, LEF and SPICE file at most
       50,000 bytes), and prim_mim_full, which shows the array's size
       (step 1).
     - Built in step 1. The per-block budgets and the projected heida_adc
       total came later with rows 15 and 19.
   * - 7
     - The sndr bench relied on other benches
     - high
     - The sndr command read the comparator offset and noise from the
       offset and noise benches. A fault row runs alone, so under
       ef_sign_inverted those inputs were missing and the run was void. A
       crash does not count as a catch.
     - The sndr command measures the weights and the signed injection gain
       on its own extracted netlist. It takes the noise at the
       specification's 300 uV rms and no offset (section 6.2).
     - The fault ef_sign_inverted with fails = "spec:sndr", where the bench
       prints a negative ef_gain (step 9).
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:heida_adc:sndr``.
   * - 8
     - CI run time did not close
     - high
     - Every Monte Carlo sample is a separate ngspice process that spends
       about 4 s loading models, and two faults rerun 240 samples. The
       planned 84 CPU minutes were really 106 to 122, which is more than
       60 minutes on 2 cores.
     - Per-run budgets (5 s per sample including loading, 2.2 s per
       extracted conversion). Each bench is timed when it is written, and
       the weights bench runs on the capacitance-only heida_cdac. The new
       total is about 102 CPU minutes (section 7).
     - CI prints each configuration's time, checked at steps 4, 5, 8 and
       10.
     - The time print is built and runs on heida_prims and heida_adc. The
       comparator's offset sample takes 3.5 to 4.2 s of one core with its
       model loading, within the 5 s per sample. The whole budget is not
       measured yet, open in ``signoff/pending`` as
       ``plan:ci:time_budget``.
   * - 9
     - Injection gain outside its range
     - medium
     - With the buffer tail biased from a plain resistor, G went from 0.67
       at ss_hot to 1.44 at ff_cold. Then a spans 0.64 to 1.37 and the
       ideal SQNR drops to 66 to 67 dB. A single Cf across the outputs
       shares 0.75 instead of 2 alpha = 1.2.
     - A constant-gm bias on the same res_xhigh_po, node A pre-charged
       above VDD/2, and one Cf per side (section 4.5).
     - ef_gain printed by the sndr bench at every corner (steps 7 and 9).
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:cell:heida_ef``.
   * - 10
     - Weight errors hidden by the DNL row and the tone
     - medium
     - With the tone in bin 3, an MSB error of 0.1 LSB alone gives 65 dB
       SNDR and 0.5 LSB gives 52.6 dB. The DNL row still passes up to
       0.5 LSB, and a tone in bin 13 reads 70.9 dB with the same error.
     - Each half group's weight must lie within 0.03 LSB, printed by the
       weights bench. The tone is in bin 3 for the loop and the record
       (sections 4.2 and 6.2). Row 18 tightened the rule to 0.01 LSB.
     - The weights bench and the sndr bench (steps 5 and 9).
     - The weights bench is built (``benches/weights.sp`` with
       ``benches/weights.py``). It prints each half group's error, the
       peak INL and the worst DNL, and the project's own row
       weight_error holds every half group within 0.01 LSB at every
       corner (worst 0.0015 LSB, README section 5.3). The fault
       msb_halved_dnl, both weight-64 halves at 16 units in layout and
       schematic, fails the dnl row with 42.5 LSB. The sndr bench is
       open in ``signoff/pending`` as ``heida_adc:spec:sndr``.
   * - 11
     - Switch well forward-biased towards VSS in track
     - high
     - Both well-tie NMOS sit in the switch's own isolated p-well, and the
       pull-down has its n+ source at VSS. In track the well follows the
       input (0.9 V at rest, 1.7 V at -1 dBFS), so that junction conducts
       whenever the input is above about 0.6 V. Current flows from the
       input to VSS in every track phase, and the parasitic npn draws more
       from the deep n-well. No planned row sees it: the inputs are ideal
       sources, the current row counts supply current only, the hold bench
       covers hold only, and extraction has no npn.
     - Move the NMOS that pulls the well to VSS out of the isolated well.
       Rule for the built part: the well's pull-down NMOS sits in the
       p-substrate with its bulk at VSS, and the DC input current in track
       is limited over the full input range (section 4.4).
     - A limit on the DC input current in track over the full input range
       on heida_bss, to be added with the sampling switch (step 6).
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:review2:well_tie``.
   * - 12
     - Bootstrap circuit exceeds the 1.98 V device limit unchecked
     - high
     - At ff_cold (VDD = 1.98 V), with the input near the top rail in
       track, the boosted switch gate reaches about 3.8 V. The NMOS that
       discharges this node has its gate at VDD. With the device below it
       off, its source sits near VDD - Vt (about 1.3 V), so Vds is about
       2.5 V and Vdb 3.8 V. The models do not break down, so every row
       passes, and the device-voltage check is planned as "a later step"
       that none of the 12 release steps contains.
     - Use the kit's 5 V NMOS for each substrate device that touches a
       node boosted above VDD. Rule for the built part: no terminal pair of
       a 1.8 V device above 1.98 V over the full input range at ff_cold,
       thick-oxide devices wherever a node is boosted above VDD, checked in
       release step 6 (sections 4.4, 6.3 and 8). Row 20 changed the
       voltage rule.
     - The device-voltage check on heida_bss over the full input range at
       ff_cold, in release step 6.
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:review2:bootstrap_voltage``.
   * - 13
     - Logic has no time reference for its intervals
     - high
     - The logic sees only the sample clock edges and the comparator's
       valid edges, yet it must make the non-overlapping inject steps
       within 15 ns, a 40 ns capture pulse and a 280 ns time-out. Verilog
       delays let the benches pass, but synthesis drops them. In silicon
       PRE_A, EF_SHARE and EF_CONN could then switch together, and Cser
       could meet B while A is held (the failure of row 2).
     - A real time reference: a fast clock input, or delay cells laid out
       in the block with their own ports. Rule for the built part: the
       time reference has its own port, and the inject, capture and
       time-out intervals are derived from it in synthesisable RTL
       (sections 4.6 and 4.7).
     - The record bench driven through the time reference, with the
       synthesisable RTL in d_cosim.
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:rtl:time_reference``.
   * - 14
     - Attenuator AC bench passes a path that cannot settle
     - high
     - About 100 kOhm of ladder and transmission gate into 2.5 pF gives a
       250 ns time constant against a 125 ns track phase. The sampled gain
       at 100 kHz is then about 1.4 dB low, while the AC loss is only
       0.11 dB, so gain_error passes.
     - Rule for the built part: gain_error and step_error are measured
       from the sampled top-plate voltages of a 2 MS/s transient with the
       real 125 ns track phase and driver resets (sections 5 and 6.2).
     - The step bench as that transient, and one ADC record taken through
       the -6 dB setting (step 11).
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:review2:atten_settling``.
   * - 15
     - The file-size budget underestimated a reference
     - high
     - prim_mim_full wrote 42.4 KB of GDS instead of the 18 KB planned.
       Each of its 287 references costs about 75 bytes (a long structure
       name, an STRANS record and an instance-name property). heida_adc
       holds this array and every other block in one file, so it could not
       stay under 50 KB.
     - Per-block GDS budgets, fewer references (one unit cell, AREFs,
       column cells reused under the array's point symmetry, short
       structure names) and no compression (sections 3 and 4.8). The CDAC
       budget was later set to 18 KB by row 19.
     - The size check on heida_cdac's GDS against its 18 KB budget, and
       the projected heida_adc total that the same check prints (step 5).
     - Built in step 5, not met. One unit cell, column cells shared by
       a column and its image, AREFs for runs of units, dummies and bus
       vias took prim_mim_full from 41,968 to 16,424 bytes. heida_cdac
       wrote 21,392 bytes against its 18 KB, and 20,554 bytes once its
       drivers' rows placed mos_row's shared cells (row 22). Open in
       ``signoff/pending`` as ``plan:size:heida_cdac``.
   * - 16
     - Half units broke the dummy ring
     - medium
     - The two half units of prim_mim_full sit in the bottom dummy row, so
       two edge units of the core have a half-height neighbour instead of
       a dummy.
     - The dummy ring is closed, and the half units and spare positions
       sit inside it, so every active unit has a full-size unit or dummy
       on each side (section 4.2).
     - The rebuilt ring of prim_mim_full and heida_cdac (step 5), and the
       layout check's dummy-ring rule: every boundary position of a MiM
       array holds a full-size dummy and every active unit has a full-size
       unit on each side. Its cases are in ``tests/test_layout_check.py``.
     - Built. The half units sit in the outer of two spare rows below the
       core, with dummies on all four sides. prim_mim_full and heida_cdac
       pass the rule, and the landed prim_mim_full failed it at its two
       half units.
   * - 17
     - Wiring capacitance differs between groups
     - high
     - The capacitance-only extraction of prim_mim_full gives 1.03 fF of
       bottom-plate wiring to its own top plate per unit in the weight-64
       halves and 1.10 to 1.14 fF in the small groups, and 0.4 fF from
       each weight-64 half to the other side's top plate. Each weight-64
       half is then 0.046 LSB low (the MSB 0.09 LSB), outside the
       0.03 LSB rule of row 10, and this alone limits SNDR to about 66 dB.
     - Every unit sees the same top-plate wiring whatever its group, and
       bottom-plate tracks are shielded from the other side's top plate
       (section 4.2).
     - The weights bench on the extracted heida_cdac, which prints each
       half group's error (step 5). ``check/cdac_wiring.py`` sums each
       net's capacitance to both top plates from the extraction and fails
       above 0.01 LSB, ``check/cdac_step.py`` compares the sums with a
       charge-step simulation, and ``check/weights_cross.py`` compares
       them with the weights bench within 0.005 LSB.
     - Built in the layout: each unit's top plate is ringed by a met4
       shield on VSS that meets its met3 plate's edge, so no track sees
       a top plate. The per-unit wiring is 0.861 to 0.866 fF in every
       group. The ring's dummies beside the outer columns carry a strip on
       their top plate, so those columns see a same-side neighbour's fringe
       too. The weights bench, drivers included, gives a worst half group
       of 0.0012 LSB at tt, 0.0009 LSB at ss_hot and 0.0015 LSB at
       ff_cold, and differs from the capacitance sums by at most
       0.0007 LSB (README section 5.3).
   * - 18
     - The 0.03 LSB weight rule lets the CDAC fail 60 dB
     - high
     - Weight errors are not shaped by the error feedback. With every half
       0.03 LSB off in the sign pattern 64 high, 32, 16 and 8 low, 4 and 2
       high, the peak INL is 0.39 LSB and the 512-point loop (a = 0.85,
       300 uV noise, tone in bin 3) gives 58.0 dB. A second loop model
       gave the same 58.0 dB, 60.7 dB at 0.02 LSB and 65.8 dB at
       0.01 LSB.
     - Each half group within 0.01 LSB of its weight without mismatch at
       every corner, and the peak INL printed (section 4.2). This replaces
       the 0.03 LSB rule of row 10.
     - The project's own weight-error row of the weights bench (step 5).
     - Built as the own row weight_error (at most 0.01 LSB without
       mismatch at every corner) of the weights bench, which also prints
       inl_peak_lsb: 0.0058, 0.0052 and 0.0070 LSB at tt, ss_hot and
       ff_cold, with a worst half group of 0.0015 LSB (README
       section 5.3). The wiring check also gates the hand checks at
       0.01 LSB.
   * - 19
     - The GDS budget lines were below what Magic writes
     - high
     - A port costs 128 bytes, a rectangle 64, a 200 um ring about 1.5 KB
       and the contact cells about 1.15 KB per file. 48 top-level ports
       alone took 6.1 KB of a 7 KB line, and a comparator's rings, pins
       and one NAND pair took 6.8 KB of its 8 KB.
     - 18 CDAC control ports instead of 30, because the N halves take the
       complement of the opposite P half inside the CDAC. New block
       budgets with no margin (CDAC 18 KB, comparator 10 KB), and a
       projected heida_adc total printed by the size check (section 4.8).
     - The size check (``check/sizes.py``) from step 4 on. It prints each
       block GDS that it is given against the block's budget and the
       projected heida_adc total, with unbuilt blocks at their budget and
       the top-level ports, ring and wiring at 8 KB. A block over its
       budget, a named block without a GDS, or a projection over
       50,000 bytes fails. Its cases are in ``tests/test_sizes.py``.
     - The check and its tests are built, and the build passes it
       heida_cmp's and heida_cdac's GDS. After row 22, heida_cmp writes
       16,586 bytes against its 10,000 and heida_cdac 20,554 against its
       18,000, so the projection is 58,140 bytes. All three stand in
       ``signoff/pending`` as ``plan:size:heida_cmp``,
       ``plan:size:heida_cdac`` and ``plan:size:heida_adc``, which the
       size check reads so that they are listed misses.
   * - 20
     - A 1.98 V device-voltage limit fails ordinary edges at ff_cold
     - medium
     - At 1.98 V a minimum inverter driving one unit overshoots to
       2.001 V, and a held weight-2 plate is kicked to 2.003 V when a
       weight-64 half switches. A flat 1.98 V limit fails both.
     - No terminal pair of a 1.8 V device more than 50 mV above the
       corner's supply for longer than 1 ns, with an inverter-edge case in
       the check's tests (section 6.3). This replaces the 1.98 V rule of
       row 12.
     - The device-voltage check on heida_bss over the full input range at
       ff_cold (step 6), and on a short transient of heida_adc at full
       scale (step 10).
     - Not built yet. Open in ``signoff/pending`` as
       ``plan:check:device_voltages``, worded with the oxide's 2.03 V at
       every corner (section 6.3). heida_cmp already fails it at 1.98 V
       (README section 4.4).
   * - 21
     - CI time and the reference clock
     - high in part
     - The review timed 6.4 to 6.9 s of model loading per process and
       found 480 Monte Carlo processes over budget. That part does not
       hold for signoff, whose header of continuous model files loads a
       MOS deck in 0.37 s. Only ``.lib sky130.lib.spice`` takes about
       6 s. The other part holds: an analog 200 MHz CLK_REF pulse raised
       the record's cost from 1.0 to 2.7 s per conversion, against 0.85 s
       from a d_osc.
     - CLK_REF from a digital source, and hand-written decks use
       signoff's header form (sections 4.6 and 7).
     - For CI time, CI prints each configuration's sign-off time. For the
       reference clock, the record bench's time per conversion (step 10).
     - The time print is built: ``make signoff`` times each configuration
       and CI prints the times. The record bench is not built, open in
       ``signoff/pending`` as ``plan:heida_adc:sndr_record`` and
       ``plan:ci:time_budget``.
   * - 22
     - Transistor blocks overrun their GDS budgets
     - high
     - heida_cmp wrote 27,492 bytes against its 10 KB budget, which
       projected heida_adc to 66.5 KB against 50 KB. Its top cell held
       240 elements (81 array references, 63 single references, 96
       rectangles, 17 labels), and 17 gate-pad cells, one per gate net,
       took about 300 bytes each.
     - Fingers, gate pads and via stacks as cells without a net, shared
       by every row and block, and mirrored rows drawn as one half placed
       twice, all inside mos_row (section 3).
     - The size check on heida_cmp and every later block, and the
       projected heida_adc total.
     - Covered in part. The size check (``check/sizes.py``, in
       ``make check-sizes``) printed heida_cmp at 27,492 bytes and the
       projection at 69,884 bytes before the change, and 16,586 and
       58,140 bytes after it, in the builds of 2026-12-21. mos_row now
       shares its finger, pad, column and via cells by digest and draws
       a row with a mirror map as one half placed twice, and heida_cmp
       places one cell of its three halves twice. Three recorded
       attempts (README section 6.3) left heida_cmp over its budget,
       open in ``signoff/pending`` as ``plan:size:heida_cmp``, with
       ``plan:size:heida_cdac`` and ``plan:size:heida_adc``.
   * - 23
     - The noise row can fail by chance
     - high
     - Twelve runs of the first noise bench at ss_hot on one extracted
       heida_cmp gave 190 to 287 uV (mean 236 uV, sigma 31 uV or 13 %),
       so the 300 uV row, once met, failed about one CI run in fifty by
       chance. One CI run of the weights change failed it another way,
       with a decision at the threshold left within 10 uV of zero at the
       read time.
     - The bench's scatter at most 5 % at every corner, shown by repeated
       runs, and the mean plus three sigmas below 300 uV, reached in the
       circuit if need be (section 4.3).
     - The repeated runs in README section 4.2 and the noise row.
     - Covered. The rebuilt bench takes 1,080 decisions a corner placed
       about the pilot's sigma and prints the fit's standard error. Eight
       runs at each corner on 2026-12-21 spread by 4.9 % (tt), 4.6 %
       (ss_hot) and 3.6 % (ff_cold), with the mean plus three sigmas at
       230.6, 261.2 and 199.5 uV. The comparator was then redrawn for
       row 22, and the runs were repeated on the new cell on 2026-12-21:
       sixteen at tt spread by 4.9 % (the first eight by 5.4 %), eight
       at ss_hot by 3.0 % and eight at ff_cold by 3.3 %, with the mean
       plus three sigmas at 222.9, 254.3 and 197.2 uV. A split within
       10 uV of zero counts by its sign, and more than 1 % of such
       decisions fails the bench.
   * - 24
     - The noise rule did not fit the CI budget
     - high
     - A probit fit needs about 1,000 decisions a corner for a 5 %
       scatter, sized for about 4 %. At the first bench's 0.3 s a
       decision that is 5 to 8 CPU minutes a corner, against 10 CPU
       minutes for five benches.
     - The noise bench gets 12 CPU minutes for three corners, its
       trnoise bandwidth is set from the integration time instead of
       25 GHz, and inputs are placed adaptively (sections 4.3 and 7).
     - The noise bench's timing and CI's printed times.
     - Covered. The trnoise sample time is 1/16 of the integration time
       and the decision is read 2.5 integration times after CLK's
       midpoint. A run took 2.4 to 3.6 minutes of one core at ss_hot,
       2.8 to 3.6 at tt and 3.0 to 3.9 at ff_cold (24 runs on
       2026-12-21, seven sharing eight cores), against 8.3 to 8.9
       minutes at ss_hot with the first bench's 20 ps. Four runs at
       20 ps gave a mean 2.7 % above the eight at 1/16, within the
       3.4 % uncertainty of the difference, and noise_cross passed on
       the new bench. On the cell redrawn for row 22 the integration is a
       third longer, and a run took 2.8 to 4.3 minutes at tt, 2.6 to 3.8
       at ss_hot and 3.2 to 3.8 at ff_cold (32 runs, seven or eight
       sharing eight cores), at most 11.9 minutes for the three corners.

2 Status
========

The status below is as of step 4. The primitive library is built and
signed off: the mim_array, mos_row, ring, mirror, res_ladder and pnp
primitives with their reference instances, heida_prims at SIGNOFF PASS with
its benches and hand checks, the layout check for rings and centroids, the
output-size check with the projected heida_adc total, and the faults
mim_spacing_cut and ring_segment_deleted. The comparator heida_cmp is built
and meets its rows offset_sigma, offset_mean, noise and cmp_delay at the
three corners in ``signoff/heida_adc.toml``, with the fault finger_narrowed
caught. Its GDS is over its 10 KB budget after the three attempts of
row 22, which is covered in part. Rows 4, 5 and 6 are covered in
full. Row 3 is covered in part, and so are rows 8, 19 and 21, whose checks
and time print are built while the parts they measure are not all built.
Rows 23 and 24 are covered by the rebuilt noise bench and its repeated
runs. Every other row stays open through the named row in ``signoff/pending``
until its part is built and its coverage runs.

Note on row 5. The 1.48 um capm-to-capm spacing holds in one direction
only. Where a via2 strip sits on one side of each unit, the strip sets the
pitch in that direction. The spacing there is 1.745 um capm to capm (Magic
capm.8, via2 to capm 0.1 um on the contact area, plus capm.11, 1.34 um). The
1.48 um spacing holds in the other direction.
