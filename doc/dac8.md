# dac8

dac8 is an 8-bit segmented current-steering DAC built only from modmatch cells. It sinks its current from OUTP and OUTN through NMOS differential switches. Fifteen unary groups of 16 unit sources carry the upper four bits, and binary groups of 8, 4, 2 and 1 sources the lower four. Each unit source carries 1 uA, copied from a reference of 10 uA into ten reference sources that sit in the same matrix. The block dac8 holds dac8_array, the matrix with its steering row, and dac8_bias, which makes the cascodes' gate voltage VC.

## Design

The matrix holds the unit sources alone (`array -cascode none`), 17 x 17 slots in centroid order inside one ring of dummy cells and a p-tap ring. The sources of a group join at their drains, the group's node X. Every group has one cascode, as wide as its count of unit cascodes (W 1 um at L 0.5 um a unit), drawn as the tail of the group's switch pair by `pair -tail`. The 19 steering cells and the reference cascode stand in one row along the matrix's top edge. The node that moves when a group switches, the cascode's drain with the switches' sources (CS inside each steering cell), is one short strap, and the long routing of a group lies on X, which the cascode holds still.

All 265 sources conduct at every code, so about 265 uA leaves the matrix on VSS, and a unit's current follows its own source voltage at a gm/I of 13.7 /V. The matrix is therefore drawn with its source grid (`array -grid 1`). Every source strip is strapped in metal1 down to its row's body strap, metal2 straps up to 2 um wide run down every cell boundary with a via1 bar on each VSS strap and tap strip they cross, and a metal4 plane over the whole ring joins every strap's two ends through a via2 and via3 stack on the ring's top and bottom sides. The VSS pin lies on that metal4 at the matrix's centre, so the current reaches every strap's ends alike. `make irdrop` judges the result (IR drop, below).

The reference cascode is a `pair` of ten unit widths (four fingers of 2.5 um at L 0.5 um) with both halves joined. Its source is the reference sources' node X_REF and its drain is REF, which the level above ties to VB. IREF then sets VB, and the cascode holds the reference sources' drains at the voltage of every other group's X.

The unit source and the bias diode are read from `study/results/unit_size.tcl`, which the mismatch study writes (doc/study.md, Unit source). The unit is now two fingers of W 1.8 um at L 3.7 um, and the diode two halves of W 0.42 um at L 18 um.

![Floorplan of dac8](dac8/floorplan.png)

The picture shows dac8 with diffusion, poly, taps and metal1 to metal3, without the metal4 plane over the matrix. The matrix fills the middle, with its group buses in metal2 at its left edge and the metal2 straps of its source grid down every cell boundary. The X tracks and VC run in metal3 through the channel above it, and the steering row stands on top, with OUTP and OUTN in metal3 above the row. dac8_bias stands under the matrix. Two metal3 rails at the left join VC and IREF to it, and IREF reaches VB in metal2 below the matrix. `make dac8-floorplan` draws the picture from the extracted GDS (`dac8/floorplan.py`, with KLayout).

## Building

You build dac8_array, dac8_bias and dac8 with

    make dac8

Three build scripts run in batch Magic, one after the other. `dac8/array.tcl` draws the matrix with `array`, the steering cells and the reference cascode with `pair`, places them and draws the routing. `dac8/bias.tcl` draws the bias's four `pair` cells in a row and joins them, and `dac8/block.tcl` places the two and joins them. Each writes the views of its block and of every cell it uses to `build/dac8/` (`mag/`, `xschem/`, `netlist/`). `dac8/place.tcl` holds the placing and routing that they share. Everything is built in a scratch folder and moved into place at the end, so a failed build leaves the earlier views as they were. A missing or garbled unit file, a unit out of range (an odd finger count, fingers under 0.42 um, L outside 0.15 to 20 um) or a diode out of range stops the build with one line. Each block's netlist holds the subcircuits of its cells, so it stands alone. `make views` copies the symbols and netlists to `views/dac8/`, and the dac8 sign-off holds them equal to the built ones.

