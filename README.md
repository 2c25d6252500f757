# modmatch

modmatch is a Tcl library of parameterised Magic layout generators for matched sky130 1.8 V transistors (nfet_01v8 and pfet_01v8). Each generator draws its devices from layers, with dummies and a guard ring, and writes three views of the cell: a Magic layout, an xschem symbol and a SPICE netlist. The netlist is written from the generator's device list, apart from the drawing code, so LVS compares two independent descriptions of the cell.

## Commands

You build every reference cell and its views with

    make

and run the unit tests and the sign-off with

    make test

`make test` runs the tcltest suite (`make check` runs it alone) and the Python tests (`make pytest`), builds every cell, runs the matching rule check on every cell (`make check-layout`), the hand checks of the mirror, array and steering cell benches (`make hand-check`) and of the pair bench (`make balance-check`), the gradient evaluation of the arrays (`make gradient-check`), the mismatch check of pair_n_cc (`make mismatch-check`), the comparison of CACE with the plain bench of mirror_n (`make cace-check`) and the short mismatch study (`make study`), builds dac8 (`make dac8`), measures its group nodes (`make dac8-nodes`), checks its full scale by hand (`make dac8-hand`) and its IR drop (`make irdrop`), netlists the plain benches (`make benches`) and runs `signoff run signoff/modmatch.toml` and `signoff run signoff/dac8.toml` (`make signoff-modmatch` and `make signoff-dac8`). It runs these targets one after another and prints the time each took, which it also keeps in `build/test_times.txt`. CI runs the same target through `.ci/run`, which installs what the tests use, CACE among them, and prints `signoff/pending` at the end. The datasheets (`make datasheets`, see Testbenches and datasheets) run outside CI.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It runs the kit's DRC (KLayout and Magic), LVS (Magic and netgen) and parasitic extraction on each cell. Only SIGNOFF PASS on its last line means that a configuration is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and the work is not finished.

You also need Magic, netgen, KLayout, ngspice, xschem and the sky130A kit under `$PDK_ROOT`, and Python 3 with venv, pip and tkinter: CACE imports Tk when it starts, even in batch. `make venv` installs CACE and the study's packages in `build/venv` with the first `python3` on PATH, at the versions in `requirements.txt` (`make cace` does the same). Debian's own python3 has neither tkinter nor venv until you install `python3-tk` and `python3-venv`, and `.ci/run` installs both where that is the `python3` it finds.

## Generators

Each generator is a procedure of the package `modmatch`, run in batch Magic. A reference cell is one short file in `cells/`:

    package require modmatch
    modmatch::pair pair_n_cc -device nfet_01v8 -w 2 -l 1 -nf 4 -style cc -ring 1
    quit -noprompt

    TCLLIBPATH=$PWD magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/pair_n_cc.tcl

| Generator | Draws | Options | Ports |
|---|---|---|---|
| `pair` | two equal nfets or pfets, and with `-tail` a tail device under their common source | `-device`, `-w` (finger width, um), `-l`, `-nf` (fingers of each device), `-style id` or `cc`, `-dummies` (1 to 4 at each row end), `-ring 1` or `0`, `-pattern` (rows of fingers), `-current` (uA in each device, default 100), `-tail` (sizes, see below) | DA DB GA GB S B, or with a tail DA DB GA GB GT S B |
| `mirror` | a cascoded m:n current mirror of nfets or pfets | `-device`, `-w` (width of one source unit, um), `-l`, `-wc` (width of one cascode unit), `-lc`, `-m` (input units), `-n` (output units), `-nf` (fingers of each unit, even, default 2), `-dummies`, `-ring 1` or `0`, `-current` (uA in each unit, default 10) | IN OUT VB VC S B |
| `array` | unit current sources in a matrix with a switching order, each an nfet source under an nfet cascode, or the source alone | `-unit` (sizes, see below), `-rows`, `-cols`, `-groups` (cells in each group), `-reference` (reference cells), `-order`, `-cascode cell` or `none`, `-dummy_ring` (rings of dummy cells, 1 to 4), `-ring 1` or `0`, `-grid 1` or `0` (the source grid, see below), `-current` (uA in each unit, default 1) | D1 to Dn (one for each group), REF, VB, VC (with cascodes), VSS |
| `ring` | a p-tap ring, or an n-tap ring in its n-well | `-kind ptap` or `nwell`, `-box {x1 y1 x2 y2}` (inner box, um), `-width`, `-net` | the ring's net |

The views are written to `build/mag/CELL.mag`, `build/xschem/CELL.sym` and `build/netlist/CELL.spice`, and a copy of the netlist is written beside the symbol as `build/xschem/CELL.spice`. They are written to temporary names and renamed only when all are complete, so a failed run leaves earlier views as they were. The symbols and netlists of the reference cells are also kept in `views/` (`make views` renews them), and the sign-off holds them equal to the built ones.

A symbol has no schematic behind it. Its `spice_sym_def` attribute includes the netlist that lies in the symbol's own folder, so xschem writes `.include /full/path/CELL.spice` where it would otherwise write an empty `.subckt`. To use a cell in a testbench, you add `views/` (or `build/xschem/`) to `XSCHEM_LIBRARY_PATH` in your xschemrc and place `CELL.sym`, or you place the symbol by its full path. Keep the symbol and its netlist together, because xschem netlists a symbol whose netlist is missing without an error and only the simulator fails. CACE turns the symbol into a primitive, which drops the include, and supplies its own netlist of the cell. `tests/symbols.test` netlists a testbench of every reference cell in batch xschem (`xschem -n -s -q -x`, which needs no display) and checks that the netlist holds the cell's devices.

### Patterns

A row of fingers is a string in which each capital letter is one gate finger of a device and `d` is a dummy finger. Neighbouring fingers share a diffusion strip, so strips alternate between source and drain and a letter may change only across the common source. The generator refuses a row that breaks this, such as `dABABd`.

| Style | Rows for four fingers of each device |
|---|---|
| `id` (interdigitated) | `dAABBAABBd` |
| `cc` (common centroid) | `dABBAd` over `dBAABd` |

In the `cc` style, when the second row is the first read backwards with A and B exchanged (as for 4, 8, 12 and more fingers of each device), the second row is drawn as the first turned by half a turn about the cell's centre. The turn maps every shape of device A onto one of device B, so straps, contact columns, metal2 joins and labels of DA and DB (and of GA and GB) lie in matching places, and the matched nets carry equal capacitance by construction. The shared body strap lies on the centre line. With 2, 6 or 10 fingers, no two rows of equal length give both devices their centroid at the centre and a half-turn from A to B, so those cells are drawn with the second row mirrored about the body strap, and their matched nets are not balanced by construction. pair_n_min is one, and the balance bench run on it by hand at tt on 2026-12-20 gave 3.43 %, with gates of 3.71 and 3.84 fF.

Every row starts and ends with a dummy. A dummy's outer strip is tied to the net of its inner strip and its gate to the body, which holds it off. Gates are joined by metal1 straps below the row and strips by metal1 straps above it. A net with straps above and below two rows is joined in metal2. The source and drain straps are sized for twice `-current` at 1 mA per um of metal1, and are never narrower than 0.4 um.

Each gate contact (a 0.17 um `pc`) is placed below the diffusion. When Magic writes GDS, it draws NPC around each one 0.1 um wider on every side (licon.15) and merges NPC shapes that stand 0.26 um apart or less. A gap that Magic leaves open must be at least 0.27 um (npc.2). On the usual 0.28 um strip between fingers this fails at L 0.355 um alone, where the gap is 0.265 um, so the generator widens that strip to 0.29 um and the gap becomes 0.275 um.

The ring is the body connection (B). The kit's latch-up rules allow no diffusion farther than 15 um from the centre line of a tap contact of its kind (LU.2 for n-diffusion and a p-tap, LU.3 for p-diffusion and an n-tap). Magic grows every tap contact by 14.915 um in square steps, so the distance counts along x or y, whichever is greater, and not in a straight line. The generator measures every diffusion of the cell the same way, from every tap contact it has drawn. Where the rows of a common-centroid pair lie out of the ring's reach, the body strap that the two rows share on the centre line is drawn as a tap strip of the body's kind, which runs into the ring at both sides. The strap is already there, so the cell keeps its size, and a half-turn still maps A onto B. A pair that is still out of reach, such as a single row of tall fingers, is refused with one line (rule lu.2). With `-ring 0` no ring is drawn and the body must be tapped by the cell that holds the pair, so such a cell passes DRC and LVS only inside that cell.

