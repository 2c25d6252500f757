Design review
=============

The plan went through a design review before any design work began. The review
worked from the requirements and the plan alone, and every fault it found is
shown by a failing case with numbers. Each fault was fixed in the plan, and no
requirement was eased. A second review of the plan and the specification raised
one more case, and a later pass raised R11 on the balance bench. Four faults of
the pair cells, found by simulation, by netlisting and by a random draw of
parameters when the library core was looked at again, follow as the pair
repairs. Later random draws of generator parameters found an array and a pair
that the kit's DRC refused, and a class of pairs that the generator refused,
which follow as array repair 1 and pair repairs 5 and 6. R12 and R13, from the
review's second round, set the mirrors' sizes, with the mirror benches that
cover them, and R14 from the same round recosted CI for wire resistance. R21 to R26 come from the fourth round, which read the plan again
after the matrix of the dac8 groups was built at the units that the study is
expected to choose. R27 came from a trial of the study's fit on both model
sets, 500 pairs each. R16 to R20 come from the third round, and R28 to R30 from the
fifth, which read the plan after the least-area rule for the unit was added.

Where the cover for a finding is not built yet, the table names the step that
will build it, numbered as in modmatch architecture, section Order of work.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 28 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Unit sized without the gradient
     - The yield link recomputed without the gradient reaches 99.7 % yield at
       a sigma(I)/I of about 1.7 %, where the formula gives 1.05 %. A unit
       sized to that figure and placed by a centroid split filled row by row
       leaves 0.19 to 0.24 LSB of gradient INL. The ``inl_yield`` row then
       passes 36 of 40 with a probability of only 0.5 to 0.9.
     - High
     - The link is recomputed with the gradient applied exactly as the
       ``inl_yield`` row applies it. The unit is sized for 99.7 % yield from
       that run, with the kit's own width and length factors at the unit's W
       and L. The centroid fill gives every group the same mean u^2 + v^2 in
       each quadrant.
     - In part. ``make gradient-check`` builds the dac8 groups on 17 x 17 in
       the centroid order and fails if their gradient-only INL, read back from
       the extracted layout, exceeds 0.06 LSB. With rows mirrored in pairs it
       gave 0.0106 LSB with cascodes and 0.0078 LSB for sources alone on
       2026-12-21 (doc/gradient.md). ``make study`` recomputes the link with
       the gradient applied as the ``inl_yield`` row applies it, on the finger
       places of the extracted 17 x 17 matrix of sources alone, each converter
       at its worst angle. Its run of 2026-12-21 on the matrix of the chosen
       unit gave 1.742 % for 99.7 % yield with the gradient and 1.745 %
       without it, against 1.053 % from the formula (doc/study.md, Yield
       link), and wrote 1.742 % as the sizing target. ``make unit`` sized the
       unit to it with the kit's factors at the width of one finger and the
       gm/I of its bias: two fingers of W 1.8 um at L 3.7 um, 1.742 %. The
       ``inl_yield`` row on dac8 is not built yet (step 8).
   * - R2. ``dac8_bias`` cannot make the cascode gate voltage
     - A bias of stacked diodes puts VC near 1.63 V. The drain of the source
       then sits at 0.72 to 0.81 V, compliance reads 0.52 to 0.79 LSB at all
       three corners, and IREF sits above the 1.62 V supply at ss_hot. The
       plan also sent IREF to two different places.
     - High
     - IREF flows into ten reference cells inside the matrix and sets VB. A
       unit-cell copy in ``dac8_bias`` sinks 1 uA from a pfet ``pair`` mirror
       into an nfet diode whose VGS is VGS(Mc) plus 0.30 V, which puts VC near
       1.0 to 1.1 V.
     - In part. dac8_bias is built as the fix says and passes drc, lvs and
       pex, and dac8 ties IREF to REF and VB inside. The static bench on the
       extracted dac8 puts VC at 1.010, 1.089 and 0.952 V and the drains of
       the sources (X of group D1) at 0.290, 0.384 and 0.222 V at tt, ss_hot
       and ff_cold, inside the window that R29 set, and full scale at 255.0
       to 255.1 uA (doc/dac8.md, Static figures, 2026-12-21). The compliance
       row is met at 0.048, 0.027 and 0.102 LSB. The crossings (step 10) are
       not built yet.
   * - R3. Wildcard pending rows hide a regression
     - With ``dac8:spec:*`` pending because linearity is not written, a change
       that pushes compliance to 0.6 LSB still prints SIGNOFF OPEN, and CI
       stays green.
     - High
     - The locked list and ``signoff/pending`` hold one row for each cell under
       drc, lvs and pex, for each specification row and for each fault. A row
       is dropped the first time it passes. Only the schematic stand-in row
       ``dac8:spec:*/schematic``, used until the block has a layout, keeps a
       wildcard.
     - The lock check of ``signoff``, which compares ``signoff/pending`` with
       the locked list on every run, and the per-item rows of
       ``signoff/pending``.
   * - R4. Study fit assumes a mismatch model that the kit lacks
     - The kit draws only a threshold shift per device. Even so,
       sigma(dI/I)/(gm/I) rises from 3.8 mV to 5.4 mV over VGS at W = 2 um,
       L = 1 um, because the shift acts through mobility degradation. A free
       fit therefore reports current-factor mismatch with rho of one. The
       nfet's width and length factors also skew a plain area-law fit to
       6.2 mV um, against 4.75 mV um for large devices.
     - Medium
     - The study states the kit's model and bounds the fit, with sigma of beta
       at zero or above and rho within [-1, 1]. It reports the term as
       threshold-coupled, fits the area law over W of 2 um and more and L of
       1 um and more, and sizes the unit with the kit's own factors.
     - Yes. The hand check at W = 2 um, L = 1 um runs in ``make study``, and
       tests feed the fit synthetic curves with known threshold and
       current-factor terms. The area law is fitted over W of 2 um and more
       and L of 1 um and more. For the nfet of the continuous models it gives
       4.952 mV um plain and 4.699 mV um with the kit's factor, against
       4.746 mV um from the kit, and every departure but one lies within
       three errors of the kit's formula (doc/study.md, Area law).
   * - R5. Short study cannot resolve its own 10 % tests
     - A sigma from 100 pairs has a standard error of 7.1 %. A correct fit then
       misses a 10 % band for about one seed in six, and about 3.5 of 44
       geometries would be named as departing from the area law by noise
       alone.
     - Medium
     - The hand-check geometry runs 1000 pairs in the short form too, with a
       limit of three standard errors (6.7 %). Departures are named only from
       the full run, at three standard errors.
     - Yes. The hand check in CI runs 1000 pairs with a limit of 6.7 %, and
       the area law names departures from the full run of 1000 pairs a
       geometry at three errors of 2.24 %. Its tests name a geometry just past
       three errors and not one just inside (doc/study.md, Area law and
       Minimum-size departure).
   * - R6. CI time budget left out the study and undercounted linearity
     - 60 study netlists with a model load of 8 to 9 s each take 9 to 13
       minutes. 46 linearity runs of 50 separate operating points take about
       35 minutes. Together they pass the 60 minutes allowed on 2 cores.
     - Medium
     - The study uses one netlist for each device type, and the linearity deck
       sweeps its codes in one DC sweep. The planted faults are aimed at the
       nominal rows, the budget has a line for the study, and the sign-off of
       dac8 is timed on 2 cores before the budget is trusted.
     - In part. The study runs one netlist for each device type, and CI on 2
       cores is timed target by target (``make test`` keeps the times in
       build/test_times.txt). On 2026-12-22 ``.ci/run`` passed on a clean clone of
       main at dc28b8c under ``taskset -c 0,1`` in 28.4 minutes against the
       plan's 60, and ``make test`` took 1641 s of it: check 304, pytest 29,
       dac8 18, check-layout 54, dac8-nodes 63, dac8-hand 46, irdrop 85,
       hand-check 132, balance-check 61, gradient-check 110, mismatch-check
       30, cace-check 23, study 111, signoff-modmatch 209 and signoff-dac8
       366 s. The dac8 sign-off ran its bench runs two at a time on the 2
       cores, 393 s of runs in 209 s, and its fault runs too, 291 s in
       157 s, so the linearity samples of step 9 can count on two at once.
       The linearity bench, its 40 samples and the faults on it are not in
       this time yet.
   * - R7. Settling budget left out the drain buses
     - At ff_cold the on-switch is in triode at 1.09 V, so the drain buses
       follow OUTP with a slope of about 0.55. With 1 pF of buses, settling
       takes about 21 ns against a limit of 20 ns.
     - Medium
     - The buses are kept short, one per quadrant. The buses with their
       cascode drains and switch sources must stay under 0.6 pF, measured on
       the extracted netlist at ff_cold.
     - Yes. The cascodes left the matrix (R22), so the node that moves
       is each steering cell's CS. ``make dac8-nodes`` measures the 19
       moving nodes on the extracted dac8_array at ff_cold: 0.233 pF, and
       0.250 and 0.271 pF at tt and ss_hot, under the 0.3 pF that the plan
       now holds them to (doc/dac8.md, Node capacitance, 2026-12-21). The
       settling row is met at 15.26, 15.28 and 15.89 ns at tt, ss_hot and
       ff_cold against 20 ns (doc/dac8.md, Settling). With the matrix's
       source grid, whose metal4 plane lies over the X tracks, it reads
       15.30, 15.32 and 16.02 ns (2026-12-21). The moving nodes are
       unchanged.
   * - R8. Centroid order cannot hold the dac8 groups
     - Groups of 1 and 2 cells, ten reference cells and 265 active cells
       cannot be split into four mirrored quadrants. The generator refuses the
       list and ``make dac8`` stops.
     - Medium
     - The centroid order works on an odd 17 x 17 matrix. The 1-LSB cell takes
       the centre, groups of two and the reference cells take point-symmetric
       pairs on the centre lines, and only groups of 4k cells are split into
       quadrants.
     - Yes. The generator tests ``centroid-dac8`` and ``centroid-balance``
       in tests/array.test, and ``make dac8``, which draws the dac8 groups in
       the centroid order at the study's unit. ``make gradient-check``
       evaluates the extracted dac8_array at 0.0057 LSB of gradient INL
       against its limit of 0.06 LSB (2026-12-21).
   * - R9. The ``half_width_msb`` fault cannot be drawn
     - A unit near W = 0.6 to 1 um drawn as two fingers leaves half-width
       fingers under the kit's 0.42 um minimum. The planted copy then stops
       with an error, which sign-off counts as no catch.
     - Medium
     - The unit source has an even number of fingers, each at least 0.42 um
       wide. The patch turns half of the fingers of one unary unit's 16
       sources into dummies, in both layout and netlist.
     - In part. The ``array`` generator refuses an odd finger count and a
       finger under 0.42 um (tests ``unit-odd`` and ``unit-narrow`` in
       tests/array.test). The ``half_width_msb`` planted fault, run on every
       sign-off (step 9), will cover the rest.
   * - R10. Library sign-off errors with no specification row
     - An analog configuration without a ``[[spec]]`` row makes the spec check
       stop with an error on the item ``run``. The command
       ``signoff run signoff/modmatch.toml`` can then never pass or be open
       while the library has no specification rows, and the project may not
       add such a row itself.
     - Medium
     - The locked list holds ``modmatch:spec:run`` until the datasheet rows of
       the library are written into the lock.
     - The modmatch sign-off in CI, whose last line must be SIGNOFF PASS or
       SIGNOFF OPEN, with the locked row ``modmatch:spec:run``.
   * - Second review, case 1. VC bias has no start-up path
     - With VC at 0 V when VDD and IREF are applied, the cascodes of the ten
       reference cells and of the copy in ``dac8_bias`` are off. IREF cannot
       flow and VB rises to the limit of the reference. The copy sinks nothing,
       the pfet mirror delivers nothing, and VC stays near 0 V. Only leakage,
       below 1 fA at -40 C, can charge the roughly 1 pF of about 265 cascode
       gates on VC, and a rise of 0.3 V takes minutes or longer. The benches
       start from a DC operating point that finds the working solution, so
       every row can still pass.
     - High
     - The cascode of the ``dac8_bias`` copy is gated from VDD instead of VC.
       A power-up transient from zero, with the source of IREF limited to
       VDD, is run at every corner and at ss, -40 C.
     - Yes. dac8_bias gates the copy's cascode from VDD. The power-up bench
       ramps VDD from 0 V with every node at 0 V and IREF limited to VDD,
       and gives 1.23, 1.55 and 1.75 us at tt, ss_hot and ff_cold and 1.62 us
       at ss, -40 C against the rows' 10 us. The planted fault gated_copy
       gates the copy from VC, and sign-off sees both start-up rows miss
       (doc/dac8.md, Power-up, 2026-12-21).
   * - R11. The balance figure could not see the drains
     - A bench that reads capacitance as abs(I) / (2 pi f V) sees a drain's
       output conductance of 0.92 uS at 10 uA as 147 fF, against 3.1 fF of
       real capacitance. Adding 2 fF to DB (49 % imbalance) moved the figure
       by 0.04 %, so a strap-order fault on the drains would pass.
     - High
     - The balance benches read the capacitance from Im(I). Each bench is
       checked against known capacitors and against the extracted capacitors
       and device capacitances of one net.
     - ``make balance-check`` (tests/balance_hand.tcl): each capacitor of two
       stand-ins reads within 1 % (50, 40, 30, 29 fF and 50, 49, 30, 20 fF,
       each drain with 1 Mohm beside it), and the extracted DA of pair_n_cc
       agreed with its hand sum to 0.002 % on 2026-12-20. The planted fault
       ``balance_magnitude`` reads abs(I) and must make that check fail, and
       the sign-off run in CI plants it.
   * - Pair repair 1. Netlist views draw too much mismatch
     - The kit scales a device's threshold shift by 1/sqrt(w l mult), and an
       instance's ``m`` does not set ``mult``. A device written as ``m=4``
       drew the spread of a single finger. In a fixed-seed trial (tt_mm of the
       micro-binned library, W 2 um, L 1 um, 100 instances) ``m=4`` gave
       sigma(I)/I of 1.74 %, ``mult=4 m=4`` 0.87 % and four separate
       instances 0.92 %.
     - High
     - Every netlist view writes ``mult`` beside ``m``, as the kit's own
       xschem symbols do. signoff's LVS accepts it on every reference cell.
     - ``make mismatch-check`` runs a fixed-seed Monte Carlo of 200 instances
       of pair_n_cc's netlist view and 200 of its extracted netlist on the
       continuous models (tt_mm), and requires the ratio of their
       sigma(dI/I) within 0.8 to 1.25 and each within 25 % of the figure
       from the kit's constants. On 2026-12-20 it gave 3.312 % and 2.965 %,
       a ratio of 1.117, against 3.088 % by hand. It also plants
       ``dropped_mult`` (``m`` without ``mult``), which gave 6.621 %, a
       ratio of 2.233, and must fail.
   * - Pair repair 2. Matched nets carry unequal capacitance
     - The straps of every row lay in one order (S, DA, DB above, GA, GB, B
       below), and the metal2 joins of DA and DB stood at unequal places. The
       balance bench on the extracted cells gave 1.60 to 1.65 % for pair_n_cc
       (C(DA) 19.23 fF against C(DB) 18.94 fF at tt) and 1.75 to 1.93 % for
       pair_p_cc over the three corners, against a limit of 1 %.
     - High
     - The second row of a common-centroid pair is drawn as the first turned
       by half a turn about the cell's centre, with A and B exchanged, so
       every strap, column, join and label of A maps onto one of B. The
       cells with 2, 6 or 10 fingers of each device can't be drawn so and
       stay mirrored.
     - The rows pair_n_cc_balance and pair_p_cc_balance at every corner
       (0 % at all three on 2026-12-20), and the tests ``pair-half-turn``,
       ``pair-half-turn-eight`` and ``pair-half-turn-two`` in
       tests/geometry.test, which turn every drawn shape and label.
   * - Pair repair 3. The symbols netlist as empty subcircuits
     - xschem 3.4.7 in batch (``-n -s -q -x``) netlisted a testbench that
       places a generated symbol with ``.subckt pair_n_cc DA DB GA GB S B``
       and an empty body, because the symbol is a subcircuit with no
       schematic behind it. A CACE testbench would simulate nothing.
     - High
     - Each symbol's ``spice_sym_def`` includes the netlist that lies in the
       symbol's own folder, so xschem writes ``.include .../CELL.spice`` in
       place of an empty subcircuit. The generator writes a copy of the
       netlist beside the built symbol, and ``views/`` holds both.
     - tests/symbols.test netlists a testbench of every symbol in ``views/``
       in batch xschem and requires the cell's devices, one definition and no
       empty subcircuit. A symbol whose netlist is missing, and the old symbol
       without the attribute, must fail it.
   * - Pair repair 4. One gate length fails DRC
     - In a draw of 200 random pairs, one failed KLayout's npc.2. Magic draws
       NPC 0.1 um around each gate contact and merges shapes up to 0.26 um
       apart, and npc.2 asks for 0.27 um between those it leaves apart. On
       the 0.28 um strip between fingers the gap is L - 0.09 um, so L
       0.355 um alone leaves 0.265 um (9 errors in a 10-finger row, nfet and
       pfet).
     - Medium
     - The drawing core widens the strip between fingers to 0.29 um where the
       gap would fall between 0.26 and 0.27 um, so at L 0.355 um it becomes
       0.275 um. No other length changes.
     - The reference cell pair_n_l355 (nfet, W 0.74 um, L 0.355 um, 4
       fingers, id) in the modmatch sign-off, and the NPC sweeps of L from
       0.15 to 1.0 um in 5 nm steps in tests/geometry.test. An L sweep of
       0.335 to 0.375 um through signoff's DRC, LVS and PEX passed all 18
       cells on 2026-12-20.
   * - Array repair 1. Source and cascode columns stand too close
     - Of 124 random arrays, 4 failed li.3, mcon.2, ct.2 and li.c2 in both
       Magic and KLayout, the smallest being a 3 x 3 array of one cell at
       ``{w 5.1 l 2 nf 4 wc 5.1 lc 0.55 nfc 4}``. Each source drain strip runs
       up in local interconnect to its cascode's source strap, and there it
       stood 0.04 um from one of the cascode's own columns on the same node,
       with a contact in each. Both columns' places follow the finger pitches
       of the two devices, so the gap falls under 0.19 um wherever the source
       pitch comes within a contact and a space of a multiple of the cascode
       pitch. A sweep of source L over 0.15 to 2.5 um at seven cascode
       lengths found it at 1,769 of 6,594 units with four source fingers,
       and at none of 6,594 with two.
     - High
     - Where the gap between the two columns is over zero and under ct.2, the
       generator joins them in local interconnect across the strap and leaves
       out the source column's contact. No other geometry changes, and the
       layouts of the eleven earlier reference cells are the same.
     - The reference cell array_n_lc550 in the modmatch sign-off, and the
       tests ``unit-space-*`` in tests/geometry.test, which sweep source L
       from 0.15 to 2.5 um and cascode L from 0.15 to 0.6 um in 5 nm steps,
       and the finger widths of both devices from 0.42 to 1.6 um. Each unit
       is drawn as a 2 x 2 array, a row and its mirror image, and every gap
       of local interconnect, contacts, metal1 to metal3, via1 and via2 is
       held to its spacing rule. The two length sweeps found 1,237 units with
       a gap in the generator before this repair.
   * - Pair repair 5. The reach check was more lenient than LU.2
     - Of 583 random pairs drawn, one failed Magic's LU.2 with 2 errors at
       x = 14.46 um: ``-device nfet_01v8 -w 1.5 -l 1.765 -nf 8 -style cc
       -dummies 3 -current 2000``. The generator measured from the inner edge
       of the ring's tap diffusion and the array's check in a straight line
       from the edge of a tap strip. Magic grows each tap contact by
       14.915 um in square steps, which is 15 um from the contact's centre
       line along x or y. A contact sits 0.165 um inside its tap diffusion,
       so both checks let through diffusion up to 0.25 um too far. The
       generator read this pair at about 14.96 um, and the kit at 15.21 um.
     - High
     - The generator and the array measure every diffusion from the tap
       contacts they drew, as the larger of its x and y distance to the
       nearest contact's edge plus half a contact, and refuse more than
       15 um. The measure is exact, with no sampling grid.
     - tests/reach.test runs Magic's full rules on diffusion 15.000 and
       15.005 um from p-tap and n-tap contacts, and on a corner 15 um along
       x and y (21 um in a straight line) from a lone contact. Magic flags
       exactly the cases past 15 um, and the generator's measure reads each
       case to the nanometre. The test also reads the growth of 14.915 um
       from the kit's Magic tech file. The LU.2 pair is the reference cell
       pair_n_tap.
   * - Pair repair 6. Tall common-centroid pairs were refused
     - Of 600 random pairs, 17 common-centroid pairs were refused with the
       lu.2 line although a designer would use them, for example
       ``-device pfet_01v8 -w 4.055 -l 2.965 -nf 6 -style cc -dummies 3
       -current 2000`` (17.585 um from the ring's taps). Straps sized for
       2 mA push the rows away from the ring, while the body strap on the
       centre line already lies next to both rows.
     - Medium
     - Where the ring can't reach the rows of a two-row pair, the generator
       draws the shared body strap as a tap strip of the body's kind that
       runs into the ring at both sides. The cell keeps its size, and a
       half-turn still maps A onto B. A mirror out of reach gets a tap strip
       between its source straps and its cascode straps. A cell still out of
       reach is refused with the same line as before.
     - The reference cells pair_p_tap, pair_n_tap and mirror_n_tap in the
       modmatch sign-off and in the matching check, and the tests
       ``pair-tap-*`` in tests/geometry.test and ``tap-*`` in
       tests/mirror.test, which include the half-turn of a tapped pair and
       refusals of cells out of reach of the strip as well.
   * - R12. mirror_n misses compliance at ss_hot with a narrow cascode
     - With W 1 um, L 2 um units at 1:4 and 10 uA into each input unit, a
       cascode as wide as its unit (1 um) gives compliance of 0.79 % or more
       at ss_hot at every VC from 0.95 to 1.8 V. A 2 um cascode passes only
       for VC of 1.2 to 1.4 V, and a 4 um one for 1.15 to 1.4 V.
     - Medium
     - mirror_n has 4 um cascodes. The bench's bias branch is a diode-wired
       copy of two cascode units over a wide diode in weak inversion (eight
       fingers of W 4 um, L 1 um), fed with 10 uA, so VC follows the
       cascode's VGS at each corner and the sources' drains sit about 0.5 V
       above ground.
     - The rows mirror_n_ratio and mirror_n_compliance at every corner on
       the extracted cell (bench mirror_n). On 2026-12-21 at tt, ss_hot and
       ff_cold the branch gave VC of 1.380, 1.298 and 1.437 V, the sources'
       drains 0.558, 0.508 and 0.591 V, ratio errors of 0.0002, 0.034 and
       0.005 % and compliance of 0.079, 0.217 and 0.051 %. The bench
       mirror_n_window, run with ``signoff sim`` on the extracted cell on the
       same day, sweeps an ideal VC in 20 mV steps and met both rows for VC
       of 1.08 to 1.54 V at tt, 1.14 to 1.44 V at ss_hot and 1.04 to 1.62 V
       at ff_cold, so each corner's VC lies inside its window. ``make
       hand-check`` runs the bench on the extracted cell at tt and requires
       40 uA within 1 %, and a swapped copy (2.50 uA) and one with the output
       cascode dropped (41.55 uA, +3.9 %) must fail it.
   * - R13. mirror_p at the mirror_n sizes can't meet its rows
     - With W 1 um, L 2 um units and OUT up to vdd - 0.7 V, ss_hot gives a
       ratio error of 3.6 % and compliance of 1.9 % at VC 0.12 V, and the
       input branch collapses at VC 0.32 V.
     - Medium
     - mirror_p has units of W 4 um, L 2 um and 8 um cascodes. The pfets'
       threshold of about 1 V and the cascodes' body effect (their n-well is
       at vdd) put the window of VC near ground, where no stack of diodes
       can reach. The bench's bias branch is an nfet of W 1 um, L 2 um in
       triode with its gate at vdd, carrying 10 uA, so VC follows the nfet's
       corner and the supply.
     - The rows mirror_p_ratio and mirror_p_compliance at every corner on
       the extracted cell (bench mirror_p). On 2026-12-21 at tt, ss_hot and
       ff_cold the branch gave VC of 0.083, 0.147 and 0.050 V, the sources'
       drains 0.517, 0.428 and 0.623 V below vdd, ratio errors of 0.032,
       0.152 and 0.017 % and compliance of 0.041, 0.179 and 0.041 %. The
       bench mirror_p_window, run in the same way, met both rows from
       -0.5 V (the sweep's start) up to 0.34 V at tt, 0.24 V at ss_hot and
       0.46 V at ff_cold, so each corner's VC lies inside its window. The
       window runs lower than the finding's 0.1 to 0.3 V: at ss_hot a VC of
       0.26 V or more misses compliance. VC at tt and ff_cold sits under
       0.1 V, inside the window measured here.
   * - R14. The CI budget was not recosted for wire resistance
     - Resistance extraction of dac8_array, dac8 and three fault copies costs
       5 to 8 CPU minutes, a rail mesh slowed a 51-point sweep of 1,858
       devices by 40 %, and the new modmatch benches add 18 runs at half a
       minute of model loading each: 5 to 9 minutes on 2 cores against 6
       minutes of slack.
     - Medium
     - The budget names these costs, and the timed trial of step 8 measures
       them before the cells are drawn.
     - Yes. The trial (R16) moved dac8's sign-off to the capacitance
       extraction, so no linearity sample carries wire resistance. ``make
       irdrop`` extracts dac8 with resistance once, and once more for the
       planted copy: 8,724 resistors and 994 transistors, 9 s to extract and
       about 20 s for the operating point with KLU, 96 s in all with its hand
       checks on 2026-12-21. In the timed CI run of R6 ``make irdrop`` took 85 s of the
       1641 s.
   * - R16. A resistance extraction of the array can't be simulated in the CI budget
     - The 17 x 17 matrix at the array_n unit, extracted with resistance,
       held 126,821 resistors against 2,166 transistors. ngspice's default
       solver had not converged on one operating point after 15 minutes, and
       with KLU a 19-point sweep took 4 minutes against 13 s on the
       capacitance extraction.
     - High
     - dac8 is signed off on the capacitance extraction. The project's own
       IR-drop check extracts dac8 with resistance and solves one operating
       point at ss_hot with KLU.
     - Yes. ``signoff/dac8.toml`` extracts with capacitance only (the
       default), and all three blocks pass pex so. ``make irdrop`` extracts
       dac8 with resistance in Magic (``extresist``, 8,724 resistors) and
       solves one operating point at ss_hot with KLU in about 20 s. Every
       unit finger's current error is 0.142 % or less against 0.26 %, and
       the errors add 0.006 LSB of INL (doc/dac8.md, IR drop, 2026-12-21).
   * - R17. The IR-drop check judged ss_hot with typical wire resistance
     - Magic's default extraction writes metal1 at 0.125 Ohm a square as
       plain resistors, which ngspice holds at one value at every
       temperature. The kit's metal1 is 1.56 times that at high resistance
       and 125 C, so 0.5 mV read is really 0.78 mV, 0.40 % at ss_hot.
     - Medium
     - The check scales every extracted resistor to the ss_hot metal before
       it judges, and its hand check uses the same factor.
     - Yes. ``make irdrop`` extracts in Magic's high-resistance style
       (``ngspice(hrhc)``) and scales every resistor by the largest ratio of
       the kit's li, metal1, metal2 and metal3 at hh and 125 C to that
       style, taken from a deck of the kit's resistors at every run: 1.622
       (metal3) on 2026-12-21. The hand check reads 11.286 Ohm along one
       2 um metal2 strap against 9.151 Ohm from the kit's high sheet, its
       temperature terms and its narrowing (ratio 1.233, band 1.0 to 1.35),
       so the scaled figure is above the kit's and never below it.
   * - R18. The IR-drop check could not see the reference current on VB
     - With IREF flowing on VB from the pin to the reference cells, a
       minimum metal1 strap over 76 um drops 0.68 to 1.06 mV, and units on
       that stretch carry 0.45 to 0.54 % more current, which a check of the
       source terminals alone passes.
     - Medium
     - The check reads the gate and source terminals of every unit, and a
       copy with a narrowed VB strap must fail it.
     - Yes. ``make irdrop`` takes each finger's VGS from its own gate and
       source terminals. In dac8 IREF enters at REF in the steering row, so
       VB carries no DC current and a narrowed VB strap alone can't fail the
       check. The planted fault vb_entry therefore moves the IREF pin to the
       foot of the VB bus, so the reference runs up the bus past every row:
       the check read 0.536 % and failed, and the gates of the lowest and
       highest unit rows differed by 0.5914 mV against 0.5913 mV by hand
       (doc/dac8.md, IR drop, 2026-12-21). A unit test with one gate 0.3 mV
       low and equal sources must fail as well.
   * - R19. The unit's sigma was computed at its total width
     - The netlist view and the extraction give every finger its own
       threshold shift at the finger's width. At L 6.72 um one 0.84 um
       device drew 1.83 mV and one 0.42 um finger 3.00 mV, so a unit of two
       fingers has 2.12 mV, 16 % more than the sizing formula at the total
       width. At the area rule's 99 % point that is a sigma of 2.23 % against
       1.9 %, and 95.7 % yield.
     - Low
     - The kit's factors are taken at the finger's width, and the size is
       confirmed by a Monte Carlo of the unit's netlist view.
     - Yes. ``make unit`` takes the factors at the width of one finger
       and confirms the chosen unit with 500 copies of its netlist view's
       line (1.835 %) and 500 with every finger on its own (1.726 %), against
       the target of 1.742 % and a limit of 10 %, and ``make study`` repeats
       that run (doc/study.md, Unit source). ``make dac8`` prints the sigma of
       500 copies with every finger on its own (1.7256 %) beside the target
       (1.7425 %) on every build.
   * - R20. The plan's bias text still gated the copy from VC
     - The plan described dac8_bias without the fix of case 1. Simulated as
       written at ss and -40 C, the output carried 0.9 nA after 20 us, and
       the start-up rows caught it. Gated from VDD, the same circuit reached
       255.8 uA and VC of 0.967 V within 20 us.
     - High
     - The plan states that the copy's cascode gate is VDD, and why.
     - Yes. dac8_bias draws the copy's cascode gates on VDD, and the planted
       fault gated_copy, with the gates on VC in layout and netlist, misses
       both start-up rows in sign-off (doc/dac8.md, Power-up, 2026-12-21).
   * - R21. No unit that reaches the yield rows fitted the area row
     - Each row carried its drain tracks in a metal1 band of its own, up to
       eight tracks at a pitch of 0.5 um, over two device rows and a tap
       strip, so the row pitch was 11.8 um for 1 um of diffusion at fingers
       of 0.5 um. The 17 x 17 matrix of the dac8 groups took 74,257 um^2 at
       W 1 um, L 8 um and 57,184 um^2 at L 6 um, and the 99 % point of the
       area rule needed about 50,300 um^2 before the switch row.
     - High
     - Each drain joins its group on a metal3 track over its own row, through
       a metal2 stub from the cascode's drain strap or, for sources alone,
       from each drain strip's contact. Rows are mirrored in pairs, so two
       rows share a tap strip, and with cascodes the strap of the cascodes'
       dummy gates too. A row that holds more tracks than its devices' height
       fits is made taller. The dac8 matrix holds the sources alone (R22).
     - The tests ``pitch-bare-dac8`` (4.935 um, eight tracks in a row) and
       ``pitch-cascode-dac8`` (7.1 um), ``area-bare-l6``, ``area-bare-l8``
       and ``area-cascode`` in tests/array.test, which draw the dac8 matrix
       without Magic and hold it to 25,000, 32,500 and 16,000 um^2. Magic's
       box of that matrix on 2026-12-21: 23,223 um^2 at L 6 um and
       30,509 um^2 at L 8 um for sources alone, and 13,443 um^2 with
       cascodes at array_n's unit. All eight matrices of the review's table
       (both modes, L 2 to 8 um) passed signoff's drc, lvs and pex on the
       same day. ``make unit`` builds the matrix at five candidate units and
       the steering cells that the dac8 build uses and reads their boxes in
       Magic. At the chosen unit (two fingers of W 1.8 um at L 3.7 um) the
       matrix took 158.44 x 96.265 um (15,252 um^2) on 2026-12-21. The built
       dac8_array, with the channel of its X tracks, takes 196.375 x 129.930
       um in Magic and 25,608 um^2 in sign-off's figure, and meets the area
       row of 50,000 um^2 (doc/dac8.md, Area).
   * - R22. Tracks across the matrix on the switching node broke settling
     - With a cascode in every unit, eight metal3 tracks over a row of the
       L 8 um unit had 214 to 256 aF/um, and over a matrix 330 um wide the
       cascode drains carried 1.2 to 1.5 pF against the plan's 0.6 pF. Those
       nodes follow OUTP while the output settles, and ff_cold reached 20.6
       to 21.6 ns against 20 ns.
     - High
     - The cascodes leave the matrix. Each group's sources join at their
       drains (X), and one cascode for the group stands under its switch
       pair, so the long routing lies on X, which the cascode holds still.
     - Yes. ``array -cascode none`` draws the sources alone, and the
       reference cell array_n_bare is in the modmatch sign-off, with the
       capacitance of each group node in its datasheet. ``pair -tail`` draws
       a group's cascode under its switch pair on one shared strap, and the
       steering cells steer_n16 and steer_n1 are in the sign-off. Their
       bench gives C(CS) of 14.65 fF and 2.32 fF at ff_cold, about 0.24 pF
       for the 19 moving nodes. dac8_array puts every group's cascode under
       its switches and passes drc, lvs and pex. On its extraction the 19
       moving nodes carry 0.233 pF at ff_cold (``make dac8-nodes``) and the
       20 X nodes 6.90 pF, of which 4.72 pF is wiring that the cascodes hold
       still (1.03 pF of it from the matrix's metal4 plane). The settling row
       is met at every corner, 16.02 ns at ff_cold against 20 ns.
   * - R23. The area row was to be decided on an estimate of the switch row
     - With cascodes in the matrix at L 8 um, the total lay between 49,980
       and 50,780 um^2 by estimate, and the study was to choose between the
       99.7 % and the 99 % unit on a spread of 800 um^2 around a margin of
       20 um^2.
     - Medium
     - The steering cells are drawn by ``pair`` before the sizing step, and
       the study reads the area of the matrix and the steering row from the
       drawn cells at its candidate units.
     - Yes. ``make unit`` builds the matrix at each candidate and the
       steering cells that ``dac8/steering.tcl`` sizes for the dac8 build,
       and reads their boxes. The area row is judged on the built
       dac8_array, 25,608 um^2 against 50,000 um^2 (2026-12-21).
   * - R24. One current density for the switches broke settling
     - With every switch at one current density, a unary switch becomes
       6.72 um wide, and at ff_cold the step settled in 20.96 ns with the
       real bias, against 20 ns.
     - High
     - Only the cascodes share one current density. The switches are sized
       for settling at 0.125 um a LSB weight and 0.42 um at least.
     - Yes. steer_n16 (2 um switches) and steer_n1 (0.42 um) are drawn
       and signed off, and their bench gives the on-switch's VDS at OUTP =
       0.7 V at each corner. The unary switch takes 50.6 mV at ss_hot
       against the budget's 50 mV, while the tail keeps 0.35 V against a
       VDSAT of 0.10 V, so the stack still fits with X at 0.3 V. dac8_array
       draws every switch at these sizes. ``make dac8-switches`` gives the
       binary switches of 2 to 8 LSB 58.5 to 71.7 mV at ss_hot, more than
       the unary switch, because narrow fingers carry less current per um.
       The stack still fits: 0.072 + 0.151 + 0.384 = 0.607 V for the 4 LSB
       group with X from the static bench (doc/dac8.md, Steering cells). The
       compliance row is met at 0.027 LSB at ss_hot, and the settling row at
       every corner, 16.02 ns at ff_cold.
   * - R25. VC is not stiff, so the X wiring reaches the output
     - The real VC moved from 1.053 to 1.088 V during a full-scale step at
       ff_cold. 60 fF more on each unary X then cost 0.8 ns where an ideal VC
       gave 0.04 ns.
     - Medium
     - dac8_bias holds about 2 pF from VC to VSS, an nfet pair used as a gate
       capacitor.
     - Yes. dac8_bias holds an nfet pair of 240 um^2 of gate on VC,
       1.83 pF by an AC run of its netlist view at tt, and the start-up rows
       pass at every corner with it. The settling row is met at every
       corner, 16.02 ns at ff_cold against 20 ns, and the start-up rows at
       1.25 to 1.74 us against 10 us.
   * - R26. The gradient evaluation counts a group's units by drain nodes
     - With sources alone, the 16 sources of a unary group share one drain
       node, so an evaluation that counts drain nodes finds one unit and
       stops. It also stops on a source whose drain meets no other
       transistor, and on dac8_array at the switching node, which is no port.
     - Low
     - The evaluation counts the VB-gated source fingers on each group's node
       and follows the group through its cascode to the switch gates.
     - In part. The evaluation counts source fingers and follows a drain
       through a cascode where there is one, or takes it as the port where
       there is none. Its tests in tests/gradient.test include a group one
       unit short, which must be refused in both modes. Given an output
       net, it follows a group's cascode on to the switch that drains to it,
       and names the group by that switch's gate. ``make gradient-check``
       evaluates dac8_array so, and a second build with the switch pairs of
       T[0] and T[14] exchanged must give those two groups each other's
       fingers and leave the rest. Tests in tests/gradient.test cover a
       switch whose gate is no port, two gates and no switch to the output.
   * - R27. The plan expected the threshold-coupled term at rho near 1
     - On the continuous models, which draw a threshold shift only,
       sigma(dI/I) / (gm/I) about doubles from moderate to strong inversion at
       W 2 um, L 1 um, because the shift acts through the mobility more
       strongly at high VGS. A constant sigma(dbeta/beta) can't follow that,
       so a free fit returned the term with rho near 0, and a study that took
       rho near 1 as its test would have called a correct fit wrong. On the
       micro-binned models a voff spread in weak inversion made a fit from
       0.5 V miss the lowest points by a third.
     - Low
     - The plan no longer predicts rho. The naive method's correlation of
       the VT and beta differences tells a threshold-coupled term from a
       genuine one, and the fit's range of VGS is chosen where the curve
       follows the model and reported.
     - Yes. The fit returns 0.394 % with rho +0.00 at W 2 um, L 1 um, and the
       naive correlation is 0.93 or more in magnitude at 59 of the 60
       continuous geometries. Each fit's range is chosen and printed, and the
       micro-binned nfet's term agrees with its toxe shift within 20 % at the
       28 geometries outside the steep bins, which ``make study`` checks.
       Tests fit synthetic curves with rho at both bounds (doc/study.md,
       Results, Fit and Coefficient table).
   * - R28. The half_width_msb run is refused by the placement trace
     - The fault turns half of the fingers of one unary group's 16 sources
       into dummies, so that group holds 16 VB-gated fingers where the others
       hold 32. The gradient evaluation takes two fingers a unit from the
       other 18 groups and stops on that group, as R26's test requires, so a
       linearity post script that reused it would exit non-zero and the
       fault could never be caught.
     - High
     - The linearity post script scales each group's simulated weight by the
       mean of 1 + eps over its own VB-gated fingers, prints each group's
       finger count and never refuses a short group. The refusal stays in
       ``make gradient-check`` alone.
     - Not built yet. The study's yield link applies the gradient the same
       way, by each group's own fingers. The post script, the fault under
       sign-off and its test are step 8.
   * - R29. A VC set at the source's VDSAT plus 50 mV fails compliance at ff_cold
     - The least-area rule takes the unit to two fingers of 1.8 um at L 5 um,
       VDSAT 0.110, 0.142 and 0.086 V at tt, ss_hot and ff_cold. A diode
       sized to put X at VDSAT + 50 mV at ss_hot left X at 0.155, 0.197 and
       0.122 V, and compliance at 0.30, 0.13 and 0.68 LSB. With X at 0.137 V
       at ff_cold that unit gave 0.44 LSB and a unit of W 1 um, L 8 um
       1.39 LSB, so the rule fails either unit there.
     - High
     - X's window comes from the compliance figure at all three corners with
       the real bias, with compliance at most half its row at each, and the
       bias diode is sized into it. A candidate is admitted only where one
       diode does so and the headroom at OUTP = 0.7 V holds at ss_hot.
     - Yes. ``make unit`` finds each candidate's window from the
       compliance of one group scaled to 255 units over a grid of VC at all
       three corners, and its upper edge from the cascode's VDSAT + 50 mV at
       OUTP = 0.7 V at ss_hot, and admits a candidate only where one diode of
       the plan's bias keeps X inside. At the chosen unit the window runs
       from 0.154, 0.154 and 0.160 V up to 0.495 V. The diode is modelled as
       the layout draws it, two halves of W 0.42 um, at L 18 um. It puts X at
       0.286, 0.373 and 0.224 V, and compliance is 0.059, 0.032 and 0.122
       LSB at tt, ss_hot and ff_cold (doc/study.md, Unit source). Its tests
       admit no candidate just outside the window. On the extracted dac8 the
       static bench reads X at 0.290, 0.384 and 0.222 V, and the compliance
       row on dac8 is met at 0.048, 0.027 and 0.102 LSB (doc/dac8.md,
       Compliance, 2026-12-21).
   * - R30. The IR-drop limit in millivolts allows 2.6 times the current error it was set for
     - R17 set 0.5 mV of gate-source difference to hold a unit's current
       error to about 0.26 % at ss_hot, at a gm/I of 4.85 to 5.2 /V. At the
       wide, short unit's 12.7 to 13.5 /V the same 0.5 mV allows 0.64 to
       0.68 %, and no signed-off netlist carries wire resistance to see it.
     - Medium
     - ``make irdrop`` judges each unit's current error, its gate-source
       difference from the reference cells' mean times the unit's own gm/I
       at ss_hot, against 0.26 %.
     - Yes. ``make irdrop`` judges each unit finger's error with its own
       gm/I from the operating point, 13.75 /V at the largest (the study's
       unit_size.tcl gives 13.76 /V), and a hand check holds it within 0.04 %
       of the slope of ln I over 5 mV. The largest error is 0.142 % against
       0.26 %. The check failed the matrix as first drawn (1.81 %, a metal1
       ring and straps with the pin on the ring's corner) and with metal2
       straps alone (0.53 %), and the metal4 plane with the pin at its centre
       brought it under the limit (doc/dac8.md, IR drop, 2026-12-21). Its
       tests include an error just past 0.26 % and the same 0.3 mV passing
       at 5 /V and failing at 13 /V.
