# modmatch

modmatch is a Tcl library of parameterised Magic layout generators for matched sky130 1.8 V transistors (nfet_01v8 and pfet_01v8). Each generator draws its devices from layers, with dummies and a guard ring, and writes three views of the cell: a Magic layout, an xschem symbol and a SPICE netlist. The netlist is written from the generator's device list, apart from the drawing code, so LVS compares two independent descriptions of the cell.

## Commands

You build every reference cell and its views with

    make

and run the unit tests and the sign-off with

    make test

`make test` runs the tcltest suite (`make check` runs it alone), builds every cell, and runs `signoff run signoff/modmatch.toml`. CI runs the same target through `.ci/run`, which installs what the tests use and prints `signoff/pending` at the end.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. It runs the kit's DRC (KLayout and Magic), LVS (Magic and netgen) and parasitic extraction on each cell. Only SIGNOFF PASS on its last line means that a configuration is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and the work is not finished.

You also need Magic, netgen, KLayout, ngspice and the sky130A kit under `$PDK_ROOT`.

## Generators

Each generator is a procedure of the package `modmatch`, run in batch Magic. A reference cell is one short file in `cells/`:

    package require modmatch
    modmatch::pair pair_n_cc -device nfet_01v8 -w 2 -l 1 -nf 4 -style cc -ring 1
    quit -noprompt

    TCLLIBPATH=$PWD magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/pair_n_cc.tcl

| Generator | Draws | Options | Ports |
|---|---|---|---|
| `pair` | two equal nfets or pfets | `-device`, `-w` (finger width, um), `-l`, `-nf` (fingers of each device), `-style id` or `cc`, `-dummies` (1 to 4 at each row end), `-ring 1` or `0`, `-pattern` (rows of fingers), `-current` (uA in each device, default 100) | DA DB GA GB S B |
| `ring` | a p-tap ring, or an n-tap ring in its n-well | `-kind ptap` or `nwell`, `-box {x1 y1 x2 y2}` (inner box, um), `-width`, `-net` | the ring's net |

The views are written to `build/mag/CELL.mag`, `build/xschem/CELL.sym` and `build/netlist/CELL.spice`. They are written to temporary names and renamed only when all three are complete, so a failed run leaves earlier views as they were. The symbols and netlists of the reference cells are also kept in `views/` (`make views` renews them), and the sign-off holds them equal to the built ones.

### Patterns

A row of fingers is a string in which each capital letter is one gate finger of a device and `d` is a dummy finger. Neighbouring fingers share a diffusion strip, so strips alternate between source and drain and a letter may change only across the common source. The generator refuses a row that breaks this, such as `dABABd`.

| Style | Rows for four fingers of each device |
|---|---|
| `id` (interdigitated) | `dAABBAABBd` |
| `cc` (common centroid) | `dABBAd` over `dBAABd` |

Every row starts and ends with a dummy. A dummy's outer strip is tied to the net of its inner strip and its gate to the body, which holds it off. Gates are joined by metal1 straps below the row and strips by metal1 straps above it. A net with straps above and below two rows is joined in metal2. The source and drain straps are sized for twice `-current` at 1 mA per um of metal1, and are never narrower than 0.4 um.

The ring is the body connection (B). The generator refuses a pair in which some diffusion lies more than 15 um from the ring's taps (rule lu.2). With `-ring 0` no ring is drawn and the body must be tapped by the cell that holds the pair, so such a cell passes DRC and LVS only inside that cell.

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

pair_n_min and pair_p_min hold the smallest fingers the kit allows, and pair_n_wide holds rows 34.5 um wide, which its ring reaches from above and below.

### Bad input

A width under 0.42 um, a length under 0.15 um, a value off the 5 nm grid, a finger count out of range, diffusion out of the ring's reach, an unknown style, device or option, a pattern that can't be drawn and an unknown kit name each stop the generator with one line that names the parameter, for example

    modmatch: -w: 0.415 um is under the 0.42 um minimum (difftap.2)

and Magic exits with status 1.

## Layout

| Folder | Contents |
|---|---|
| `modmatch/` | the package: design rules, patterns, drawing core, generators, views |
| `cells/` | one file for each reference cell |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest suites |
| `views/` | committed symbols and netlists of the reference cells |
| `doc/` | design review |

Every design-rule value the generators use is in `modmatch/rules.tcl` under the kit's rule name.

## Sign-off files

The specification tables in `signoff/` are copies of the locked ones and are never edited. They were copied with

    rsync -rl --exclude pending ../shared/lock/ .

`signoff/pending` started as the locked list. A row is dropped the first time nothing under it fails, and the sign-off itself refuses a row under which nothing fails.
