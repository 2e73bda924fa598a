# orrery-rfcells

orrery-rfcells is a library of SKY130 1.8 V analog and RF layout primitives, drawn by Magic Tcl generators: MOS finger arrays, p-tap and n-well rings, and (as they are built) common-centroid pairs, cascode mirrors, binary switch slices, poly-resistor strings and MiM arrays. The radio blocks built from them follow, first a duty-cycled 0.8 to 1.0 GHz resistive-feedback LNA and then the LO synthesizer's charge pump.

Every cell has four views, committed under views/: a Magic layout (.mag), a SPICE subcircuit with kit device names, a LEF abstract and an xschem symbol. GDS is built from the .mag and never committed.

To place a cell in an xschem schematic, add views/sym to `XSCHEM_LIBRARY_PATH` (or place the symbol by its path). Each symbol's `spice_sym_def` includes the cell's own SPICE view from views/spice when the netlist is written, so a netlisted schematic holds the cell's devices and not an empty subcircuit.

## Set-up

On a fresh Debian machine with the tools of the chip image (Magic, Netgen, KLayout, ngspice, the sky130A PDK under `$PDK_ROOT`) and the `signoff` command:

    git clone <this repository> main && cp -r <shared> shared
    cd main && bash .ci/run

`.ci/run` installs what the tests use and then runs `make test`.

## Building

| Command | What it does |
|---|---|
| `make` | draws every catalogue cell into build/ (mag, spice, lef, sym) and writes build/gds/CELL.gds |
| `make views` | copies the built views over views/, to be committed after a generator change |
| `make tests` | the project's own tests (tests/run), last line "N passed, N failed" |
| `make check-layout` | the ring check (lib/checks/ring.tcl) and the pin-grid check (lib/checks/grid.tcl) on every built cell |
| `make test` | `make`, the tests, the layout checks, then `signoff run signoff/primitives.toml` |

The cells are listed in catalogue/primitives.tcl, one entry per cell with its generator and parameters. Each parameter dict is checked before anything is drawn, and a bad key stops the build with a message that names it.

Three layout checks of the project's own run in Magic on the saved .mag of every cell, because extraction and LVS cannot see what they prove. The ring check proves that each ring asked for by a cell's parameters is closed in its tap, li and met1, encloses every device, and has tap contacts no farther apart than the ring pitch of lib/rules.tcl (0.40 um). Tap columns inside the ring are allowed and are not counted as ring contacts. The pin-grid check proves that every port label is centred on the sky130hd routing track of its layer (met1 to met4). The centroid check extracts each pair and mirror with Magic and proves that the gate-area centroids of a pair's two devices coincide within one grid step, and that every row of a mirror has dummies at both ends. Each check prints one line per cell and a count, and fails on a missing or unreadable .mag.

The common-centroid pair, the cascode mirror and the switch slices place MOS arrays as islands and flatten the result, so every saved cell is flat.

| Generator | Ports | Layout |
|---|---|---|
| cc_pair | da db ga gb s b | ABBA islands of half the fingers each, abutting on shared tap columns; the sources join below the row, drains and gates of A and B on separate lines |
| cascode_mirror | iin iout s b (plain), iin iout vcas s b (wide) | mirror devices M1 and M2 in the lower row, cascodes M3 and M4 over them; plain: M1 and M3 are diodes; wide: M1 and M2 take their gate from iin, the cascodes from vcas; ratio is output over input fingers |
| switch_slices | d g s en0.. x0.. b | per slice k a switch of switch_fingers x weight from rail s to node xk (gate enk) and a device of fingers x weight from xk to the shared drain d (gate g); pfet devices give the header form of the LNA slices |
| mim_array | top bot, and b with a ptap ring | cap_mim_m3_1 units of w x l um in multiplier rows and fingers columns; bot is the met3 sheet under every unit (pin on met3), top the met4 plates joined across the gaps (pin on met4 above the array); with dummies 1 a ring of dummy units whose top and bottom plates are both tied to bot; in a block the bottom plate goes to the noisier or lower-impedance node |

The MiM arrays are drawn as one met3 bottom plate under all units, which keeps its capacitance to the substrate on bot, where a block's low-impedance node carries it. Each unit's capm contact and met4 plate cover the middle three fifths of its sides, not the whole unit as the kit's device procedure draws it. Magic counts met4 over the capm as met4-to-met3 overlap although the capm shields it, and with the full contact every extracted netlist holding an array would carry about 4 % of capacitance that is not there. The catalogue arrays use 11 x 11 um units of 248.645 fF each by the kit model at tt, ss and ff alike.

| Cell | Units | Dummies, ring | Model (pF) | Extracted at tt (pF) |
|---|---|---|---|---|
| mim_1p | 2 x 2 | none | 0.995 | 1.021 |
| mim_1p_d | 2 x 2 | ring of 12, ptap | 0.995 | 1.025 |
| mim_3p | 4 x 3 | none | 2.984 | 3.067 |
| mim_3p_d | 4 x 3 | ring of 18, ptap | 2.984 | 3.072 |
| mim_10p | 8 x 5 | none | 9.946 | 10.235 |
| mim_10p_d | 8 x 5 | ring of 30, ptap | 9.946 | 10.241 |

The extracted values are from benches/mim.sp in the signoff run of 2026-12-22, which gave the same figures at ss_hot and ff_cold because no corner of signoff/primitives.limits.toml moves the capacitor parameters. The difference from the model is Magic's remaining met4-to-met3 overlap under the smaller plates and the wiring. With the kit's full contact, 2 x 2 and 7 x 7 arrays of 10 um units came out 4.7 to 5.7 % over the model (Magic ext2spice runs of 2026-12-22). Arrays are extracted with capacitance only ("c", the library default), which also keeps Magic's resistance extraction of large arrays out of the run.

## Sign-off

The project needs the `signoff` command, which runs DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the LEF check, the rebuilt-view comparison and the benches of signoff/primitives.toml. Its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` fails `make test`.

The limits and the pending list are locked. signoff/*.limits.toml are copies of the locked files, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

## Reading signoff/pending

signoff/pending lists what is not met or not built yet, one row each: a key and the reason. The key is `NAME:CHECK` or `NAME:CHECK:ITEM` for a signoff item (for example `primitives:spec:mirror_ratio`, a bench still to be written), or `open:PART:ITEM` for a part of the plan not built yet. A reason that starts with `tool:` marks an item that the signoff command itself can't judge, with the project's own stand-in check named. The list is printed at the end of every CI run, and no release is cut while it holds a row.
