# orrery-rfcells

orrery-rfcells is a library of SKY130 1.8 V analog and RF layout primitives, drawn by Magic Tcl generators: MOS finger arrays, p-tap and n-well rings, and (as they are built) common-centroid pairs, cascode mirrors, binary switch slices, poly-resistor strings and MiM arrays. The radio blocks built from them follow, first a duty-cycled 0.8 to 1.0 GHz resistive-feedback LNA and then the LO synthesizer's charge pump.

Every cell has four views, committed under views/: a Magic layout (.mag), a SPICE subcircuit with kit device names, a LEF abstract and an xschem symbol. GDS is built from the .mag and never committed.

To place a cell in an xschem schematic, add views/sym to `XSCHEM_LIBRARY_PATH` (or place the symbol by its path). Each symbol's `spice_sym_def` includes the cell's own SPICE view from views/spice when the netlist is written, so a netlisted schematic holds the cell's devices and not an empty subcircuit.

## Set-up

On a fresh Debian machine with the tools of the chip image (Magic, Netgen, KLayout, ngspice with its d_cosim code model and Verilator script, Icarus Verilog, Verilator, the sky130A PDK under `$PDK_ROOT`) and the `signoff` command:

    git clone <this repository> main && cp -r <shared> shared
    cd main && bash .ci/run

`.ci/run` installs what the tests use and then runs `make test`.

## Building

