# Gradient evaluation

The gradient evaluation tells you how far a switching order leaves a current-steering array from a straight transfer when the die carries the gradient of the dac8 specification. It judges the layout, not the generator's plan. Every unit source is read back from Magic's extraction with the centre of its gate, and it is assigned to its group by following its drain to the group's port, through its cascode where it has one. The generator's placement map is never read.

## Method

The profile is the one in the header of `signoff/dac8.limits.toml`:

    eps(u, v) = g1 (u cos t + v sin t) + g2 (u^2 + v^2) / 2,   g1 = 0.02, g2 = 0.01

u and v run from -1 to 1 across the bounding box of all unit-source gates, reference cells included. A unit source is a transistor whose gate is the bias net (VB) and whose source lies on its body (VSS). Where other transistors share its drain, they are its cascode, and every one of them must lead to one and the same port. Where none does, the drain must be the port itself, as it is for sources alone, whose group shares one drain node. Each finger weighs 1 + eps at its gate's centre, and a group weighs the sum over its fingers divided by the fingers of one unit.

The segmentation names the thermometer groups in their switching order and the binary groups from the largest down. With b binary groups, each thermometer group must hold 2^b units and the binary groups 2^(b-1) down to 1. The fingers of one unit are the count at which the most groups hold a whole number of units (the smaller count where two tie), and the evaluation stops if a group holds another count of fingers. A group one unit short is refused in both modes, because its fingers are counted, not its drain nodes. The output of every code is built from the group weights, and INL and DNL are taken against the end-point line through the first and last codes. This is done at every angle t in steps of 15 degrees, and the angles are printed worst INL first.

The units of the reference port (REF unless you name another) count only toward the bounding box, because a common factor on every unit leaves the end-point INL unchanged.

## Running it

You extract the cell flat in batch Magic, then evaluate the two files in tclsh:

    EXTRACT_CELL=build/mag/array_n.mag EXTRACT_DIR=build/gradient magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc checks/extract.tcl </dev/null
    tclsh checks/gradient.tcl build/gradient/array_n_flat.mag build/gradient/array_n_flat.ext -binary "D1 D2 D3 D4 D5"

For the dac8 segmentation you give `-unary "D1 D2 ... D15" -binary "D16 D17 D18 D19"`. The other options are `-reference` (REF), `-bias` (VB), `-g1`, `-g2`, `-step` (15 degrees) and `-positions FILE`, which writes every unit-source finger's port and its u and v, with the options in a header line, for the study's yield link (doc/study.md, Yield link). The file is written under another name and renamed once complete. The last line gives the worst figures:

    gradient: array_n: inl_lsb 0.0038 at 0 degrees, dnl_lsb 0.0044 at 0 degrees

The lines before it give INL and DNL at every angle and the centroid of each group, in finger pitches from the centre of the gates' box. The finger pitch is the least distance between neighbouring finger centres in one row.

The extraction writes `CELL_flat.mag` and `CELL_flat.ext` only once both are complete. The evaluation stops with one line and exit status 2 when a file is missing or garbled, when the extraction names no port, when a unit source has not exactly one terminal on its body, when it drains to a node that is no port, or when a group's count does not fit its place in the segmentation.

## Figures

`make gradient-check` builds array_n and five arrays of the dac8 groups (fifteen groups of 16 cells, then 8, 4, 2 and 1, with ten reference cells) on a 17 x 17 matrix with the array_n unit: three orders with cascodes, and the sequential and centroid orders of sources alone (`-cascode none`). It extracts each and evaluates it. It fails if a sequential order gives 0.5 LSB of INL or less, if a centroid order gives more than 0.06 LSB, or if the centroid of any group of sources alone in centroid order lies more than one finger pitch from the centre. Its run on 2026-12-21 gave:

| Cell | Unit | Order | INL (LSB) | at (degrees) | DNL (LSB) | at (degrees) |
|---|---|---|---|---|---|---|
| array_n | with cascode | centroid | 0.0060 | 90 | 0.0115 | 90 |
| dac8 groups | with cascode | sequential | 1.3091 | 270 | 0.5854 | 270 |
| dac8 groups | with cascode | symmetric | 0.1914 | 90 | 0.0829 | 90 |
| dac8 groups | with cascode | centroid | 0.0106 | 90 | 0.0108 | 90 |
| dac8 groups | source alone | sequential | 1.2949 | 270 | 0.5962 | 270 |
| dac8 groups | source alone | centroid | 0.0078 | 90 | 0.0086 | 90 |

array_n's segmentation is binary 16, 8, 4, 2, 1, and the dac8 groups' is 15 x 16 unary and binary 8, 4, 2, 1. The arrays were drawn with rows mirrored in pairs (see Arrays in the README). Before that, on 2026-12-21 with every row drawn the same way up, the centroid order gave 0.0066 LSB of INL in both modes and array_n 0.0038 LSB, at every angle alike.

Mirrored rows leave the sources of one row off the middle of its own height. Each row is the mirror image of the row that a half-turn about the centre takes it to, so rows on either side of the centre pair up, but the centre row of an odd count has no partner and its sources sit off the centre by half the row pitch less the height of their diffusion's centre above the tap strip's centre line: 0.497 um for sources alone (pitch 4.935 um) and 1.58 um with cascodes (pitch 7.1 um), both at fingers of 0.5 um. Groups with cells on the centre row (the 1 LSB cell, the pair of the 2 LSB group and reference pairs) therefore carry a small part of the gradient along y, so 90 degrees is now the worst angle. Of the groups of sources alone in centroid order, D18 lay farthest from the centre, 0.218 finger pitches (0.497 um), and every other group within that.

The sequential order fails as the plan expects (it estimated 1.35 LSB). The symmetric order cancels the linear term, but its groups sit at different distances from the centre, so the quadratic term is left. The centroid order cancels the linear term by its mirrored quadrants and most of the quadratic term by balancing the groups' mean u^2 + v^2, and stays well inside the 0.06 LSB that the plan allows.

Along x the linear term of a centroid array cancels at every angle, and the quadratic term does not depend on t. Figures within 1e-12 LSB count as a tie, which goes to the smaller angle.

## Hand check

The test `hand-line` in `tests/gradient.test` places three groups of 4, 2 and 1 one-finger units in a line at x = 0 to 6, one group after the other, under g1 = 0.02 alone. By hand, u = (x - 3) / 3.25, so the groups weigh 4 - 0.12 / 3.25, 2 + 0.06 / 3.25 and 1 + 0.06 / 3.25. The end points then give an LSB of exactly 1, code 3 sits 0.12 / 3.25 = 0.0369 LSB above its line and code 4 as far below, and the step from code 3 to 4 is 0.24 / 3.25 = 0.0738 LSB short. The evaluation gives both figures at 0 degrees to within 1e-6, and none across the line at 90 degrees. A factor of 2 in the profile, or u and v swapped, would fail it. The test `shared-node` puts every finger of that line twice on its group's port, as sources alone stand, with two fingers a unit, and requires the same figures at every angle.