After the layout, `make dac8` prints the unit's sigma(I)/I from a Monte Carlo of 500 copies of the unit (seed 37) in which every finger draws its own threshold shift, beside the study's target (design review, R19). On 2026-12-21 it printed 1.7256 % against the target of 1.7425 %, and 1.8349 % for 500 copies of the netlist view's one line.

The build also prints the boxes that the area table below uses.

## Ports

dac8 has the ports of the plan's port table.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground. VSS is the metal4 plane over the matrix, labelled at its centre |
| IREF | input | 10 uA reference current, flowing into the pin, which is REF and VB inside |
| OUTP, OUTN | output | current outputs, 0.7 V to 1.6 V |
| T[14:0], TB[14:0] | input | thermometer controls of the unary groups and their complements, T[0] first in the switching order |
| B[3:0], BB[3:0] | input | binary controls for 8, 4, 2 and 1 LSB (B[3] is 8 LSB) and their complements |

dac8_array has these ports, which dac8 joins by name.

| Port | Direction | Description |
|---|---|---|
| VSS | supply | ground: the matrix's metal4 plane, its source grid and p-tap ring, and the rings of every steering cell |
| VB | input | gate of every unit and reference source, tied to REF by the level above |
| VC | input | gate of every cascode |
| REF | input | drain of the reference cascode, where the 10 uA reference flows in |
| OUTP, OUTN | output | current outputs, 0.7 V to 1.6 V |
| T[14:0], TB[14:0] | input | thermometer controls of the unary groups and their complements, T[0] first in the switching order |
| B[3:0], BB[3:0] | input | binary controls for 8, 4, 2 and 1 LSB (B[3] is 8 LSB) and their complements |

The control gates, TB and BB included, and REF end on metal2 stubs at the top edge. OUTP and OUTN are labelled on metal3 at the left end of their tracks, VC at the left end of its track in the channel, VB on the matrix's metal2 bus and VSS on the matrix's metal4 plane at its centre. You connect VSS to that plane, from above, near its centre. The IR drop below is judged with all of the block's current entering there. A high T[i] turns on the switch that sinks group i's current from OUTP.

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

The smallest switch is 0.42 um, the kit's least width, which the groups of 2 and 1 LSB take because 0.125 um a LSB weight asks for less. At 1 LSB it drops 33.86 mV, inside the 50 mV that the plan's headroom budget gives the switch. The steering cell bench on steer_n1 and steer_n16 gave 33.83 and 50.61 mV for the same switches (doc/datasheets). The binary switches of 2 to 8 LSB drop 58.5 to 71.7 mV, more than the unary switch at the same current per um, because a narrow nfet carries less current per um at the same overdrive. They stay inside the whole budget: with X at 0.384 V (the static bench at ss_hot below) and the cascode's VDSAT of 0.101 V plus the plan's 50 mV, the 4 LSB group needs 0.072 + 0.151 + 0.384 = 0.607 V of the 0.7 V. The compliance bench of the block will judge it.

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

The steering row (181.52 um) is wider than the matrix, and it starts right of the matrix's buses so that the stubs of its cells stay clear of them, which leaves the part beside the matrix empty. dac8_bias, a row 151.36 um long because of its diode, stands under the matrix instead. dac8 in all measures 199.025 x 154.295 um in Magic and 30,758 um^2 in sign-off's figure, which no row limits.

## Bias

dac8_bias makes VC from VB. A copy of one unit source, under a unit cascode whose gate is VDD, sinks 1 uA from a pfet `pair` wired as a 1:1 mirror. The mirror's output feeds an nfet `pair` with both halves joined as one diode, whose gate and drain are VC, so VC sits one diode VGS above VSS and X one cascode VGS below VC. VC also carries an nfet `pair` of 240 um^2 of gate with its sources, drains and body on VSS, so that the X wiring can't move VC while the output switches (design review, R25). The bias draws 2 uA from VDD.

The copy's cascode is gated from VDD, not from VC. At power-up VC is 0 V, so the reference cascode and every group cascode are off and IREF lifts VB. The copy conducts as soon as VB rises, and its current lifts VC. A copy gated from VC would stay off with VC, and the block would stay in its zero-current state (second review, case 1).

