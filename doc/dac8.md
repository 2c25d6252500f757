# dac8

dac8 is an 8-bit segmented current-steering DAC built only from modmatch cells. It sinks its current from OUTP and OUTN through NMOS differential switches. Fifteen unary groups of 16 unit sources carry the upper four bits, and binary groups of 8, 4, 2 and 1 sources the lower four. Each unit source carries 1 uA, copied from a reference of 10 uA into ten reference sources that sit in the same matrix. This page covers dac8_array, the matrix with its steering row. The bias cell dac8_bias and the block dac8 are not built yet.

## Design

The matrix holds the unit sources alone (`array -cascode none`), 17 x 17 slots in centroid order inside one ring of dummy cells and a p-tap ring. The sources of a group join at their drains, the group's node X. Every group has one cascode, as wide as its count of unit cascodes (W 1 um at L 0.5 um a unit), drawn as the tail of the group's switch pair by `pair -tail`. The 19 steering cells and the reference cascode stand in one row along the matrix's top edge. The node that moves when a group switches, the cascode's drain with the switches' sources (CS inside each steering cell), is one short strap, and the long routing of a group lies on X, which the cascode holds still.

The reference cascode is a `pair` of ten unit widths (four fingers of 2.5 um at L 0.5 um) with both halves joined. Its source is the reference sources' node X_REF and its drain is REF, which the level above ties to VB. IREF then sets VB, and the cascode holds the reference sources' drains at the voltage of every other group's X.

The unit source is read from `study/results/unit_size.tcl`, which the mismatch study writes (doc/study.md, Unit source). It is now two fingers of W 1.8 um at L 3.7 um.

![Floorplan of dac8_array](dac8/floorplan.png)

The picture shows diffusion, poly, taps and metal1 to metal3. The matrix fills the lower left, with its group buses in metal2 at its left edge. The X tracks and VC run in metal3 through the channel above it, and the steering row stands on top, with OUTP and OUTN in metal3 above the row. `make dac8-floorplan` draws it from the extracted GDS (`dac8/floorplan.py`, with KLayout).

## Building

You build dac8_array with

    make dac8

The build script `dac8/array.tcl` runs in batch Magic. It draws the matrix with `array`, the steering cells and the reference cascode with `pair`, places them, draws the routing and writes the views of dac8_array and of every cell it uses to `build/dac8/` (`mag/`, `xschem/`, `netlist/`). Everything is built in a scratch folder and moved into place at the end, so a failed build leaves the earlier views as they were. A missing or garbled unit file, or a unit out of range (an odd finger count, fingers under 0.42 um, L outside 0.15 to 20 um), stops the build with one line. The netlist of dac8_array holds the subcircuits of its cells, so it stands alone. `make views` copies the symbols and netlists to `views/dac8/`, and the dac8 sign-off holds them equal to the built ones.

After the layout, `make dac8` prints the unit's sigma(I)/I from a Monte Carlo of 500 copies of the unit (seed 37) in which every finger draws its own threshold shift, beside the study's target (design review, R19). On 2026-12-21 it printed 1.7247 % against the target of 1.7425 %, and 1.8339 % for 500 copies of the netlist view's one line.

The build also prints the boxes that the area table below uses.

## Ports

| Port | Direction | Description |
|---|---|---|
| VSS | supply | ground, the p-tap rings of the matrix and of every steering cell |
| VB | input | gate of every unit and reference source, tied to REF by the level above |
| VC | input | gate of every cascode |
| REF | input | drain of the reference cascode, where the 10 uA reference flows in |
| OUTP, OUTN | output | current outputs, 0.7 V to 1.6 V |
| T[14:0], TB[14:0] | input | thermometer controls of the unary groups and their complements, T[0] first in the switching order |
| B[3:0], BB[3:0] | input | binary controls for 8, 4, 2 and 1 LSB (B[3] is 8 LSB) and their complements |

The control gates, TB and BB included, and REF end on metal2 stubs at the top edge. OUTP and OUTN are labelled on metal3 at the left end of their tracks, VC at the left end of its track in the channel, VB on the matrix's metal2 bus and VSS on the matrix's ring. A high T[i] turns on the switch that sinks group i's current from OUTP.

## Steering cells

Only the cascodes share one current density, because they set X. The switches are sized for settling at 0.125 um a LSB weight and 0.42 um at least (design review, R24), so a unary switch is 2 um wide and the groups of 2 and 1 LSB take the kit's least width.

| Cell | Groups | Switches | Cascode | Box (um) |
|---|---|---|---|---|
| dac8_steer16 | T[14:0] | 2 um, L 0.15 um | 16 um in 8 fingers, L 0.5 um | 10.09 x 13.90 |
| dac8_steer8 | B[3] | 1 um | 8 um in 4 fingers | 6.97 x 12.90 |
| dac8_steer4 | B[2] | 0.5 um | 4 um in 2 fingers | 5.41 x 12.40 |
| dac8_steer2 | B[1] | 0.42 um | 2 um in 2 fingers | 5.41 x 11.32 |
| dac8_steer1 | B[0] | 0.42 um | 1 um in 2 fingers | 5.41 x 10.82 |
| dac8_refcas | REF | none | 10 um in 4 fingers, L 0.5 um | 6.97 x 9.35 |

At code 255 with OUTP at 0.7 V each on-switch works in triode and takes part of the headroom. `make dac8-switches` (`dac8/switches.tcl`) simulates each group's on-switch at ss_hot with its drain at 0.7 V, its gate at 1.62 V, its body at VSS and the group's current in its source. On 2026-12-21 it gave:

