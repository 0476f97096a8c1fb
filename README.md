# kisa-gmid

kisa-gmid is a gm/ID sizing tool for nanowatt readout amplifiers on the SKY130 1.8 V devices nfet_01v8 and pfet_01v8.
Its first block is the capacitively coupled low-noise amplifier (LNA) of the high-voltage-biased MEMS accelerometer described in "An Ultralow-Power Triaxial MEMS Accelerometer With High-Voltage Biasing and Electrostatic Mismatch Compensation".
The tool counts only when an LNA that it sized is laid out, clean in DRC and LVS, and within its specification after extraction over corners and mismatch.

The tool sizes the whole LNA from the specification and the device tables, and the xschem schematic of the LNA takes every size from the sizing's output.
Its benches measure every row of the specification on the schematic at every corner and over 30 mismatch samples, and PSRR and THD over 100.
The pseudo-resistor cells, the input pair and the capacitor array are laid out from the project's own primitives.
The layout of the whole LNA comes later.

## Set-up

On a fresh machine with the tools below, two commands do everything.

| Command | What it does |
|---|---|
| `make` | installs the Python package, sizes the LNA, netlists every schematic, draws every layout, then runs `signoff run signoff/lna.toml` |
| `make tables` | sweeps both devices at every corner into gm/ID tables and plots them |
| `make pseudores` | runs the pseudo-resistor study at every corner |
| `make size` | sizes the LNA from the specification, the tables and the pseudo-resistor study into build/sizing |
| `make tables-check` | checks the built tables against separate ngspice runs |
| `make test` | installs the package, builds the tables, the study, the sizing, the netlists, the layouts and the extracted capacitor array, then runs pytest |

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
| build/sizing/lna.sizes.json | the sizing's output, of which design/lna.sizes.json is the committed copy |
| build/sizing/report.md | the sizing report: currents, headroom, devices, poles and the noise budget at every corner |
| build/signoff/lna/ | the sign-off report and the logs of every tool |

The netlists and layouts read design/lna.sizes.json, which `kisa-gmid size` writes as build/sizing/lna.sizes.json and which is committed.
The sign-off compares the committed copy with the one just built, so copy the new file into design/ after a change of the sizing.
`make SIZES=path/to/sizes.json` draws and netlists from another file.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| lna | VDD VSS INP INN OUTP OUTN IREF | the whole LNA, schematic only: lna_ota, lna_cmfb, lna_bias, lna_vcm and the four cells below |
| lna_open | VDD VSS INP INN OUTP OUTN IREF GP GN OTA_GP OTA_GN CMC OTA_CMC | lna with the OTA's gates and its CMC pin on ports of their own, for the loop benches, schematic only |
| lna_input_pair | GP GN DP DN S VSS | two pfet_01v8 of 4.5 um fingers as the sizes give them, ABBA common centroid in two rows with dummies, n-well tied to the common source S, n+ ring at S and p+ guard ring at VSS |
| lna_cap_array | INP INN GP GN OUTP OUTN VSS | 50 fF cap_mim_m3_1 units, Cin of 40 units and Cf of one unit on each side, common centroid, with a ring of dummy units at VSS |
| lna_pseudores | PA PB NA NB G W VSS | the feedback pair, two stacks of two gate-biased pfet_01v8 elements of 0.42/4 um, gates on G, each element in its own n-well tied to W, p+ guard ring at VSS |
| lna_input_res | PA PB NA NB VSS | the input pair, two stacks of four diode-connected pfet_01v8 elements of 0.42/4 um, each element in its own n-well tied to VSS, p+ guard ring at VSS |

GP and GN are the OTA input gates, the virtual grounds of the amplifier.
In lna the feedback stacks and the CMFB sense stacks have their wells on VCM and their gates on VPR and VPS, and the input stacks hold INP and INN at VSS.
MIM top plates face GP and GN, and bottom plates face the driven nodes.
IREF takes 1 nA from outside, which the op bench supplies from VDD.
Each output must be loaded with at least 1 pF to VSS.
With a lighter load the common-mode loop's margin falls under the specification's 55°, and with no load the common-mode loop oscillates.

## Sign-off status

`signoff run signoff/lna.toml` ends SIGNOFF OPEN while signoff/pending holds a row.
`signoff run signoff/lna.toml -D thd=benches/thd_long.sp` runs the THD bench's long form, which is kept out of CI.
Each row names an item that is not met or not built yet, with its reason.
CI prints the list after every run.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | faults found in the plan, their fixes and what covers each |
| doc/tables.rst | the gm/ID tables, their grid and conventions, and the lookup |
| doc/pseudores.rst | the pseudo-resistor study and the path chosen for the LNA |
| doc/sizing.rst | the LNA sizing, its device model and its report |
| doc/benches.rst | the benches, their methods and their figures on the schematic |
| studies/thd_long/results.md | the THD bench's short and long forms, compared, and the cause of THD at 100 °C |
| studies/prbias/results.md | the VPR generator of the feedback stacks' gates, with the decks behind each figure |
| studies/pseudores/results.md | every path of the pseudo-resistor study at every corner, as its command writes them |
| studies/pseudores_shift/results.md | the DC shift of the OTA input under a 0.2 V swing, with the decks behind each figure |
| studies/second_review/results.md | runs of the second review's cases, with the deck behind each figure |
