Pseudo-resistor study
=====================

The LNA has four pseudo-resistor paths.
Two feedback paths lie in parallel with Cf from each OTA output to its OTA input and set the DC level of the input.
Two input paths hold each proof mass at VSS.
The far end of a feedback path sits at VCM, 0.72 V, and its near end is a high-impedance node whose DC level the path itself sets.
The far end of an input path sits at VSS.
The plan refers a noise current on an OTA input to VIN through Cseries = 0.4 pF and one on a proof mass through Cs = 0.5 pF.

The study answers what these paths are in the kit's models: their conductance, the DC level that they give their node, whether a feedback path carries DC from the output to the input, how much noise the kit gives them, and what that noise is on VIN.
The device tables are described in "Device tables".

Candidates
----------

Every path is a series stack of identical elements 0.42 µm wide.
Element k lies between nodes k-1 and k, and the elements of the first half have their source on the node toward the fixed end, as lna_pseudores draws them.
Every drain and source has AD = AS = 0.29 W and PD = PS = 2 (W + 0.29), with 0.29 µm the outer diffusion of a lone finger.
A well on a node that is not fixed carries the kit's n-well diode, sky130_fd_pr__model__parasitic__diode_pd2nw, with the drawn area and perimeter of one element.

.. list-table:: Candidates
   :header-rows: 1
   :widths: 25 75

   * - Choice
     - Values
   * - Element
     - pfet_01v8 and nfet_01v8, 0.42 µm wide
   * - Length
     - 1, 4 and 10 µm
   * - Elements in series
     - 2, 4, 6 and 8
   * - Connection
     - diode-connected, gate on source; off, pfet gate at VDD and nfet gate at VSS; gate-biased, pfet gate held vsg = 0.15 V to 0.35 V below VCM in steps of 0.05 V
   * - pfet well ties
     - element, each well on its element's source node as first drawn; fixed, every well on the fixed node, VCM for a feedback path and VSS for an input path
   * - nfet body
     - substrate, VSS

The feedback pfet paths with element ties run at 4 µm only, and the gate-biased paths are feedback pfet paths at 4 µm with fixed wells and 2, 4 or 8 elements, 143 paths in all.
The gate-biased paths hold their gate at one voltage per path at every corner, and no bias cell or replica drives it in this study.

Running the study
-----------------

``make pseudores`` or ``kisa-gmid pseudores --out build/pseudores`` runs every candidate at the five locked corners and writes build/pseudores/pseudores.json and the tables of this document as build/pseudores/tables.md.
``--report-only`` reads the table again without running ngspice.
The full study took 137 s in 55 ngspice runs with two workers held to two of this machine's eight cores by ``taskset -c 0,1``.

All paths of one corner share one deck as independent subcircuits.
The conductance G is the real part of I/V at the node, driven by an AC current far below every pole.
The DC transfer is the real part of v(node)/v(end) at the same frequency with the end driven and the node floating, so that it is 1 for a path that carries all of the output's DC to its node and 0 for one that carries none.
The node carries Cref = 1 pF, and the noise output is the sum of all nodes through unity VCVS elements, so that one noise analysis gives each path's density from its own devices' contributions.
The kit's current density is the voltage density times the node's measured admittance squared.
The figure on VIN from the kit integrates that density over 5 Hz to 200 Hz through C, and the figure from 4kT G is 4kT G (1/5 Hz - 1/200 Hz) / (4π² C²).
A deck that does not converge is split until each failing path stands alone, and such a path is entered as not solved with the log line that failed it.

Results
-------

The figures below come from ``python3 -m kisa_gmid.pseudores --out build/pseudores``, the command of ``make pseudores``.
A run of .ci/run on a fresh clone gave the same table to the last digit.
The document "Pseudo-resistor study runs" holds every path at every corner.

No path holds 56 TΩ at ss_hot or ff_hot.
None of the 143 paths reaches it at either hot corner.
The best that the plan allows is 43.7 GΩ at both, the node's own p+ diffusion of 0.122 µm² and 1.42 µm, 1280 times short, and a feedback path that carries DC can only add conductance to it.
This is the first recorded attempt on the noise row at the hot corners.

.. list-table:: Greatest resistance at each corner among the paths that the plan allows
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Feedback, without asking for DC transfer
     - Input
   * - tt
     - 63.5 TΩ
     - 63.5 TΩ
   * - ss_cold
     - 2.34 PΩ
     - 2.34 PΩ
   * - ss_hot
     - 43.7 GΩ
     - 43.7 GΩ
   * - ff_cold
     - 2.34 PΩ
     - 2.34 PΩ
   * - ff_hot
     - 43.7 GΩ
     - 43.7 GΩ

