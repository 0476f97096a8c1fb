# kisa-gmid

kisa-gmid is a gm/ID sizing tool for nanowatt readout amplifiers on the SKY130 1.8 V devices nfet_01v8 and pfet_01v8.
Its first block is the capacitively coupled low-noise amplifier (LNA) of the high-voltage-biased MEMS accelerometer described in "An Ultralow-Power Triaxial MEMS Accelerometer With High-Voltage Biasing and Electrostatic Mismatch Compensation".
The tool counts only when an LNA that it sized is laid out, clean in DRC and LVS, and within its specification after extraction over corners and mismatch.

The first three LNA cells are built, from the project's own layout primitives and at the nominal sizes of the plan.
The gm/ID tables of both devices and the pseudo-resistor study are built too.
The sizing, the whole LNA and its benches come later.

## Set-up

On a fresh machine with the tools below, two commands do everything.

| Command | What it does |
|---|---|
| `make` | installs the Python package, netlists every schematic, draws every layout, then runs `signoff run signoff/lna.toml` |
| `make tables` | sweeps both devices at every corner into gm/ID tables and plots them |
| `make pseudores` | runs the pseudo-resistor study at every corner |
| `make tables-check` | checks the built tables against separate ngspice runs |
| `make test` | installs the package, builds the netlists, layouts, the extracted capacitor array and the tables, then runs pytest |

The project needs these tools on the path, with the SKY130 PDK (sky130A) under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification; only SIGNOFF PASS on its last line is signed off |
| xschem | schematics, netlisted in batch mode |
| ngspice 45 | simulation with the kit's combined models |
| Magic 8.3 and netgen | extraction and LVS, called by `signoff` |
| KLayout | the `klayout.db` Python module draws every layout; the kit's KLayout DRC deck is run by `signoff` |

The Python package needs Python 3.11 and installs numpy, scipy, sympy, lcapy, spicelib, klayout and matplotlib from PyPI, with pytest for the tests.
Every package that the plan names is served there, so none is replaced.

## Outputs

| Path | Contents |
|---|---|
| build/netlist/CELL.spice | xschem netlist of each cell, with sizes from the sizes file |
| build/gds/CELL.gds | layout of each cell |
| build/extracted/lna_cap_array.spice | extracted capacitor array, for the capacitance hand check |
| build/tables/DEVICE_CORNER.npz | gm/ID table of nfet_01v8 or pfet_01v8 at one corner |
| build/plots/*.png | gm/ID, gm/gds, fT and flicker plots of the tables at tt |
| build/pseudores/pseudores.json | the pseudo-resistor study, every path at every corner |
| build/signoff/lna/ | the sign-off report and the logs of every tool |

The sizes come from design/lna.nominal.json, the nominal sizing table of the plan.
`make SIZES=path/to/sizes.json` draws and netlists from another file, as the sizing step will.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| lna_input_pair | GP GN DP DN S VSS | two pfet_01v8 of 180/0.5 um as 40 fingers each, ABBA common centroid in two rows with dummies, n-well tied to the common source S, n+ ring at S and p+ guard ring at VSS |
| lna_cap_array | INP INN GP GN OUTP OUTN VSS | 50 fF cap_mim_m3_1 units, Cin of 40 units and Cf of one unit on each side, common centroid, with a ring of dummy units at VSS |
| lna_pseudores | PA PB NA NB VSS | two matched four-element pfet_01v8 stacks of 0.42/4 um, each element in its own n-well, p+ guard ring at VSS |

GP and GN are the OTA input gates, the virtual grounds of the amplifier.
The pseudo-resistor study chose a different feedback path from the one that lna_pseudores draws, so that cell is redrawn with the LNA schematic.
MIM top plates face GP and GN, and bottom plates face the driven nodes.

## Sign-off status

`signoff run signoff/lna.toml` ends SIGNOFF OPEN while signoff/pending holds a row.
Each row names an item that is not met or not built yet, with its reason.
CI prints the list after every run.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and what covers each |
| doc/tables.rst | the gm/ID tables, their grid and conventions, and the lookup |
| doc/pseudores.rst | the pseudo-resistor study and the path chosen for the LNA |
| studies/pseudores/results.md | every path of the pseudo-resistor study at every corner, as its command writes them |
| studies/pseudores_shift/results.md | the DC shift of the OTA input under a 0.2 V swing, with the decks behind each figure |
| studies/second_review/results.md | runs of the second review's cases, with the deck behind each figure |