| Group | Switch | VDS at ss_hot (mV) |
|---|---|---|
| 16 LSB | 2 um | 50.51 |
| 8 LSB | 1 um | 60.58 |
| 4 LSB | 0.5 um | 71.65 |
| 2 LSB | 0.42 um | 58.52 |
| 1 LSB | 0.42 um | 33.86 |

The smallest switch is 0.42 um, the kit's least width, which the groups of 2 and 1 LSB take because 0.125 um a LSB weight asks for less. At 1 LSB it drops 33.86 mV, inside the 50 mV that the plan's headroom budget gives the switch. The steering cell bench on steer_n1 and steer_n16 gave 33.83 and 50.61 mV for the same switches (doc/datasheets). The binary switches of 2 to 8 LSB drop 58.5 to 71.7 mV, more than the unary switch at the same current per um, because a narrow nfet carries less current per um at the same overdrive. They stay inside the whole budget: with X at 0.460 V (the study's X with its diode at ss_hot) and the cascode's VDSAT of 0.101 V plus the plan's 50 mV, the 4 LSB group needs 0.072 + 0.151 + 0.460 = 0.683 V of the 0.7 V. The compliance bench of the block will judge it.

## Area

The box of dac8_array in Magic is 196.375 x 129.930 um, 25,515 um^2, and sign-off's area figure, which counts the implants beyond the rings, is 25,608 um^2, against the area row's 50,000 um^2. The figures come from `make dac8` and `signoff run signoff/dac8.toml` on 2026-12-21.

| Part | Size | Area (um^2) |
|---|---|---|
| 289 active slots of 7.975 x 4.754 um (over the diffusion) | 17 x 17 | 10,957 |
| ring of dummy cells | 72 slots | 2,730 |
| matrix's tap strips, group buses and p-tap ring | | 1,565 |
| matrix in all | 158.440 x 96.265 um | 15,252 |
| beside the matrix, under the row's overhang | 37.935 x 96.265 um | 3,652 |
| channel of the 20 X tracks and VC | 196.375 x 16.365 um | 3,214 |
| steering row (cells 2,446 um^2) | 196.375 x 13.900 um | 2,730 |
| OUTP, OUTN and the control stubs | 196.375 x 3.400 um | 668 |

The steering row (181.52 um) is wider than the matrix, and it starts right of the matrix's buses so that the stubs of its cells stay clear of them. The empty part beside the matrix is where dac8_bias can stand.

## Node capacitance

`make dac8-nodes` extracts dac8_array, runs the bench `benches/dac8/dac8_nodes.sp` at ff_cold through `signoff sim`, and reads the extracted netlist's capacitors (`checks/node_cap.py`). The bench holds code 255, both outputs at 1.2 V, 10 uA into REF tied to VB, and VC from an nfet diode of W 0.42 um, L 12 um at 1 uA, as the bias will make it. It drives each node alone with 1 A at 1 MHz, with every X, VC and VB held by 1 F, and reads Im(I / V) / (2 pi f). The figure holds the junctions, overlaps and channel charge of the devices on the node and its wiring.

| Corner | X (V) | 19 moving nodes (pF) | 20 X nodes (pF) |
|---|---|---|---|
| tt | 0.353 | 0.2501 | 5.286 |
| ss_hot | 0.472 | 0.2782 | 5.274 |
| ff_cold | 0.268 | 0.2329 | 5.397 |

The moving nodes stay under the plan's 0.3 pF at every corner (design review, R7 and R22). At ff_cold each unary group's CS carries 14.40 fF, against 14.65 fF from the steer_n16 bench, and the binary groups' 7.54, 4.10, 2.90 and 2.35 fF. Of the moving nodes' total, 0.070 pF is wiring. The X nodes carry 266 to 357 fF for the unary groups, 205, 138, 88 and 72 fF for the binary ones and 165 fF for X_REF, and 3.692 pF of the total is wiring, 3.05 pF of it between neighbouring X tracks.

`checks/node_cap.py compare` checks the X nodes' wiring against a hand estimate from the drawn metal2 and metal3 of the X routing and the kit's area, fringe and sidewall capacitance in the Magic tech file: 3.082 pF by hand against 3.692 pF extracted, a ratio of 1.198 inside its band of 0.8 to 1.5. The estimate leaves out the overlaps onto lower metal and the X nets' own metal1, so it reads low. These figures come from `make dac8-nodes` and `signoff sim signoff/dac8.toml dac8_nodes` on 2026-12-21.

## Gradient

`make gradient-check` evaluates dac8_array as built. Each unit source is read from the flat extraction and followed from its drain along its group's X, through the group's cascode, to the switch whose drain is OUTP. Its gate (T[i] or B[i]) names the group. On 2026-12-21 the gradient INL was 0.0057 LSB at 270 degrees and the DNL 0.0067 LSB, against the check's limit of 0.06 LSB. A second build with the switch pairs of T[0] and T[14] exchanged must give T[0] exactly the source fingers that T[14] has in the normal build, and the reverse, with every other group unchanged, so the evaluation follows the wiring and not the placement map.

## Sign-off

`signoff run signoff/dac8.toml` signs off the block. dac8_array passes drc, lvs and pex and meets the area row. dac8_bias and dac8 are not drawn, and the specification's benches are not written, so their rows stand in `signoff/pending` and the verdict is SIGNOFF OPEN. The planted fault sequential_order (the build places the groups row by row) is listed. Its row, inl_corners, fails without it until the linearity bench exists, so it can't be caught yet and stands in `signoff/pending`.