| Cell | Device | Fingers | Box (um) |
|---|---|---|---|
| dac8_mirror | pfet, two halves of W 2 um, L 2 um | 1 each | 11.77 x 9.21 |
| dac8_copy | the unit source (tail), under two cascode halves of W 0.5 um, L 0.5 um | 2 and 1 each | 18.21 x 12.20 |
| dac8_vccap | nfet, W 10 um, L 6 um | 2 each | 39.97 x 16.85 |
| dac8_diode | nfet, two halves of W 0.42 um, L 18 um | 1 each | 75.41 x 7.27 |

An AC run of the capacitor's netlist view at tt with VC at 1.0 V reads 1.83 pF (2026-12-21), near the plan's 2 pF. The cells stand in one row 2 um apart, with their tracks in metal3 above them and a VSS strip along the top edge. The diode's L is the study's choice, the longest of its search. The search stops at 18 um, because a pair's end dummies have no drain-source voltage, and for such a device the kit's nfet_01v8 model finds no operating point from L 19.5 um up. The row is 151.36 x 22.68 um, and sign-off's area figure is 3,455 um^2.

## Static figures

`benches/static.spice` holds dac8 at code 255 under the DC load (OUTP and OUTN at 1.2 V) with 10 uA into IREF from an ideal source. It prints `ifs_ua`, the current into OUTP, and `idd_ua`, the current from VDD, for the rows full_scale and supply. It also prints VB, VC and X of group D1 (the net `xdut.xarray.x_d1`), with the VDSAT of a copy of one unit source driven at that source's gate and drain. A second operating point turns every group off but D1 and prints D1's current alone. These figures come from `signoff run signoff/dac8.toml` on 2026-12-21, on the extracted dac8.

| Corner | ifs_ua | idd_ua | VB (V) | VC (V) | X (V) | VDSAT (V) | X's window (V) |
|---|---|---|---|---|---|---|---|
| tt | 255.031 | 2.049 | 0.633 | 1.010 | 0.290 | 0.099 | 0.155 up |
| ss_hot | 254.997 | 2.016 | 0.599 | 1.089 | 0.384 | 0.127 | 0.155 to 0.495 |
| ff_cold | 255.111 | 2.094 | 0.655 | 0.952 | 0.222 | 0.078 | 0.160 up |

Full scale lies within 0.05 % of 255 uA at every corner, against the row's 3 %, and the supply current is about 2 uA against the stretch row's 40 uA. X lies inside its window at every corner: 135, 229 and 62 mV over the lower edge, and 111 mV under the upper edge at ss_hot. The window's edges are the study's (`study/results/unit_size.tcl`).

`make dac8-hand` (`tests/dac8_hand.tcl`) checks full scale by hand at tt. Group D1 alone carries 16.0020 uA, 1.60020 times the ten reference sources' 10 uA against 1.6 by count. 255 units of one sixteenth of that give 255.032 uA, against 255.030 uA from the bench (-0.001 %, limit 0.5 %).

## Power-up

`benches/startup.spice` ramps VDD from 0 V to the corner's supply in 1 us with code 255 applied, the controls following VDD and every node starting at 0 V. IREF is fed from VDD by 10 uA that falls to nothing as IREF nears VDD. The bench takes the DC current into OUTP from an operating point at the full supply, and prints `t_start_us` from VDD's 90 % point until that current stays within 0.5 LSB of it. If the current is still outside that band at 20 us, it prints no figure, so the row fails. `make dac8-hand` runs the bench on two stand-ins whose current follows VDD through an RC. With RC = 1 us the error after the ramp is 0.632 exp(-(t - 1 us) / RC) of full scale, which falls under 0.5 LSB 5.876 us after VDD's 90 % point, and the bench read 5.8757 us (limit 0.5 %). With RC = 10 us the output is still 36 uA short at 20 us, and the bench gave no figure, as it must.

| Corner | t_start_us |
|---|---|
| tt | 1.253 |
| ss_hot | 1.574 |
| ff_cold | 1.744 |
| ss, 1.62 V, -40 C | 1.597 |

