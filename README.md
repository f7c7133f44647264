# slatik

slatik is a Python library of layout primitives for the low-voltage CMOS devices of IHP SG13G2 (sg13_lv_nmos, sg13_lv_pmos), drawn with klayout.db around the kit's SG13_dev PCells, and the analog blocks built from them. The first block is an inductorless tunable LNA for 1.80 to 1.88 GHz and 2.40 to 2.48 GHz; the next release adds a 3-bit flash ADC for the receiver's RSSI detector.

This release holds the primitive library and its catalogue, the block assembly that places primitives and routes between them, and the LNA's schematic with its benches. The LNA's schematic is split into its signal path, lna_core, and its bias, lna_bias. lna_core is laid out (layout/lna.py) and passes DRC and LVS in its sign-off, but with its extracted netlist in the LNA every radio-frequency row misses, so it is to be redrawn. lna_bias and the top cell are not drawn yet, so the LNA's rows are still held on the schematic. There NF misses at 85 C and, over the mismatch samples, in band 1, and S21 misses in band 2 at one crossing of the operating range (doc/lna.rst).

| Primitive | Function | Contents |
|---|---|---|
| device | `slatik.layout.device.device` | one MOSFET of nf fingers from the kit's nmos or pmos PCell, gate contacted at both finger ends and joined by Metal1 buses and Metal3 risers with a row of vias at every bus, source and drain strapped on Metal2, optional dummy fingers tied to the bulk net |
| guard ring | `slatik.layout.ring.guard_ring` | a closed ptap ring (p+ in the substrate) or ntap ring (n+ in NWell), Metal1 over the whole ring, contacts on every side, sized to enclose a given box |
| pair | `slatik.layout.pair.pair` | two devices A and B interdigitated ABBA in units of an even number of fingers, drains of equal strips, dummies at both ends on the source, gate buses brought out on the same side at equal length, a source strap symmetric about the centre line, inside its ring |
| mirror | `slatik.layout.mirror.mirror` | a diode-connected reference and a whole-number ratio of output units in one row, the reference in the centre, dummies at both ends, inside its ring |
| resistor array | `slatik.layout.resistor.resistor_array` | rppd units of one size in a row with dummy units at both ends, joined in series, in parallel or as a ladder with every tap brought out, inside a ptap ring |
| capacitor | `slatik.layout.capacitor.capacitor` | a MIM capacitor from the kit's cmim PCell, in equal units where one would exceed the kit's largest, its plates brought out on TopMetal1 and Metal5 |

Every primitive takes a `klayout.db.Layout` and its parameters in um, creates one cell and returns it with typed terminals (net, layer and box), its guard ring and its outline. `slatik.layout.block.Block` places primitive cells at the kit's spacings, with guard rings on one bulk abutting, and draws routes, via arrays, rails and pin labels that it checks for clearance against every other net. Rule values are read at run time from the kit's `sg13g2_tech.json` and layer numbers from its `sg13g2.lyp`. The primitives, their parameters and the catalogue are described in doc/primitives.rst.

## Set-up on a fresh machine

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic, Netgen, ngspice and the sign-off command `signoff`. Python packages are installed into `build/venv` from requirements.txt.

    make          # builds every layout and netlist and runs the sign-off of the catalogue and the LNA
    make test     # runs pytest, the guard-ring, loop-margin and saturation-margin checks, a three-trial run of the
                  # corner optimiser and every signoff run that CI runs

CI runs `.ci/run`, which installs what it uses and then calls `make test`. `make review` runs the study decks of the design review (doc/design_review.rst) outside CI, `make lna-op` prints the LNA's operating point at tt and `make lna-tune` the peak of its gain at each BAND setting at the five corners (doc/lna.rst), `make noise-table` prints the noise model beside ngspice's noise of each part at tt and ss_hot_low, and `make noise-contributions` the noise figure with Rf shorted and without the M10 and M11 branch (doc/noise_model.rst). `make layout-study` runs the LNA's benches with lna_core's extracted netlist beside the schematic and prints its capacitance at X, Y and Z and its area, and `make layout-speed` the same benches with ngspice's KLU solver and a capacitance-only extraction (doc/lna.rst, section Layout of lna_core); both take hours. `make sizing` runs the corner optimiser's two studies, over the five corners and at tt alone, and prints each chosen point's figures at every corner (doc/sizing.rst); it takes about half an hour on 8 cores.

## Sign-off

`signoff` is a tool that the project needs; it is installed on the machine and is not part of this repository. Its configuration for the catalogue is signoff/primitives.toml, which includes the locked specification signoff/primitives.limits.toml, and for the LNA signoff/lna.toml, which includes signoff/lna.limits.toml. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with its reason. That list also names every cell, row and fault of the specification that is not built yet. No release is cut while it holds a row.

## Repository

| Path | Contents |
|---|---|
| slatik/layout/ | primitives, the finger-row builder they share, the kit's rules in one record and the block assembly |
| slatik/netlist.py | reader for the subcircuits in cells/ |
| slatik/ngspice.py | ngspice in batch mode on one deck in its run folder, used by the sizing tools and the loop-margin check |
| slatik/feed.py | DC resistance of a gate feed in an extracted netlist, used by the RF tests |
| slatik/sizing/ | the LNA's noise model at the analysis frequency, the reader of its operating point from ngspice and the noise study (doc/noise_model.rst), the sweep of its tuning by BAND (doc/lna.rst), and the corner optimiser with its batch ngspice runner (doc/sizing.rst) |
| sizing/ | the settings and knobs of the corner optimiser's studies |
| slatik/bench/ | post-processing of the LNA's enable, kick and p1db benches, run by signoff after each run of the deck |
| slatik/check/ | the guard-ring check of the layout (`make rings`), the LNA's loop-margin check (`make loop-margin`) and its saturation-margin check (`make saturation-margin`), which holds Vds - Vdsat of every signal-path device to 50 mV at the five corners and both BAND settings on the schematic |
| cells/ | schematics, one subcircuit a cell, and the source of the device sizes; cells/lna.spice is the LNA, whose signal-path sizes were written by the corner optimiser (doc/sizing.rst) |
| layout/catalogue.py | builds each catalogue cell from its schematic into build/gds/ |
| layout/lna.py | draws lna_core from the sizes in cells/lna.spice into build/gds/lna_core.gds (`make layout`) |
| layout/render.py | renders the catalogue cells into the pictures of doc/img/ (`make pictures`) |
| benches/ | ngspice decks of the RF benches, of the passive cells' values and of the LNA (lna_sp, lna_noise, lna_supply, lna_enable, lna_kick, lna_p1db) |
| signoff/ | sign-off configuration, the copied limits files and the pending list |
| tests/ | pytest suites; tests/cases/ for inputs the project writes, tests/fixtures/ for files from elsewhere, tests/faults/ for the planted faults of signoff/lna.toml |
| doc/ | the primitive manual, the LNA description, the noise model and the design review |