The plan allows no n-well on an OTA input or a proof mass, and the study adds that a path must keep its node within 50 mV of its fixed end.
Without that rule the best feedback path at ff_hot is an nfet stack of 158 GΩ that pulls the OTA input to 0.26 V.

DC transfer
~~~~~~~~~~~

With the wells on VCM, a diode-connected or off stack carries no DC from the OTA output to the OTA input.
An element's channel at zero bias is far weaker than the diffusions that tie each of its nodes to VCM, so the OTA input rests at VCM through its own diffusion and the output does not reach it.
The resistance in the table above is that diffusion, not a path to the output.

.. list-table:: DC transfer from the OTA output to the OTA input
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Path
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0.42/4 µm, 4 elements, diode, wells on VCM
     - 1.1e-10
     - 2.4e-10
     - 7.7e-13
     - 2.8e-9
     - 4.1e-12
   * - 0.42/4 µm, 4 elements, diode, wells on the element nodes
     - 1.00
     - not solved
     - 1.8e-7
     - not solved
     - 1.5e-7
   * - 0.42/4 µm, 2 elements, gate 0.3 V below VCM, wells on VCM
     - 0.908
     - 0.968
     - 0.28
     - 0.981
     - 0.38

The stacks as first drawn carry DC at tt and at the cold corners where they converge, but at the hot corners the well diodes pull the OTA input to between 0 V and 0.07 V and the transfer collapses.
Only gate-biased stacks carry DC with their wells on VCM.
At one fixed gate voltage, three of them keep a transfer of 0.1 at every corner, and two elements at vsg = 0.3 V have the greatest resistance of the three.
The limit of 0.1 keeps a 3-sigma OTA input offset of 5 mV below 50 mV at the output.

Chosen paths
~~~~~~~~~~~~

The input paths are the drawn geometry with the plan's well ties, four diode-connected pfet_01v8 elements of 0.42/4 µm with their wells on VSS.
Every pfet input path with its wells on VSS lies within 7% of the best at each corner, because the node's one diffusion sets the figure, so the study does not separate them.
An input path carries no DC, since its junction into a VSS well holds the proof mass at VSS.

.. list-table:: Input path, 4 diode-connected elements of 0.42/4 µm, wells on VSS
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - R
     - DC level (V)
     - VIN from 4kT G (µVrms)
     - VIN from the kit (µVrms)
   * - tt
     - 63.2 TΩ
     - 0.000
     - 2.28
     - 0.000097
   * - ss_cold
     - 2.33 PΩ
     - 0.000
     - 0.358
     - 0.000081
   * - ss_hot
     - 43.7 GΩ
     - 0.000
     - 96.6
     - 0.022
   * - ff_cold
     - 2.31 PΩ
     - 0.000
     - 0.359
     - 0.000078
   * - ff_hot
     - 43.6 GΩ
     - 0.000
     - 96.6
     - 0.033

The feedback paths are two pfet_01v8 elements of 0.42/4 µm in series with their wells on VCM and their gates biased below VCM.
Held at vsg = 0.3 V at every corner they give the figures below.
Under the full output swing this path rectifies, as the section on the DC shift below shows, so it is the best that the study found and not yet a path that meets every row.
The high-pass corner is the DC transfer times G over 2π Cf, with Cf = 50 fF and an ideal OTA.

.. list-table:: Feedback path, 2 elements of 0.42/4 µm, wells on VCM, vsg = 0.3 V
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - R
     - DC transfer
     - DC level (V)
     - VIN from 4kT G (µVrms)
     - High-pass corner (Hz)
   * - tt
     - 2.96 TΩ
     - 0.908
     - 0.720
     - 13.1
     - 0.98
   * - ss_cold
     - 38.2 TΩ
     - 0.968
     - 0.720
     - 3.49
     - 0.081
   * - ss_hot
     - 18.9 GΩ
     - 0.28
     - 0.720
     - 183
     - 47
   * - ff_cold
     - 21.9 TΩ
     - 0.981
     - 0.720
     - 4.61
     - 0.14
   * - ff_hot
     - 15.6 GΩ
     - 0.38
     - 0.720
     - 202
     - 78