These come from `signoff run signoff/dac8.toml` on 2026-12-21, against the rows' 10 us. The planted fault gated_copy (`tests/faults/gated_copy.patch`) gates the copy's cascode from VC in layout and netlist. Sign-off runs it against both start-up rows, and both miss, so the fault is caught.

![Power-up of dac8 at ss, 1.62 V, -40 C](dac8/startup_cold.png)

VB rises with VDD while VC stays near 0 V. Once VB lifts the copy's current, VC rises within about 0.5 us and the output reaches its DC current. The spike as VC rises is the X nodes charging from OUTP through the cascodes. `make dac8-startup-plot` runs the bench at ss_hot and draws the cold run (`dac8/startup_plot.py`).

## Compliance

`benches/compliance.spice` holds dac8 at code 255 with OUTN at 1.2 V and sweeps OUTP from 0.7 V to 1.6 V in one DC sweep, in steps of 50 mV. It prints `dfs_lsb`, the spread of the current into OUTP over the sweep in LSB of that corner, with the LSB taken from full scale under the DC load. These figures come from `signoff sim signoff/dac8.toml compliance` on 2026-12-21, on the extracted dac8, beside X from the static bench and X's window from the study.

| Corner | dfs_lsb | X (V) | X's window (V) |
|---|---|---|---|
| tt | 0.048 | 0.290 | 0.155 up |
| ss_hot | 0.027 | 0.384 | 0.155 to 0.495 |
| ff_cold | 0.102 | 0.222 | 0.160 up |

The row allows 0.5 LSB. The study's group under the same bias gave 0.059, 0.032 and 0.122 LSB. `make dac8-hand` checks the figure at tt against one unary group over its own 16 sources (`tests/cases/dac8_group.spice`, the netlist views of dac8_steer16 and dac8_refcas with the bias's diode). That group's current moves by 3.081 nA over the same sweep, and scaled to 255 units of 1/16 of its current this gives 0.0491 LSB, against 0.0483 LSB from the bench (ratio 0.984, band 0.7 to 1.4).

The planted fault removed_cascode (`tests/faults/removed_cascode.patch`) joins each steering cell's common node CS to its group's X, in layout and netlist, so the cascode is shorted and X runs straight to the switch pair. On that copy the bench read 3.73, 1.53 and 7.37 LSB at tt, ss_hot and ff_cold (`signoff sim` on a build of the patched copy, 2026-12-21), so sign-off sees the compliance row miss at every corner.

## Settling

`benches/settling.spice` steps every control from code 0 to code 255 at 2 ns with 100 ps edges, with each output 2 kOhm to 1.6 V and 1 pF to ground. It takes OUTP's final value from the operating point at code 255 and prints `tsettle_ns` from the input's 50 % point until OUTP stays within 0.5 LSB (about 1 mV) of it. If OUTP is still outside that band at 40 ns, it prints no figure.

| Corner | tsettle_ns |
|---|---|
| tt | 15.30 |
| ss_hot | 15.32 |
| ff_cold | 16.02 |

These come from `signoff run signoff/dac8.toml` on 2026-12-21 with the matrix's source grid, against the row's 20 ns. Before the grid the same bench gave 15.26, 15.28 and 15.89 ns: the metal4 plane adds about 1 pF to the X nodes, which the cascodes hold still, and 0.13 ns at ff_cold. The plan's budget puts 2 kOhm over 1 pF and 0.2 pF of output wiring, 2.4 ns, over ln(510) = 6.23 time constants, 14.96 ns, plus 1 ns of switching, 15.96 ns. The bench's 15.30 ns at tt is 4 % under that estimate. The 19 moving nodes carry 0.250 pF at tt and 0.233 pF at ff_cold (below), under the 0.3 pF that the budget allows them.

## Node capacitance

`make dac8-nodes` extracts dac8_array, runs the bench `benches/dac8/dac8_nodes.sp` at ff_cold through `signoff sim`, and reads the extracted netlist's capacitors (`checks/node_cap.py`). The bench holds code 255, both outputs at 1.2 V, 10 uA into REF tied to VB, and VC from the bias's diode (two halves of W 0.42 um at L 18 um) at 1 uA. It drives each node alone with 1 A at 1 MHz, with every X, VC and VB held by 1 F, and reads Im(I / V) / (2 pi f). The figure holds the junctions, overlaps and channel charge of the devices on the node and its wiring.