### Mirrors

A mirror unit is one source (W from `-w`, L from `-l`) under one cascode (`-wc`, `-lc`), each drawn as `-nf` fingers that share their drain. The input side A has m units and the output side B has n, so OUT carries n/m times the current into IN. The sources of both sides stand in one row, in a sequence of units that reads the same from both ends, so both centroids fall on the middle of the row. For 1:4 the sequence is `BBABB`, and for 2:3 it is `BABAB`. Such a sequence exists unless m and n are both odd, and the generator refuses those ratios (for example 1:3), because a mirror of 2:6 draws the same ratio.

The cascodes stand in a second row directly above the sources. Each run of units of one side gets its own diffusion with its own end dummies, centred over the sources that it cascodes, so the node between a source and its cascode (XA or XB inside the cell) runs straight up and is joined in metal2. The sources' gates are VB and the cascodes' gates VC. Where the ring can't reach the rows, the generator draws a tap strip across the ring between the sources' straps and the cascodes' straps, which makes the cell 0.8 um taller, and refuses a mirror that is still out of reach. The diode that sets VB is left to the level above. You tie VB to IN for a low-voltage cascode mirror, and VC must then sit far enough above VB that the input source stays in saturation.

### Tails

With `-tail {w 16 l 0.5 nf 8}` the pair gets a tail device of its own type under its common source. As in an array's `-unit`, `w` is the tail's whole width, split over its `nf` fingers (1 to 64, each at least 0.42 um wide), and all three sizes must be given. The pair's sources become the cell's internal node CS, which is the tail's drain, and the tail's gate and source are the ports GT and S. Such a cell is the steering cell of a current-steering DAC, a cascode under a differential switch, and the input stage of a differential amplifier with its tail source.