| Command | What it does |
|---|---|
| `make` | draws every catalogue cell into build/ (mag, spice, lef, sym), writes the LNA's schematic views beside them, draws the LNA layout (blocks/lna/layout.tcl: build/mag/lna.mag, build/lef/lna.lef and the list of its rings, build/mag/lna.rings), writes build/gds/CELL.gds for every .mag, and compiles the mode and wake sequencer (blocks/lna/rtl/sequencer.v) for d_cosim with ngspice's Verilator script (build/rtl/sequencer.so) and with Icarus (build/rtl/sequencer.vvp) for the wake bench |
| `make views` | copies the built views over views/, the LNA's .mag and LEF among them, to be committed after a generator change |
| `make lna` | writes the LNA's SPICE view, xschem symbol and viewing schematic (views/spice/lna.spice, views/sym/lna.sym, blocks/lna/lna.sch) from blocks/lna/lna.sizing |
| `make sizing` | reruns the LNA sizing (blocks/lna/sizing.tcl): blocks/lna/lna.sizing from the point it holds, and the nodal model's report on it in build/lna/sizing_report.txt; `tclsh blocks/lna/sizing.tcl --sweep FILE` reports the model's own pick instead and writes no sizing |
| `make lna-state` | the LNA's DC state after a long power-down (benches/lna_pd_state.ic); the wake bench reaches the same state from its own operating point with every enable low |
| `make couplings` | extracts one 8-finger row of each LNA array kind with `signoff extract` and writes the couplings inside it to blocks/lna/array_couplings.txt, which the allowance wrapper scales by each device's rows |
| `make allowance` | the ac, noise, op and wake benches on the LNA schematic with the wiring allowance (build/lna/lna_allowance.spice) at the eleven corners and the crossings, and the HG current over 30 mismatch samples at tt, held to the schematic's margins in build/lna/allowance.txt (a missed margin fails the run only with `tclsh blocks/lna/allowance.tcl --strict`) |
| `make parasitics` | the wiring capacitance of g, rf_in, rf_out, each x and sp net and the Mn sources to every other net, and their feed resistances, from the netlist that signoff/lna.toml extracts, against the wiring allowance and the array couplings, worst first, in build/lna/parasitics.txt (blocks/lna/parasitics.py, which needs numpy) |
| `make crossings` | the ac and noise benches on the layout's extraction at the five corner crossings (blocks/lna/crossings.toml, through `signoff sim`) |
| `make layout-png` | draws the LNA layout in build/lna/lna_layout.png with the kit's KLayout layer colours (`PYTHON_EXE` must have the klayout module) |
| `make wake-plot` | runs the wake bench at tt and at the corner CORNER (sf_hot unless given, as in `make wake-plot CORNER=ss_cold`) and plots the gain of rf_out per RF cycle against the .ac gain and its 1 dB window, with pb, g, bias_en and slice_en, in build/lna/wake_tt.png and build/lna/wake_CORNER.png. It needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install |
| `make charact` | the device tables of the LNA sizing (nfet_01v8 and pfet_01v8 per um against current density, every corner of signoff/lna.limits.toml) and the passives, junctions and switches per corner and crossing, in build/charact/ |
| `make tests` | builds the device tables, then the project's own tests (tests/run), last line "N passed, N failed" |
| `make check-layout` | the ring, pin-grid and centroid checks (lib/checks/) on every built catalogue cell, then the ring check on every ring that build/mag/lna.rings lists (the outer ring and each group's, with every MOS device inside a group ring of its type) and the pin-grid check on the LNA, with every pin at the cell's edge |
| `make test` | `make`, the tests, the layout checks, then `signoff run` on signoff/primitives.toml and signoff/lna.toml, the parasitic report, `signoff run` on signoff/lna_schematic.toml, and `signoff sim` of the wake bench of signoff/lna_extracted.toml at sf_hot and ff_hot, printing the wall time of each stage (`stage NAME: N s`) |
| `make signoff-extracted` | `signoff run signoff/lna_extracted.toml`: every row of the LNA on the "rc" extraction of its layout at the eleven corners, the wake bench among them, and the spec faults on the extraction, which takes longer than CI allows |

The cells are listed in catalogue/primitives.tcl, one entry per cell with its generator and parameters. Each parameter dict is checked before anything is drawn, and a bad key stops the build with a message that names it. Widths and lengths must lie within the kit's model bins, and no cell may exceed 1000 um on a side (the Parameter bounds section of Primitive library).

Three layout checks of the project's own run in Magic on the saved .mag of every cell, because extraction and LVS cannot see what they prove. The ring check proves that each ring asked for by a cell's parameters is closed in its tap, li and met1, encloses every device, and has tap contacts no farther apart than the ring pitch of lib/rules.tcl (0.40 um). Tap columns inside the ring are allowed and are not counted as ring contacts. The pin-grid check proves that every port label is centred on the sky130hd routing track of its layer (met1 to met4). The centroid check extracts each pair and mirror with Magic and proves that the gate-area centroids of a pair's two devices coincide within one grid step, and that every row of a mirror has dummies at both ends. For a resistor string it ties each extracted res_high_po_0p35 to its drawn body and proves that the segments at both ends of every row have both ends on b. Each check prints one line per cell and a count, and fails on a missing or unreadable .mag.

The common-centroid pair, the cascode mirror and the switch slices place MOS arrays as islands and flatten the result, so every saved cell is flat.

| Generator | Ports | Layout |
|---|---|---|
| cc_pair | da db ga gb s b | ABBA islands of half the fingers each, abutting on shared tap columns; the sources join below the row, drains and gates of A and B on separate lines |
| cascode_mirror | iin iout s b (plain), iin iout vcas s b (wide) | mirror devices M1 and M2 in the lower row, cascodes M3 and M4 over them; plain: M1 and M3 are diodes; wide: M1 and M2 take their gate from iin, the cascodes from vcas; ratio is output over input fingers |
| switch_slices | d g s en0.. x0.. b | per slice k a switch of switch_fingers x weight from rail s to node xk (gate enk) and a device of fingers x weight from xk to the shared drain d (gate g); pfet devices give the header form of the LNA slices |
| mim_array | top bot, and b with a ptap ring | cap_mim_m3_1 units of w x l um in multiplier rows and fingers columns; bot is the met3 sheet under every unit (pin on met3), top the met4 plates joined across the gaps (pin on met4 above the array); with dummies 1 a ring of dummy units whose top and bottom plates are both tied to bot; in a block the bottom plate goes to the noisier or lower-impedance node |
| res_string | r0 r1 .. rN b (series), r0 r1 b (parallel) | res_high_po_0p35 segments side by side at 0.83 um, dummies at both ends with both heads on b, the bodies on the substrate (b) inside a p-tap ring or between two tap columns; series: a serpentine joined on met1 with every joint a tap, r0 and rN at its ends; parallel: all bottom heads on r0 and all top heads on r1 |

The cells of the catalogue, their extracted figures and the resistor and MiM values at the R and C corners are in doc/primitives.rst.

## Sign-off

The project needs the `signoff` command, which runs DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the LEF check, the rebuilt-view comparison and the benches of signoff/primitives.toml and the LNA's configurations. The LNA has three, all of the locked signoff/lna.limits.toml. signoff/lna.toml (name lna-layout) holds the built layout to DRC, LVS with device sizes, its "rc" extraction, its LEF and the rebuilt views, measures every row but wake on that extraction at the eleven corners, and plants the two LVS faults as patches of blocks/lna/layout.tcl. signoff/lna_schematic.toml (lna-schematic) holds the schematic (views/spice/lna.spice) to the rows through the op, pd, ac, noise and wake benches (benches/op.sp, pd.sp, ac.sp, noise.sp, and wake.sp with its settling script benches/settle.py), and plants the spec faults as patches of blocks/lna/lna.sizing (tests/faults/). signoff/lna_extracted.toml (lna-extracted) adds the wake bench and the spec faults on the extraction. One wake run on the extraction takes about 12 minutes, so the eleven corners run outside CI (`make signoff-extracted`), and CI runs the two slowest with `signoff sim`, which fails when the row misses; the figures are in doc/lna.rst and signoff/pending. The LNA decks but noise set `.option klu`, which solves the extracted netlist several times faster than Sparse with the same figures; ngspice 45 does not run .noise under KLU. The schematic with the layout's wiring allowance is run apart from signoff by `make allowance`, whose configuration blocks/lna/allowance.toml adds the corner crossings. The LNA is described in doc/lna.rst. Signoff's last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and `SIGNOFF FAIL` fails `make test`.

The limits and the pending list are locked. signoff/*.limits.toml are copies of the locked files, refreshed with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root.

## Reading signoff/pending

signoff/pending lists what is not met or not built yet, one row each: a key and the reason. The key is `NAME:CHECK` or `NAME:CHECK:ITEM` for a signoff item (for example `primitives:spec:mirror_ratio`, a bench still to be written), or `open:PART:ITEM` for a part of the plan not built yet. A reason that starts with `tool:` marks an item that the signoff command itself can't judge, with the project's own stand-in check named. The list is printed at the end of every CI run, and no release is cut while it holds a row.