| Corner | X (V) | 19 moving nodes (pF) | 20 X nodes (pF) |
|---|---|---|---|
| tt | 0.286 | 0.2499 | 6.561 |
| ss_hot | 0.382 | 0.2713 | 6.445 |
| ff_cold | 0.216 | 0.2329 | 6.903 |

The moving nodes stay under the plan's 0.3 pF at every corner (design review, R7 and R22). At ff_cold each unary group's CS carries 14.40 fF, against 14.65 fF from the steer_n16 bench, and the binary groups' 7.54, 4.10, 2.90 and 2.35 fF. Of the moving nodes' total, 0.070 pF is wiring. At ff_cold the X nodes carry 351 to 450 fF for the unary groups, 264, 168, 106 and 79 fF for the binary ones and 224 fF for X_REF. 4.720 pF of their total is wiring, and the rest is the unit sources' drain junctions, which grow as X falls. The wiring was 3.693 pF before the matrix's source grid: the metal4 plane over the X tracks in the matrix adds the rest.

`checks/node_cap.py compare` checks the X nodes' wiring against a hand estimate from the drawn metal2 and metal3 of the X routing and the kit's area, fringe and sidewall capacitance in the Magic tech file, with the overlap of metal4 over metal3 (84.03 aF/um^2) where the plane covers a track: 3.410 pF by hand against 4.720 pF extracted, a ratio of 1.384 inside its band of 0.8 to 1.5. The estimate leaves out the overlaps onto lower metal, the metal2 straps under the tracks among them, and the X nets' own metal1, so it reads low. These figures come from `make dac8-nodes` and `signoff sim signoff/dac8.toml dac8_nodes` on 2026-12-21.

## Gradient

`make gradient-check` evaluates dac8_array as built. Each unit source is read from the flat extraction and followed from its drain along its group's X, through the group's cascode, to the switch whose drain is OUTP. Its gate (T[i] or B[i]) names the group. On 2026-12-21 the gradient INL was 0.0057 LSB at 270 degrees and the DNL 0.0067 LSB, against the check's limit of 0.06 LSB. A second build with the switch pairs of T[0] and T[14] exchanged must give T[0] exactly the source fingers that T[14] has in the normal build, and the reverse, with every other group unchanged, so the evaluation follows the wiring and not the placement map.

## IR drop

Sign-off extracts dac8 with capacitance only, so no signed-off netlist holds the wire resistance of VSS and VB. `make irdrop` judges it on its own. `checks/irdrop.tcl` flattens dac8 in batch Magic, drops the labels that flattening copied from the subcells, and extracts it in Magic's style for the kit's high-resistance corner (`ngspice(hrhc)`) with `extresist`, into `build/irdrop/`. `checks/irdrop.py` then scales every resistor to the ss_hot metal and solves one operating point at ss_hot (ss, 1.62 V, 125 C) at code 255, with 10 uA into IREF, both outputs at 1.2 V and `.options klu`. It reads the gate and source terminals of every unit source finger and its gm/I from the same operating point. A finger's current error is its VGS's difference from the mean of the 20 reference fingers times its own gm/I, and the check fails if any error exceeds 0.26 % (design review, R17, R18 and R30). It also prints the INL that the errors would add, with each group's mean error on its weight and the end-point line over all 256 codes.

The labels matter because Magic's resistance extraction puts a node on every label of a net and ext2spice then merges every node of one name into the net's node. A subcell's VSS or VB label would so join its place to the port by a wire of no resistance, and an early run of the check passed the planted fault below that way.