The tail stands in its own diffusion above the pair's first row, centred on it, with the pair's count of end dummies (gates on B, like the pair's). The row is mirrored, so that its strips' straps face the pair's. The pair's strip straps run DA, DB and then CS, outermost, and the tail's S strap lies next to its diffusion with CS beyond it, on the same strap as the pair's. The tail's drain is therefore joined to the pair's sources by one metal1 strap, which is the whole of the node that moves when the pair switches. Contact columns reach that strap from both rows at places that need not line up, and two columns that stand closer than 0.17 um (li.3) or two contacts closer than 0.19 um (ct.2) would break the rules. A bar of local interconnect and contacts under the whole strap joins them instead. The straps of both rows run over the wider of the two, and the tail's body strap is made a tap strip like the pair's where the ring can't reach the rows.

Both styles take a tail. In the `cc` style the tail stands above the top row only, so a half-turn no longer maps the whole cell onto itself. The CS strap lies between the tail and the pair's drain straps, so the tail's coupling to DA and DB is small, but it is not balanced by construction. A pair without `-tail` is drawn exactly as before.

### Arrays

A unit cell of `array` is one nfet source (W from `w`, L from `l`, in `nf` fingers that share their drain) under one nfet cascode (`wc`, `lc`, in `nfc` fingers). You give the sizes as a list, for example `-unit {w 1 l 2 nf 2 wc 1 lc 0.5 nfc 2}`, which are also the defaults. Both finger counts must be even, and every finger at least 0.42 um wide. The sources' gates are VB, the cascodes' gates VC, and every source and body is VSS. Each cascode drains to the port of its group (D1 for the first group of `-groups`, D2 for the second, and so on) or to REF for a reference cell.

With `-cascode none` a unit cell is its source alone, and `-unit` takes `w`, `l` and `nf` only (a cascode size is refused). Each source then drains straight to its group's port, so all sources of a group share one drain node and the cell has no VC. This is the matrix of a current-steering DAC whose group cascodes stand outside it, under the switches, where the node that moves during settling stays short.

The sources of one matrix row stand on one diffusion across the whole row, dummy cells included, so neighbouring cells share their outer source strips. Each cascode has its own diffusion with an end dummy at each side, centred above its sources. Where that diffusion is wider than the cell, the generator adds dummy fingers at both sides of every cell's sources. Each row has a p-tap strip along its sources' gate side, so no diffusion lies far from a tap however wide the array is. Each source drain strip runs up in local interconnect to its cascode's source strap. Where that column would stand closer than 0.19 um (ct.2) to one of the cascode's own columns on the same node, the generator joins the two in local interconnect across the strap and leaves out the second contact, because two contacts that close break ct.2 and li.3.

Rows are mirrored in pairs, so that two neighbouring rows share one tap strip, and on the other side one body strap (for sources alone) or one strap of the cascodes' dummy gates. Each row is the mirror image of the row that a half-turn about the matrix's centre takes it to, so the sources of rows on either side of the centre lie at the same distance from it. With an odd count of rows, dummy rings included, the row below the centre row faces the same way as the centre row, and its far strap meets the centre row's tap strip: the two coincide, or they stand a strap, a space and half a strip apart. The centre row's sources then sit off the centre by half the row pitch less the height of their diffusion's centre over the tap strip's centre line (0.497 um for the dac8 matrix of sources alone), which doc/gradient.md weighs.

Each drain joins its group on a metal3 track over its own row, one track for each group that the row holds, at a pitch of 0.615 um (half a 0.33 um via2 pad, a 0.3 um space and half a 0.3 um track). A metal2 stub joins each cascode's drain strap, or for sources alone each drain strip's own contact, to its track through a via1 and a via2. The via1 stands on the via2 where the track passes over the drain's metal1, and at least 0.27 um from it elsewhere, so that no two vias overlap in part. Where a row holds more tracks than its devices' height fits, every row is made taller. No track runs in metal4. A stub that climbs to a metal4 track needs a metal3 pad for its via3 at that track's height, and so does the track's end at its bus, so no metal3 track can run there between the buses and the cells: a metal4 track takes the place of a metal3 one and adds none. Metal2 buses left of the active cells, over the dummy columns as far as those reach, join the tracks (with a via2 each), VB and VC of all rows (with a via1), and carry the port labels.

At fingers of 0.5 um the row pitch is 2.85 um for sources alone and 7.1 um with cascodes. Rows of sources alone that hold more than four tracks grow: by at least a strap, a space and half a tap strip, so that two far straps, or a far strap and a tap strip, never stand closer (3.6 um for five tracks), and to 4.935 um for eight. The 17 x 17 matrix of the dac8 groups (`-groups {16 x 15, 8, 4, 2, 1} -reference 10 -order centroid -dummy_ring 1`) measured in Magic on 2026-12-21, against the same matrix from the generator before rows were mirrored (commit 012a564):

| Unit | With cascodes (um) | Area (um^2) | Before | Sources alone (um) | Area (um^2) | Before |
|---|---|---|---|---|---|---|
| W 1, L 2, 2 fingers (cascode W 1, L 0.5, 2 fingers) | 97.84 x 137.40 | 13,443 | 23,037 | 97.24 x 96.265 | 9,361 | 17,422 |
| W 1, L 4 | 169.84 x 137.40 | 23,336 | 40,110 | 169.24 x 96.265 | 16,292 | 30,411 |
| W 1, L 6 | 241.84 x 137.40 | 33,229 | 57,184 | 241.24 x 96.265 | 23,223 | 43,399 |
| W 1, L 8 | 316.93 x 137.40 | 43,546 | 74,257 | 316.93 x 96.265 | 30,509 | 56,388 |

Each of these eight matrices passed signoff's drc, lvs and pex on 2026-12-21. The tests of the array hold the matrix of sources alone to 25,000 um^2 at L 6 um and 32,500 um^2 at L 8 um, and with cascodes to 16,000 um^2 at L 2 um, from the drawn shapes without Magic.

The matrix of `-rows` x `-cols` slots is surrounded by `-dummy_ring` rings of dummy cells, whose gates and diffusions all sit on VSS, and slots that no group takes are dummy cells as well. With `-ring 0` the array keeps its tap strips, and a metal1 bar left of the buses joins them and every row's body strap to VSS, so the cell passes DRC and LVS on its own and only the guard-ring rule of the matching check waits for the cell that holds it. A reference cell is a unit cell like any other, with its cascode draining to REF. For the mirror that sets VB, tie REF to VB at the level above, as with VB and IN of `mirror`.

| Order | Placement |
|---|---|
| `sequential` | slots row by row from the lower left, group after group, reference cells last |
| `symmetric` | each group takes point-symmetric pairs of slots in the same row-by-row sequence, and one odd group takes the centre |
| `centroid` | on an odd matrix, a group of 4k cells is split into four quadrants mirrored about both axes, filled so that every group has nearly the same mean u^2 + v^2. A group with an odd count puts one cell in the centre, and a count of 4k + 2, like the reference cells, takes point-symmetric pairs on the centre row and column |
| a list | one entry for each slot, row by row from the lower left: a group number, R for a reference cell or . for a dummy cell |

The generator refuses counts that the matrix or the order can't hold, with one line such as

    modmatch: -groups: groups 1 and 2 both hold an odd count, and only one cell takes the centre

With `-grid 1` the array draws a source grid for VSS. Every source strip of a row is strapped in metal1, with a column of mcons, down to its row's body strap. Metal2 straps run down every cell boundary from the ring's bottom to its top, 2 um wide where the drain stubs and the buses leave room, narrower where they don't (keeping 0.14 um from them), and left out where a via1 would not fit. Each strap has a via1 bar on every body strap, tap strip and side of the ring that it crosses. With a ring, a metal4 plane covers the whole ring box and joins every strap's two ends through a via2 bar, a via3 bar and a metal3 pad on the ring's top and bottom sides, and the VSS label stands on the metal4 at the box's centre. The current of every source then reaches the pin through the nearest strap and the plane, and no source shares the metal1 ring's resistance with the others. dac8's matrix uses it, and doc/dac8.md, IR drop, gives the figures.

### Reference cells

| Cell | Device | W (um) | L (um) | Fingers of each device | Style | Dummies at each end |
|---|---|---|---|---|---|---|
| pair_n_id | nfet_01v8 | 2 | 1 | 4 | id | 1 |
| pair_n_cc | nfet_01v8 | 2 | 1 | 4 | cc | 1 |
| pair_p_id | pfet_01v8 | 2 | 1 | 4 | id | 1 |
| pair_p_cc | pfet_01v8 | 2 | 1 | 4 | cc | 1 |
| pair_n_min | nfet_01v8 | 0.42 | 0.15 | 2 | cc | 1 |
| pair_p_min | pfet_01v8 | 0.42 | 0.15 | 3 | id | 2 |
| pair_n_wide | nfet_01v8 | 10 | 4 | 4 | cc | 2 |
| pair_n_l355 | nfet_01v8 | 0.74 | 0.355 | 4 | id | 1 |
| pair_n_tap | nfet_01v8 | 1.5 | 1.765 | 8 | cc | 3 |
| pair_p_tap | pfet_01v8 | 4.055 | 2.965 | 6 | cc | 3 |

| Mirror | Device | m:n | Unit W, L (um) | Cascode W, L (um) | Fingers of each unit |
|---|---|---|---|---|---|
| mirror_n | nfet_01v8 | 1:4 | 1, 2 | 4, 0.5 | 2 |
| mirror_p | pfet_01v8 | 2:3 | 4, 2 | 8, 0.5 | 2 |
| mirror_n_tap | nfet_01v8 | 2:4 | 36, 2 | 36, 0.5 | 2 |

| Array | Matrix | Groups (cells) | Reference cells | Order | Unit W, L (um) | Cascode W, L (um) | Fingers |
|---|---|---|---|---|---|---|---|
| array_n | 7 x 7 in one ring of dummy cells | 16, 8, 4, 2, 1 | 2 | centroid | 1, 2 | 1, 0.5 | 2 and 2 |
| array_n_lc550 | 3 x 3 in one ring of dummy cells | 1 | 0 | sequential | 5.1, 2 | 5.1, 0.55 | 4 and 4 |
| array_n_bare | 7 x 7 in one ring of dummy cells | 16, 8, 4, 2, 1 | 2 | centroid | 1, 2 | none | 2 |

mirror_n's cascodes are four times as wide as its units, because a cascode as wide as its 1 um unit leaves mirror_n short of its compliance row at ss_hot at every VC (design review, finding R12). mirror_p has units of W 4 um with cascodes twice as wide, because at the mirror_n sizes it can't meet its rows with 0.7 V of headroom (finding R13).

pair_n_min and pair_p_min hold the smallest fingers the kit allows, and pair_n_wide holds rows 34.5 um wide, which its ring reaches from above and below.

pair_n_l355 holds the one length at which the NPC of neighbouring gate contacts would otherwise stand 0.265 um apart (see Patterns above).

pair_n_tap and pair_p_tap are drawn for 2 mA in each device, so their source and drain straps are 4 um wide and push the rows 15 um or more from the ring. Each has a tap strip on its centre line. pair_n_tap is the pair that passed the generator's former reach check and failed Magic's LU.2, and pair_p_tap was refused before the centre strap became a tap. mirror_n_tap holds fingers of 18 um, which only the tap strip between its rows reaches.

| Steering cell | Switches W, L (um) | Tail W, L (um) | Tail fingers | Group current |
|---|---|---|---|---|
| steer_n16 | 2, 0.15 | 16, 0.5 | 8 | 16 uA, a unary dac8 group |
| steer_n1 | 0.42, 0.15 | 1, 0.5 | 2 | 1 uA, one dac8 unit |

The steering cells are nfet pairs with one finger of each switch (interdigitated) over their group's cascode. The cascode has the unit cascode's current density (W 1 um, L 0.5 um at 1 uA), so every group's X sits at the same voltage, and the switches are sized for settling at 0.125 um a unit, with the kit's 0.42 um at least (design review, finding R24). One finger of each switch puts a single source strip on CS, and an even count of tail fingers puts the tail's outer strips on S, so CS carries as little diffusion as the devices allow. In Magic, steer_n16 measures 10.09 x 13.9 um and steer_n1 5.41 x 10.82 um (2026-12-21). signoff's area figures, which count the implant 0.125 um beyond the ring, are 146.3 and 62.66 um^2.

array_n_lc550 holds a unit whose source drain columns stand 0.04 um from its cascode's node columns, the smallest array that failed li.3 and ct.2 before those columns were joined (see Arrays above). array_n_bare is array_n's matrix and groups with the sources alone, as the dac8 matrix draws them.

### Bad input

A width under 0.42 um, a length under 0.15 um, a value off the 5 nm grid, a finger count out of range, diffusion out of the ring's reach, an unknown style, device or option, a pattern that can't be drawn and an unknown kit name each stop the generator with one line that names the parameter, for example

    modmatch: -w: 0.415 um is under the 0.42 um minimum (difftap.2)

and Magic exits with status 1. A tail's sizes are refused under `-tail` in the same way, for example

    modmatch: -tail: w 0.835 um over 2 fingers gives 0.4175 um fingers, under the 0.420 um minimum (difftap.2)

### Rule sweeps

The drawing core builds its shapes in Tcl before Magic paints them, so `make check` can sweep a generator's sizes without Magic and hold the shapes against the kit's rules. `tests/geometry.test` sweeps a pair's gate length from 0.15 to 1 um against npc.2 in 5 nm steps. It draws an array unit as a 2 x 2 array of four groups, a row and its mirror image with two tracks each, and holds every gap of local interconnect, contacts, metal1, metal2, metal3, via1 and via2 to its spacing rule. It sweeps the source length from 0.15 to 2.5 um, the cascode length from 0.15 to 0.6 um (both in 5 nm steps) and the finger widths of both from 0.42 to 1.6 um, and for sources alone the length from 0.15 to 8 um in 10 nm steps and the finger width from 0.42 to 2 um. It draws pairs with tails in both styles and both devices over pair L of 0.15, 0.5 and 1 um, tail L from 0.15 to 4 um and one to four tail fingers of 0.42 and 1 um, and holds local interconnect, contacts, metal1, metal2, via1, poly and diffusion to their spacing rules, where columns of the pair and the tail cross the shared strap. The same sweep without the bar under that strap leaves two columns 0.15 um apart. `tests/reach.test` draws diffusion 15.000 and 15.005 um from tap contacts, along one axis, diagonally, and on both sides of a shared strip, runs Magic's full rules on them, and requires Magic's LU.2 and LU.3 and the generator's reach measure to agree on every case.

## Matching rule check

`checks/matching.tcl` checks the matching rules that DRC and LVS can't see. It runs in batch Magic on one cell:

    MATCHING_CELL=build/mag/pair_n_cc.mag TCLLIBPATH=$PWD magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/matching.tcl </dev/null

It flattens the cell in a scratch folder, extracts it, and reads every transistor back from the extraction with its position and terminals, so it judges the layout and not the generator's intent. Two rules are checked:

| Rule | A violation is |
|---|---|
| end dummies | a row (one connected diffusion, its gates ordered along the axis on which they are disjoint) whose first or last device is not a dummy. A dummy has both diffusion terminals on one net and its gate on its body, the rail that holds it off. |
| guard ring | an nfet that no closed loop of p-tap encloses, or a pfet that no closed loop of n-tap encloses. A ring with a gap encloses nothing. |

The check prints one line for each violation, such as

    matching: pair_n_id: sky130_fd_pr__nfet_01v8 at (10.525, 0) um (gate GB, diffusion DB and S, body B) ends its row on the right and is not a dummy
    matching: pair_n_id: 10 sky130_fd_pr__nfet_01v8 devices are not enclosed by a closed loop of p-tap, the first at (0.285, 0) um

and a clean cell prints one line with its count of devices and rows. It exits 0 for a clean cell, 1 for a violation or a cell with no transistor, and 2 for a cell that can't be checked (a missing or garbled .mag, a subcell that is not beside it, a failed flatten or extraction, or an .ext line it can't read). `make check-layout` checks every reference cell and fails once all are checked if any failed.