One fixed gate voltage cannot serve every corner.
From ff_hot to tt one diffusion rises 1450 times in resistance and an element held at 0.3 V only 105 times, so a channel just strong enough at the hot corners is too strong at tt, where one OTA input alone puts 13.1 µVrms on VIN against the 12 µVrms row.
The gate bias must therefore follow the corner, as a replica in the bias cell of step 3 can make it.
Taking at each corner the most resistive two-element stack that keeps a transfer of 0.1 there gives the following.

.. list-table:: Feedback path with a gate bias that follows the corner
   :header-rows: 1
   :widths: 16 14 16 16 18 20

   * - Corner
     - vsg (V)
     - R
     - DC transfer
     - VIN from 4kT G (µVrms)
     - High-pass corner (Hz)
   * - tt
     - 0.20
     - 26.7 TΩ
     - 0.295
     - 4.37
     - 0.035
   * - ss_cold
     - 0.15
     - 1.39 PΩ
     - 0.125
     - 0.579
     - 0.00029
   * - ss_hot
     - 0.30
     - 18.9 GΩ
     - 0.28
     - 183
     - 47
   * - ff_cold
     - 0.15
     - 1.11 PΩ
     - 0.236
     - 0.649
     - 0.00068
   * - ff_hot
     - 0.25
     - 26.0 GΩ
     - 0.125
     - 156
     - 15

With 4.37 µVrms for each OTA input, 2.28 µVrms for each proof mass and the plan's 8.5 µVrms for the OTA, the total at tt is 11.0 µVrms by hand, inside the 12 µVrms row, against 20.6 µVrms with the fixed 0.3 V bias.
No bench has run either figure.
At the hot corners the high-pass corner lies inside the 5 Hz to 200 Hz band.
The drawn cell lna_pseudores has four diode-connected elements with each well on its source node, and the chosen feedback path needs two elements, a gate terminal and its wells on VCM, so the cell is redrawn with the LNA schematic of step 3.

Noise that the kit gives
------------------------

The kit gives the paths that the plan allows almost no noise.
For the diode-connected and off pfet paths with their wells on the fixed end the kit's current density is at most 1.6e-5 of 4kT G at any corner, and at most 1.2e-7 for the chosen input path.
A bench without the noise-only injectors would therefore report 0.04 µVrms on VIN from one OTA input at ff_hot where 4kT G gives 121 µVrms.
The gate-biased channels fare little better, at 5e-4 to 9e-4 of 4kT G for the chosen feedback path at tt, so the benches need a noise-only injector for those channels too.
Paths whose nodes are pulled away from their fixed end carry current at their operating point, and the kit counts the shot noise 2qI of that current, between 2e-6 and 3.2 times 4kT G.

The noise-only injector of the benches is the subcircuit noise_injector in benches/noise_injector.sp.
A resistor of 1/g sits across a zero-volt source, so it carries no DC current, and a unity current-controlled source copies its noise current onto the node.
Its test puts a capacitor of 1 pF in parallel with a noiseless 1 TΩ and an injector of 1e-12 S, and the integrated noise from 0.1 mHz to 1 kHz is 64.34 µVrms against 64.36 µVrms by hand from kT/C over that band.
An injector of four times the conductance gives four times the density, the noiseless conductance alone gives none, and the injector draws no DC current with its node at 0.72 V.

gmin
----

The plan's gmin of 1e-18 S sits across every junction.
From 1e-18 S to 1e-21 S the conductance of the chosen feedback path moves by -0.001% at tt, -0.005% at ss_cold and 0.000% at ff_hot, and its DC transfer keeps its third digit.
The drawn four-element geometry moves by -0.007% at tt, 0.000% at ff_hot and -0.20% at ss_cold, so no figure depends on gmin.

DC shift under a swing
----------------------

The document "DC shift of the OTA input under a 0.2 V swing" drives the output end of a feedback stack with 0.72 V and 0.2 V at 100 Hz and loads the OTA input with 0.63 pF, for 200 s at tt 27 °C, ff 100 °C and ss 0 °C.

.. list-table:: Shift of the OTA input after 200 s
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stack
     - tt, 27 °C
     - ff, 100 °C
     - ss, 0 °C
   * - four elements, wells on the element nodes
     - -112.7 mV, of which -87.7 mV rectification
     - -717.5 mV, from leakage alone
     - -3.9 mV, still growing
   * - four elements, wells on VCM
     - none resolved, below 2 µV
     - none resolved
     - none resolved
   * - eight elements, wells on VCM
     - none resolved
     - none resolved
     - none resolved