Magic's hrhc figures are the kit's high corner near room temperature. The scale factor comes from the kit itself at every run: a deck of the kit's generic resistors of li, metal1, metal2 and metal3, 100 squares of 0.4 um (the width of the matrix's VSS straps) at hh and 125 C, over Magic's hrhc sheet for the same squares. The largest ratio scales every resistor. On 2026-12-21 this was metal3 at 1.622 (metal1 1.543, metal2 1.530, li 0.926). The vias and contacts take the same factor, which puts them above the kit's high figures at 125 C (via1 15 x 1.622 = 24 Ohm against 13.1 Ohm).

| Figure | Value |
|---|---|
| resistors, transistors | 8,724 and 994 |
| largest VGS difference | +0.103 mV, a finger of T[0] at (133.47, 86.52) um, the matrix's top right corner |
| gm/I there | 13.75 /V |
| current error | +0.142 %, limit 0.26 % |
| INL that the errors add | 0.0061 LSB |

These come from `make irdrop` on 2026-12-21, which took 96 s with its hand checks and planted fault. The largest differences sit on the fingers next to a dummy. Their source strip carries the current of one finger where every other strip carries two, so its contacts drop half as much. Inside the matrix the fingers agree within 0.02 mV. The grid's layers were added because the check failed without them:

| Matrix's VSS | Largest VGS difference (mV) | Current error | INL (LSB) |
|---|---|---|---|
| metal1 straps to the ring, pin on the ring's corner | +1.319 | 1.81 % | 0.029 |
| with metal2 straps and metal1 over the source strips | +0.384 | 0.53 % | 0.009 |
| with the metal4 plane and the pin at its centre (built) | +0.103 | 0.14 % | 0.006 |

The first two rows come from the same check on builds of those layouts in a scratch folder on 2026-12-21. With the pin on the ring's corner and no plane, the current crowds into the corner and the units there sit up to 0.38 mV above the reference cells.

`tests/irdrop_hand.py` checks two figures by hand. The chain of resistors along one metal2 strap (x 16.065 um, 2 um wide, 95.765 um between its end nodes) reads 11.286 Ohm after scaling. By hand, metal2 at ss_hot is the kit's high sheet of 0.143 Ohm times 1 + 3.161e-3 x 95 - 7.272e-7 x 95^2 = 1.2937, on a line narrowed by 0.064 um, 0.1911 Ohm a square, so 9.151 Ohm. The ratio of 1.233 lies in its band of 1.0 to 1.35: the check takes the largest layer's factor at 0.4 um, so a 2 um metal2 line reads 23 % above the kit and never below it. The gm/I of the worst finger, 13.7473 /V, agrees with the slope of ln I between two gate voltages 5 mV apart around its own VGS and VDS, 13.7424 /V (ratio 1.0004, band 0.98 to 1.02).

The planted fault vb_entry (`tests/faults/vb_entry.patch`) moves the IREF pin to the foot of the matrix's VB bus and joins the outer rail to the bus's top, so the 10 uA reference runs up the bus past every row's VB strap, as in design review R18. `tests/irdrop_fault.py` builds a patched copy and runs the check, which must fail: it read +0.390 mV and 0.536 % on 2026-12-21. It also checks the drop by hand. The gates of the lowest unit row sit 0.5914 mV above those of the highest, and 10 uA through the 75.425 um of the 0.3 um bus between their taps at 0.2352 Ohm a square gives 0.5913 mV. A narrowed VB strap alone can't fail the check on this design, because VB carries no DC current: IREF enters at REF in the steering row.

The check holds all of VSS's current entering at the pin. You must therefore reach the metal4 plane at its centre, or along it, and not only at the ring's corner, where the first row of the table shows 1.8 % errors.

## Sign-off

`signoff run signoff/dac8.toml` signs off the three blocks. dac8_array, dac8_bias and dac8 pass drc, lvs and pex, and the rows area, full_scale, compliance, settling, startup and startup_cold are met, as is the stretch row supply. The linearity bench is not written yet, so its rows stand in `signoff/pending` and the verdict is SIGNOFF OPEN. The planted faults gated_copy and gated_copy_cold are caught by the start-up rows. sequential_order (the build places the groups row by row) is listed too. Its row, inl_corners, fails without it until the linearity bench exists, so it can't be caught yet and stands in `signoff/pending`. The planted fault removed_cascode is caught by the compliance row.