A cell drawn with `-ring 0` fails the guard-ring rule on its own, like it fails DRC on its own, because its ring belongs to the cell that holds it.

## Mismatch study

The study in `study/` measures the mismatch of pairs of nfet_01v8 and pfet_01v8 on the kit's Monte Carlo models, fits the current-mismatch model of the reference thesis to it and compares the fit with the naive method. From the fits it takes the area law and its departures at small sizes, writes a table of the kit's mismatch coefficients (`study/results/coefficients.txt`), and recomputes the link between the spread of one unit source and the INL yield of dac8, with and without the gradient, whose sigma for 99.7 % yield is the target of the unit's sizing (`study/results/unit_target.txt`). It then sizes the unit source of least area that reaches that target and holds the compliance row with the plan's bias (`study/results/unit_size.tcl`). doc/study.md gives the models, the method and the results. It is written in Python with NumPy, SciPy and Matplotlib, which `make venv` installs at the versions pinned in `requirements.txt`, beside CACE.

| Command | Does | Time |
|---|---|---|
| `make study` | simulates the hand-check pairs live (1000 pairs of nfet and of pfet at W 2 um, L 1 um on the continuous models), fits every committed table, builds and extracts the 17 x 17 matrix of the dac8 groups for the places of its source fingers (`study/positions.tcl`), runs the area law and the yield link, checks the hand figures, the tables of doc/study.md and the results files, and reruns the chosen unit under its bias at three corners and its confirmation | about 2.5 minutes on 2 cores |
| `make -j N mc` | the full Monte Carlo, 1000 pairs of each of 60 geometries on each model set, one deck for each, and writes the tables to `study/results/` | see doc/study.md |
| `make unit` | sizes the dac8 unit source: five candidates, X's window and the bias diode from a group scaled to 255 units at three corners, each candidate's matrix and the steering row built in Magic, and a confirmation of 500 copies of the chosen unit, and writes `study/results/candidates.txt` and `study/results/unit_size.tcl`, which the dac8 build reads | about 100 s on 2 cores |
| `make study-doc` | writes the tables of doc/study.md, its plots in `doc/study/`, and the coefficient table, yield link and target in `study/results/` | about 1 minute |

`make test` runs `make study`. The Python tests are in `tests/test_study*.py` and run with `make pytest`, which `make test` runs too. `build/venv/bin/python study/study.py link FILE` runs the yield link alone on a position file that `checks/gradient.tcl -positions FILE` wrote.

## Gradient evaluation

`checks/gradient.tcl` judges an array's switching order against the die gradient of the dac8 specification. It reads the unit sources back from Magic's extraction, so the positions are those drawn and the groups those wired. doc/gradient.md tells how to run it and gives the figures of array_n and of the dac8 groups.

## dac8

The 8-bit DAC that proves the library is built in `dac8/` from library cells alone, at the unit source that the study chose. doc/dac8.md is its user guide. The block dac8 holds dac8_array, the matrix of unit sources with its steering row, and dac8_bias, which makes the cascodes' gate voltage.

| Command | What it does | Time |
|---|---|---|
| `make dac8` | builds dac8_array, dac8_bias, dac8 and their cells in `build/dac8/` from `study/results/unit_size.tcl`, and prints the unit's sigma(I)/I beside the study's target | about 30 s |
| `make dac8-hand` | compares full scale and compliance at tt with one unary group scaled to 255 units, and runs the power-up bench on two RC stand-ins, one of which never settles | 50 s |
| `make dac8-startup-plot` | runs the power-up bench at ss_hot and at -40 C and draws `doc/dac8/startup_cold.png` | 50 s |
| `make dac8-nodes` | measures the capacitance of the 19 moving nodes and the 20 X nodes at ff_cold on the extraction, and checks the X nodes' wiring against a hand estimate | about 45 s |
| `make dac8-switches` | prints the triode drop of each group's on-switch at ss_hot | 2 s |
| `make dac8-floorplan` | draws `doc/dac8/floorplan.png` from dac8's extracted GDS | 15 s |
| `make irdrop` | extracts dac8 with wire resistance, judges every unit source's current error at ss_hot against 0.26 %, runs its two hand checks and the planted fault vb_entry | about 100 s |

`signoff/dac8.toml` signs off dac8_array, dac8_bias and dac8 against the locked `signoff/dac8.limits.toml`, on Magic's capacitance extraction, and `make irdrop` judges the wire resistance that it leaves out. Its benches are `benches/static.spice`, `benches/startup.spice`, `benches/compliance.spice` and `benches/settling.spice`. `make test` runs it, and `make check-layout` checks the three blocks and `make gradient-check` dac8_array too.

## Testbenches and datasheets

Each family of cells has one xschem testbench in `xschem/`: `tb_pair.sch`, `tb_mirror.sch`, `tb_array.sch` and `tb_array_bare.sch`, the last for arrays of sources alone, whose symbols have no VC pin. A testbench places the cell's generated symbol by a CACE placeholder (`CACE{DUT_name}.sym`) and its sources, and two code blocks. The block named bench sets the conditions from placeholders and includes the family's measurement in `benches/` (`pair.inc`, `mirror.inc` or `array.inc`). The block named cace loads the corner, the seed and the cell's netlist and writes the figures to CACE's data file.

The condition values of every reference cell are in one table, `cace/cells.tcl`. From it, `cace/datasheet.tcl` writes two things:

| Output | How |
|---|---|
| `benches/CELL.sp`, the plain ngspice bench of each cell | the family's testbench with the cell's values, netlisted by xschem in batch, with the symbol copied as a primitive and the cace block cut out |
| `cace/CELL.yaml`, the CACE datasheet of each cell | written from the table, with the rows of the specification as limits |

The decks that sign-off runs are these plain benches, so a figure has one definition. `make benches` writes them to `build/benches/`, and sign-off holds the committed copies equal to them. You renew the datasheets with `tclsh cace/datasheet.tcl yaml cace`. Both are generated, so you change the table, the testbench or the measurement and never the outputs.

The conditions of each family:

| Family | Conditions |
|---|---|
| pair | vs, the sources' and body's rail (0 or vdd). The drains sit at vdd/2, and one gate voltage for both devices is found where device A carries 10 uA |
| mirror | iin into IN (negative where IN sources current), at and the range lo to hi of OUT, iexp (the output current that the ratio gives), sign, rail and bias, the cell's bias branch in `benches/mirror_bias.inc` |
| array | vd (every drain and REF), vcas (VC), iunit, and count1 to count5 and countref (cells in each group, 0 for a group the cell lacks). VB is found where the cells carry iunit each on average |
| array_bare | the same as array, without vcas |

The corners are those of the sign-off table. `cace/datasheet.tcl` writes each as a small file in `build/datasheets/corners/` with the kit's model section, temperature and vdd, and adds tt_mm, the tt corner with the kit's mismatch models. The kit's resistor and capacitor corners are not applied, because the cells hold only transistors and their extracted capacitance.

### Datasheet commands

    make datasheets             # CACE, every cell, pages in doc/datasheets/
    make datasheets-fallback    # the plain benches in ngspice, the same pages without CACE

`make venv` installs CACE 2.13.0 with pip in the virtual environment `build/venv`, and `make datasheets` runs it. Each cell is extracted with `signoff extract`, and CACE runs every parameter on that netlist (netlist source pex). CACE's own extraction of the layout names a net that carries a label inside the cell (XA, XB) by its position, such as a_2424_1192#, and the mirror bench reads the output sources' drain at XB. The extracted netlist from sign-off is therefore copied to `build/cace/netlist/pex/`, where CACE finds it newer than the layout and uses it. CACE prints three error lines about the missing schematic of the cell (`views/CELL.sch`), because the cells have a symbol and a netlist but no schematic. The run goes on, and the lines are harmless for the extracted source.

`make datasheets-fallback` runs `benches/CELL.sp` at each corner in its own folder under `build/datasheets/fallback/`, with the corner file, the seed and the netlist put after the bench's title. `SOURCE=schematic` runs the benches on the cells' netlist views instead of the extracted netlists, and `SAMPLES=N` sets the count of Monte Carlo seeds (20 by default, 0 to leave the Monte Carlo out).

Both commands write `doc/datasheets/CELL.md`, which names the command and the netlist that made its figures, and keep the figures in `build/datasheets/cace/CELL.csv` or `build/datasheets/fallback/CELL.csv`. With both sets present, `tclsh cace/datasheet.tcl compare 0.5 CELL...` lists every figure on which they differ by more than 0.5 %.

| Family | Figures at each corner | Monte Carlo at tt_mm | Other |
|---|---|---|---|
| pair | VGS at 10 uA, gm/ID and output conductance of device A, the four capacitances and the balance | sigma of the input offset, (I(A) - I(B)) / gm at the gate found for A | |
| mirror | I(OUT), ratio error, compliance, output resistance, VC of the bias branch, VDS of the output sources | sigma of the signed ratio deviation | |
| array and array_bare | VB, the mean unit current, each group's current and its error against its cell count, the largest error, and the capacitance of each group's node (driven alone with 10 mV at 1 MHz, every other node held) | none | worst INL and DNL under the gradient of the dac8 specification, from the gradient evaluation |

CACE has no tool that runs the gradient evaluation, so `cace/datasheet.tcl` runs it on the flat extraction of each array (`checks/extract.tcl` and `checks/gradient.tcl`, see Gradient evaluation) and adds its figures to the page after CACE or the fallback has run.

The Monte Carlo runs the testbench once for each seed from 1 to 20, with `.option seed`. CACE collates the seeds of its parameter `FAMILY_mc` and `cace/spread.py` takes their sample standard deviation. The fallback does the same in Tcl, so both draw the same mismatch from the same netlist and seed.

`make cace-check`, which `make test` runs, writes mirror_n's datasheet for tt alone, runs its parameter mirror with CACE, runs `benches/mirror_n.sp` on the same extracted netlist, and requires every figure to agree within 0.5 %.

CACE's ngspice runs read `cace/spiceinit`, which holds the kit's two settings and one thread a run. Without it two runs at once each spun two threads on the two cores, and a pair's datasheet took CACE 10 to 13 minutes. With it the whole `make datasheets` took 27 minutes on two cores on 2026-12-21, about 2 minutes a pair or mirror and under a minute and a half an array, and every figure was the same as without it. The fallback took 4 to 5 minutes a cell on one core, and an array about a minute. Every figure that the two commands share agreed within 0.5 %, and the spreads agreed to CACE's three digits.

### Figures of the Monte Carlo against the kit's mismatch

The table holds the spreads of the runs of 2026-12-21 against a hand figure from the model files. For nfet_01v8 one finger draws sw_mm_vth0 / sqrt(w l) with sw_mm_vth0 = 3.356 mV um, scaled by the length and width factors of the delvto line, as the mismatch check computes it (`checks/mismatch.tcl`). For pfet_01v8 it is 5.856 mV um / sqrt(w l) with no factors. A pair of f fingers a device then differs by the finger's sigma times sqrt(2 / f). A mirror's ratio moves by gm/I of its sources times the threshold difference of its two sides, with gm/I read from the extracted mirror at tt (4.10 /V for mirror_n's source fingers, 4.94 /V for mirror_p's).