With the wells on the element nodes the shift at tt has not settled after 200 s and extrapolates to about -175 mV, and at ff 100 °C the wells pull the OTA input to 2.5 mV within 0.5 s.
With the wells on VCM nothing moves, because nothing conducts from the output to the input (see DC transfer above).
The same document runs the chosen feedback path, two gate-biased elements with their wells on VCM, under the same swing.
Every run settled within 2 s at tt and ss and within 50 ms at ff, and a copy without the swing stayed within 1 µV of VCM.

.. list-table:: Settled shift of the OTA input, chosen feedback path
   :header-rows: 1
   :widths: 22 14 20 22 22

   * - Corner
     - vsg (V)
     - Shift
     - Ripple at the input
     - Current into the wells
   * - tt, 27 °C
     - 0.30
     - +145.2 mV
     - 21.8 mVpp
     - 0.128 pA
   * - tt, 27 °C
     - 0.20
     - +136.4 mV
     - 1.38 mVpp
     -
   * - ss, 0 °C
     - 0.30
     - +150.9 mV
     - 3.71 mVpp
     -
   * - ff, 100 °C
     - 0.30
     - +75.6 mV
     - 154.8 mVpp
     - 54 pA
   * - ff, 100 °C
     - 0.25
     - +73.5 mV
     - 101.1 mVpp
     -

A channel in weak inversion conducts in proportion to exp(Vs/UT) - exp(Vd/UT), so a swing of 0.2 V, many times UT, passes more current one way than the other, and the input rises until the average current is zero.
A one-node model of that gives 133 mV to 153 mV at tt and ss and 77 mV at ff, within 5% of every run, by a short calculation outside the tests.
The shift hardly depends on the gate bias, since it is set by the swing against UT.
In the LNA the two outputs swing in opposite phase, so both OTA inputs rise alike and the shift is mostly common mode, which neither the differential loop nor the CMFB corrects.
At 0.2 V the stack carries 3.6 pA at tt against 6.3 pA through Cf, so it is a large part of the feedback at full swing, and the swing drives current through the output-end diffusion into the wells on VCM.
Two stacks would put 0.08 nA to 0.11 nA into VCM at ff and 100 °C, against at most 0.21 nA in the divider, and how far VCM moves under it has not been run.
These runs have a capacitor in place of the OTA, and the harmonic content of the stack current that the document gives is not the LNA's THD.

Checks against a second source
------------------------------

``python3 -m pytest tests/test_pseudores_study.py`` runs these at tt.

.. list-table::
   :header-rows: 1
   :widths: 34 38 28

   * - Figure
     - Second source
     - Result
   * - G of the drawn geometry with wells on VCM, 1.583e-14 S
     - DC sweep of the same path in a separate deck, 5 mV each side of its level
     - 1.589e-14 S, 0.35% apart
   * - noise density from the summed output
     - noise run of one path alone
     - 0.02% apart at 19.9 Hz
   * - DC transfer of the chosen feedback path at ff_hot, 0.3796
     - two operating points with the end 5 mV each side of VCM
     - 0.3818, 0.6% apart
   * - DC transfer of the drawn geometry as first drawn at tt, 0.9977
     - the same
     - 0.9986
   * - DC transfer of a four-element stack at vsg = 0.25 V at tt, 0.3048
     - a ladder of four equal channels with one diffusion on the node and two on each inner node, by hand
     - 0.3022
   * - VIN referral
     - 4kT G of 63 TΩ at 300.15 K through 0.4 pF by hand, 2.85 µVrms
     - equal to 1e-9
   * - feedback against input referral
     - (Cs / Cseries)² = 1.5625 in power
     - equal to 1e-12

Not run
-------

The study holds every gate at a fixed voltage, and no bias cell or replica has been drawn or run.
It was not run at widths other than 0.42 µm, for feedback pfet paths with element ties at 1 µm and 10 µm, for gate-biased paths at other lengths, at six elements or between the 0.05 V steps of vsg.
The load that the wells put on VCM, the large-signal settling of the stacks and the power-up time of their nodes were not studied.
Ten path and corner pairs do not converge, all feedback pfet paths with element ties of four elements or more at ss_cold and ff_cold, and they stand in the tables as not solved with the log line that failed them.
Whether such a path converges there also depends on the rest of its deck, so those figures are not settled.
The kit's noise figures moved by up to a factor of 3.9 when an unrelated zero-volt source was added to the decks, so they are given to their order of magnitude.