| Cell | Figure | Hand (kit's mismatch) | 20 seeds | Against the hand figure |
|---|---|---|---|---|
| pair_n_id | sigma of the input offset (mV) | 1.98 | 1.82 | -8 % |
| pair_n_cc | sigma of the input offset (mV) | 1.98 | 1.66 | -16 % |
| pair_p_id | sigma of the input offset (mV) | 2.93 | 4.02 | +37 % |
| pair_p_cc | sigma of the input offset (mV) | 2.93 | 2.89 | -1 % |
| pair_n_min | sigma of the input offset (mV) | 55.4 | 69.2 | +25 % |
| pair_p_min | sigma of the input offset (mV) | 19.0 | 20.3 | +7 % |
| pair_n_wide | sigma of the input offset (mV) | 0.374 | 0.441 | +18 % |
| pair_n_l355 | sigma of the input offset (mV) | 8.53 | 9.32 | +9 % |
| pair_n_tap | sigma of the input offset (mV) | 1.22 | 1.38 | +13 % |
| pair_p_tap | sigma of the input offset (mV) | 0.975 | 1.12 | +15 % |
| mirror_n | sigma of the ratio (%) | 1.71 | 1.29 | -24 % |
| mirror_p | sigma of the ratio (%) | 0.934 | 0.915 | -2 % |

A sigma from 20 seeds carries a standard error of about 16 %, so a factor of 2 would lie six standard errors away. pair_p_id lies 2.3 standard errors high, and pair_p_cc, which holds the same devices in another order, lies on its hand figure. The mismatch check's 200 instances of pair_n_cc (Mismatch check, below) give 2.965 % of sigma(dI/I) at 15.60 /V, which is 1.90 mV of offset, a second simulation beside the 1.66 mV here.

## Capacitance balance of the pairs

Each pair reference cell with a row in the specification has a bench in `benches/` that sign-off runs on the extracted cell at every corner: pair_n_cc, pair_p_cc, pair_n_id and pair_p_id. The decks are netlisted from `xschem/tb_pair.sch`, and their measurement is in `benches/pair.inc`. The drains sit at vdd/2, and one gate voltage for both devices is found by a DC sweep where device A carries 10 uA. Each matched net is then driven alone with 10 mV at 1 MHz while every other net is held, and its capacitance is read as Im(I) / (2 pi f V). A drain's output conductance would swamp the magnitude of I, so the imaginary part is used. The bench prints the four capacitances in fF and balance_pct, the larger of |C(DA) - C(DB)| and |C(GA) - C(GB)| over their mean.

You can run one bench with

    signoff extract signoff/modmatch.toml pair_n_cc
    signoff sim signoff/modmatch.toml pair_n_cc --corner tt

These figures come from `signoff sim` on 2026-12-20 at tt:

| Cell | C(DA), C(DB) (fF) | C(GA), C(GB) (fF) | balance_pct | Row |
|---|---|---|---|---|
| pair_n_cc | 18.743, 18.743 | 49.574, 49.574 | 0 | binding, at most 1 % |
| pair_p_cc | 15.420, 15.420 | 48.615, 48.615 | 0 | binding, at most 1 % |
| pair_n_id | 7.555, 7.467 | 47.356, 48.296 | 1.97 | stretch, not met |
| pair_p_id | 5.957, 5.868 | 46.397, 47.337 | 2.01 | stretch, not met |

The same bench was also run by hand with `signoff sim` on 2026-12-20 on pair_n_tap, which has no row. Its tap strip on the centre line maps onto itself under the half-turn, and it read 56.153 fF on both drains and 132.49 fF on both gates at tt, and a balance_pct of 0 at tt, ss_hot and ff_cold.

The common-centroid cells are balanced exactly at all three corners, because their extraction is symmetric. An interdigitated cell has one row, and its straps lie in one order (DA nearer the diffusion than DB, GA nearer than GB), so its nets differ by about 2 %.

`make balance-check` checks the bench by hand (`tests/balance_hand.tcl`). It runs the bench as sign-off runs it on two stand-ins for pair_n_cc built from known capacitors (`tests/cases/balance_drains.spice` and `balance_gates.spice`), each drain with 1 Mohm of output resistance. Every capacitance must read within 1 % of its capacitor, and balance_pct within 1 % of its hand value, once with the larger difference on the drains (22.22 %) and once on the gates (40 %). The operating point and the offset are checked on stand-ins whose devices carry 20 uA/V of their gate voltage and 0.9 uA through 1 Mohm at vdd/2. Device A then carries 10 uA at a gate of 0.455 V, where gm/ID is 2 /V and the output conductance 1 uS. On `tests/cases/balance_gates.spice` both devices are equal and the offset must read 0 within 0.001 mV. On `tests/cases/pair_offset.spice` device B carries 19 uA/V, and the offset must read (10 - 9.545) uA / 20 uA/V = 22.75 mV. Each figure must lie within 0.1 % of its hand value. It then runs the bench on the extracted pair_n_cc, and sums by hand the capacitors on DA in the extracted netlist and the capacitances of the devices on DA at the bench's operating point (junction, overlap and intrinsic, printed by ngspice for each device). The drain's figure must agree with the sum within 10 %. On 2026-12-20 the sum was 7.106 fF of wiring and 11.637 fF of devices, 18.743 fF in all, against 18.743 fF from the bench.

## Array benches

array_n and array_n_bare each have a bench in `benches/`, listed in `signoff/modmatch.toml`. No row of the specification uses them, so `signoff run` leaves them out and says so in a note. You run one on the extracted cell with `signoff sim signoff/modmatch.toml array_n_bare --corner tt`, and the datasheets run them at every corner. The decks are netlisted from `xschem/tb_array.sch` and `xschem/tb_array_bare.sch`, and their measurement is in `benches/array.inc`. Every drain and REF is held at 1.0 V (and VC at 1.2 V where the cell has cascodes), and a DC sweep finds the VB at which the cells carry 1 uA each on average. The bench prints each group's current and its error against its cell count. Each group's node is then driven alone with 10 mV at 1 MHz while every other node is held, and its capacitance is read as Im(I) / (2 pi f V). It holds the devices' junction and overlap capacitance as well as the wiring.

With cascodes, a group's node is its cascodes' drains and their tracks. For sources alone, it is the sources' drains and their tracks, and in dac8 it is the node X that the group's cascode holds still. These figures come from `make datasheets` on 2026-12-21 at tt, on the layout with metal3 tracks over mirrored rows, and before that (same day) on the layout with a metal1 band of tracks in every row:

| Node | array_n (fF) | before | array_n_bare (fF) | before |
|---|---|---|---|---|
| D1 (16 cells) | 45.21 | 79.47 | 37.43 | 65.61 |
| D2 (8 cells) | 34.76 | 55.28 | 29.77 | 43.43 |
| D3 (4 cells) | 18.35 | 31.45 | 14.83 | 25.97 |
| D4 (2 cells) | 7.059 | 12.16 | 7.069 | 10.39 |
| D5 (1 cell) | 5.69 | 11.71 | 5.426 | 9.689 |
| REF (2 cells) | 5.901 | 12.58 | 5.88 | 11.01 |

array_n_lc550's one group went from 12.9 to 4.086 fF. Each track now ends at its group's last cell in the row, and it runs in metal3, farther from the substrate and from the other groups' tracks than the metal1 band did.

## Steering cell bench

steer_n16 and steer_n1 each have a bench in `benches/`, netlisted from `xschem/tb_pair_tail.sch`, with its measurement in `benches/pair_tail.inc`. No row of the specification uses them. GA is held at vdd and GB at 0, so switch A is on, OUTP drives DA and OUTN holds DB at 1.2 V. The tail's source (X) sits on the group's unit sources, `count` devices of W 1 um (two fingers) and L 6 um mirrored from one more under a unit cascode whose drain is VB, as in dac8's reference cells. VC comes from 1 uA into a diode-wired unit cascode over an ideal 0.3 V, so X sits near 0.3 V at every corner. The bench prints the tail current with OUTP at 0.7 and at 1.6 V, and with OUTP at 0.7 V the on-switch's VDS, X, the tail's VDS, and its VDSAT from a copy of the tail driven at the tail's own terminal voltages. The capacitance of CS is read from 1 A injected into it at 1 MHz, as Im(I / V) / (2 pi f), with X and VC held by 1 F each, so it holds the junctions, overlaps and channel charge of the devices on CS and its wiring. These figures come from `make datasheets` on 2026-12-21 (CACE on the extracted cells, and the plain benches agreed within 0.5 % on every figure):

| Figure | steer_n16 tt | ss_hot | ff_cold | steer_n1 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| tail current, OUTP at 0.7 V (uA) | 15.98 | 16.04 | 15.97 | 0.9999 | 0.9993 | 0.9999 |
| tail current, OUTP at 1.6 V (uA) | 15.98 | 16.05 | 15.97 | 1.000 | 1.000 | 1.000 |
| change from 0.7 to 1.6 V (%) | 0.037 | 0.056 | 0.034 | 0.038 | 0.066 | 0.029 |
| on-switch VDS (mV) | 17.95 | 50.61 | 8.07 | 7.35 | 33.83 | 2.94 |
| X (V) | 0.291 | 0.303 | 0.280 | 0.298 | 0.297 | 0.298 |
| tail VDS (V) | 0.391 | 0.347 | 0.412 | 0.395 | 0.369 | 0.399 |
| tail VDSAT (V) | 0.076 | 0.101 | 0.060 | 0.082 | 0.109 | 0.063 |
| C(CS) (fF) | 15.70 | 16.87 | 14.65 | 2.434 | 2.540 | 2.322 |

The headroom budget gives the switch 0.05 V at OUTP = 0.7 V. The unary switch of 2 um takes 50.6 mV at ss_hot, 0.6 mV over, and the tail keeps 0.35 V against a VDSAT of 0.10 V there, so the stack still fits in 0.7 V with X at 0.3 V. The 19 moving nodes of dac8 come to about 0.24 pF at ff_cold by these figures (fifteen unary nodes of 14.65 fF and four binary ones of 2.3 to about 8 fF), under the 0.3 pF of the settling budget.

`make hand-check` runs `tests/steer_hand.tcl`. A stand-in with a 1 kOhm switch, an ideal 16 uA tail and 10 fF on CS must read 16 uA at both ends, 16 mV and 10 fF, and a stand-in whose common node is not named CS must stop the bench. On the extracted steer_n16 at tt, the tail current must be 16 units of 1 uA within 1 % (15.98 uA), and the copy's VDSAT must equal that of one tail finger of the extraction read in the same run (both 0.0764 V). Also at tt, C(CS) is worked out from the drawn junction areas and perimeters of the extraction with the kit's 1.35 fF/um^2, 0.0367 fF/um and, along the gate edges, 0.238 fF/um, each graded at the node's 0.682 V, the kit's overlap of 0.245 fF/um on every device edge on CS, half the on-switch's channel, and the extracted wiring. That gave 6.13 fF of junctions, 4.90 fF of overlaps, 1.08 fF of channel and 4.16 fF of wiring, 16.28 fF against the bench's 15.70 fF (-3.6 %, limit 10 %). The on-switch's VDS at ss_hot is worked out from one kit device of W 2 um, L 0.15 um at the switch's gate, source and body voltages: its threshold and its conductance at 5 mV give beta, and I = beta (Vov - V/2) V gives 51.23 mV at the bench's tail current against the bench's 50.61 mV (-1.2 %, limit 10 %). Both ran on 2026-12-21.

## Mirror benches

mirror_n and mirror_p each have a bench in `benches/`, netlisted from `xschem/tb_mirror.sch`, that sign-off runs on the extracted cell at every corner, for the rows mirror_n_ratio, mirror_n_compliance, mirror_p_ratio and mirror_p_compliance. IN takes 10 uA for each input unit from an ideal source and is tied to VB, so the input side is a low-voltage cascode diode. OUT is held at 1.0 V (mirror_n) or vdd - 0.8 V (mirror_p). VC comes from a bias branch of kit devices in the bench, so it moves with the corner. Those devices are simulated from the schematic, and sign-off notes that they are in no layout. The measurement is in `benches/mirror.inc`. The bench prints:

| Figure | Meaning |
|---|---|
| iout_ua | I(OUT) at the bias point, in uA |
| ratio_pct | I(OUT) / (n/m I(IN)) - 1 at the bias point, in %, with its sign |
| ratio_error_pct | \|I(OUT) / (n/m I(IN)) - 1\| at the bias point, in % |
| compliance_pct | the largest change of I(OUT) over OUT's range (0.7 to 1.6 V, or 0.2 V to vdd - 0.7 V) against I(OUT) at the bias point, in %, from a DC sweep in 10 mV steps |
| rout_mohm | output resistance at the bias point, from OUT 50 mV either side, in Mohm |
| vc_v | VC that the bias branch made |
| source_vds_v | the output sources' drain-source voltage (node XB), in V |

The bias branches:

| Bench | Branch, fed with 10 uA from an ideal source | Why |
|---|---|---|
| mirror_n | a diode-wired copy of two cascode units (W 8 um, L 0.5 um) over a wide diode in weak inversion (eight fingers of W 4 um, L 1 um) | VC follows the cascode's VGS at each corner, and the sources' drains sit one weak-inversion VGS, about 0.5 V, above ground |
| mirror_p | an nfet of W 1 um, L 2 um in triode, its gate at vdd | the pfets' threshold of about 1 V and the cascodes' body effect put VC's window near ground, where no stack of diodes reaches. The branch holds VC 50 to 150 mV above ground |
| mirror_n_tap (datasheet only) | a diode-wired copy of one of its cascode units (W 36 um, L 0.5 um) over the same wide diode | its cascodes run at a ninth of the current density of mirror_n's, so mirror_n's branch would lift its sources' drains and leave its cascodes too little VDS at the bottom of OUT's range |

You can run one bench with

    signoff extract signoff/modmatch.toml mirror_n
    signoff sim signoff/modmatch.toml mirror_n

These figures come from `signoff sim` on the extracted cells on 2026-12-21:

| Cell | Corner | VC (V) | Source VDS (V) | Ratio error (%) | Compliance (%) | Rout (Mohm) |
|---|---|---|---|---|---|---|
| mirror_n | tt | 1.380 | 0.558 | 0.0002 | 0.079 | 19.1 |
| mirror_n | ss_hot | 1.298 | 0.508 | 0.034 | 0.217 | 6.30 |
| mirror_n | ff_cold | 1.437 | 0.591 | 0.005 | 0.051 | 32.3 |
| mirror_p | tt | 0.083 | 0.517 | 0.032 | 0.041 | 33.9 |
| mirror_p | ss_hot | 0.147 | 0.428 | 0.152 | 0.179 | 7.57 |
| mirror_p | ff_cold | 0.050 | 0.623 | 0.017 | 0.041 | 26.0 |

The rows allow 1 % of ratio error and 0.5 % of compliance.

### Window of VC

The benches mirror_n_window and mirror_p_window run the same circuit with VC from an ideal source, swept in 20 mV steps (0.8 V to vdd for mirror_n, -0.5 to 0.8 V for mirror_p), and print the lowest and highest VC at which the ratio error is at most 1 % and the compliance at most 0.5 % (vc_low_v, vc_high_v), and the count of failing points between them (window_holes). An edge printed at the end of the sweep lies at that end or past it. The benches and their measurement are in `benches/window/`. No row uses these benches, so `signoff run` does not run them, and you run them with `signoff sim`. On the extracted cells on 2026-12-21 they gave:

| Cell | Corner | Window of VC (V) | VC of the bias branch (V) |
|---|---|---|---|
| mirror_n | tt | 1.08 to 1.54 | 1.380 |
| mirror_n | ss_hot | 1.14 to 1.44 | 1.298 |
| mirror_n | ff_cold | 1.04 to 1.62 | 1.437 |
| mirror_p | tt | -0.5 or lower to 0.34 | 0.083 |
| mirror_p | ss_hot | -0.5 or lower to 0.24 | 0.147 |
| mirror_p | ff_cold | -0.5 or lower to 0.46 | 0.050 |

None had a hole. mirror_p's window lies lower than the 0.1 to 0.3 V of finding R13: at ss_hot a VC of 0.26 V or more misses compliance, and the bias branch puts VC under 0.1 V at tt and ff_cold, where the window reaches below ground.

### Hand check

`make hand-check` (`tests/mirror_hand.tcl`) runs the benches at tt as sign-off runs them. First it runs them on stand-ins for the cells with known figures (`tests/cases/mirror_*.spice`), built from a resistor on IN and a behavioural current source on OUT:

| Stand-in | Bench | Figures by hand |
|---|---|---|
| mirror_n_high | mirror_n | 40.2 uA, ratio error 0.5 %, compliance 0.0746 % at the top of OUT's range, 20 Mohm |
| mirror_n_low | mirror_n | 40 uA, ratio error 0, compliance 0.15 % at the bottom of OUT's range, 9.0909 Mohm |
| mirror_p_linear | mirror_p | 30.3 uA, ratio error 1 %, compliance 0.264 %, 10 Mohm |
| mirror_n_window | mirror_n_window | window 0.96 to 1.44 V, low edge from the ratio error, high edge from the compliance, one hole |
| mirror_n_window_reversed | mirror_n_window | window 0.96 to 1.58 V, with the edges from the other figures, no hole |

Every figure must read within 0.1 % of its hand value, or within 0.001 where that is 0. The window stand-ins put grid points 0.1 % on either side of each limit. Then the mirror_n bench runs on the extracted mirror_n. mirror_n is 1:4, so the output must carry 40 uA within 1 %, and the printed ratio error must agree with |I(OUT) / 40 uA - 1| within 0.001. Its output resistance must agree within 5 % with a small-signal run of the same circuit at 10 Hz. The bench then runs on two broken copies of the extracted netlist, which must fail the 40 uA check: one with IN and OUT swapped, and one whose output sources drain straight to OUT, as if the output cascode were dropped. The `make hand-check` run on 2026-12-21 gave:

| Netlist | I(OUT) (uA) | Against 40 uA |
|---|---|---|
| mirror_n as extracted | 39.9999 | -0.000 % |
| IN and OUT swapped | 2.50083 | -93.7 % |
| output cascode dropped | 41.5514 | +3.88 % |

The output resistance read 19.13 Mohm against 19.23 Mohm from the small-signal run (-0.49 %).

`make hand-check` also runs `tests/array_hand.tcl`, which runs the array_n bench at tt on a stand-in (`tests/cases/array_groups.spice`) whose groups draw 2 uA/V of VB for each cell, with D3 drawn 2 % high, 40 fF on D2 and 25 fF on REF. The bench must set VB to 33 uA / 66.16 uA/V = 0.498791 V, print a mean unit of 1 uA, put D1, D2, D4, D5 and REF at -0.2418 % and D3 at +1.7533 %, the worst, and read 40 fF on D2, 25 fF on REF and none on D1. Every current and capacitance must lie within 0.01 % of its hand value (0.01 fF where it is 0) and every error within 0.0001 of a per cent. The same stand-in, without VC and named array_n_bare, must give the same figures through the array_n_bare bench, which holds that bench's pins where the symbol has them.

## Mismatch check

`make mismatch-check` tells you whether the netlist view of pair_n_cc draws the same random mismatch as its extracted layout. The kit's continuous models scale the threshold shift of a device by 1/sqrt(w l mult), and an instance's `m` does not set `mult`. The netlist view therefore writes each device as `nf=1 mult=4 m=4`, while the extracted netlist holds one device for each finger, each with its own shift. A netlist view without `mult` would draw the spread of one finger for the whole device, twice that of the layout.

The target extracts pair_n_cc with `signoff extract` and runs `tests/mismatch_check.tcl`. Its decks are written by `checks/mismatch.tcl`, and ngspice runs each one with one thread in its own folder under `build/mismatch/`, which holds a `.spiceinit` with the kit's two settings. Each Monte Carlo deck holds 200 instances of one view on `tt_mm`, and every instance draws its own shift for every device. The seeds are fixed (1 for the netlist view, 2 for the extracted netlist) and set by `.option seed` in the deck, because `rndseed` in `.spiceinit` left the draws changing from run to run. S and B are at 0 V, both drains at 1.0 V and both gates at 0.67 V, where each device carries 10.0 uA at tt. One `op` gives I(DA) and I(DB) of every instance, and dI/I = (IA - IB) / ((IA + IB) / 2) is taken for each instance. A third deck runs the extracted netlist at tt with the gates 5 mV below, at and above 0.67 V, and gives the device current and gm/I.

| Verdict | Passes when |
|---|---|
| bias | each device carries 10 uA within 10 % at tt |
| ratio | sigma(dI/I) of the netlist view over that of the extracted netlist lies within 0.8 to 1.25 |
| hand | the sigma(dI/I) of each view lies within 25 % of the hand figure |

The hand figure comes from the model files. For nfet_01v8 the kit draws a threshold shift of sw_mm_vth0 / sqrt(w l mult), with sw_mm_vth0 = 3.356 mV um (`continuous/models_global.spice`), and scales it by the length and width factors of the delvto line (`continuous/models_fet.spice`). One finger of W 2 um and L 1 um then has a sigma of 2.80 mV, and two such fingers differ by 3.96 mV. A device of four fingers averages four shifts, so the two devices of the pair differ by 3.96 mV / 2 = 1.98 mV, and sigma(dI/I) = (gm/I) x 1.98 mV.

With 200 instances each sigma carries a standard error of about 5 % and the ratio about 7 %, so both ratio limits lie about three standard errors from 1 and a factor of 2 lies about ten away. The extracted deck needs about 1.9 GB, which is why the count is not higher.

The same run also plants the fault `dropped_mult`. It copies `modmatch/` into `build/mismatch/dropped_mult`, applies `tests/faults/dropped_mult.patch` (the netlist view writes `m` without `mult`), builds pair_n_cc from the copy and runs its netlist against the same extracted results. It uses the seed of the netlist view, so it draws the same numbers scaled by 2. The check must fail its ratio and the hand figure of the netlist view.

The run of `taskset -c 0,1 make mismatch-check` on 2026-12-20 gave these figures, with 15.60 /V of gm/I at tt and 3.088 % by hand:

| Netlist | Mean current (uA) | sigma(dI/I) (%) | Against the hand figure | Ratio to the extracted netlist |
|---|---|---|---|---|
| netlist view | 10.003 | 3.312 | +7.3 % | 1.117 |
| extracted netlist | 10.014 | 2.965 | -4.0 % | |
| netlist view without mult (dropped_mult) | 9.997 | 6.621 | +114.4 % | 2.233 |

It took 38 s on two cores, of which ngspice took 34 s. You can also run the check alone on two netlists:

    tclsh checks/mismatch.tcl build/netlist/pair_n_cc.spice build/extracted/pair_n_cc.spice

Its options are `-count` (instances in each deck, 200 by default and at least 100), `-seed` (1), `-jobs` (ngspice runs at a time, 2) and `-folder` (`build/mismatch`). It prints one line for each figure and verdict and exits 0 when every verdict passes and 1 when one fails. It stops with one line and exit status 2 when a netlist is missing, lacks pair_n_cc or holds its ports in another order than DA DB GA GB S B, when ngspice or the kit is missing, when ngspice prints an error line, when a line between its result markers can't be read, or when an instance's current is missing or too few instances are left. The tests of the check itself are in `tests/mismatch.test` and run without ngspice.

## Planted faults

Three faults are planted by the sign-off in a copy of the project, each from a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. After `make cells`, `make check-layout` must fail with the check's own line for the first two, and `make balance-check` for the third. A fourth patch in that folder, `dropped_mult.patch`, is planted by `make mismatch-check` itself, as described under Mismatch check.

| Fault | What the patch changes | Line caught |
|---|---|---|
| missing_dummy | the pair generator drops the last finger of every row of a pair, a right-hand dummy (a tail's row keeps its own) | `... is not a dummy` |
| broken_guard_ring | the ring generator cuts a gap of one contact pitch across the top side of every ring | `... not enclosed by a closed loop of p-tap` (or n-tap) |
| balance_magnitude | the pair bench reads capacitance from the magnitude of the current, so `make balance-check` must fail | `MISS balance_drains: c_da_ff` |

The dac8 sign-off plants gated_copy (`tests/faults/gated_copy.patch`), in which the bias's copy has its cascode gated from VC, in layout and netlist. It runs twice, once against the row startup and once against startup_cold (gated_copy_cold), and both must miss. removed_cascode (`tests/faults/removed_cascode.patch`) joins each steering cell's common node to its group's node X, in layout and netlist, and the compliance row must miss. It also lists sequential_order (`tests/faults/sequential_order.patch`), in which the dac8 build places the groups row by row in switching order. Its row is inl_corners, which fails without the fault until the linearity bench is written, so the sign-off can't see it caught yet and `signoff/pending` says so.

`make irdrop` plants vb_entry (`tests/faults/vb_entry.patch`) itself, in a copy of the dac8 sources that `tests/irdrop_fault.py` builds and extracts. The patch moves the IREF pin to the foot of the matrix's VB bus, so the reference current runs up the bus past every row's VB strap, and the IR-drop check must fail on the copy.

## Layout

| Folder | Contents |
|---|---|
| `modmatch/` | the package: design rules, patterns, drawing core, generators, the array's switching orders (`order.tcl`), views |
| `cells/` | one file for each reference cell |
| `dac8/` | the dac8 build script, the steering cells' sizes, the switch-drop deck and the floorplan picture's script |
| `benches/` | plain benches of the reference cells, netlisted from the testbenches, and the families' measurements (`window/` holds the benches of VC's window, `dac8/` those of dac8) |
| `xschem/` | one testbench for each family |
| `cace/` | the table of the cells' conditions, the CACE datasheets written from it, the script that writes benches, datasheets and pages, and CACE's spread script |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `checks/` | the matching rule check and the flat extraction, in Magic Tcl, the gradient evaluation, the mismatch check and the node capacitance reader |
| `study/` | the mismatch study's decks, fit and report, and the tables of its full run in `study/results/` |
| `tests/` | tcltest suites, the Python tests of the study and the hand checks, with the inputs that the project writes in `tests/cases/` and the planted faults in `tests/faults/` |
| `views/` | committed symbols and netlists of the reference cells, and of dac8's cells in `views/dac8/` |
| `doc/` | design review, gradient evaluation, the mismatch study with its plots in `doc/study/`, dac8 with its floorplan in `doc/dac8/`, and the datasheet pages in `doc/datasheets/` |

Every design-rule value the generators use is in `modmatch/rules.tcl` under the kit's rule name, beside the NPC merge width of the kit's Magic tech file (magic.npc_close).

## Sign-off files

The specification tables in `signoff/` are copies of the locked ones and are never edited. They were copied with

    rsync -rl --exclude pending ../shared/lock/ .

`signoff/pending` started as the locked list. A row is dropped the first time nothing under it fails, and the sign-off itself refuses a row under which nothing fails.
