# Pseudo-resistor study runs

This is the record of the full run of the pseudo-resistor study, kisa_gmid/pseudores. The study puts every candidate path into ngspice 45 on the kit's combined models at the five locked corners of signoff/lna.limits.toml and tabulates its DC conductance, the DC level that it gives its high-impedance node, the DC transfer from its fixed end to that node, the kit's own noise against 4kTG, and the noise that it puts on VIN over 5 Hz to 200 Hz.

The table was built with `taskset -c 0,1 python3 -m kisa_gmid.pseudores --out build/pseudores`. It took 137 s on two cores and 55 ngspice runs. An earlier build of the same code, with its table in a scratch folder, took 122 s and gave the same figures to the last digit, gmin check included. The build before the DC transfer and the gate-biased paths were added took 134 s for 128 paths. The table is build/pseudores/pseudores.json, and build/pseudores/tables.md holds the tables below as the command writes them. `python3 -m kisa_gmid.pseudores --out build/pseudores --report-only` reads the table again and prints the answers without running ngspice.

## What the study runs

Each path is a series stack of identical elements, 0.42 um wide, between a fixed end and a high-impedance node. A feedback path has its fixed end on the OTA output at VCM = 0.72 V and its high-impedance end on the OTA input. An input path has its fixed end on VSS and its high-impedance end on the proof mass. Element k lies between nodes k-1 and k. Elements of the first half have gate, source and body on their left node and those of the second half on their right node, as lna_pseudores draws them. A diode-connected element has its gate on its source. An "off" element has its gate at VDD (pfet) or VSS (nfet). A gate-biased element ("vsg0.3" in a path's name) is a pfet whose gate is held at VCM minus the stated source-gate voltage, so that its channel conducts in weak inversion. The pfet wells are tied either to each element's source node ("element", as first drawn) or all to a fixed node at the level of the fixed end ("fixed", VCM for feedback and VSS for input paths). The nfet bodies sit on VSS ("substrate"). Every drain and source has ad = as = 0.29 um x W and pd = ps = 2 (W + 0.29 um). Every well on a node that is not fixed carries the kit's sky130_fd_pr__model__parasitic__diode_pd2nw with the drawn area and perimeter of element_cell, which are 4.29 um2 and 8.3 um at L = 1 um, 10.92 um2 and 14.3 um at L = 4 um and 24.18 um2 and 26.3 um at L = 10 um.

The candidates are pfet_01v8 and nfet_01v8 at L = 1, 4 and 10 um, stack depths 2, 4, 6 and 8, diode-connected and off, with the well ties above, in both path kinds. The feedback pfet paths with "element" ties run only at L = 4 um, the drawn length. Their internal nodes float far from every source, most of them do not converge at the cold corners, and each failure costs an ngspice run to find. With all three lengths the build took 192 s and did not fit the 3 minute limit. The gate-biased paths are feedback pfet paths at L = 4 um with fixed wells on VCM, at depths 2, 4 and 8 and source-gate voltages of 0.15, 0.2, 0.25, 0.3 and 0.35 V. Across 0.15 V to 0.3 V one element's channel runs from 135 TOhm down to 1.6 TOhm at tt, as fitted by hand to the depth-2 paths (see the section on the DC transfer), and 0.35 V, where it is 0.37 TOhm, was added so that the deeper stacks also carry DC at the hot corners. The gate voltage is one fixed value at every corner. In the LNA such a gate would be driven by the bias cell from a replica, which this study does not model. The study holds 143 paths, 8 of them feedback paths with element ties and 15 of them gate-biased. No candidate was cut to keep the build within 3 minutes.

No gate-biased input paths were added. An input path has no DC to carry from its end, since its only task is to hold the proof mass at VSS, and the junction of an input stack with its wells on VSS does that at every corner. A conducting nfet channel in parallel would only add conductance, so it would lower the resistance and raise the noise at every corner and could not be picked by this study's measure. It might shorten the settling of the proof mass at power-up, which this study does not measure.

All paths of one corner share one deck as independent subcircuits with their own sources. The fixed end of each path is a port of its subcircuit, driven by a source of its own from the deck ground, so that the end can move in AC while the wells of fixed ties, the gate and the substrate stay where they are. The conductance G is Re(I/V) at the high-impedance node driven by an AC current at 1 uHz, far below every pole of the stacks, with the end source at zero AC. The DC transfer is Re(v(node)/v(end)) in a last AC analysis at 1 uHz, in which every end source has an AC magnitude of 1 and every node's current source has zero, so that each node floats with only its path and Cref on it. The DC level is the operating point that the path itself gives the node, started from .nodeset values at the fixed end. The noise output is the sum of all high-impedance nodes through unity VCVS elements, and each path's density is the sum of the squares of its own devices' contributions, written per device by `noise ... 1` to an ASCII raw file. The run fails if these sums miss more than 1e-6 of the total output noise. Each node carries Cref = 1 pF. The kit's current density is recovered as S_i = v_n^2 |Y|^2 with Y the node admittance measured by AC on the same grid, so that the junction, gate and well capacitances on the node are counted. With |G + j 2 pi f Cref|^2 in place of |Y|^2 the power would differ by at most 12% (element ties at L = 10 um) and by at most 3% for the paths that the plan allows. The ratio columns are S_i / 4kTG at 5, 20 and 100 Hz. The kit figure on VIN integrates S_i / (2 pi f C)^2 over 5 Hz to 200 Hz on a grid of ten points per decade, exact for a power law between points. The 4kTG figure on VIN is sqrt(4kTG (1/5 - 1/200) / (4 pi^2 C^2)). C is Cseries = 0.4 pF for feedback paths and Cs = 0.5 pF for input paths, and T is the corner temperature plus 273.15 K.

Settings and choices that differ from a plain deck:

| Setting | Value | Reason |
|---|---|---|
| abstol, gmin | 1e-17 A, 1e-18 S | the plan's values for op, AC and noise runs |
| reltol | 1e-3 | ngspice's default, which the benches keep because signoff/lna.toml sets none. At 1e-4 feedback paths with element ties did not converge at tt even alone |
| vntol | 0.1 mV | with the default 1 uV a deck of 24 feedback nfet paths at ff_cold did not converge though each path alone did |
| itl1 | 1000 | at the default 100 some single paths at tt did not converge |
| optran | 1 1 1 0 0 0 | no transient operating point, and a deck whose op fails stops at once |
| deck ground | the path's fixed end, or VSS for feedback nfet paths | near 0.72 V a double resolves 1.6e-16 V, attoamperes across a 50 Ohm body resistor of the kit's BSIM4, so the ground is the fixed node that the path's nodes sit nearest to. The end itself hangs on a 0 V source from that ground, or a 0.72 V source for feedback nfet paths |
| well on a fixed node | left out | it sits between two sources and changes no figure, and with it in some decks at ss_cold did not converge. VCM's load by the wells is not part of this study |

A deck that does not converge is split in two until each failing path stands alone, and such a path is entered as "not solved" with the log line that failed it. `kisa_gmid.spice.run` also fails any log that shows a transient operating point or a convergence failure.

Which feedback paths with element ties converge at the cold corners depends on the deck as well as on the path. Adding the end source, a 0 V source that changes no voltage, turned feedback-pfet-l4-n4-diode-element at ss_cold from solved (9.71 POhm at 0.695 V in the build before) into not solved, and turned feedback-pfet-l4-n4-off-element at ss_cold and ff_cold from not solved into solved. A run of feedback-pfet-l4-n4-diode-element alone at ss_cold converged with its end on the deck ground and failed with the end on a 0 V source that carries nothing else. The same change moved the resistance of the allowed pfet paths with fixed wells by at most 0.02%, that of the feedback nfet paths by up to 2.8%, that of the feedback paths with element ties by up to 10% and that of the input paths with element ties at the cold corners by up to 25%, and the kit's noise figures, which rest on currents of attoamperes at the operating point, by up to a factor of 3.9. Those figures are therefore resolved to their order of magnitude and no better.

## Answers

The feedback path that the study recommends is feedback-pfet-l4-n2-vsg0.3-fixed, two pfet_01v8 elements of 0.42/4 um with their wells on VCM and their gates held 0.3 V below VCM. It is the only kind of path that carries DC from the OTA output to the OTA input at every corner while its wells stay on VCM. Held at one fixed gate voltage at every corner, it is 2.96 TOhm at tt and puts 13.1 uVrms on VIN from one OTA input alone, more than the 12 uVrms row, so the fixed-voltage form is not usable in the LNA as it stands. The input paths keep the earlier recommendation, the drawn geometry with its wells on VSS.

The feedback pick asks three things of a path at every solved corner. It has no n-well on the OTA input (the plan's rule), it holds the OTA input within 50 mV of VCM (this study's level rule), and it carries a DC transfer of at least 0.1 from the OTA output to the OTA input, so that a 5 mV 3-sigma OTA input offset reaches the output as at most 50 mV. Among the paths that pass, it takes the greatest worst-corner resistance. `python3 -m kisa_gmid.pseudores --out build/pseudores` gives these figures for the pick:

| Corner | R | DC transfer | DC level (V) | VIN 4kTG (uVrms) | VIN kit (uVrms) | High-pass corner (Hz) |
|---|---|---|---|---|---|---|
| tt | 2.96 TOhm | 0.908 | 0.720 | 13.1 | 0.309 | 0.976 |
| ss_cold | 38.2 TOhm | 0.968 | 0.720 | 3.49 | 0.0293 | 0.0807 |
| ss_hot | 18.9 GOhm | 0.28 | 0.720 | 183 | 25 | 47.1 |
| ff_cold | 21.9 TOhm | 0.981 | 0.720 | 4.61 | 0.0483 | 0.142 |
| ff_hot | 15.6 GOhm | 0.38 | 0.720 | 202 | 36 | 77.6 |

Three paths pass the rule at every corner, all gate-biased. feedback-pfet-l4-n2-vsg0.35-fixed and feedback-pfet-l4-n4-vsg0.35-fixed are 7.3 GOhm and 9.52 GOhm at ff_hot against 15.6 GOhm for the pick. The binding corner is ss_hot, where feedback-pfet-l4-n2-vsg0.25-fixed carries 0.077 and feedback-pfet-l4-n4-vsg0.3-fixed 0.041. The grid of source-gate voltages is 0.05 V, so a bias between 0.25 V and 0.3 V, which was not run, could pass with a somewhat greater resistance.

The high-pass corner in the table is the LNA's with Cf = 50 fF and an ideal OTA, whose input is a virtual ground. The feedback current per volt of output is then the path's transfer conductance, which is the DC transfer times the node's conductance, and the corner is that over 2 pi Cf. At the hot corners the pick puts it at 47 Hz and 78 Hz, inside the 5 Hz to 200 Hz band of the noise row. The plan's 18 Hz for the 175 GOhm stack describes the stack as first drawn and not one with its wells on VCM.

One fixed gate voltage cannot serve every corner. From ff_hot to tt one diffusion rises 1450 times in resistance, while an element held at 0.3 V rises only 105 times, so a channel just strong enough at the hot corners is far too strong at tt (see the section on the DC transfer). A gate bias that follows the corner, as a replica in the bias cell might give, is read from the same table by taking at each corner alone the greatest resistance among the paths that carry at least 0.1 there:

| Corner | Path | R | DC transfer | VIN 4kTG (uVrms) | High-pass corner (Hz) |
|---|---|---|---|---|---|
| tt | feedback-pfet-l4-n2-vsg0.2-fixed | 26.7 TOhm | 0.295 | 4.37 | 0.035 |
| ss_cold | feedback-pfet-l4-n2-vsg0.15-fixed | 1.39 POhm | 0.125 | 0.579 | 0.00029 |
| ss_hot | feedback-pfet-l4-n2-vsg0.3-fixed | 18.9 GOhm | 0.28 | 183 | 47.1 |
| ff_cold | feedback-pfet-l4-n2-vsg0.15-fixed | 1.11 POhm | 0.236 | 0.649 | 0.00068 |
| ff_hot | feedback-pfet-l4-n2-vsg0.25-fixed | 26 GOhm | 0.125 | 156 | 15.4 |

The first four columns come from `python3 -m kisa_gmid.pseudores --out build/pseudores`, and the high-pass corner is referral.high_pass of the same table's figures. Two stacked elements win at every corner. With 4.37 uVrms for each OTA input at tt, the plan's 2.28 uVrms for each proof mass and the plan's 8.5 uVrms for the OTA, the tt total is sqrt(8.5^2 + 2 x 4.37^2 + 2 x 2.28^2) = 11.0 uVrms against the 12 uVrms row, by hand. With the fixed 0.3 V bias it is 20.6 uVrms. Neither figure has been run on a bench.

The input pick is unchanged. input-pfet-l1-n2-off-fixed has the greatest worst-corner resistance, 43.7 GOhm at ss_hot, and is ahead of the drawn geometry by 0.24%, which the table does not separate. The recommendation for the input stacks is therefore the drawn geometry with the plan's well ties, pfet_01v8 0.42/4 um, four diode-connected elements, with the wells on VSS. Its figures are in the last table of this section.

No path holds 56 TOhm at ff_hot or at ss_hot. None of the 143 paths reaches it at either hot corner, and 86, 118 and 109 paths reach it at tt, ss_cold and ff_cold. These counts come from `python3 -m kisa_gmid.pseudores --out build/pseudores`.

The greatest resistance at each corner, from the same table, is below. "Any" is over all paths of the kind. "Plan" keeps the paths that the plan allows, with no n-well on a proof mass or an OTA input, and that also keep their node within 50 mV of the fixed end at every solved corner. The level condition is this study's addition, and neither column asks for a DC transfer. Without the level condition the feedback pick is feedback-nfet-l1-n2-diode-substrate, whose n+ diffusions pull the OTA input to 0.14 V at ss_hot and 0.26 V at ff_hot.

| Corner | Feedback, any | Feedback, plan | Input, any | Input, plan |
|---|---|---|---|---|
| tt | feedback-pfet-l4-n8-diode-element, 1.51 POhm at 0.480 V | feedback-pfet-l1-n2-off-fixed, 63.5 TOhm | input-pfet-l1-n8-off-element, 192 TOhm | input-pfet-l1-n2-off-fixed, 63.5 TOhm |
| ss_cold | feedback-pfet-l4-n4-off-element, 12.4 POhm at 0.689 V | feedback-pfet-l1-n2-off-fixed, 2.34 POhm | input-pfet-l1-n8-off-element, 11 POhm | input-pfet-l1-n2-off-fixed, 2.34 POhm |
| ss_hot | feedback-pfet-l4-n2-off-element, 192 GOhm at 0.071 V | feedback-pfet-l1-n2-off-fixed, 43.7 GOhm | input-pfet-l1-n2-off-fixed, 43.7 GOhm | input-pfet-l1-n2-off-fixed, 43.7 GOhm |
| ff_cold | feedback-pfet-l4-n4-off-element, 12.3 POhm at 0.689 V | feedback-pfet-l1-n2-off-fixed, 2.34 POhm | input-pfet-l1-n8-off-element, 11 POhm | input-pfet-l1-n2-off-fixed, 2.34 POhm |
| ff_hot | feedback-nfet-l1-n2-diode-substrate, 158 GOhm at 0.260 V | feedback-pfet-l1-n2-off-fixed, 43.7 GOhm | input-pfet-l1-n2-off-fixed, 43.7 GOhm | input-pfet-l1-n2-off-fixed, 43.7 GOhm |

The best path at ff_hot that the plan allows holds 43.7 GOhm, 1280 times below 56 TOhm. That is the one p+ diffusion of 0.1218 um2 and 1.42 um on the node, the plan's 43 GOhm at 100 C. A feedback path with its wells on VCM can only add conductance to that diffusion, so every feedback path that carries DC at a hot corner is below 43.7 GOhm there. The best path of any kind at ff_hot, 158 GOhm, is an nfet feedback stack that holds the OTA input at 0.26 V, and the best element-tie feedback path there is feedback-pfet-l4-n2-off-element at 155 GOhm with its node at 0.06 V.

Every diode-connected or off pfet path with fixed wells has the same resistance within 7% at each corner, whatever its length, depth and connection, because the node's one junction is far more conductive than the channels behind it. The same fact leaves these paths without a DC transfer, as the next section shows. The drawn geometry with the plan's well ties gives:

| Path | Corner | R | DC level (V) | DC transfer | kit/4kTG at 5, 20, 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) |
|---|---|---|---|---|---|---|---|
| feedback-pfet-l4-n4-diode-fixed | tt | 63.2 TOhm | 0.720 | 1.14e-10 | 4.6e-10, 9.9e-10, 1.4e-08 | 0.00012 | 2.85 |
| feedback-pfet-l4-n4-diode-fixed | ss_cold | 2.33 POhm | 0.720 | 2.38e-10 | 1.5e-09, 2.3e-08, 5.8e-07 | 0.00011 | 0.447 |
| feedback-pfet-l4-n4-diode-fixed | ss_hot | 43.7 GOhm | 0.720 | 7.68e-13 | 5.1e-08, 5.1e-08, 5.1e-08 | 0.027 | 121 |
| feedback-pfet-l4-n4-diode-fixed | ff_cold | 2.31 POhm | 0.720 | 2.75e-09 | 1.2e-09, 1.9e-08, 4.7e-07 | 0.000098 | 0.449 |
| feedback-pfet-l4-n4-diode-fixed | ff_hot | 43.6 GOhm | 0.720 | 4.09e-12 | 1.2e-07, 1.2e-07, 1.2e-07 | 0.041 | 121 |
| input-pfet-l4-n4-diode-fixed | tt | 63.2 TOhm | 0.000 | | 4.6e-10, 9.9e-10, 1.4e-08 | 0.000097 | 2.28 |
| input-pfet-l4-n4-diode-fixed | ss_cold | 2.33 POhm | 0.000 | | 1.3e-09, 2.1e-08, 5.2e-07 | 0.000081 | 0.358 |
| input-pfet-l4-n4-diode-fixed | ss_hot | 43.7 GOhm | 0.000 | | 5.1e-08, 5.1e-08, 5.1e-08 | 0.022 | 96.6 |
| input-pfet-l4-n4-diode-fixed | ff_cold | 2.31 POhm | 0.000 | | 1.2e-09, 1.9e-08, 4.7e-07 | 0.000078 | 0.359 |
| input-pfet-l4-n4-diode-fixed | ff_hot | 43.6 GOhm | 0.000 | | 1.2e-07, 1.2e-07, 1.2e-07 | 0.033 | 96.6 |

These figures come from `python3 -m kisa_gmid.pseudores --out build/pseudores`. The input rows leave the DC transfer out, for the reason given before the tables. The four high-impedance nodes together give sqrt(2 x 2.85^2 + 2 x 2.28^2) = 5.2 uVrms at tt from 4kTG, the plan's junction floor, and 220 uVrms at ss_hot and ff_hot, for stacks that carry no DC.

The kit gives the paths without a conducting channel almost no noise. For the drawn geometry the kit's current noise is at most 1.2e-7 of 4kTG at any corner, and for any diode-connected or off pfet path with fixed wells it is at most 1.6e-5 (L = 1 um, diode-connected, at ff_hot). A bench without the plan's noise-only injectors would therefore report 0.04 uVrms where 4kTG gives 121 uVrms at ff_hot. This is far below the factor of 3,700 that the plan quotes for a bare diffusion at 100 C. The kit also gives the channels of the gate-biased paths almost none of their thermal noise. Their nodes sit at VCM with no current, so the channel's noise at zero drain bias should be 4kT times its conductance, and yet the kit gives 5.2e-4 to 8.6e-4 of 4kTG for the pick at tt, where the channel is about 95% of G, and 0.032 at ff_hot, where it is about 64%. Across the 15 gate-biased paths the ratio is at most 0.14. A bench with a gate-biased stack therefore needs a noise-only injector for the channel as well as for the junctions. The element-tie input paths, whose wells on the node sit at zero bias, give at most 7.6e-5. The feedback paths with element ties give between 2.5e-4 and 3.2 of 4kTG, and the nfet paths between 2e-6 and 1.05. In those paths the wells or the n+ diffusions pull the nodes away from their fixed end, so that current flows at the operating point, and the kit counts the shot noise 2qI of that current.

Ten path and corner pairs are not solved, all of them feedback pfet paths with element ties and four elements or more, at ss_cold and ff_cold. The log line of each is in the tables below. Their internal nodes are held only by leaking wells and channels that are off. At 0 C little but gmin restores those nodes, and in the one case traced earlier gmin stepping stopped near 4.9e-18 S. feedback-pfet-l4-n4-diode-element, the drawn cell as first tied, is not solved at either cold corner in this build (see the end of the previous section).

## DC transfer

The DC transfer is the figure beta = dV(node)/dV(end) at DC with the node floating, from `python3 -m kisa_gmid.pseudores --out build/pseudores`:

| Path | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| feedback-pfet-l4-n2-diode-element | 1 | 0.97 | 7.38e-06 | 0.968 | 8.23e-06 |
| feedback-pfet-l4-n2-diode-fixed | 1.51e-05 | 2.18e-05 | 1.24e-06 | 7.42e-05 | 2.86e-06 |
| feedback-pfet-l4-n2-off-element | 1 | 0.944 | 0.061 | 0.944 | 0.00233 |
| feedback-pfet-l4-n2-off-fixed | 8.42e-24 | 2.11e-22 | 1.02e-20 | 4e-22 | 1.02e-20 |
| feedback-pfet-l4-n4-diode-element | 1 | not solved | 1.8e-07 | not solved | 1.53e-07 |
| feedback-pfet-l4-n4-diode-fixed | 1.14e-10 | 2.38e-10 | 7.68e-13 | 2.75e-09 | 4.09e-12 |
| feedback-pfet-l4-n4-off-element | 0.998 | 1.19 | 0.00207 | 1.18 | 9.19e-05 |
| feedback-pfet-l4-n4-off-fixed | 3.54e-47 | 2.23e-44 | 5.22e-41 | 8e-44 | 5.22e-41 |
| feedback-pfet-l4-n6-diode-element | 0.997 | not solved | 1.32e-08 | not solved | 1.07e-08 |
| feedback-pfet-l4-n6-diode-fixed | 8.62e-16 | 2.59e-15 | 4.76e-19 | 1.02e-13 | 5.84e-18 |
| feedback-pfet-l4-n6-off-element | 0.994 | not solved | 0.000147 | not solved | 6.72e-06 |
| feedback-pfet-l4-n6-off-fixed | 1.49e-70 | 2.35e-66 | 2.66e-61 | 1.6e-65 | 2.67e-61 |
| feedback-pfet-l4-n8-diode-element | 1.01 | not solved | 1.14e-09 | not solved | 9.25e-10 |
| feedback-pfet-l4-n8-diode-fixed | 6.52e-21 | 2.83e-20 | 2.95e-25 | 3.79e-18 | 8.35e-24 |
| feedback-pfet-l4-n8-off-element | 0.984 | not solved | 1.25e-05 | not solved | 5.81e-07 |
| feedback-pfet-l4-n8-off-fixed | 6.27e-94 | 2.49e-88 | 1.36e-81 | 3.2e-87 | 1.36e-81 |
| feedback-pfet-l4-n2-vsg0.15-fixed | 0.0542 | 0.125 | 0.00144 | 0.236 | 0.00304 |
| feedback-pfet-l4-n2-vsg0.2-fixed | 0.295 | 0.508 | 0.0124 | 0.659 | 0.0239 |
| feedback-pfet-l4-n2-vsg0.25-fixed | 0.684 | 0.852 | 0.0766 | 0.911 | 0.125 |
| feedback-pfet-l4-n2-vsg0.3-fixed | 0.908 | 0.968 | 0.28 | 0.981 | 0.38 |
| feedback-pfet-l4-n2-vsg0.35-fixed | 0.977 | 0.993 | 0.589 | 0.996 | 0.683 |
| feedback-pfet-l4-n4-vsg0.15-fixed | 0.00147 | 0.00792 | 1.03e-06 | 0.0285 | 4.62e-06 |
| feedback-pfet-l4-n4-vsg0.2-fixed | 0.0454 | 0.148 | 7.71e-05 | 0.277 | 0.000285 |
| feedback-pfet-l4-n4-vsg0.25-fixed | 0.305 | 0.569 | 0.00294 | 0.71 | 0.00792 |
| feedback-pfet-l4-n4-vsg0.3-fixed | 0.701 | 0.88 | 0.0408 | 0.929 | 0.0777 |
| feedback-pfet-l4-n4-vsg0.35-fixed | 0.914 | 0.974 | 0.21 | 0.985 | 0.304 |
| feedback-pfet-l4-n8-vsg0.15-fixed | 1.08e-06 | 3.14e-05 | 5.32e-13 | 0.000408 | 1.07e-11 |
| feedback-pfet-l4-n8-vsg0.2-fixed | 0.00103 | 0.0111 | 2.98e-09 | 0.04 | 4.07e-08 |
| feedback-pfet-l4-n8-vsg0.25-fixed | 0.0487 | 0.193 | 4.33e-06 | 0.337 | 3.14e-05 |
| feedback-pfet-l4-n8-vsg0.3-fixed | 0.326 | 0.632 | 0.000835 | 0.758 | 0.00302 |
| feedback-pfet-l4-n8-vsg0.35-fixed | 0.719 | 0.903 | 0.0225 | 0.943 | 0.0484 |

With the wells on VCM a diode-connected or off stack carries no DC from the OTA output to the OTA input at any corner. The drawn geometry gives 1.1e-10 at tt and 4.1e-12 at ff_hot, and no diode-connected or off pfet path with fixed wells exceeds 1.8e-3 (feedback-pfet-l1-n2-diode-fixed at ff_cold). The figure at ff_hot agrees with the product of one divider per node, (21.9 GOhm / 18.1 TOhm)^3 x 43.7 GOhm / 18.1 TOhm = 4e-12, from the element figures of studies/pseudores_shift. Its transfer.sp gave 5e-8 there, which is the resolution of a difference of two operating points and not the transfer itself. The OTA input is held at VCM by its own diffusion and not by the output, so the differential DC of the outputs would be held by no feedback.

The stacks as first drawn, with each well on its element's source and the well diodes in the deck, carry DC at tt (0.984 to 1.01) and at the cold corners where they are solved (0.94 to 1.19). At the hot corners they carry none, at most 0.061 (feedback-pfet-l4-n2-off-element at ss_hot), because the well diodes on the internal nodes and on the OTA input pull the input to between 0 V and 0.07 V, and the element at the output end then blocks. studies/pseudores_shift found the same pull in its transient at ff 100 C. Its transfer.sp gave 1.000 at ff 100 C for the same stack without well diodes, which the drawn cell cannot have. The values above 1 at ss_cold and ff_cold (1.19 and 1.18 for feedback-pfet-l4-n4-off-element) come from operating points that converge only in some decks, and they have not been checked by a second simulation.

The transfers of the gate-biased stacks follow a plain ladder. Take each element as one conductance g, the high-impedance node as leaking to VCM through one diffusion and each internal node through two, with the diffusion's conductance from feedback-pfet-l4-n2-off-fixed at the same corner. Fitting g to a depth-2 path's G and solving the ladder for its transfer gives the table's transfer to three digits for all five biases at all five corners, by a short calculation outside the tests. The fitted element is 135, 30.6, 6.97, 1.59 and 0.37 TOhm at tt for 0.15 V to 0.35 V, and 15.2 GOhm at ff_hot for 0.3 V, against 43.7 GOhm for one diffusion there. By the same ladder a depth-2 stack carries 0.1 when each element is about 1.35 times the resistance of one diffusion. The pick's elements are 2.6 and 3.9 times stronger than that at ss_hot and ff_hot, 54 times at tt, and 160 and 280 times at ss_cold and ff_cold.

The nfet feedback paths carry between 1e-8 and 0.87, most at ff_cold, but none holds the OTA input within 50 mV of VCM. The gate-biased stacks carry DC wherever their channels outrun the junctions on their nodes. Each further element adds a node whose two diffusions to VCM shunt the path, so at both hot corners only the depth-2 stacks from 0.3 V and the depth-4 stack at 0.35 V keep 0.1.

## gmin check (DR-14)

`python3 -m kisa_gmid.pseudores --out build/pseudores` reruns the chosen paths at gmin 1e-21 S at tt and ff_hot, as DR-14 asks, and also at ss_cold, where the conductances come closest to gmin. The chosen paths are the picks with and without the level rule, the feedback pick with the DC transfer and the drawn geometry. The recommended feedback path moves by -0.001% at tt, -0.005% at ss_cold and 0.000% at ff_hot, and its DC transfer does not change in its third digit. The drawn geometry moves by -0.007% at tt, 0.000% at ff_hot and -0.20% at ss_cold. All are within 1%. The full list is in the last table.

## Checks against a second source

`python3 -m pytest -q tests/test_pseudores_study.py` runs these in about 28 s. The ngspice checks are at tt, and one is at ff_hot. The two-point and ladder figures in the result column were printed by calling the same test functions once outside pytest. The study figure in those rows comes from the test's own deck of five paths, which puts feedback-pfet-l4-n4-diode-element at 294 TOhm where the build gives 295 TOhm.

| Figure | Second source | Result |
|---|---|---|
| G of feedback-pfet-l4-n4-diode-fixed, 1.583e-14 S | DC sweep of the same path in a separate deck, 5 mV each side of its level | 1.589e-14 S, 0.35% apart (test limit 3%) |
| G of input-nfet-l4-n4-diode-substrate, 2.986e-13 S | the test's DC sweep deck, run once outside the tests on the build before this one | 2.998e-13 S, 0.42% apart |
| density of input-pfet-l4-n4-diode-element from the summed output | noise run of that path alone with v(node) as output | 0.02% apart at 19.9 Hz (test limit 1%), 0.3% at 199 Hz |
| DC transfer of feedback-pfet-l4-n4-diode-element at tt, 0.9977 | two operating points with the end 5 mV each side of VCM, node floating, reltol 1e-4 | 0.9986, 0.1% apart (test limit 3%) |
| DC transfer of feedback-pfet-l4-n4-vsg0.25-fixed at tt, 0.3048 | the same | 0.3072, 0.8% apart (test limit 3%) |
| DC transfer of feedback-pfet-l4-n4-diode-fixed at tt, 1.142e-10 | the same | 1.175e-10, 2.9% apart (test limit 5%, as the 5 mV steps are not small against kT/q through four channels that are off) |
| DC transfer of feedback-pfet-l4-n2-vsg0.3-fixed at ff_hot, 0.3796 | the same at ff_hot | 0.3818, 0.6% apart (test limit 3%) |
| DC transfer times G, the transfer conductance, of the four paths above | current into the node held at its level, with the end 5 mV each side | 3.426e-15 against 3.399e-15 S, 2.246e-14 against 2.210e-14 S, 1.861e-24 against 1.808e-24 S and 2.475e-11 against 2.438e-11 S, all within 3% (test limits 3%, 3%, 5% and 3%) |
| DC transfer of feedback-pfet-l4-n4-diode-fixed at ff_hot, 4.09e-12 | product of the element dividers by hand, from studies/pseudores_shift | 4e-12 |
| DC transfer of feedback-pfet-l4-n4-vsg0.25-fixed at tt, 0.3048 | ladder of four equal channels with one diffusion on the node and two on each internal node, the diffusion from feedback-pfet-l4-n4-diode-fixed and the channel fitted to the path's G (7.0 TOhm) | 0.3022, 0.9% apart (test limit 2%) |
| high-pass corner | 0.5 x 1/(10 TOhm) over 2 pi x 50 fF by hand, 0.159155 Hz | the function agrees to 1e-5 |
| VIN referral | 4kTG of 63 TOhm at 300.15 K through 0.4 pF by hand | 2.85 uVrms, the function agrees to 1e-9 |
| feedback against input referral | (Cs / Cseries)^2 = 1.5625 in power | agrees to 1e-12 |
| level of a feedback path with wells on VCM | no current flows, so the node rests at VCM | 0.720 V |

## What was not run

The DC shift under a 0.2 V swing at 100 Hz, which the plan lists for kisa_gmid/pseudores, is not part of this task and was not run here. studies/pseudores_shift ran it for the stack as first drawn and with the wells on 0.72 V, but not for a gate-biased stack. With its gate held fixed, each of the pick's two elements sees about 0.2 V of the 0.4 V output peak, many times kT/q, so its conductance changes by orders of magnitude over a cycle, and its rectification and distortion are unknown. Nor were the large-signal settling of the stacks, the load that the wells put on VCM, widths other than 0.42 um, feedback pfet paths with element ties at L = 1 um and 10 um, gate-biased paths at other lengths, at depth 6 or between the 0.05 V steps of the grid, gate-biased input paths, or a bias cell that sets the gate voltage. The high-pass corners are by hand from the table, with an ideal OTA, and no AC bench has been run. The noise-only injectors that the plan puts in the benches are not part of this study, which shows only what the kit gives.

## Tables

The tables below are build/pseudores/tables.md as `python3 -m kisa_gmid.pseudores --out build/pseudores` wrote it. R is 1/G at the node. The DC level is the node's absolute voltage. The DC transfer of the feedback tables is Re(v(node)/v(end)) at 1 uHz with the node floating. The input paths' transfer is in the table file but not shown, because moving VSS apart from the substrate and the wells is no case that the LNA meets. "kit/4kTG" is the kit's current noise S_i over 4kTG. The two VIN columns are the 5 Hz to 200 Hz noise on VIN from the kit's density and from 4kTG.

### Feedback paths at tt (tt, 27 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cseries = 0.4 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | DC transfer | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|---|
| feedback-pfet-l1-n2-diode-fixed | 61 TOhm | 0.720 | 0.000776 | 2.12e-08 | 2.04e-08 | 2.11e-08 | 0.000417 | 2.9 | |
| feedback-pfet-l1-n2-off-fixed | 63.5 TOhm | 0.720 | 1.75e-25 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l1-n4-diode-fixed | 61 TOhm | 0.720 | 3.01e-07 | 2.16e-08 | 2.16e-08 | 2.26e-08 | 0.000426 | 2.9 | |
| feedback-pfet-l1-n4-off-fixed | 63.5 TOhm | 0.720 | 1.52e-50 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l1-n6-diode-fixed | 61 TOhm | 0.720 | 1.17e-10 | 2.16e-08 | 2.16e-08 | 2.26e-08 | 0.000426 | 2.9 | |
| feedback-pfet-l1-n6-off-fixed | 63.5 TOhm | 0.720 | 1.32e-75 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l1-n8-diode-fixed | 61 TOhm | 0.720 | 4.53e-14 | 2.16e-08 | 2.16e-08 | 2.26e-08 | 0.000426 | 2.9 | |
| feedback-pfet-l1-n8-off-fixed | 63.5 TOhm | 0.720 | 1.15e-100 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l4-n2-diode-element | 129 TOhm | 0.711 | 1 | 1.80e-01 | 1.80e-01 | 1.80e-01 | 0.847 | 1.99 | |
| feedback-pfet-l4-n2-diode-fixed | 63.2 TOhm | 0.720 | 1.51e-05 | 4.55e-10 | 9.50e-10 | 1.43e-08 | 0.000121 | 2.85 | |
| feedback-pfet-l4-n2-off-element | 129 TOhm | 0.711 | 1 | 1.81e-01 | 1.81e-01 | 1.81e-01 | 0.847 | 1.99 | |
| feedback-pfet-l4-n2-off-fixed | 63.5 TOhm | 0.720 | 8.42e-24 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l4-n4-diode-element | 295 TOhm | 0.679 | 1 | 4.17e-01 | 4.15e-01 | 4.14e-01 | 0.848 | 1.32 | |
| feedback-pfet-l4-n4-diode-fixed | 63.2 TOhm | 0.720 | 1.14e-10 | 4.64e-10 | 9.85e-10 | 1.43e-08 | 0.000121 | 2.85 | |
| feedback-pfet-l4-n4-off-element | 296 TOhm | 0.679 | 0.998 | 4.15e-01 | 4.15e-01 | 4.15e-01 | 0.847 | 1.31 | |
| feedback-pfet-l4-n4-off-fixed | 63.5 TOhm | 0.720 | 3.54e-47 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l4-n6-diode-element | 565 TOhm | 0.616 | 0.997 | 7.96e-01 | 7.93e-01 | 7.92e-01 | 0.848 | 0.952 | |
| feedback-pfet-l4-n6-diode-fixed | 63.2 TOhm | 0.720 | 8.62e-16 | 4.64e-10 | 9.85e-10 | 1.43e-08 | 0.000121 | 2.85 | |
| feedback-pfet-l4-n6-off-element | 568 TOhm | 0.615 | 0.994 | 7.96e-01 | 7.95e-01 | 7.95e-01 | 0.847 | 0.949 | |
| feedback-pfet-l4-n6-off-fixed | 63.5 TOhm | 0.720 | 1.49e-70 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l4-n8-diode-element | 1.51 POhm | 0.480 | 1.01 | 2.12e+00 | 2.11e+00 | 2.11e+00 | 0.847 | 0.582 | |
| feedback-pfet-l4-n8-diode-fixed | 63.2 TOhm | 0.720 | 6.52e-21 | 4.64e-10 | 9.85e-10 | 1.43e-08 | 0.000121 | 2.85 | |
| feedback-pfet-l4-n8-off-element | 1.47 POhm | 0.480 | 0.984 | 2.05e+00 | 2.05e+00 | 2.05e+00 | 0.846 | 0.591 | |
| feedback-pfet-l4-n8-off-fixed | 63.5 TOhm | 0.720 | 6.27e-94 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l10-n2-diode-fixed | 63.4 TOhm | 0.720 | 8.82e-07 | 2.20e-10 | 2.98e-09 | 7.37e-08 | 0.000244 | 2.84 | |
| feedback-pfet-l10-n2-off-fixed | 63.5 TOhm | 0.720 | 2.28e-23 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l10-n4-diode-fixed | 63.4 TOhm | 0.720 | 3.89e-13 | 2.21e-10 | 2.97e-09 | 7.34e-08 | 0.000244 | 2.84 | |
| feedback-pfet-l10-n4-off-fixed | 63.5 TOhm | 0.720 | 2.6e-46 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l10-n6-diode-fixed | 63.4 TOhm | 0.720 | 1.72e-19 | 2.21e-10 | 2.97e-09 | 7.34e-08 | 0.000244 | 2.84 | |
| feedback-pfet-l10-n6-off-fixed | 63.5 TOhm | 0.720 | 2.96e-69 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-pfet-l10-n8-diode-fixed | 63.4 TOhm | 0.720 | 7.58e-26 | 2.21e-10 | 2.97e-09 | 7.34e-08 | 0.000244 | 2.84 | |
| feedback-pfet-l10-n8-off-fixed | 63.5 TOhm | 0.720 | 3.38e-92 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 7.55e-06 | 2.84 | |
| feedback-nfet-l1-n2-diode-substrate | 154 TOhm | 0.607 | 0.318 | 5.50e-04 | 2.21e-04 | 1.11e-04 | 0.0335 | 1.82 | |
| feedback-nfet-l1-n2-off-substrate | 23 TOhm | 0.099 | 0.00527 | 2.06e-04 | 1.25e-04 | 1.41e-04 | 0.0587 | 4.72 | |
| feedback-nfet-l1-n4-diode-substrate | 81.7 TOhm | 0.447 | 0.0519 | 1.39e-03 | 4.52e-04 | 3.79e-04 | 0.0691 | 2.5 | |
| feedback-nfet-l1-n4-off-substrate | 11.9 TOhm | 0.061 | 0.00272 | 3.02e-04 | 3.79e-04 | 7.73e-04 | 0.124 | 6.55 | |
| feedback-nfet-l1-n6-diode-substrate | 52.4 TOhm | 0.360 | 0.037 | 1.57e-03 | 7.26e-04 | 7.74e-04 | 0.0983 | 3.12 | |
| feedback-nfet-l1-n6-off-substrate | 8.32 TOhm | 0.041 | 0.00164 | 4.27e-04 | 7.14e-04 | 1.67e-03 | 0.198 | 7.84 | |
| feedback-nfet-l1-n8-diode-substrate | 38.7 TOhm | 0.298 | 0.0339 | 1.65e-03 | 1.05e-03 | 1.33e-03 | 0.127 | 3.64 | |
| feedback-nfet-l1-n8-off-substrate | 6.57 TOhm | 0.029 | 0.00107 | 5.59e-04 | 1.06e-03 | 2.58e-03 | 0.268 | 8.82 | |
| feedback-nfet-l4-n2-diode-substrate | 208 TOhm | 0.464 | 0.0369 | 2.88e-04 | 1.44e-04 | 9.72e-05 | 0.022 | 1.57 | |
| feedback-nfet-l4-n2-off-substrate | 22.4 TOhm | 0.071 | 0.00423 | 9.81e-05 | 1.24e-04 | 1.64e-04 | 0.0504 | 4.78 | |
| feedback-nfet-l4-n4-diode-substrate | 76.5 TOhm | 0.307 | 0.0226 | 4.89e-04 | 4.09e-04 | 3.99e-04 | 0.0537 | 2.59 | |
| feedback-nfet-l4-n4-off-substrate | 12.1 TOhm | 0.038 | 0.00201 | 2.08e-04 | 4.57e-04 | 9.49e-04 | 0.125 | 6.49 | |
| feedback-nfet-l4-n6-diode-substrate | 48.7 TOhm | 0.226 | 0.0163 | 7.32e-04 | 8.13e-04 | 8.49e-04 | 0.09 | 3.24 | |
| feedback-nfet-l4-n6-off-substrate | 8.86 TOhm | 0.023 | 0.00109 | 3.24e-04 | 7.87e-04 | 1.93e-03 | 0.194 | 7.6 | |
| feedback-nfet-l4-n8-diode-substrate | 35.7 TOhm | 0.171 | 0.0131 | 1.00e-03 | 1.33e-03 | 1.48e-03 | 0.13 | 3.79 | |
| feedback-nfet-l4-n8-off-substrate | 7.33 TOhm | 0.014 | 0.000632 | 4.24e-04 | 1.04e-03 | 2.71e-03 | 0.247 | 8.35 | |
| feedback-nfet-l10-n2-diode-substrate | 210 TOhm | 0.413 | 0.0124 | 1.68e-04 | 1.05e-04 | 8.47e-05 | 0.0177 | 1.56 | |
| feedback-nfet-l10-n2-off-substrate | 22.3 TOhm | 0.061 | 0.00149 | 9.78e-05 | 1.85e-04 | 2.16e-04 | 0.058 | 4.8 | |
| feedback-nfet-l10-n4-diode-substrate | 75.7 TOhm | 0.258 | 0.00767 | 4.48e-04 | 4.38e-04 | 4.34e-04 | 0.0546 | 2.6 | |
| feedback-nfet-l10-n4-off-substrate | 12.3 TOhm | 0.031 | 0.000689 | 2.82e-04 | 7.37e-04 | 1.25e-03 | 0.153 | 6.44 | |
| feedback-nfet-l10-n6-diode-substrate | 47.6 TOhm | 0.180 | 0.00579 | 8.08e-04 | 8.96e-04 | 9.04e-04 | 0.0964 | 3.28 | |
| feedback-nfet-l10-n6-off-substrate | 9.23 TOhm | 0.017 | 0.000355 | 4.47e-04 | 1.24e-03 | 2.50e-03 | 0.231 | 7.44 | |
| feedback-nfet-l10-n8-diode-substrate | 34.2 TOhm | 0.128 | 0.00509 | 1.20e-03 | 1.46e-03 | 1.50e-03 | 0.143 | 3.87 | |
| feedback-nfet-l10-n8-off-substrate | 7.82 TOhm | 0.010 | 0.000195 | 5.58e-04 | 1.57e-03 | 3.46e-03 | 0.285 | 8.09 | |
| feedback-pfet-l4-n2-vsg0.15-fixed | 45.5 TOhm | 0.720 | 0.0542 | 1.95e-06 | 2.53e-06 | 2.65e-06 | 0.00509 | 3.35 | |
| feedback-pfet-l4-n2-vsg0.2-fixed | 26.7 TOhm | 0.720 | 0.295 | 1.61e-05 | 2.61e-05 | 3.12e-05 | 0.0204 | 4.37 | |
| feedback-pfet-l4-n2-vsg0.25-fixed | 10.6 TOhm | 0.720 | 0.684 | 9.99e-05 | 1.31e-04 | 2.31e-04 | 0.0774 | 6.96 | |
| feedback-pfet-l4-n2-vsg0.3-fixed | 2.96 TOhm | 0.720 | 0.908 | 5.19e-04 | 5.40e-04 | 8.62e-04 | 0.309 | 13.1 | |
| feedback-pfet-l4-n2-vsg0.35-fixed | 719 GOhm | 0.720 | 0.977 | 2.38e-03 | 2.39e-03 | 2.59e-03 | 1.31 | 26.7 | |
| feedback-pfet-l4-n4-vsg0.15-fixed | 45.5 TOhm | 0.720 | 0.00147 | 1.88e-06 | 2.59e-06 | 2.78e-06 | 0.00508 | 3.35 | |
| feedback-pfet-l4-n4-vsg0.2-fixed | 28 TOhm | 0.720 | 0.0454 | 1.49e-05 | 2.68e-05 | 3.49e-05 | 0.02 | 4.28 | |
| feedback-pfet-l4-n4-vsg0.25-fixed | 13.8 TOhm | 0.720 | 0.305 | 8.25e-05 | 1.61e-04 | 3.18e-04 | 0.0706 | 6.09 | |
| feedback-pfet-l4-n4-vsg0.3-fixed | 5.04 TOhm | 0.720 | 0.701 | 4.55e-04 | 5.90e-04 | 1.48e-03 | 0.245 | 10.1 | |
| feedback-pfet-l4-n4-vsg0.35-fixed | 1.38 TOhm | 0.720 | 0.914 | 2.28e-03 | 2.35e-03 | 3.75e-03 | 0.948 | 19.3 | |
| feedback-pfet-l4-n8-vsg0.15-fixed | 45.5 TOhm | 0.720 | 1.08e-06 | 1.88e-06 | 2.59e-06 | 2.78e-06 | 0.00508 | 3.35 | |
| feedback-pfet-l4-n8-vsg0.2-fixed | 28 TOhm | 0.720 | 0.00103 | 1.46e-05 | 2.70e-05 | 3.49e-05 | 0.0199 | 4.28 | |
| feedback-pfet-l4-n8-vsg0.25-fixed | 14.5 TOhm | 0.720 | 0.0487 | 7.83e-05 | 1.67e-04 | 3.38e-04 | 0.0698 | 5.95 | |
| feedback-pfet-l4-n8-vsg0.3-fixed | 6.68 TOhm | 0.720 | 0.326 | 3.78e-04 | 7.55e-04 | 2.01e-03 | 0.225 | 8.75 | |
| feedback-pfet-l4-n8-vsg0.35-fixed | 2.37 TOhm | 0.720 | 0.719 | 2.01e-03 | 2.55e-03 | 6.70e-03 | 0.75 | 14.7 | |

### Feedback paths at ss_cold (ss, 0 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cseries = 0.4 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | DC transfer | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|---|
| feedback-pfet-l1-n2-diode-fixed | 2.24 POhm | 0.720 | 0.00103 | 8.48e-10 | 2.44e-09 | 4.31e-08 | 3.22e-05 | 0.456 | |
| feedback-pfet-l1-n2-off-fixed | 2.34 POhm | 0.720 | 4.03e-24 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l1-n4-diode-fixed | 2.24 POhm | 0.720 | 5.3e-07 | 8.94e-10 | 2.48e-09 | 4.31e-08 | 3.24e-05 | 0.456 | |
| feedback-pfet-l1-n4-off-fixed | 2.34 POhm | 0.720 | 8.11e-48 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l1-n6-diode-fixed | 2.24 POhm | 0.720 | 2.73e-10 | 8.94e-10 | 2.48e-09 | 4.31e-08 | 3.24e-05 | 0.456 | |
| feedback-pfet-l1-n6-off-fixed | 2.34 POhm | 0.720 | 1.63e-71 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l1-n8-diode-fixed | 2.24 POhm | 0.720 | 1.41e-13 | 8.94e-10 | 2.48e-09 | 4.31e-08 | 3.24e-05 | 0.456 | |
| feedback-pfet-l1-n8-off-fixed | 2.34 POhm | 0.720 | 3.29e-95 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l4-n2-diode-element | 4.55 POhm | 0.714 | 0.97 | 1.26e-01 | 1.26e-01 | 1.26e-01 | 0.114 | 0.32 | |
| feedback-pfet-l4-n2-diode-fixed | 2.33 POhm | 0.720 | 2.18e-05 | 1.31e-09 | 2.07e-08 | 5.18e-07 | 0.000102 | 0.447 | |
| feedback-pfet-l4-n2-off-element | 4.46 POhm | 0.714 | 0.944 | 1.24e-01 | 1.24e-01 | 1.24e-01 | 0.114 | 0.323 | |
| feedback-pfet-l4-n2-off-fixed | 2.34 POhm | 0.720 | 2.11e-22 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l4-n4-diode-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n4-diode-fixed | 2.33 POhm | 0.720 | 2.38e-10 | 1.47e-09 | 2.33e-08 | 5.81e-07 | 0.000108 | 0.447 | |
| feedback-pfet-l4-n4-off-element | 12.4 POhm | 0.689 | 1.19 | 3.38e-01 | 3.38e-01 | 3.38e-01 | 0.113 | 0.194 | |
| feedback-pfet-l4-n4-off-fixed | 2.34 POhm | 0.720 | 2.23e-44 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l4-n6-diode-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n6-diode-fixed | 2.33 POhm | 0.720 | 2.59e-15 | 1.31e-09 | 2.07e-08 | 5.17e-07 | 0.000102 | 0.447 | |
| feedback-pfet-l4-n6-off-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n6-off-fixed | 2.34 POhm | 0.720 | 2.35e-66 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l4-n8-diode-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n8-diode-fixed | 2.33 POhm | 0.720 | 2.83e-20 | 1.31e-09 | 2.07e-08 | 5.17e-07 | 0.000102 | 0.447 | |
| feedback-pfet-l4-n8-off-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n8-off-fixed | 2.34 POhm | 0.720 | 2.49e-88 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l10-n2-diode-fixed | 2.34 POhm | 0.720 | 9.42e-07 | 6.85e-09 | 1.10e-07 | 2.74e-06 | 0.000234 | 0.446 | |
| feedback-pfet-l10-n2-off-fixed | 2.34 POhm | 0.720 | 9.76e-22 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l10-n4-diode-fixed | 2.34 POhm | 0.720 | 4.44e-13 | 6.84e-09 | 1.09e-07 | 2.74e-06 | 0.000233 | 0.446 | |
| feedback-pfet-l10-n4-off-fixed | 2.34 POhm | 0.720 | 4.77e-43 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l10-n6-diode-fixed | 2.34 POhm | 0.720 | 2.09e-19 | 6.84e-09 | 1.09e-07 | 2.74e-06 | 0.000233 | 0.446 | |
| feedback-pfet-l10-n6-off-fixed | 2.34 POhm | 0.720 | 2.33e-64 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-pfet-l10-n8-diode-fixed | 2.34 POhm | 0.720 | 9.86e-26 | 6.84e-09 | 1.09e-07 | 2.74e-06 | 0.000233 | 0.446 | |
| feedback-pfet-l10-n8-off-fixed | 2.34 POhm | 0.720 | 1.14e-85 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 7.28e-06 | 0.446 | |
| feedback-nfet-l1-n2-diode-substrate | 2.28 POhm | 0.657 | 0.662 | 7.46e-06 | 3.51e-06 | 2.20e-06 | 0.001 | 0.452 | |
| feedback-nfet-l1-n2-off-substrate | 831 TOhm | 0.122 | 0.00579 | 5.54e-06 | 4.26e-06 | 3.83e-06 | 0.00163 | 0.749 | |
| feedback-nfet-l1-n4-diode-substrate | 2.6 POhm | 0.545 | 0.156 | 1.55e-05 | 1.15e-05 | 1.02e-05 | 0.00152 | 0.423 | |
| feedback-nfet-l1-n4-off-substrate | 422 TOhm | 0.085 | 0.00312 | 2.67e-05 | 2.91e-05 | 2.92e-05 | 0.00558 | 1.05 | |
| feedback-nfet-l1-n6-diode-substrate | 1.78 POhm | 0.464 | 0.089 | 2.50e-05 | 2.24e-05 | 2.16e-05 | 0.00247 | 0.511 | |
| feedback-nfet-l1-n6-off-substrate | 287 TOhm | 0.064 | 0.00203 | 6.79e-05 | 8.95e-05 | 9.34e-05 | 0.0115 | 1.27 | |
| feedback-nfet-l1-n8-diode-substrate | 1.31 POhm | 0.405 | 0.0845 | 4.01e-05 | 3.85e-05 | 3.79e-05 | 0.00372 | 0.596 | |
| feedback-nfet-l1-n8-off-substrate | 219 TOhm | 0.050 | 0.00144 | 1.21e-04 | 1.83e-04 | 2.03e-04 | 0.0183 | 1.46 | |
| feedback-nfet-l4-n2-diode-substrate | 7.21 POhm | 0.540 | 0.0589 | 8.33e-06 | 4.26e-06 | 3.45e-06 | 0.00061 | 0.254 | |
| feedback-nfet-l4-n2-off-substrate | 794 TOhm | 0.090 | 0.00477 | 4.91e-06 | 4.58e-06 | 4.46e-06 | 0.00166 | 0.766 | |
| feedback-nfet-l4-n4-diode-substrate | 2.77 POhm | 0.395 | 0.028 | 1.32e-05 | 1.20e-05 | 1.18e-05 | 0.00145 | 0.41 | |
| feedback-nfet-l4-n4-off-substrate | 413 TOhm | 0.057 | 0.0025 | 3.11e-05 | 3.41e-05 | 3.43e-05 | 0.00611 | 1.06 | |
| feedback-nfet-l4-n6-diode-substrate | 1.76 POhm | 0.319 | 0.0206 | 2.58e-05 | 2.51e-05 | 2.50e-05 | 0.00259 | 0.514 | |
| feedback-nfet-l4-n6-off-substrate | 288 TOhm | 0.039 | 0.00153 | 7.62e-05 | 9.66e-05 | 9.93e-05 | 0.012 | 1.27 | |
| feedback-nfet-l4-n8-diode-substrate | 1.31 POhm | 0.267 | 0.0179 | 4.49e-05 | 4.44e-05 | 4.44e-05 | 0.00398 | 0.595 | |
| feedback-nfet-l4-n8-off-substrate | 227 TOhm | 0.028 | 0.00101 | 1.26e-04 | 1.80e-04 | 1.90e-04 | 0.0181 | 1.43 | |
| feedback-nfet-l10-n2-diode-substrate | 7.39 POhm | 0.533 | 0.0326 | 4.81e-06 | 3.24e-06 | 6.52e-06 | 0.000508 | 0.251 | |
| feedback-nfet-l10-n2-off-substrate | 776 TOhm | 0.089 | 0.00183 | 6.39e-06 | 6.24e-06 | 6.18e-06 | 0.00194 | 0.775 | |
| feedback-nfet-l10-n4-diode-substrate | 2.78 POhm | 0.388 | 0.012 | 1.35e-05 | 1.31e-05 | 1.46e-05 | 0.0015 | 0.409 | |
| feedback-nfet-l10-n4-off-substrate | 406 TOhm | 0.056 | 0.001 | 4.59e-05 | 4.87e-05 | 4.88e-05 | 0.0074 | 1.07 | |
| feedback-nfet-l10-n6-diode-substrate | 1.76 POhm | 0.314 | 0.0096 | 2.78e-05 | 2.76e-05 | 2.86e-05 | 0.00271 | 0.514 | |
| feedback-nfet-l10-n6-off-substrate | 284 TOhm | 0.039 | 0.000628 | 1.20e-04 | 1.39e-04 | 1.40e-04 | 0.0147 | 1.28 | |
| feedback-nfet-l10-n8-diode-substrate | 1.31 POhm | 0.263 | 0.0101 | 4.84e-05 | 4.83e-05 | 4.91e-05 | 0.00415 | 0.597 | |
| feedback-nfet-l10-n8-off-substrate | 225 TOhm | 0.028 | 0.000421 | 2.07e-04 | 2.61e-04 | 2.66e-04 | 0.0224 | 1.44 | |
| feedback-pfet-l4-n2-vsg0.15-fixed | 1.39 POhm | 0.720 | 0.125 | 1.95e-07 | 1.96e-07 | 1.98e-07 | 0.000256 | 0.579 | |
| feedback-pfet-l4-n2-vsg0.2-fixed | 633 TOhm | 0.720 | 0.508 | 2.37e-06 | 2.41e-06 | 2.41e-06 | 0.00133 | 0.858 | |
| feedback-pfet-l4-n2-vsg0.25-fixed | 177 TOhm | 0.720 | 0.852 | 1.51e-05 | 1.81e-05 | 1.84e-05 | 0.00669 | 1.62 | |
| feedback-pfet-l4-n2-vsg0.3-fixed | 38.2 TOhm | 0.720 | 0.968 | 5.08e-05 | 8.56e-05 | 1.06e-04 | 0.0293 | 3.49 | |
| feedback-pfet-l4-n2-vsg0.35-fixed | 7.65 TOhm | 0.720 | 0.993 | 2.31e-04 | 2.62e-04 | 4.85e-04 | 0.127 | 7.8 | |
| feedback-pfet-l4-n4-vsg0.15-fixed | 1.4 POhm | 0.720 | 0.00792 | 1.99e-07 | 1.99e-07 | 2.01e-07 | 0.000257 | 0.576 | |
| feedback-pfet-l4-n4-vsg0.2-fixed | 726 TOhm | 0.720 | 0.148 | 2.76e-06 | 2.82e-06 | 2.82e-06 | 0.00134 | 0.801 | |
| feedback-pfet-l4-n4-vsg0.25-fixed | 278 TOhm | 0.720 | 0.569 | 2.37e-05 | 2.92e-05 | 2.99e-05 | 0.00675 | 1.29 | |
| feedback-pfet-l4-n4-vsg0.3-fixed | 71.8 TOhm | 0.720 | 0.88 | 8.66e-05 | 1.62e-04 | 2.11e-04 | 0.0293 | 2.55 | |
| feedback-pfet-l4-n4-vsg0.35-fixed | 15.1 TOhm | 0.720 | 0.974 | 2.50e-04 | 4.59e-04 | 9.74e-04 | 0.11 | 5.55 | |
| feedback-pfet-l4-n8-vsg0.15-fixed | 1.4 POhm | 0.720 | 3.14e-05 | 1.99e-07 | 1.99e-07 | 2.01e-07 | 0.000257 | 0.576 | |
| feedback-pfet-l4-n8-vsg0.2-fixed | 734 TOhm | 0.720 | 0.0111 | 2.80e-06 | 2.85e-06 | 2.85e-06 | 0.00134 | 0.796 | |
| feedback-pfet-l4-n8-vsg0.25-fixed | 332 TOhm | 0.720 | 0.193 | 2.85e-05 | 3.49e-05 | 3.56e-05 | 0.00676 | 1.18 | |
| feedback-pfet-l4-n8-vsg0.3-fixed | 117 TOhm | 0.720 | 0.632 | 1.44e-04 | 2.68e-04 | 3.44e-04 | 0.0295 | 1.99 | |
| feedback-pfet-l4-n8-vsg0.35-fixed | 28.8 TOhm | 0.720 | 0.903 | 4.06e-04 | 8.98e-04 | 1.89e-03 | 0.11 | 4.02 | |

### Feedback paths at ss_hot (ss, 100 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cseries = 0.4 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | DC transfer | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|---|
| feedback-pfet-l1-n2-diode-fixed | 43 GOhm | 0.720 | 0.000142 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.292 | 122 | |
| feedback-pfet-l1-n2-off-fixed | 43.7 GOhm | 0.720 | 1.02e-20 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l1-n4-diode-fixed | 43 GOhm | 0.720 | 1.01e-08 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.292 | 122 | |
| feedback-pfet-l1-n4-off-fixed | 43.7 GOhm | 0.720 | 5.22e-41 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l1-n6-diode-fixed | 43 GOhm | 0.720 | 7.19e-13 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.292 | 122 | |
| feedback-pfet-l1-n6-off-fixed | 43.7 GOhm | 0.720 | 2.67e-61 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l1-n8-diode-fixed | 43 GOhm | 0.720 | 5.11e-17 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.292 | 122 | |
| feedback-pfet-l1-n8-off-fixed | 43.7 GOhm | 0.720 | 1.36e-81 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n2-diode-element | 155 GOhm | 0.059 | 7.38e-06 | 2.41e+00 | 2.41e+00 | 2.41e+00 | 99.6 | 64.2 | |
| feedback-pfet-l4-n2-diode-fixed | 43.7 GOhm | 0.720 | 1.24e-06 | 5.08e-08 | 5.08e-08 | 5.09e-08 | 0.0272 | 121 | |
| feedback-pfet-l4-n2-off-element | 192 GOhm | 0.071 | 0.061 | 3.18e+00 | 3.18e+00 | 3.18e+00 | 103 | 57.6 | |
| feedback-pfet-l4-n2-off-fixed | 43.7 GOhm | 0.720 | 1.02e-20 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n4-diode-element | 21 GOhm | 0.002 | 1.8e-07 | 4.51e-02 | 4.50e-02 | 4.40e-02 | 36.9 | 174 | |
| feedback-pfet-l4-n4-diode-fixed | 43.7 GOhm | 0.720 | 7.68e-13 | 5.08e-08 | 5.08e-08 | 5.08e-08 | 0.0272 | 121 | |
| feedback-pfet-l4-n4-off-element | 21.2 GOhm | 0.003 | 0.00207 | 5.46e-02 | 5.43e-02 | 4.95e-02 | 40.3 | 173 | |
| feedback-pfet-l4-n4-off-fixed | 43.7 GOhm | 0.720 | 5.22e-41 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n6-diode-element | 19.6 GOhm | 0.000 | 1.32e-08 | 2.95e-03 | 2.95e-03 | 2.93e-03 | 9.78 | 180 | |
| feedback-pfet-l4-n6-diode-fixed | 43.7 GOhm | 0.720 | 4.76e-19 | 5.08e-08 | 5.08e-08 | 5.08e-08 | 0.0272 | 121 | |
| feedback-pfet-l4-n6-off-element | 19.6 GOhm | 0.000 | 0.000147 | 3.47e-03 | 3.46e-03 | 3.35e-03 | 10.6 | 180 | |
| feedback-pfet-l4-n6-off-fixed | 43.7 GOhm | 0.720 | 2.66e-61 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n8-diode-element | 19.5 GOhm | 0.000 | 1.14e-09 | 2.61e-04 | 2.61e-04 | 2.60e-04 | 2.91 | 180 | |
| feedback-pfet-l4-n8-diode-fixed | 43.7 GOhm | 0.720 | 2.95e-25 | 5.08e-08 | 5.08e-08 | 5.08e-08 | 0.0272 | 121 | |
| feedback-pfet-l4-n8-off-element | 19.5 GOhm | 0.000 | 1.25e-05 | 3.03e-04 | 3.02e-04 | 2.95e-04 | 3.13 | 180 | |
| feedback-pfet-l4-n8-off-fixed | 43.7 GOhm | 0.720 | 1.36e-81 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n2-diode-fixed | 43.7 GOhm | 0.720 | 1.61e-08 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00447 | 121 | |
| feedback-pfet-l10-n2-off-fixed | 43.7 GOhm | 0.720 | 1.02e-20 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n4-diode-fixed | 43.7 GOhm | 0.720 | 1.3e-16 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00447 | 121 | |
| feedback-pfet-l10-n4-off-fixed | 43.7 GOhm | 0.720 | 5.22e-41 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n6-diode-fixed | 43.7 GOhm | 0.720 | 1.05e-24 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00447 | 121 | |
| feedback-pfet-l10-n6-off-fixed | 43.7 GOhm | 0.720 | 2.66e-61 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n8-diode-fixed | 43.7 GOhm | 0.720 | 8.42e-33 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00447 | 121 | |
| feedback-pfet-l10-n8-off-fixed | 43.7 GOhm | 0.720 | 1.36e-81 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-nfet-l1-n2-diode-substrate | 134 GOhm | 0.139 | 0.0302 | 8.32e-01 | 3.14e-01 | 1.40e-01 | 48.7 | 69 | |
| feedback-nfet-l1-n2-off-substrate | 22.8 GOhm | 0.017 | 0.00247 | 4.95e-02 | 2.81e-02 | 2.09e-02 | 31.6 | 167 | |
| feedback-nfet-l1-n4-diode-substrate | 32.4 GOhm | 0.030 | 0.00653 | 2.44e-01 | 1.02e-01 | 5.39e-02 | 54.6 | 140 | |
| feedback-nfet-l1-n4-off-substrate | 17.5 GOhm | 0.003 | 0.000365 | 2.43e-02 | 2.33e-02 | 2.29e-02 | 29.3 | 191 | |
| feedback-nfet-l1-n6-diode-substrate | 21 GOhm | 0.010 | 0.00185 | 5.70e-02 | 3.50e-02 | 2.76e-02 | 36 | 174 | |
| feedback-nfet-l1-n6-off-substrate | 16.7 GOhm | 0.000 | 6.22e-05 | 2.40e-02 | 2.39e-02 | 2.39e-02 | 30.2 | 195 | |
| feedback-nfet-l1-n8-diode-substrate | 18.1 GOhm | 0.004 | 0.00102 | 2.92e-02 | 2.56e-02 | 2.44e-02 | 30.8 | 188 | |
| feedback-nfet-l1-n8-off-substrate | 16.5 GOhm | 0.000 | 1.1e-05 | 2.41e-02 | 2.41e-02 | 2.41e-02 | 30.5 | 196 | |
| feedback-nfet-l4-n2-diode-substrate | 71 GOhm | 0.039 | 0.00765 | 6.31e-02 | 3.20e-02 | 2.16e-02 | 19.7 | 94.7 | |
| feedback-nfet-l4-n2-off-substrate | 26.3 GOhm | 0.005 | 0.000816 | 8.11e-03 | 7.21e-03 | 6.92e-03 | 13.5 | 155 | |
| feedback-nfet-l4-n4-diode-substrate | 28.5 GOhm | 0.007 | 0.001 | 1.08e-02 | 8.78e-03 | 8.10e-03 | 14.6 | 149 | |
| feedback-nfet-l4-n4-off-substrate | 23.7 GOhm | 0.000 | 5.34e-05 | 7.57e-03 | 7.56e-03 | 7.57e-03 | 14.3 | 164 | |
| feedback-nfet-l4-n6-diode-substrate | 24.5 GOhm | 0.002 | 0.000238 | 7.84e-03 | 7.69e-03 | 7.65e-03 | 14.2 | 161 | |
| feedback-nfet-l4-n6-off-substrate | 23.5 GOhm | 0.000 | 3.79e-06 | 7.62e-03 | 7.62e-03 | 7.62e-03 | 14.4 | 165 | |
| feedback-nfet-l4-n8-diode-substrate | 23.7 GOhm | 0.000 | 0.00033 | 7.64e-03 | 7.63e-03 | 7.63e-03 | 14.3 | 164 | |
| feedback-nfet-l4-n8-off-substrate | 23.5 GOhm | 0.000 | 2.71e-07 | 7.62e-03 | 7.62e-03 | 7.63e-03 | 14.4 | 165 | |
| feedback-nfet-l10-n2-diode-substrate | 56.2 GOhm | 0.021 | 0.00135 | 1.19e-02 | 7.55e-03 | 6.09e-03 | 10.1 | 106 | |
| feedback-nfet-l10-n2-off-substrate | 28.6 GOhm | 0.003 | 0.000157 | 3.95e-03 | 3.84e-03 | 3.83e-03 | 9.29 | 149 | |
| feedback-nfet-l10-n4-diode-substrate | 29.7 GOhm | 0.003 | 0.000165 | 4.31e-03 | 4.13e-03 | 4.08e-03 | 9.48 | 146 | |
| feedback-nfet-l10-n4-off-substrate | 27 GOhm | 0.000 | 6.15e-06 | 4.10e-03 | 4.10e-03 | 4.13e-03 | 9.84 | 154 | |
| feedback-nfet-l10-n6-diode-substrate | 27.4 GOhm | 0.001 | 6.79e-05 | 4.12e-03 | 4.11e-03 | 4.12e-03 | 9.78 | 152 | |
| feedback-nfet-l10-n6-off-substrate | 26.9 GOhm | 0.000 | 2.52e-07 | 4.11e-03 | 4.11e-03 | 4.14e-03 | 9.87 | 154 | |
| feedback-nfet-l10-n8-diode-substrate | 27 GOhm | 0.000 | 0.000233 | 4.12e-03 | 4.12e-03 | 4.12e-03 | 9.85 | 154 | |
| feedback-nfet-l10-n8-off-substrate | 26.9 GOhm | 0.000 | 1.04e-08 | 4.11e-03 | 4.12e-03 | 4.14e-03 | 9.87 | 154 | |
| feedback-pfet-l4-n2-vsg0.15-fixed | 41.4 GOhm | 0.720 | 0.00144 | 5.82e-05 | 5.82e-05 | 5.82e-05 | 0.945 | 124 | |
| feedback-pfet-l4-n2-vsg0.2-fixed | 37.3 GOhm | 0.720 | 0.0124 | 5.10e-04 | 5.10e-04 | 5.10e-04 | 2.95 | 131 | |
| feedback-pfet-l4-n2-vsg0.25-fixed | 29.3 GOhm | 0.720 | 0.0766 | 3.45e-03 | 3.45e-03 | 3.46e-03 | 8.66 | 147 | |
| feedback-pfet-l4-n2-vsg0.3-fixed | 18.9 GOhm | 0.720 | 0.28 | 1.87e-02 | 1.87e-02 | 1.87e-02 | 25 | 183 | |
| feedback-pfet-l4-n2-vsg0.35-fixed | 9.66 GOhm | 0.720 | 0.589 | 8.73e-02 | 8.73e-02 | 8.73e-02 | 75.8 | 257 | |
| feedback-pfet-l4-n4-vsg0.15-fixed | 41.4 GOhm | 0.720 | 1.03e-06 | 5.82e-05 | 5.82e-05 | 5.82e-05 | 0.945 | 124 | |
| feedback-pfet-l4-n4-vsg0.2-fixed | 37.3 GOhm | 0.720 | 7.71e-05 | 5.09e-04 | 5.09e-04 | 5.09e-04 | 2.94 | 131 | |
| feedback-pfet-l4-n4-vsg0.25-fixed | 29.4 GOhm | 0.720 | 0.00294 | 3.36e-03 | 3.36e-03 | 3.36e-03 | 8.52 | 147 | |
| feedback-pfet-l4-n4-vsg0.3-fixed | 19.7 GOhm | 0.720 | 0.0408 | 1.59e-02 | 1.59e-02 | 1.59e-02 | 22.6 | 180 | |
| feedback-pfet-l4-n4-vsg0.35-fixed | 11.7 GOhm | 0.720 | 0.21 | 6.41e-02 | 6.41e-02 | 6.41e-02 | 59.1 | 233 | |
| feedback-pfet-l4-n8-vsg0.15-fixed | 41.4 GOhm | 0.720 | 5.32e-13 | 5.82e-05 | 5.82e-05 | 5.82e-05 | 0.945 | 124 | |
| feedback-pfet-l4-n8-vsg0.2-fixed | 37.3 GOhm | 0.720 | 2.98e-09 | 5.09e-04 | 5.09e-04 | 5.09e-04 | 2.94 | 131 | |
| feedback-pfet-l4-n8-vsg0.25-fixed | 29.4 GOhm | 0.720 | 4.33e-06 | 3.36e-03 | 3.36e-03 | 3.36e-03 | 8.52 | 147 | |
| feedback-pfet-l4-n8-vsg0.3-fixed | 19.7 GOhm | 0.720 | 0.000835 | 1.57e-02 | 1.57e-02 | 1.57e-02 | 22.5 | 180 | |
| feedback-pfet-l4-n8-vsg0.35-fixed | 12 GOhm | 0.720 | 0.0225 | 5.81e-02 | 5.81e-02 | 5.81e-02 | 55.6 | 231 | |

### Feedback paths at ff_cold (ff, 0 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cseries = 0.4 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | DC transfer | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|---|
| feedback-pfet-l1-n2-diode-fixed | 2.21 POhm | 0.720 | 0.00175 | 1.35e-09 | 2.74e-09 | 3.83e-08 | 3.24e-05 | 0.459 | |
| feedback-pfet-l1-n2-off-fixed | 2.34 POhm | 0.720 | 5.35e-24 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l1-n4-diode-fixed | 2.21 POhm | 0.720 | 1.53e-06 | 1.44e-09 | 2.84e-09 | 3.85e-08 | 3.27e-05 | 0.459 | |
| feedback-pfet-l1-n4-off-fixed | 2.34 POhm | 0.720 | 1.43e-47 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l1-n6-diode-fixed | 2.21 POhm | 0.720 | 1.34e-09 | 1.44e-09 | 2.84e-09 | 3.85e-08 | 3.27e-05 | 0.459 | |
| feedback-pfet-l1-n6-off-fixed | 2.34 POhm | 0.720 | 3.83e-71 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l1-n8-diode-fixed | 2.21 POhm | 0.720 | 1.17e-12 | 1.44e-09 | 2.84e-09 | 3.85e-08 | 3.27e-05 | 0.459 | |
| feedback-pfet-l1-n8-off-fixed | 2.34 POhm | 0.720 | 1.02e-94 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l4-n2-diode-element | 4.52 POhm | 0.714 | 0.968 | 1.25e-01 | 1.25e-01 | 1.25e-01 | 0.114 | 0.321 | |
| feedback-pfet-l4-n2-diode-fixed | 2.31 POhm | 0.720 | 7.42e-05 | 1.23e-09 | 1.90e-08 | 4.73e-07 | 9.77e-05 | 0.449 | |
| feedback-pfet-l4-n2-off-element | 4.46 POhm | 0.714 | 0.944 | 1.24e-01 | 1.24e-01 | 1.24e-01 | 0.114 | 0.323 | |
| feedback-pfet-l4-n2-off-fixed | 2.34 POhm | 0.720 | 4e-22 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l4-n4-diode-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n4-diode-fixed | 2.31 POhm | 0.720 | 2.75e-09 | 1.24e-09 | 1.90e-08 | 4.73e-07 | 9.76e-05 | 0.449 | |
| feedback-pfet-l4-n4-off-element | 12.3 POhm | 0.689 | 1.18 | 3.34e-01 | 3.34e-01 | 3.34e-01 | 0.113 | 0.195 | |
| feedback-pfet-l4-n4-off-fixed | 2.34 POhm | 0.720 | 8e-44 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l4-n6-diode-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n6-diode-fixed | 2.31 POhm | 0.720 | 1.02e-13 | 1.24e-09 | 1.90e-08 | 4.73e-07 | 9.76e-05 | 0.449 | |
| feedback-pfet-l4-n6-off-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n6-off-fixed | 2.34 POhm | 0.720 | 1.6e-65 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l4-n8-diode-element | not solved | | | | | | | | Error: The operating point could not be simulated successfully. |
| feedback-pfet-l4-n8-diode-fixed | 2.31 POhm | 0.720 | 3.79e-18 | 1.24e-09 | 1.90e-08 | 4.73e-07 | 9.76e-05 | 0.449 | |
| feedback-pfet-l4-n8-off-element | not solved | | | | | | | | Warning: singular matrix:  check node m.xpath0.x6.msky130_fd_pr__pfet_01v8#body |
| feedback-pfet-l4-n8-off-fixed | 2.34 POhm | 0.720 | 3.2e-87 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l10-n2-diode-fixed | 2.33 POhm | 0.720 | 5.64e-06 | 7.57e-09 | 1.21e-07 | 3.02e-06 | 0.000246 | 0.447 | |
| feedback-pfet-l10-n2-off-fixed | 2.34 POhm | 0.720 | 6.48e-22 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l10-n4-diode-fixed | 2.33 POhm | 0.720 | 1.59e-11 | 7.55e-09 | 1.21e-07 | 3.02e-06 | 0.000245 | 0.447 | |
| feedback-pfet-l10-n4-off-fixed | 2.34 POhm | 0.720 | 2.1e-43 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l10-n6-diode-fixed | 2.33 POhm | 0.720 | 4.5e-17 | 7.55e-09 | 1.21e-07 | 3.02e-06 | 0.000245 | 0.447 | |
| feedback-pfet-l10-n6-off-fixed | 2.34 POhm | 0.720 | 6.82e-65 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-pfet-l10-n8-diode-fixed | 2.33 POhm | 0.720 | 1.27e-22 | 7.55e-09 | 1.21e-07 | 3.02e-06 | 0.000245 | 0.447 | |
| feedback-pfet-l10-n8-off-fixed | 2.34 POhm | 0.720 | 2.21e-86 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 6.37e-06 | 0.446 | |
| feedback-nfet-l1-n2-diode-substrate | 696 TOhm | 0.696 | 0.868 | 4.71e-06 | 3.71e-06 | 3.39e-06 | 0.00165 | 0.818 | |
| feedback-nfet-l1-n2-off-substrate | 793 TOhm | 0.148 | 0.00496 | 5.70e-06 | 4.68e-06 | 4.35e-06 | 0.00172 | 0.766 | |
| feedback-nfet-l1-n4-diode-substrate | 1.01 POhm | 0.645 | 0.635 | 1.20e-05 | 1.09e-05 | 1.05e-05 | 0.00228 | 0.679 | |
| feedback-nfet-l1-n4-off-substrate | 401 TOhm | 0.112 | 0.00276 | 2.92e-05 | 3.40e-05 | 3.45e-05 | 0.00612 | 1.08 | |
| feedback-nfet-l1-n6-diode-substrate | 1.03 POhm | 0.590 | 0.448 | 2.44e-05 | 2.34e-05 | 2.30e-05 | 0.00327 | 0.671 | |
| feedback-nfet-l1-n6-off-substrate | 269 TOhm | 0.091 | 0.00186 | 7.35e-05 | 1.07e-04 | 1.15e-04 | 0.0127 | 1.32 | |
| feedback-nfet-l1-n8-diode-substrate | 926 TOhm | 0.539 | 0.339 | 4.25e-05 | 4.25e-05 | 4.22e-05 | 0.00462 | 0.709 | |
| feedback-nfet-l1-n8-off-substrate | 204 TOhm | 0.077 | 0.00138 | 1.34e-04 | 2.23e-04 | 2.65e-04 | 0.0207 | 1.51 | |
| feedback-nfet-l4-n2-diode-substrate | 1.84 POhm | 0.667 | 0.697 | 3.04e-06 | 2.26e-06 | 2.12e-06 | 0.000803 | 0.503 | |
| feedback-nfet-l4-n2-off-substrate | 769 TOhm | 0.123 | 0.00423 | 5.39e-06 | 5.14e-06 | 5.05e-06 | 0.00178 | 0.778 | |
| feedback-nfet-l4-n4-diode-substrate | 2.38 POhm | 0.568 | 0.189 | 1.31e-05 | 1.23e-05 | 1.22e-05 | 0.00157 | 0.442 | |
| feedback-nfet-l4-n4-off-substrate | 393 TOhm | 0.089 | 0.00237 | 3.64e-05 | 4.24e-05 | 4.30e-05 | 0.00691 | 1.09 | |
| feedback-nfet-l4-n6-diode-substrate | 1.71 POhm | 0.492 | 0.0985 | 2.71e-05 | 2.65e-05 | 2.65e-05 | 0.0027 | 0.522 | |
| feedback-nfet-l4-n6-off-substrate | 266 TOhm | 0.069 | 0.00158 | 9.51e-05 | 1.36e-04 | 1.44e-04 | 0.0145 | 1.32 | |
| feedback-nfet-l4-n8-diode-substrate | 1.27 POhm | 0.436 | 0.0912 | 4.65e-05 | 4.62e-05 | 4.62e-05 | 0.00412 | 0.605 | |
| feedback-nfet-l4-n8-off-substrate | 204 TOhm | 0.056 | 0.00115 | 1.71e-04 | 2.85e-04 | 3.22e-04 | 0.0233 | 1.51 | |
| feedback-nfet-l10-n2-diode-substrate | 3.21 POhm | 0.645 | 0.523 | 2.76e-06 | 2.23e-06 | 3.28e-06 | 0.000604 | 0.381 | |
| feedback-nfet-l10-n2-off-substrate | 755 TOhm | 0.112 | 0.0015 | 6.80e-06 | 6.70e-06 | 6.65e-06 | 0.00204 | 0.786 | |
| feedback-nfet-l10-n4-diode-substrate | 2.78 POhm | 0.520 | 0.0537 | 1.39e-05 | 1.36e-05 | 1.46e-05 | 0.00152 | 0.409 | |
| feedback-nfet-l10-n4-off-substrate | 390 TOhm | 0.079 | 0.000863 | 5.21e-05 | 5.71e-05 | 5.75e-05 | 0.00814 | 1.09 | |
| feedback-nfet-l10-n6-diode-substrate | 1.78 POhm | 0.441 | 0.0321 | 2.88e-05 | 2.86e-05 | 2.93e-05 | 0.00274 | 0.512 | |
| feedback-nfet-l10-n6-off-substrate | 268 TOhm | 0.060 | 0.000578 | 1.45e-04 | 1.82e-04 | 1.86e-04 | 0.0171 | 1.32 | |
| feedback-nfet-l10-n8-diode-substrate | 1.32 POhm | 0.388 | 0.0365 | 4.93e-05 | 4.92e-05 | 4.98e-05 | 0.00416 | 0.593 | |
| feedback-nfet-l10-n8-off-substrate | 206 TOhm | 0.047 | 0.000417 | 2.67e-04 | 3.84e-04 | 4.01e-04 | 0.0277 | 1.5 | |
| feedback-pfet-l4-n2-vsg0.15-fixed | 1.11 POhm | 0.720 | 0.236 | 5.21e-07 | 5.23e-07 | 5.24e-07 | 0.000469 | 0.649 | |
| feedback-pfet-l4-n2-vsg0.2-fixed | 422 TOhm | 0.720 | 0.659 | 5.11e-06 | 5.33e-06 | 5.34e-06 | 0.00241 | 1.05 | |
| feedback-pfet-l4-n2-vsg0.25-fixed | 105 TOhm | 0.720 | 0.911 | 2.35e-05 | 3.40e-05 | 3.56e-05 | 0.0115 | 2.11 | |
| feedback-pfet-l4-n2-vsg0.3-fixed | 21.9 TOhm | 0.720 | 0.981 | 8.32e-05 | 1.27e-04 | 1.93e-04 | 0.0483 | 4.61 | |
| feedback-pfet-l4-n2-vsg0.35-fixed | 4.39 TOhm | 0.720 | 0.996 | 4.02e-04 | 4.25e-04 | 7.27e-04 | 0.215 | 10.3 | |
| feedback-pfet-l4-n4-vsg0.15-fixed | 1.14 POhm | 0.720 | 0.0285 | 5.45e-07 | 5.47e-07 | 5.49e-07 | 0.000473 | 0.64 | |
| feedback-pfet-l4-n4-vsg0.2-fixed | 539 TOhm | 0.720 | 0.277 | 6.63e-06 | 7.02e-06 | 7.05e-06 | 0.00244 | 0.929 | |
| feedback-pfet-l4-n4-vsg0.25-fixed | 180 TOhm | 0.720 | 0.71 | 4.08e-05 | 6.02e-05 | 6.44e-05 | 0.0117 | 1.61 | |
| feedback-pfet-l4-n4-vsg0.3-fixed | 42.3 TOhm | 0.720 | 0.929 | 1.17e-04 | 2.49e-04 | 3.97e-04 | 0.0469 | 3.32 | |
| feedback-pfet-l4-n4-vsg0.35-fixed | 8.72 TOhm | 0.720 | 0.985 | 4.13e-04 | 6.03e-04 | 1.47e-03 | 0.175 | 7.31 | |
| feedback-pfet-l4-n8-vsg0.15-fixed | 1.14 POhm | 0.720 | 0.000408 | 5.45e-07 | 5.48e-07 | 5.49e-07 | 0.000473 | 0.64 | |
| feedback-pfet-l4-n8-vsg0.2-fixed | 561 TOhm | 0.720 | 0.04 | 6.91e-06 | 7.30e-06 | 7.34e-06 | 0.00244 | 0.911 | |
| feedback-pfet-l4-n8-vsg0.25-fixed | 240 TOhm | 0.720 | 0.337 | 5.52e-05 | 8.07e-05 | 8.62e-05 | 0.0117 | 1.39 | |
| feedback-pfet-l4-n8-vsg0.3-fixed | 74.3 TOhm | 0.720 | 0.758 | 2.16e-04 | 4.46e-04 | 7.01e-04 | 0.0474 | 2.5 | |
| feedback-pfet-l4-n8-vsg0.35-fixed | 16.9 TOhm | 0.720 | 0.943 | 5.40e-04 | 1.24e-03 | 2.95e-03 | 0.169 | 5.24 | |

### Feedback paths at ff_hot (ff, 100 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cseries = 0.4 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | DC transfer | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|---|
| feedback-pfet-l1-n2-diode-fixed | 42.5 GOhm | 0.720 | 0.000404 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.495 | 122 | |
| feedback-pfet-l1-n2-off-fixed | 43.7 GOhm | 0.720 | 1.02e-20 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l1-n4-diode-fixed | 42.5 GOhm | 0.720 | 8.16e-08 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.495 | 122 | |
| feedback-pfet-l1-n4-off-fixed | 43.7 GOhm | 0.720 | 5.23e-41 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l1-n6-diode-fixed | 42.5 GOhm | 0.720 | 1.65e-11 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.495 | 122 | |
| feedback-pfet-l1-n6-off-fixed | 43.7 GOhm | 0.720 | 2.67e-61 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l1-n8-diode-fixed | 42.5 GOhm | 0.720 | 3.33e-15 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.495 | 122 | |
| feedback-pfet-l1-n8-off-fixed | 43.7 GOhm | 0.720 | 1.37e-81 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n2-diode-element | 155 GOhm | 0.059 | 8.23e-06 | 2.42e+00 | 2.42e+00 | 2.42e+00 | 99.7 | 64.1 | |
| feedback-pfet-l4-n2-diode-fixed | 43.6 GOhm | 0.720 | 2.86e-06 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.0412 | 121 | |
| feedback-pfet-l4-n2-off-element | 155 GOhm | 0.059 | 0.00233 | 2.43e+00 | 2.43e+00 | 2.43e+00 | 99.7 | 64 | |
| feedback-pfet-l4-n2-off-fixed | 43.7 GOhm | 0.720 | 1.02e-20 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n4-diode-element | 21 GOhm | 0.002 | 1.53e-07 | 4.52e-02 | 4.51e-02 | 4.45e-02 | 37 | 174 | |
| feedback-pfet-l4-n4-diode-fixed | 43.6 GOhm | 0.720 | 4.09e-12 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.0412 | 121 | |
| feedback-pfet-l4-n4-off-element | 21 GOhm | 0.002 | 9.19e-05 | 4.53e-02 | 4.52e-02 | 4.20e-02 | 36.9 | 174 | |
| feedback-pfet-l4-n4-off-fixed | 43.7 GOhm | 0.720 | 5.22e-41 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n6-diode-element | 19.6 GOhm | 0.000 | 1.07e-08 | 2.97e-03 | 2.97e-03 | 2.95e-03 | 9.81 | 180 | |
| feedback-pfet-l4-n6-diode-fixed | 43.6 GOhm | 0.720 | 5.84e-18 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.0412 | 121 | |
| feedback-pfet-l4-n6-off-element | 19.6 GOhm | 0.000 | 6.72e-06 | 2.97e-03 | 2.97e-03 | 2.89e-03 | 9.8 | 180 | |
| feedback-pfet-l4-n6-off-fixed | 43.7 GOhm | 0.720 | 2.67e-61 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l4-n8-diode-element | 19.5 GOhm | 0.000 | 9.25e-10 | 2.60e-04 | 2.60e-04 | 2.59e-04 | 2.91 | 180 | |
| feedback-pfet-l4-n8-diode-fixed | 43.6 GOhm | 0.720 | 8.35e-24 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.0412 | 121 | |
| feedback-pfet-l4-n8-off-element | 19.5 GOhm | 0.000 | 5.81e-07 | 2.60e-04 | 2.60e-04 | 2.55e-04 | 2.91 | 180 | |
| feedback-pfet-l4-n8-off-fixed | 43.7 GOhm | 0.720 | 1.36e-81 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n2-diode-fixed | 43.7 GOhm | 0.720 | 5.35e-07 | 2.23e-08 | 2.23e-08 | 2.24e-08 | 0.018 | 121 | |
| feedback-pfet-l10-n2-off-fixed | 43.7 GOhm | 0.720 | 1.02e-20 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n4-diode-fixed | 43.7 GOhm | 0.720 | 1.43e-13 | 2.23e-08 | 2.23e-08 | 2.23e-08 | 0.018 | 121 | |
| feedback-pfet-l10-n4-off-fixed | 43.7 GOhm | 0.720 | 5.22e-41 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n6-diode-fixed | 43.7 GOhm | 0.720 | 3.82e-20 | 2.23e-08 | 2.23e-08 | 2.23e-08 | 0.018 | 121 | |
| feedback-pfet-l10-n6-off-fixed | 43.7 GOhm | 0.720 | 2.66e-61 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-pfet-l10-n8-diode-fixed | 43.7 GOhm | 0.720 | 1.02e-26 | 2.23e-08 | 2.23e-08 | 2.23e-08 | 0.018 | 121 | |
| feedback-pfet-l10-n8-off-fixed | 43.7 GOhm | 0.720 | 1.36e-81 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00322 | 121 | |
| feedback-nfet-l1-n2-diode-substrate | 158 GOhm | 0.260 | 0.0357 | 8.83e-01 | 3.47e-01 | 1.67e-01 | 46.6 | 63.5 | |
| feedback-nfet-l1-n2-off-substrate | 20.1 GOhm | 0.032 | 0.00315 | 9.64e-02 | 5.37e-02 | 3.93e-02 | 46.7 | 178 | |
| feedback-nfet-l1-n4-diode-substrate | 46.7 GOhm | 0.087 | 0.0168 | 1.05e+00 | 4.26e-01 | 2.17e-01 | 94 | 117 | |
| feedback-nfet-l1-n4-off-substrate | 13.4 GOhm | 0.009 | 0.000789 | 6.22e-02 | 5.60e-02 | 5.40e-02 | 52.7 | 218 | |
| feedback-nfet-l1-n6-diode-substrate | 22.8 GOhm | 0.035 | 0.00601 | 3.70e-01 | 1.71e-01 | 1.04e-01 | 82.1 | 167 | |
| feedback-nfet-l1-n6-off-substrate | 11.8 GOhm | 0.003 | 0.00023 | 6.23e-02 | 6.15e-02 | 6.12e-02 | 57.8 | 232 | |
| feedback-nfet-l1-n8-diode-substrate | 16 GOhm | 0.017 | 0.00286 | 1.45e-01 | 8.89e-02 | 7.01e-02 | 65.8 | 200 | |
| feedback-nfet-l1-n8-off-substrate | 11.3 GOhm | 0.001 | 7.22e-05 | 6.44e-02 | 6.43e-02 | 6.43e-02 | 60.2 | 237 | |
| feedback-nfet-l4-n2-diode-substrate | 127 GOhm | 0.120 | 0.0187 | 2.34e-01 | 1.26e-01 | 9.02e-02 | 28.7 | 70.8 | |
| feedback-nfet-l4-n2-off-substrate | 21.9 GOhm | 0.015 | 0.00164 | 2.53e-02 | 2.10e-02 | 1.96e-02 | 25.6 | 170 | |
| feedback-nfet-l4-n4-diode-substrate | 30.2 GOhm | 0.027 | 0.00373 | 7.26e-02 | 4.65e-02 | 3.77e-02 | 34.3 | 145 | |
| feedback-nfet-l4-n4-off-substrate | 16.9 GOhm | 0.003 | 0.000258 | 2.52e-02 | 2.50e-02 | 2.49e-02 | 30.7 | 194 | |
| feedback-nfet-l4-n6-diode-substrate | 20.1 GOhm | 0.009 | 0.0011 | 3.24e-02 | 2.80e-02 | 2.66e-02 | 30.6 | 178 | |
| feedback-nfet-l4-n6-off-substrate | 16.1 GOhm | 0.000 | 4.7e-05 | 2.64e-02 | 2.64e-02 | 2.64e-02 | 32.3 | 199 | |
| feedback-nfet-l4-n8-diode-substrate | 17.5 GOhm | 0.004 | 0.00062 | 2.71e-02 | 2.63e-02 | 2.61e-02 | 31.2 | 191 | |
| feedback-nfet-l4-n8-off-substrate | 15.9 GOhm | 0.000 | 8.89e-06 | 2.67e-02 | 2.67e-02 | 2.67e-02 | 32.6 | 200 | |
| feedback-nfet-l10-n2-diode-substrate | 84.5 GOhm | 0.053 | 0.00303 | 5.40e-02 | 3.67e-02 | 3.09e-02 | 18 | 86.8 | |
| feedback-nfet-l10-n2-off-substrate | 24.3 GOhm | 0.007 | 0.000313 | 1.08e-02 | 1.03e-02 | 1.02e-02 | 16.6 | 162 | |
| feedback-nfet-l10-n4-diode-substrate | 27.6 GOhm | 0.010 | 0.000453 | 1.47e-02 | 1.31e-02 | 1.26e-02 | 17.7 | 152 | |
| feedback-nfet-l10-n4-off-substrate | 21 GOhm | 0.001 | 2.96e-05 | 1.20e-02 | 1.20e-02 | 1.21e-02 | 19.1 | 174 | |
| feedback-nfet-l10-n6-diode-substrate | 22.4 GOhm | 0.003 | 0.000152 | 1.23e-02 | 1.21e-02 | 1.21e-02 | 18.6 | 169 | |
| feedback-nfet-l10-n6-off-substrate | 20.6 GOhm | 0.000 | 3.11e-06 | 1.23e-02 | 1.23e-02 | 1.23e-02 | 19.4 | 176 | |
| feedback-nfet-l10-n8-diode-substrate | 21.1 GOhm | 0.001 | 0.000288 | 1.22e-02 | 1.22e-02 | 1.23e-02 | 19.2 | 174 | |
| feedback-nfet-l10-n8-off-substrate | 20.6 GOhm | 0.000 | 3.31e-07 | 1.23e-02 | 1.23e-02 | 1.24e-02 | 19.5 | 176 | |
| feedback-pfet-l4-n2-vsg0.15-fixed | 40.4 GOhm | 0.720 | 0.00304 | 1.23e-04 | 1.23e-04 | 1.23e-04 | 1.39 | 125 | |
| feedback-pfet-l4-n2-vsg0.2-fixed | 35.1 GOhm | 0.720 | 0.0239 | 9.95e-04 | 9.95e-04 | 9.96e-04 | 4.25 | 135 | |
| feedback-pfet-l4-n2-vsg0.25-fixed | 26 GOhm | 0.720 | 0.125 | 6.14e-03 | 6.14e-03 | 6.15e-03 | 12.3 | 156 | |
| feedback-pfet-l4-n2-vsg0.3-fixed | 15.6 GOhm | 0.720 | 0.38 | 3.17e-02 | 3.17e-02 | 3.17e-02 | 36 | 202 | |
| feedback-pfet-l4-n2-vsg0.35-fixed | 7.3 GOhm | 0.720 | 0.683 | 1.41e-01 | 1.41e-01 | 1.41e-01 | 111 | 295 | |
| feedback-pfet-l4-n4-vsg0.15-fixed | 40.4 GOhm | 0.720 | 4.62e-06 | 1.23e-04 | 1.23e-04 | 1.23e-04 | 1.39 | 125 | |
| feedback-pfet-l4-n4-vsg0.2-fixed | 35.1 GOhm | 0.720 | 0.000285 | 9.90e-04 | 9.90e-04 | 9.90e-04 | 4.23 | 135 | |
| feedback-pfet-l4-n4-vsg0.25-fixed | 26.2 GOhm | 0.720 | 0.00792 | 5.80e-03 | 5.80e-03 | 5.81e-03 | 11.9 | 156 | |
| feedback-pfet-l4-n4-vsg0.3-fixed | 16.8 GOhm | 0.720 | 0.0777 | 2.53e-02 | 2.53e-02 | 2.53e-02 | 31 | 195 | |
| feedback-pfet-l4-n4-vsg0.35-fixed | 9.52 GOhm | 0.720 | 0.304 | 1.03e-01 | 1.03e-01 | 1.03e-01 | 83.1 | 259 | |
| feedback-pfet-l4-n8-vsg0.15-fixed | 40.4 GOhm | 0.720 | 1.07e-11 | 1.23e-04 | 1.23e-04 | 1.23e-04 | 1.39 | 125 | |
| feedback-pfet-l4-n8-vsg0.2-fixed | 35.1 GOhm | 0.720 | 4.07e-08 | 9.90e-04 | 9.90e-04 | 9.90e-04 | 4.23 | 135 | |
| feedback-pfet-l4-n8-vsg0.25-fixed | 26.2 GOhm | 0.720 | 3.14e-05 | 5.80e-03 | 5.80e-03 | 5.80e-03 | 11.9 | 156 | |
| feedback-pfet-l4-n8-vsg0.3-fixed | 16.8 GOhm | 0.720 | 0.00302 | 2.48e-02 | 2.48e-02 | 2.48e-02 | 30.6 | 194 | |
| feedback-pfet-l4-n8-vsg0.35-fixed | 9.98 GOhm | 0.720 | 0.0484 | 8.78e-02 | 8.78e-02 | 8.79e-02 | 74.8 | 253 | |

### Input paths at tt (tt, 27 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cs = 0.5 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|
| input-pfet-l1-n2-diode-element | 105 TOhm | 0.000 | 1.94e-08 | 1.94e-08 | 1.95e-08 | 0.000246 | 1.76 | |
| input-pfet-l1-n2-diode-fixed | 61 TOhm | 0.000 | 2.12e-08 | 2.04e-08 | 2.11e-08 | 0.000334 | 2.32 | |
| input-pfet-l1-n2-off-element | 109 TOhm | 0.000 | 4.99e-11 | 6.34e-10 | 1.56e-08 | 6.86e-05 | 1.73 | |
| input-pfet-l1-n2-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l1-n4-diode-element | 163 TOhm | 0.000 | 5.28e-08 | 5.34e-08 | 5.36e-08 | 0.000328 | 1.42 | |
| input-pfet-l1-n4-diode-fixed | 61 TOhm | 0.000 | 2.16e-08 | 2.16e-08 | 2.26e-08 | 0.000341 | 2.32 | |
| input-pfet-l1-n4-off-element | 167 TOhm | 0.000 | 9.78e-11 | 1.09e-09 | 2.65e-08 | 7.25e-05 | 1.4 | |
| input-pfet-l1-n4-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l1-n6-diode-element | 183 TOhm | 0.000 | 5.97e-08 | 6.05e-08 | 6.07e-08 | 0.000328 | 1.34 | |
| input-pfet-l1-n6-diode-fixed | 61 TOhm | 0.000 | 2.16e-08 | 2.16e-08 | 2.26e-08 | 0.000341 | 2.32 | |
| input-pfet-l1-n6-off-element | 187 TOhm | 0.000 | 1.10e-10 | 1.22e-09 | 2.97e-08 | 7.26e-05 | 1.32 | |
| input-pfet-l1-n6-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l1-n8-diode-element | 189 TOhm | 0.000 | 6.17e-08 | 6.25e-08 | 6.27e-08 | 0.000328 | 1.32 | |
| input-pfet-l1-n8-diode-fixed | 61 TOhm | 0.000 | 2.16e-08 | 2.16e-08 | 2.26e-08 | 0.000341 | 2.32 | |
| input-pfet-l1-n8-off-element | 192 TOhm | 0.000 | 1.13e-10 | 1.26e-09 | 3.06e-08 | 7.26e-05 | 1.3 | |
| input-pfet-l1-n8-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l4-n2-diode-element | 95.4 TOhm | 0.000 | 3.20e-10 | 3.23e-10 | 3.85e-10 | 3.35e-05 | 1.85 | |
| input-pfet-l4-n2-diode-fixed | 63.2 TOhm | 0.000 | 4.55e-10 | 9.50e-10 | 1.43e-08 | 9.66e-05 | 2.28 | |
| input-pfet-l4-n2-off-element | 95.7 TOhm | 0.000 | 4.86e-10 | 7.63e-09 | 1.91e-07 | 0.000256 | 1.85 | |
| input-pfet-l4-n2-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l4-n4-diode-element | 126 TOhm | 0.000 | 7.90e-10 | 7.99e-10 | 9.54e-10 | 4.58e-05 | 1.61 | |
| input-pfet-l4-n4-diode-fixed | 63.2 TOhm | 0.000 | 4.64e-10 | 9.85e-10 | 1.43e-08 | 9.72e-05 | 2.28 | |
| input-pfet-l4-n4-off-element | 126 TOhm | 0.000 | 6.65e-10 | 1.03e-08 | 2.56e-07 | 0.000258 | 1.61 | |
| input-pfet-l4-n4-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l4-n6-diode-element | 130 TOhm | 0.000 | 8.18e-10 | 8.29e-10 | 9.88e-10 | 4.59e-05 | 1.58 | |
| input-pfet-l4-n6-diode-fixed | 63.2 TOhm | 0.000 | 4.64e-10 | 9.85e-10 | 1.43e-08 | 9.72e-05 | 2.28 | |
| input-pfet-l4-n6-off-element | 131 TOhm | 0.000 | 6.88e-10 | 1.06e-08 | 2.65e-07 | 0.000258 | 1.58 | |
| input-pfet-l4-n6-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l4-n8-diode-element | 130 TOhm | 0.000 | 8.15e-10 | 8.25e-10 | 9.84e-10 | 4.59e-05 | 1.59 | |
| input-pfet-l4-n8-diode-fixed | 63.2 TOhm | 0.000 | 4.64e-10 | 9.85e-10 | 1.43e-08 | 9.72e-05 | 2.28 | |
| input-pfet-l4-n8-off-element | 130 TOhm | 0.000 | 6.86e-10 | 1.06e-08 | 2.64e-07 | 0.000258 | 1.59 | |
| input-pfet-l4-n8-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l10-n2-diode-element | 76.8 TOhm | 0.000 | 1.54e-11 | 1.90e-11 | 1.10e-10 | 1.03e-05 | 2.06 | |
| input-pfet-l10-n2-diode-fixed | 63.4 TOhm | 0.000 | 2.20e-10 | 2.98e-09 | 7.37e-08 | 0.000195 | 2.27 | |
| input-pfet-l10-n2-off-element | 77 TOhm | 0.000 | 2.37e-09 | 3.78e-08 | 9.45e-07 | 0.000634 | 2.06 | |
| input-pfet-l10-n2-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l10-n4-diode-element | 86.6 TOhm | 0.000 | 3.36e-11 | 4.15e-11 | 2.40e-10 | 1.43e-05 | 1.94 | |
| input-pfet-l10-n4-diode-fixed | 63.4 TOhm | 0.000 | 2.21e-10 | 2.97e-09 | 7.34e-08 | 0.000195 | 2.27 | |
| input-pfet-l10-n4-off-element | 86.7 TOhm | 0.000 | 2.69e-09 | 4.28e-08 | 1.07e-06 | 0.000636 | 1.94 | |
| input-pfet-l10-n4-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l10-n6-diode-element | 85.4 TOhm | 0.000 | 3.32e-11 | 4.09e-11 | 2.37e-10 | 1.43e-05 | 1.96 | |
| input-pfet-l10-n6-diode-fixed | 63.4 TOhm | 0.000 | 2.21e-10 | 2.97e-09 | 7.34e-08 | 0.000195 | 2.27 | |
| input-pfet-l10-n6-off-element | 85.5 TOhm | 0.000 | 2.65e-09 | 4.22e-08 | 1.05e-06 | 0.000636 | 1.96 | |
| input-pfet-l10-n6-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-pfet-l10-n8-diode-element | 84.6 TOhm | 0.000 | 3.28e-11 | 4.05e-11 | 2.35e-10 | 1.43e-05 | 1.97 | |
| input-pfet-l10-n8-diode-fixed | 63.4 TOhm | 0.000 | 2.21e-10 | 2.97e-09 | 7.34e-08 | 0.000195 | 2.27 | |
| input-pfet-l10-n8-off-element | 84.5 TOhm | 0.000 | 2.62e-09 | 4.17e-08 | 1.04e-06 | 0.000636 | 1.97 | |
| input-pfet-l10-n8-off-fixed | 63.5 TOhm | 0.000 | 6.57e-13 | 3.13e-12 | 6.63e-11 | 6.04e-06 | 2.27 | |
| input-nfet-l1-n2-diode-substrate | 842 GOhm | 0.000 | 2.11e-03 | 2.11e-03 | 2.13e-03 | 0.906 | 19.7 | |
| input-nfet-l1-n2-off-substrate | 842 GOhm | 0.000 | 2.11e-03 | 2.11e-03 | 2.18e-03 | 0.907 | 19.7 | |
| input-nfet-l1-n4-diode-substrate | 1.58 TOhm | 0.000 | 1.99e-03 | 2.03e-03 | 2.85e-03 | 0.655 | 14.4 | |
| input-nfet-l1-n4-off-substrate | 1.58 TOhm | 0.000 | 1.99e-03 | 2.02e-03 | 2.75e-03 | 0.653 | 14.4 | |
| input-nfet-l1-n6-diode-substrate | 2.16 TOhm | 0.000 | 1.84e-03 | 2.04e-03 | 4.35e-03 | 0.565 | 12.3 | |
| input-nfet-l1-n6-off-substrate | 2.16 TOhm | 0.000 | 1.83e-03 | 1.96e-03 | 3.85e-03 | 0.555 | 12.3 | |
| input-nfet-l1-n8-diode-substrate | 2.58 TOhm | 0.000 | 1.69e-03 | 2.22e-03 | 5.39e-03 | 0.528 | 11.3 | |
| input-nfet-l1-n8-off-substrate | 2.58 TOhm | 0.000 | 1.67e-03 | 1.98e-03 | 4.69e-03 | 0.508 | 11.3 | |
| input-nfet-l4-n2-diode-substrate | 1.91 TOhm | 0.000 | 8.72e-04 | 8.79e-04 | 9.75e-04 | 0.389 | 13.1 | |
| input-nfet-l4-n2-off-substrate | 1.91 TOhm | 0.000 | 8.74e-04 | 9.13e-04 | 1.51e-03 | 0.401 | 13.1 | |
| input-nfet-l4-n4-diode-substrate | 3.35 TOhm | 0.000 | 8.02e-04 | 1.17e-03 | 2.23e-03 | 0.323 | 9.89 | |
| input-nfet-l4-n4-off-substrate | 3.35 TOhm | 0.000 | 7.86e-04 | 1.02e-03 | 2.72e-03 | 0.318 | 9.89 | |
| input-nfet-l4-n6-diode-substrate | 4.22 TOhm | 0.000 | 8.11e-04 | 1.71e-03 | 2.80e-03 | 0.324 | 8.81 | |
| input-nfet-l4-n6-off-substrate | 4.22 TOhm | 0.000 | 7.06e-04 | 1.21e-03 | 3.69e-03 | 0.298 | 8.81 | |
| input-nfet-l4-n8-diode-substrate | 4.67 TOhm | 0.000 | 8.79e-04 | 1.93e-03 | 3.40e-03 | 0.33 | 8.37 | |
| input-nfet-l4-n8-off-substrate | 4.67 TOhm | 0.000 | 6.19e-04 | 9.48e-04 | 1.66e-03 | 0.242 | 8.37 | |
| input-nfet-l10-n2-diode-substrate | 2.59 TOhm | 0.000 | 6.21e-04 | 6.50e-04 | 7.50e-04 | 0.285 | 11.3 | |
| input-nfet-l10-n2-off-substrate | 2.59 TOhm | 0.000 | 6.39e-04 | 8.84e-04 | 1.72e-03 | 0.324 | 11.3 | |
| input-nfet-l10-n4-diode-substrate | 4.35 TOhm | 0.000 | 7.18e-04 | 1.35e-03 | 1.62e-03 | 0.285 | 8.67 | |
| input-nfet-l10-n4-off-substrate | 4.35 TOhm | 0.000 | 6.37e-04 | 1.45e-03 | 3.48e-03 | 0.3 | 8.67 | |
| input-nfet-l10-n6-diode-substrate | 5.27 TOhm | 0.000 | 9.74e-04 | 1.71e-03 | 1.98e-03 | 0.297 | 7.88 | |
| input-nfet-l10-n6-off-substrate | 5.27 TOhm | 0.000 | 6.76e-04 | 1.75e-03 | 4.55e-03 | 0.301 | 7.88 | |
| input-nfet-l10-n8-diode-substrate | 5.68 TOhm | 0.000 | 1.11e-03 | 1.84e-03 | 2.14e-03 | 0.299 | 7.59 | |
| input-nfet-l10-n8-off-substrate | 5.68 TOhm | 0.000 | 7.12e-04 | 1.91e-03 | 4.88e-03 | 0.302 | 7.59 | |

### Input paths at ss_cold (ss, 0 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cs = 0.5 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|
| input-pfet-l1-n2-diode-element | 4.24 POhm | 0.000 | 7.79e-10 | 8.69e-10 | 3.19e-09 | 8.45e-06 | 0.265 | |
| input-pfet-l1-n2-diode-fixed | 2.24 POhm | 0.000 | 8.48e-10 | 2.44e-09 | 4.31e-08 | 2.58e-05 | 0.365 | |
| input-pfet-l1-n2-off-element | 4.31 POhm | 0.000 | 1.56e-09 | 2.50e-08 | 6.24e-07 | 6.57e-05 | 0.263 | |
| input-pfet-l1-n2-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l1-n4-diode-element | 6.69 POhm | 0.000 | 2.21e-09 | 2.46e-09 | 9.04e-09 | 1.13e-05 | 0.211 | |
| input-pfet-l1-n4-diode-fixed | 2.24 POhm | 0.000 | 8.94e-10 | 2.48e-09 | 4.31e-08 | 2.59e-05 | 0.365 | |
| input-pfet-l1-n4-off-element | 7.54 POhm | 0.000 | 3.06e-09 | 4.89e-08 | 1.22e-06 | 6.95e-05 | 0.199 | |
| input-pfet-l1-n4-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l1-n6-diode-element | 9.61 POhm | 0.000 | 3.18e-09 | 3.55e-09 | 1.30e-08 | 1.13e-05 | 0.176 | |
| input-pfet-l1-n6-diode-fixed | 2.24 POhm | 0.000 | 8.94e-10 | 2.48e-09 | 4.31e-08 | 2.59e-05 | 0.365 | |
| input-pfet-l1-n6-off-element | 11 POhm | 0.000 | 4.46e-09 | 7.13e-08 | 1.78e-06 | 6.95e-05 | 0.165 | |
| input-pfet-l1-n6-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l1-n8-diode-element | 10.2 POhm | 0.000 | 3.39e-09 | 3.78e-09 | 1.39e-08 | 1.13e-05 | 0.171 | |
| input-pfet-l1-n8-diode-fixed | 2.24 POhm | 0.000 | 8.94e-10 | 2.48e-09 | 4.31e-08 | 2.59e-05 | 0.365 | |
| input-pfet-l1-n8-off-element | 11 POhm | 0.000 | 4.48e-09 | 7.16e-08 | 1.79e-06 | 6.95e-05 | 0.164 | |
| input-pfet-l1-n8-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l4-n2-diode-element | 4.24 POhm | 0.000 | 1.17e-10 | 1.64e-09 | 4.07e-08 | 1.7e-05 | 0.265 | |
| input-pfet-l4-n2-diode-fixed | 2.33 POhm | 0.000 | 1.31e-09 | 2.07e-08 | 5.18e-07 | 8.15e-05 | 0.358 | |
| input-pfet-l4-n2-off-element | 4.37 POhm | 0.000 | 2.18e-08 | 3.49e-07 | 8.73e-06 | 0.000244 | 0.261 | |
| input-pfet-l4-n2-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l4-n4-diode-element | 6.53 POhm | 0.000 | 6.20e-11 | 3.33e-10 | 7.28e-09 | 5.92e-06 | 0.214 | |
| input-pfet-l4-n4-diode-fixed | 2.33 POhm | 0.000 | 1.31e-09 | 2.07e-08 | 5.17e-07 | 8.14e-05 | 0.358 | |
| input-pfet-l4-n4-off-element | 6.4 POhm | 0.000 | 3.25e-08 | 5.20e-07 | 1.30e-05 | 0.000246 | 0.216 | |
| input-pfet-l4-n4-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l4-n6-diode-element | 7.39 POhm | 0.000 | 7.01e-11 | 3.77e-10 | 8.24e-09 | 5.92e-06 | 0.201 | |
| input-pfet-l4-n6-diode-fixed | 2.33 POhm | 0.000 | 1.31e-09 | 2.07e-08 | 5.17e-07 | 8.14e-05 | 0.358 | |
| input-pfet-l4-n6-off-element | 7.62 POhm | 0.000 | 3.87e-08 | 6.20e-07 | 1.55e-05 | 0.000246 | 0.198 | |
| input-pfet-l4-n6-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l4-n8-diode-element | 7.73 POhm | 0.000 | 7.34e-11 | 3.95e-10 | 8.62e-09 | 5.92e-06 | 0.196 | |
| input-pfet-l4-n8-diode-fixed | 2.33 POhm | 0.000 | 1.31e-09 | 2.07e-08 | 5.17e-07 | 8.14e-05 | 0.358 | |
| input-pfet-l4-n8-off-element | 7.82 POhm | 0.000 | 3.97e-08 | 6.35e-07 | 1.59e-05 | 0.000246 | 0.195 | |
| input-pfet-l4-n8-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l10-n2-diode-element | 3.7 POhm | 0.000 | 2.26e-10 | 3.61e-09 | 9.02e-08 | 2.7e-05 | 0.284 | |
| input-pfet-l10-n2-diode-fixed | 2.34 POhm | 0.000 | 6.85e-09 | 1.10e-07 | 2.74e-06 | 0.000187 | 0.357 | |
| input-pfet-l10-n2-off-element | 3.84 POhm | 0.000 | 1.18e-07 | 1.89e-06 | 4.72e-05 | 0.000605 | 0.279 | |
| input-pfet-l10-n2-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l10-n4-diode-element | 5.34 POhm | 0.000 | 6.28e-10 | 1.00e-08 | 2.50e-07 | 3.74e-05 | 0.236 | |
| input-pfet-l10-n4-diode-fixed | 2.34 POhm | 0.000 | 6.84e-09 | 1.09e-07 | 2.74e-06 | 0.000187 | 0.357 | |
| input-pfet-l10-n4-off-element | 5.38 POhm | 0.000 | 1.66e-07 | 2.66e-06 | 6.65e-05 | 0.000607 | 0.235 | |
| input-pfet-l10-n4-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l10-n6-diode-element | 5.73 POhm | 0.000 | 6.75e-10 | 1.08e-08 | 2.69e-07 | 3.74e-05 | 0.228 | |
| input-pfet-l10-n6-diode-fixed | 2.34 POhm | 0.000 | 6.84e-09 | 1.09e-07 | 2.74e-06 | 0.000187 | 0.357 | |
| input-pfet-l10-n6-off-element | 5.98 POhm | 0.000 | 1.85e-07 | 2.95e-06 | 7.38e-05 | 0.000607 | 0.223 | |
| input-pfet-l10-n6-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-pfet-l10-n8-diode-element | 6.49 POhm | 0.000 | 7.64e-10 | 1.22e-08 | 3.05e-07 | 3.74e-05 | 0.214 | |
| input-pfet-l10-n8-diode-fixed | 2.34 POhm | 0.000 | 6.84e-09 | 1.09e-07 | 2.74e-06 | 0.000187 | 0.357 | |
| input-pfet-l10-n8-off-element | 6.17 POhm | 0.000 | 1.91e-07 | 3.05e-06 | 7.62e-05 | 0.000607 | 0.22 | |
| input-pfet-l10-n8-off-fixed | 2.34 POhm | 0.000 | 6.67e-12 | 1.07e-10 | 2.66e-09 | 5.82e-06 | 0.357 | |
| input-nfet-l1-n2-diode-substrate | 9.98 TOhm | 0.000 | 1.84e-04 | 1.91e-04 | 2.57e-04 | 0.0759 | 5.46 | |
| input-nfet-l1-n2-off-substrate | 9.98 TOhm | 0.000 | 1.84e-04 | 1.92e-04 | 2.61e-04 | 0.076 | 5.46 | |
| input-nfet-l1-n4-diode-substrate | 19.5 TOhm | 0.000 | 2.14e-04 | 4.16e-04 | 6.23e-04 | 0.0713 | 3.91 | |
| input-nfet-l1-n4-off-substrate | 19.5 TOhm | 0.000 | 1.96e-04 | 3.24e-04 | 5.47e-04 | 0.065 | 3.91 | |
| input-nfet-l1-n6-diode-substrate | 28.3 TOhm | 0.000 | 3.21e-04 | 6.41e-04 | 9.01e-04 | 0.0738 | 3.24 | |
| input-nfet-l1-n6-off-substrate | 28.3 TOhm | 0.000 | 2.47e-04 | 4.95e-04 | 7.91e-04 | 0.0651 | 3.24 | |
| input-nfet-l1-n8-diode-substrate | 36.1 TOhm | 0.000 | 4.44e-04 | 8.12e-04 | 1.15e-03 | 0.0746 | 2.87 | |
| input-nfet-l1-n8-off-substrate | 36.1 TOhm | 0.000 | 3.27e-04 | 6.29e-04 | 1.01e-03 | 0.0657 | 2.87 | |
| input-nfet-l4-n2-diode-substrate | 26.1 TOhm | 0.000 | 7.17e-05 | 8.57e-05 | 9.22e-05 | 0.0301 | 3.38 | |
| input-nfet-l4-n2-off-substrate | 26.1 TOhm | 0.000 | 8.33e-05 | 1.47e-04 | 1.77e-04 | 0.0368 | 3.38 | |
| input-nfet-l4-n4-diode-substrate | 49.5 TOhm | 0.000 | 1.81e-04 | 2.19e-04 | 2.22e-04 | 0.0352 | 2.45 | |
| input-nfet-l4-n4-off-substrate | 49.5 TOhm | 0.000 | 1.49e-04 | 2.84e-04 | 3.71e-04 | 0.0372 | 2.45 | |
| input-nfet-l4-n6-diode-substrate | 68.4 TOhm | 0.000 | 2.58e-04 | 3.03e-04 | 3.09e-04 | 0.0354 | 2.09 | |
| input-nfet-l4-n6-off-substrate | 68.4 TOhm | 0.000 | 2.08e-04 | 4.02e-04 | 5.13e-04 | 0.0374 | 2.09 | |
| input-nfet-l4-n8-diode-substrate | 82.5 TOhm | 0.000 | 3.10e-04 | 3.66e-04 | 3.72e-04 | 0.0353 | 1.9 | |
| input-nfet-l4-n8-off-substrate | 82.5 TOhm | 0.000 | 2.51e-04 | 4.86e-04 | 6.19e-04 | 0.0375 | 1.9 | |
| input-nfet-l10-n2-diode-substrate | 25.4 TOhm | 0.000 | 7.06e-05 | 7.10e-05 | 7.47e-05 | 0.0289 | 3.43 | |
| input-nfet-l10-n2-off-substrate | 25.4 TOhm | 0.000 | 7.92e-05 | 1.98e-04 | 1.13e-03 | 0.0496 | 3.43 | |
| input-nfet-l10-n4-diode-substrate | 48.1 TOhm | 0.000 | 2.41e-04 | 2.59e-04 | 2.61e-04 | 0.0396 | 2.49 | |
| input-nfet-l10-n4-off-substrate | 48.1 TOhm | 0.000 | 9.88e-05 | 1.93e-04 | 2.31e-04 | 0.0308 | 2.49 | |
| input-nfet-l10-n6-diode-substrate | 66.7 TOhm | 0.000 | 3.29e-04 | 3.58e-04 | 3.61e-04 | 0.0395 | 2.11 | |
| input-nfet-l10-n6-off-substrate | 66.7 TOhm | 0.000 | 1.40e-04 | 1.74e-04 | 1.83e-04 | 0.0269 | 2.11 | |
| input-nfet-l10-n8-diode-substrate | 80.6 TOhm | 0.000 | 3.98e-04 | 4.33e-04 | 4.36e-04 | 0.0395 | 1.92 | |
| input-nfet-l10-n8-off-substrate | 80.6 TOhm | 0.000 | 1.62e-04 | 1.87e-04 | 1.93e-04 | 0.0256 | 1.92 | |

### Input paths at ss_hot (ss, 100 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cs = 0.5 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|
| input-pfet-l1-n2-diode-element | 32.7 GOhm | 0.000 | 2.23e-06 | 2.23e-06 | 2.23e-06 | 0.166 | 112 | |
| input-pfet-l1-n2-diode-fixed | 43 GOhm | 0.000 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.233 | 97.3 | |
| input-pfet-l1-n2-off-element | 33 GOhm | 0.000 | 7.01e-09 | 7.01e-09 | 7.02e-09 | 0.00931 | 111 | |
| input-pfet-l1-n2-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l1-n4-diode-element | 31.6 GOhm | 0.000 | 1.60e-06 | 1.60e-06 | 1.62e-06 | 0.144 | 113 | |
| input-pfet-l1-n4-diode-fixed | 43 GOhm | 0.000 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.233 | 97.3 | |
| input-pfet-l1-n4-off-element | 31.8 GOhm | 0.000 | 5.06e-09 | 5.06e-09 | 5.20e-09 | 0.00806 | 113 | |
| input-pfet-l1-n4-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l1-n6-diode-element | 31 GOhm | 0.000 | 1.67e-06 | 1.67e-06 | 1.69e-06 | 0.148 | 115 | |
| input-pfet-l1-n6-diode-fixed | 43 GOhm | 0.000 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.233 | 97.3 | |
| input-pfet-l1-n6-off-element | 31.1 GOhm | 0.000 | 5.29e-09 | 5.29e-09 | 5.48e-09 | 0.00833 | 114 | |
| input-pfet-l1-n6-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l1-n8-diode-element | 30.8 GOhm | 0.000 | 1.71e-06 | 1.71e-06 | 1.73e-06 | 0.15 | 115 | |
| input-pfet-l1-n8-diode-fixed | 43 GOhm | 0.000 | 5.75e-06 | 5.75e-06 | 5.75e-06 | 0.233 | 97.3 | |
| input-pfet-l1-n8-off-element | 31 GOhm | 0.000 | 5.41e-09 | 5.42e-09 | 5.61e-09 | 0.00845 | 115 | |
| input-pfet-l1-n8-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n2-diode-element | 21.3 GOhm | 0.000 | 1.25e-08 | 1.25e-08 | 1.25e-08 | 0.0154 | 138 | |
| input-pfet-l4-n2-diode-fixed | 43.7 GOhm | 0.000 | 5.08e-08 | 5.08e-08 | 5.09e-08 | 0.0218 | 96.6 | |
| input-pfet-l4-n2-off-element | 21.4 GOhm | 0.000 | 4.55e-09 | 4.55e-09 | 4.59e-09 | 0.00931 | 138 | |
| input-pfet-l4-n2-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n4-diode-element | 19.8 GOhm | 0.000 | 1.11e-08 | 1.11e-08 | 1.13e-08 | 0.0151 | 143 | |
| input-pfet-l4-n4-diode-fixed | 43.7 GOhm | 0.000 | 5.08e-08 | 5.08e-08 | 5.08e-08 | 0.0218 | 96.6 | |
| input-pfet-l4-n4-off-element | 19.8 GOhm | 0.000 | 4.06e-09 | 4.07e-09 | 4.36e-09 | 0.00917 | 143 | |
| input-pfet-l4-n4-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n6-diode-element | 19.6 GOhm | 0.000 | 1.19e-08 | 1.19e-08 | 1.20e-08 | 0.0157 | 144 | |
| input-pfet-l4-n6-diode-fixed | 43.7 GOhm | 0.000 | 5.08e-08 | 5.08e-08 | 5.08e-08 | 0.0218 | 96.6 | |
| input-pfet-l4-n6-off-element | 19.6 GOhm | 0.000 | 4.33e-09 | 4.35e-09 | 4.63e-09 | 0.00953 | 144 | |
| input-pfet-l4-n6-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n8-diode-element | 19.5 GOhm | 0.000 | 1.20e-08 | 1.20e-08 | 1.21e-08 | 0.0158 | 144 | |
| input-pfet-l4-n8-diode-fixed | 43.7 GOhm | 0.000 | 5.08e-08 | 5.08e-08 | 5.08e-08 | 0.0218 | 96.6 | |
| input-pfet-l4-n8-off-element | 19.5 GOhm | 0.000 | 4.38e-09 | 4.40e-09 | 4.67e-09 | 0.00959 | 144 | |
| input-pfet-l4-n8-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n2-diode-element | 12.5 GOhm | 0.000 | 1.96e-10 | 1.96e-10 | 1.96e-10 | 0.00252 | 180 | |
| input-pfet-l10-n2-diode-fixed | 43.7 GOhm | 0.000 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00357 | 96.5 | |
| input-pfet-l10-n2-off-element | 12.5 GOhm | 0.000 | 2.67e-09 | 2.67e-09 | 2.82e-09 | 0.00934 | 180 | |
| input-pfet-l10-n2-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n4-diode-element | 11.6 GOhm | 0.000 | 2.25e-10 | 2.25e-10 | 2.28e-10 | 0.00281 | 187 | |
| input-pfet-l10-n4-diode-fixed | 43.7 GOhm | 0.000 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00357 | 96.5 | |
| input-pfet-l10-n4-off-element | 11.6 GOhm | 0.000 | 3.07e-09 | 3.09e-09 | 3.44e-09 | 0.0104 | 187 | |
| input-pfet-l10-n4-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n6-diode-element | 11.6 GOhm | 0.000 | 2.36e-10 | 2.36e-10 | 2.38e-10 | 0.00288 | 188 | |
| input-pfet-l10-n6-diode-fixed | 43.7 GOhm | 0.000 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00357 | 96.5 | |
| input-pfet-l10-n6-off-element | 11.6 GOhm | 0.000 | 3.21e-09 | 3.22e-09 | 3.55e-09 | 0.0107 | 188 | |
| input-pfet-l10-n6-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n8-diode-element | 11.6 GOhm | 0.000 | 2.36e-10 | 2.36e-10 | 2.39e-10 | 0.00289 | 188 | |
| input-pfet-l10-n8-diode-fixed | 43.7 GOhm | 0.000 | 1.37e-09 | 1.37e-09 | 1.41e-09 | 0.00357 | 96.5 | |
| input-pfet-l10-n8-off-element | 11.6 GOhm | 0.000 | 3.22e-09 | 3.24e-09 | 3.56e-09 | 0.0107 | 188 | |
| input-pfet-l10-n8-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-nfet-l1-n2-diode-substrate | 15.5 GOhm | 0.000 | 3.01e-02 | 3.01e-02 | 3.01e-02 | 28.1 | 162 | |
| input-nfet-l1-n2-off-substrate | 15.5 GOhm | 0.000 | 3.01e-02 | 3.01e-02 | 3.01e-02 | 28.1 | 162 | |
| input-nfet-l1-n4-diode-substrate | 16.5 GOhm | 0.000 | 2.45e-02 | 2.45e-02 | 2.45e-02 | 24.6 | 157 | |
| input-nfet-l1-n4-off-substrate | 16.5 GOhm | 0.000 | 2.45e-02 | 2.45e-02 | 2.45e-02 | 24.6 | 157 | |
| input-nfet-l1-n6-diode-substrate | 16.5 GOhm | 0.000 | 2.42e-02 | 2.42e-02 | 2.42e-02 | 24.4 | 157 | |
| input-nfet-l1-n6-off-substrate | 16.5 GOhm | 0.000 | 2.42e-02 | 2.42e-02 | 2.42e-02 | 24.4 | 157 | |
| input-nfet-l1-n8-diode-substrate | 16.5 GOhm | 0.000 | 2.42e-02 | 2.42e-02 | 2.42e-02 | 24.4 | 157 | |
| input-nfet-l1-n8-off-substrate | 16.5 GOhm | 0.000 | 2.42e-02 | 2.42e-02 | 2.42e-02 | 24.4 | 157 | |
| input-nfet-l4-n2-diode-substrate | 23.2 GOhm | 0.000 | 8.16e-03 | 8.16e-03 | 8.16e-03 | 12 | 132 | |
| input-nfet-l4-n2-off-substrate | 23.2 GOhm | 0.000 | 8.16e-03 | 8.16e-03 | 8.16e-03 | 12 | 132 | |
| input-nfet-l4-n4-diode-substrate | 23.5 GOhm | 0.000 | 7.63e-03 | 7.63e-03 | 7.63e-03 | 11.5 | 132 | |
| input-nfet-l4-n4-off-substrate | 23.5 GOhm | 0.000 | 7.63e-03 | 7.63e-03 | 7.63e-03 | 11.5 | 132 | |
| input-nfet-l4-n6-diode-substrate | 23.5 GOhm | 0.000 | 7.62e-03 | 7.62e-03 | 7.63e-03 | 11.5 | 132 | |
| input-nfet-l4-n6-off-substrate | 23.5 GOhm | 0.000 | 7.62e-03 | 7.62e-03 | 7.62e-03 | 11.5 | 132 | |
| input-nfet-l4-n8-diode-substrate | 23.5 GOhm | 0.000 | 7.62e-03 | 7.62e-03 | 7.63e-03 | 11.5 | 132 | |
| input-nfet-l4-n8-off-substrate | 23.5 GOhm | 0.000 | 7.62e-03 | 7.62e-03 | 7.62e-03 | 11.5 | 132 | |
| input-nfet-l10-n2-diode-substrate | 26.8 GOhm | 0.000 | 4.25e-03 | 4.25e-03 | 4.24e-03 | 8.03 | 123 | |
| input-nfet-l10-n2-off-substrate | 26.8 GOhm | 0.000 | 4.25e-03 | 4.25e-03 | 4.30e-03 | 8.04 | 123 | |
| input-nfet-l10-n4-diode-substrate | 26.9 GOhm | 0.000 | 4.11e-03 | 4.11e-03 | 4.12e-03 | 7.89 | 123 | |
| input-nfet-l10-n4-off-substrate | 26.9 GOhm | 0.000 | 4.11e-03 | 4.12e-03 | 4.14e-03 | 7.89 | 123 | |
| input-nfet-l10-n6-diode-substrate | 26.9 GOhm | 0.000 | 4.11e-03 | 4.11e-03 | 4.12e-03 | 7.89 | 123 | |
| input-nfet-l10-n6-off-substrate | 26.9 GOhm | 0.000 | 4.11e-03 | 4.12e-03 | 4.14e-03 | 7.89 | 123 | |
| input-nfet-l10-n8-diode-substrate | 26.9 GOhm | 0.000 | 4.11e-03 | 4.11e-03 | 4.12e-03 | 7.89 | 123 | |
| input-nfet-l10-n8-off-substrate | 26.9 GOhm | 0.000 | 4.11e-03 | 4.12e-03 | 4.14e-03 | 7.89 | 123 | |

### Input paths at ff_cold (ff, 0 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cs = 0.5 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|
| input-pfet-l1-n2-diode-element | 4 POhm | 0.000 | 1.28e-09 | 1.35e-09 | 3.03e-09 | 1.04e-05 | 0.273 | |
| input-pfet-l1-n2-diode-fixed | 2.21 POhm | 0.000 | 1.35e-09 | 2.74e-09 | 3.83e-08 | 2.59e-05 | 0.368 | |
| input-pfet-l1-n2-off-element | 4.31 POhm | 0.000 | 1.51e-09 | 2.42e-08 | 6.05e-07 | 6.46e-05 | 0.263 | |
| input-pfet-l1-n2-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l1-n4-diode-element | 7.15 POhm | 0.000 | 4.04e-09 | 4.25e-09 | 9.72e-09 | 1.38e-05 | 0.204 | |
| input-pfet-l1-n4-diode-fixed | 2.21 POhm | 0.000 | 1.44e-09 | 2.84e-09 | 3.85e-08 | 2.62e-05 | 0.368 | |
| input-pfet-l1-n4-off-element | 7.54 POhm | 0.000 | 2.90e-09 | 4.64e-08 | 1.16e-06 | 6.77e-05 | 0.199 | |
| input-pfet-l1-n4-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l1-n6-diode-element | 10.3 POhm | 0.000 | 5.84e-09 | 6.18e-09 | 1.47e-08 | 1.39e-05 | 0.17 | |
| input-pfet-l1-n6-diode-fixed | 2.21 POhm | 0.000 | 1.44e-09 | 2.84e-09 | 3.85e-08 | 2.62e-05 | 0.368 | |
| input-pfet-l1-n6-off-element | 11 POhm | 0.000 | 4.23e-09 | 6.77e-08 | 1.69e-06 | 6.78e-05 | 0.165 | |
| input-pfet-l1-n6-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l1-n8-diode-element | 10.8 POhm | 0.000 | 6.13e-09 | 6.45e-09 | 1.45e-08 | 1.38e-05 | 0.166 | |
| input-pfet-l1-n8-diode-fixed | 2.21 POhm | 0.000 | 1.44e-09 | 2.84e-09 | 3.85e-08 | 2.62e-05 | 0.368 | |
| input-pfet-l1-n8-off-element | 11 POhm | 0.000 | 4.25e-09 | 6.80e-08 | 1.70e-06 | 6.78e-05 | 0.164 | |
| input-pfet-l1-n8-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l4-n2-diode-element | 4.24 POhm | 0.000 | 5.70e-11 | 1.31e-10 | 2.04e-09 | 4.2e-06 | 0.265 | |
| input-pfet-l4-n2-diode-fixed | 2.31 POhm | 0.000 | 1.23e-09 | 1.90e-08 | 4.73e-07 | 7.81e-05 | 0.359 | |
| input-pfet-l4-n2-off-element | 4.37 POhm | 0.000 | 2.17e-08 | 3.48e-07 | 8.70e-06 | 0.000244 | 0.261 | |
| input-pfet-l4-n2-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l4-n4-diode-element | 6.65 POhm | 0.000 | 1.66e-10 | 3.84e-10 | 5.95e-09 | 5.73e-06 | 0.212 | |
| input-pfet-l4-n4-diode-fixed | 2.31 POhm | 0.000 | 1.24e-09 | 1.90e-08 | 4.73e-07 | 7.81e-05 | 0.359 | |
| input-pfet-l4-n4-off-element | 6.4 POhm | 0.000 | 3.23e-08 | 5.16e-07 | 1.29e-05 | 0.000245 | 0.216 | |
| input-pfet-l4-n4-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l4-n6-diode-element | 7.38 POhm | 0.000 | 1.85e-10 | 4.27e-10 | 6.61e-09 | 5.74e-06 | 0.201 | |
| input-pfet-l4-n6-diode-fixed | 2.31 POhm | 0.000 | 1.24e-09 | 1.90e-08 | 4.73e-07 | 7.81e-05 | 0.359 | |
| input-pfet-l4-n6-off-element | 7.62 POhm | 0.000 | 3.85e-08 | 6.15e-07 | 1.54e-05 | 0.000245 | 0.198 | |
| input-pfet-l4-n6-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l4-n8-diode-element | 7.72 POhm | 0.000 | 1.93e-10 | 4.46e-10 | 6.92e-09 | 5.74e-06 | 0.197 | |
| input-pfet-l4-n8-diode-fixed | 2.31 POhm | 0.000 | 1.24e-09 | 1.90e-08 | 4.73e-07 | 7.81e-05 | 0.359 | |
| input-pfet-l4-n8-off-element | 7.82 POhm | 0.000 | 3.94e-08 | 6.31e-07 | 1.58e-05 | 0.000245 | 0.195 | |
| input-pfet-l4-n8-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l10-n2-diode-element | 3.7 POhm | 0.000 | 8.28e-12 | 8.15e-11 | 1.96e-09 | 4e-06 | 0.284 | |
| input-pfet-l10-n2-diode-fixed | 2.33 POhm | 0.000 | 7.56e-09 | 1.21e-07 | 3.02e-06 | 0.000197 | 0.357 | |
| input-pfet-l10-n2-off-element | 3.84 POhm | 0.000 | 1.18e-07 | 1.89e-06 | 4.72e-05 | 0.000605 | 0.279 | |
| input-pfet-l10-n2-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l10-n4-diode-element | 5.34 POhm | 0.000 | 2.30e-11 | 2.27e-10 | 5.44e-09 | 5.55e-06 | 0.236 | |
| input-pfet-l10-n4-diode-fixed | 2.33 POhm | 0.000 | 7.55e-09 | 1.21e-07 | 3.02e-06 | 0.000196 | 0.357 | |
| input-pfet-l10-n4-off-element | 5.38 POhm | 0.000 | 1.66e-07 | 2.66e-06 | 6.64e-05 | 0.000607 | 0.235 | |
| input-pfet-l10-n4-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l10-n6-diode-element | 5.73 POhm | 0.000 | 2.47e-11 | 2.43e-10 | 5.84e-09 | 5.56e-06 | 0.228 | |
| input-pfet-l10-n6-diode-fixed | 2.33 POhm | 0.000 | 7.55e-09 | 1.21e-07 | 3.02e-06 | 0.000196 | 0.357 | |
| input-pfet-l10-n6-off-element | 5.98 POhm | 0.000 | 1.84e-07 | 2.95e-06 | 7.38e-05 | 0.000607 | 0.223 | |
| input-pfet-l10-n6-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-pfet-l10-n8-diode-element | 6.54 POhm | 0.000 | 2.82e-11 | 2.78e-10 | 6.67e-09 | 5.56e-06 | 0.213 | |
| input-pfet-l10-n8-diode-fixed | 2.33 POhm | 0.000 | 7.55e-09 | 1.21e-07 | 3.02e-06 | 0.000196 | 0.357 | |
| input-pfet-l10-n8-off-element | 6.17 POhm | 0.000 | 1.90e-07 | 3.05e-06 | 7.62e-05 | 0.000607 | 0.22 | |
| input-pfet-l10-n8-off-fixed | 2.34 POhm | 0.000 | 5.12e-12 | 8.17e-11 | 2.04e-09 | 5.1e-06 | 0.357 | |
| input-nfet-l1-n2-diode-substrate | 2.95 TOhm | 0.000 | 6.29e-04 | 6.30e-04 | 6.51e-04 | 0.252 | 10 | |
| input-nfet-l1-n2-off-substrate | 2.95 TOhm | 0.000 | 6.29e-04 | 6.30e-04 | 6.59e-04 | 0.252 | 10 | |
| input-nfet-l1-n4-diode-substrate | 5.87 TOhm | 0.000 | 6.32e-04 | 7.36e-04 | 1.55e-03 | 0.195 | 7.13 | |
| input-nfet-l1-n4-off-substrate | 5.87 TOhm | 0.000 | 6.28e-04 | 6.74e-04 | 1.21e-03 | 0.187 | 7.13 | |
| input-nfet-l1-n6-diode-substrate | 8.71 TOhm | 0.000 | 6.66e-04 | 1.13e-03 | 2.40e-03 | 0.185 | 5.85 | |
| input-nfet-l1-n6-off-substrate | 8.71 TOhm | 0.000 | 6.37e-04 | 8.62e-04 | 1.86e-03 | 0.168 | 5.85 | |
| input-nfet-l1-n8-diode-substrate | 11.4 TOhm | 0.000 | 7.63e-04 | 1.63e-03 | 3.14e-03 | 0.186 | 5.1 | |
| input-nfet-l1-n8-off-substrate | 11.4 TOhm | 0.000 | 6.69e-04 | 1.18e-03 | 2.43e-03 | 0.163 | 5.1 | |
| input-nfet-l4-n2-diode-substrate | 6.49 TOhm | 0.000 | 2.85e-04 | 2.85e-04 | 3.00e-04 | 0.115 | 6.78 | |
| input-nfet-l4-n2-off-substrate | 6.49 TOhm | 0.000 | 2.85e-04 | 2.86e-04 | 3.07e-04 | 0.115 | 6.78 | |
| input-nfet-l4-n4-diode-substrate | 12.8 TOhm | 0.000 | 3.75e-04 | 7.79e-04 | 1.03e-03 | 0.119 | 4.83 | |
| input-nfet-l4-n4-off-substrate | 12.8 TOhm | 0.000 | 2.86e-04 | 3.55e-04 | 5.89e-04 | 0.0889 | 4.83 | |
| input-nfet-l4-n6-diode-substrate | 18.8 TOhm | 0.000 | 6.52e-04 | 1.19e-03 | 1.51e-03 | 0.125 | 3.99 | |
| input-nfet-l4-n6-off-substrate | 18.8 TOhm | 0.000 | 3.19e-04 | 5.68e-04 | 8.25e-04 | 0.086 | 3.99 | |
| input-nfet-l4-n8-diode-substrate | 24.3 TOhm | 0.000 | 9.01e-04 | 1.52e-03 | 1.95e-03 | 0.125 | 3.5 | |
| input-nfet-l4-n8-off-substrate | 24.3 TOhm | 0.000 | 4.01e-04 | 7.49e-04 | 1.05e-03 | 0.087 | 3.5 | |
| input-nfet-l10-n2-diode-substrate | 9.56 TOhm | 0.000 | 1.96e-04 | 2.21e-04 | 2.38e-04 | 0.081 | 5.58 | |
| input-nfet-l10-n2-off-substrate | 9.56 TOhm | 0.000 | 2.27e-04 | 4.29e-04 | 5.68e-04 | 0.103 | 5.58 | |
| input-nfet-l10-n4-diode-substrate | 18.7 TOhm | 0.000 | 4.74e-04 | 6.09e-04 | 6.23e-04 | 0.0945 | 3.99 | |
| input-nfet-l10-n4-off-substrate | 18.7 TOhm | 0.000 | 3.84e-04 | 8.87e-04 | 1.47e-03 | 0.106 | 3.99 | |
| input-nfet-l10-n6-diode-substrate | 27.2 TOhm | 0.000 | 7.33e-04 | 8.90e-04 | 9.11e-04 | 0.0955 | 3.31 | |
| input-nfet-l10-n6-off-substrate | 27.2 TOhm | 0.000 | 5.76e-04 | 1.39e-03 | 2.14e-03 | 0.108 | 3.31 | |
| input-nfet-l10-n8-diode-substrate | 34.7 TOhm | 0.000 | 9.31e-04 | 1.14e-03 | 1.16e-03 | 0.0954 | 2.93 | |
| input-nfet-l10-n8-off-substrate | 34.7 TOhm | 0.000 | 7.34e-04 | 1.82e-03 | 2.74e-03 | 0.109 | 2.93 | |

### Input paths at ff_hot (ff, 100 C)

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. Noise referred to VIN through Cs = 0.5 pF over 5 Hz to 200 Hz.

| Path | R | DC level (V) | kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz | VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |
|---|---|---|---|---|---|---|---|---|
| input-pfet-l1-n2-diode-element | 32.6 GOhm | 0.000 | 6.45e-06 | 6.45e-06 | 6.45e-06 | 0.284 | 112 | |
| input-pfet-l1-n2-diode-fixed | 42.5 GOhm | 0.000 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.396 | 97.9 | |
| input-pfet-l1-n2-off-element | 33 GOhm | 0.000 | 7.01e-09 | 7.01e-09 | 7.02e-09 | 0.00931 | 111 | |
| input-pfet-l1-n2-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l1-n4-diode-element | 31.5 GOhm | 0.000 | 4.61e-06 | 4.61e-06 | 4.64e-06 | 0.244 | 114 | |
| input-pfet-l1-n4-diode-fixed | 42.5 GOhm | 0.000 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.396 | 97.9 | |
| input-pfet-l1-n4-off-element | 31.8 GOhm | 0.000 | 5.06e-09 | 5.06e-09 | 5.16e-09 | 0.00806 | 113 | |
| input-pfet-l1-n4-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l1-n6-diode-element | 30.9 GOhm | 0.000 | 4.81e-06 | 4.81e-06 | 4.85e-06 | 0.252 | 115 | |
| input-pfet-l1-n6-diode-fixed | 42.5 GOhm | 0.000 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.396 | 97.9 | |
| input-pfet-l1-n6-off-element | 31.1 GOhm | 0.000 | 5.29e-09 | 5.29e-09 | 5.43e-09 | 0.00833 | 114 | |
| input-pfet-l1-n6-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l1-n8-diode-element | 30.7 GOhm | 0.000 | 4.92e-06 | 4.93e-06 | 4.97e-06 | 0.256 | 115 | |
| input-pfet-l1-n8-diode-fixed | 42.5 GOhm | 0.000 | 1.63e-05 | 1.63e-05 | 1.63e-05 | 0.396 | 97.9 | |
| input-pfet-l1-n8-off-element | 31 GOhm | 0.000 | 5.41e-09 | 5.42e-09 | 5.55e-09 | 0.00844 | 115 | |
| input-pfet-l1-n8-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n2-diode-element | 21.3 GOhm | 0.000 | 2.85e-08 | 2.85e-08 | 2.85e-08 | 0.0233 | 138 | |
| input-pfet-l4-n2-diode-fixed | 43.6 GOhm | 0.000 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.033 | 96.6 | |
| input-pfet-l4-n2-off-element | 21.4 GOhm | 0.000 | 4.55e-09 | 4.55e-09 | 4.59e-09 | 0.00931 | 138 | |
| input-pfet-l4-n2-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n4-diode-element | 19.8 GOhm | 0.000 | 2.55e-08 | 2.55e-08 | 2.56e-08 | 0.0229 | 143 | |
| input-pfet-l4-n4-diode-fixed | 43.6 GOhm | 0.000 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.033 | 96.6 | |
| input-pfet-l4-n4-off-element | 19.8 GOhm | 0.000 | 4.06e-09 | 4.07e-09 | 4.31e-09 | 0.00917 | 143 | |
| input-pfet-l4-n4-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n6-diode-element | 19.5 GOhm | 0.000 | 2.72e-08 | 2.72e-08 | 2.74e-08 | 0.0238 | 144 | |
| input-pfet-l4-n6-diode-fixed | 43.6 GOhm | 0.000 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.033 | 96.6 | |
| input-pfet-l4-n6-off-element | 19.6 GOhm | 0.000 | 4.33e-09 | 4.34e-09 | 4.59e-09 | 0.00952 | 144 | |
| input-pfet-l4-n6-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l4-n8-diode-element | 19.5 GOhm | 0.000 | 2.75e-08 | 2.75e-08 | 2.77e-08 | 0.024 | 144 | |
| input-pfet-l4-n8-diode-fixed | 43.6 GOhm | 0.000 | 1.16e-07 | 1.16e-07 | 1.16e-07 | 0.033 | 96.6 | |
| input-pfet-l4-n8-off-element | 19.5 GOhm | 0.000 | 4.38e-09 | 4.39e-09 | 4.63e-09 | 0.00959 | 144 | |
| input-pfet-l4-n8-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n2-diode-element | 12.5 GOhm | 0.000 | 3.21e-09 | 3.21e-09 | 3.21e-09 | 0.0102 | 180 | |
| input-pfet-l10-n2-diode-fixed | 43.7 GOhm | 0.000 | 2.23e-08 | 2.23e-08 | 2.24e-08 | 0.0144 | 96.5 | |
| input-pfet-l10-n2-off-element | 12.5 GOhm | 0.000 | 2.67e-09 | 2.67e-09 | 2.82e-09 | 0.00934 | 180 | |
| input-pfet-l10-n2-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n4-diode-element | 11.6 GOhm | 0.000 | 3.69e-09 | 3.69e-09 | 3.71e-09 | 0.0114 | 187 | |
| input-pfet-l10-n4-diode-fixed | 43.7 GOhm | 0.000 | 2.23e-08 | 2.23e-08 | 2.23e-08 | 0.0144 | 96.5 | |
| input-pfet-l10-n4-off-element | 11.6 GOhm | 0.000 | 3.07e-09 | 3.08e-09 | 3.40e-09 | 0.0104 | 187 | |
| input-pfet-l10-n4-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n6-diode-element | 11.6 GOhm | 0.000 | 3.86e-09 | 3.86e-09 | 3.88e-09 | 0.0117 | 188 | |
| input-pfet-l10-n6-diode-fixed | 43.7 GOhm | 0.000 | 2.23e-08 | 2.23e-08 | 2.23e-08 | 0.0144 | 96.5 | |
| input-pfet-l10-n6-off-element | 11.6 GOhm | 0.000 | 3.21e-09 | 3.22e-09 | 3.52e-09 | 0.0107 | 188 | |
| input-pfet-l10-n6-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-pfet-l10-n8-diode-element | 11.6 GOhm | 0.000 | 3.87e-09 | 3.87e-09 | 3.89e-09 | 0.0117 | 188 | |
| input-pfet-l10-n8-diode-fixed | 43.7 GOhm | 0.000 | 2.23e-08 | 2.23e-08 | 2.23e-08 | 0.0144 | 96.5 | |
| input-pfet-l10-n8-off-element | 11.6 GOhm | 0.000 | 3.22e-09 | 3.23e-09 | 3.53e-09 | 0.0107 | 188 | |
| input-pfet-l10-n8-off-fixed | 43.7 GOhm | 0.000 | 7.15e-10 | 7.15e-10 | 7.15e-10 | 0.00258 | 96.5 | |
| input-nfet-l1-n2-diode-substrate | 8.95 GOhm | 0.000 | 9.95e-02 | 9.95e-02 | 9.95e-02 | 67.3 | 213 | |
| input-nfet-l1-n2-off-substrate | 8.95 GOhm | 0.000 | 9.95e-02 | 9.95e-02 | 9.95e-02 | 67.3 | 213 | |
| input-nfet-l1-n4-diode-substrate | 10.8 GOhm | 0.000 | 7.30e-02 | 7.30e-02 | 7.30e-02 | 52.4 | 194 | |
| input-nfet-l1-n4-off-substrate | 10.8 GOhm | 0.000 | 7.30e-02 | 7.30e-02 | 7.30e-02 | 52.4 | 194 | |
| input-nfet-l1-n6-diode-substrate | 11.1 GOhm | 0.000 | 6.71e-02 | 6.71e-02 | 6.71e-02 | 49.7 | 192 | |
| input-nfet-l1-n6-off-substrate | 11.1 GOhm | 0.000 | 6.71e-02 | 6.71e-02 | 6.71e-02 | 49.7 | 192 | |
| input-nfet-l1-n8-diode-substrate | 11.1 GOhm | 0.000 | 6.62e-02 | 6.61e-02 | 6.62e-02 | 49.3 | 192 | |
| input-nfet-l1-n8-off-substrate | 11.1 GOhm | 0.000 | 6.61e-02 | 6.61e-02 | 6.62e-02 | 49.3 | 192 | |
| input-nfet-l4-n2-diode-substrate | 14.8 GOhm | 0.000 | 3.40e-02 | 3.40e-02 | 3.40e-02 | 30.6 | 166 | |
| input-nfet-l4-n2-off-substrate | 14.8 GOhm | 0.000 | 3.40e-02 | 3.40e-02 | 3.40e-02 | 30.6 | 166 | |
| input-nfet-l4-n4-diode-substrate | 15.9 GOhm | 0.000 | 2.73e-02 | 2.73e-02 | 2.73e-02 | 26.5 | 160 | |
| input-nfet-l4-n4-off-substrate | 15.9 GOhm | 0.000 | 2.73e-02 | 2.73e-02 | 2.73e-02 | 26.5 | 160 | |
| input-nfet-l4-n6-diode-substrate | 15.9 GOhm | 0.000 | 2.68e-02 | 2.68e-02 | 2.68e-02 | 26.2 | 160 | |
| input-nfet-l4-n6-off-substrate | 15.9 GOhm | 0.000 | 2.68e-02 | 2.68e-02 | 2.68e-02 | 26.2 | 160 | |
| input-nfet-l4-n8-diode-substrate | 15.9 GOhm | 0.000 | 2.68e-02 | 2.68e-02 | 2.68e-02 | 26.2 | 160 | |
| input-nfet-l4-n8-off-substrate | 15.9 GOhm | 0.000 | 2.68e-02 | 2.68e-02 | 2.68e-02 | 26.2 | 160 | |
| input-nfet-l10-n2-diode-substrate | 20.1 GOhm | 0.000 | 1.38e-02 | 1.38e-02 | 1.38e-02 | 16.7 | 142 | |
| input-nfet-l10-n2-off-substrate | 20.1 GOhm | 0.000 | 1.38e-02 | 1.38e-02 | 1.39e-02 | 16.7 | 142 | |
| input-nfet-l10-n4-diode-substrate | 20.6 GOhm | 0.000 | 1.23e-02 | 1.23e-02 | 1.24e-02 | 15.6 | 141 | |
| input-nfet-l10-n4-off-substrate | 20.6 GOhm | 0.000 | 1.23e-02 | 1.23e-02 | 1.24e-02 | 15.6 | 141 | |
| input-nfet-l10-n6-diode-substrate | 20.6 GOhm | 0.000 | 1.23e-02 | 1.23e-02 | 1.23e-02 | 15.6 | 141 | |
| input-nfet-l10-n6-off-substrate | 20.6 GOhm | 0.000 | 1.23e-02 | 1.23e-02 | 1.24e-02 | 15.6 | 141 | |
| input-nfet-l10-n8-diode-substrate | 20.6 GOhm | 0.000 | 1.23e-02 | 1.23e-02 | 1.23e-02 | 15.6 | 141 | |
| input-nfet-l10-n8-off-substrate | 20.6 GOhm | 0.000 | 1.23e-02 | 1.23e-02 | 1.24e-02 | 15.6 | 141 | |

### Feedback pick

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`. feedback-pfet-l4-n2-vsg0.3-fixed is the allowed feedback path that holds its level within 50 mV and a DC transfer of at least 0.1 at every solved corner, with the greatest worst-corner resistance. The high-pass corner is DC transfer x G / (2 pi Cf) with Cf = 50 fF.

| Corner | R | DC transfer | DC level (V) | VIN 4kTG (uVrms) | High-pass corner (Hz) |
|---|---|---|---|---|---|
| tt | 2.96 TOhm | 0.908 | 0.720 | 13.1 | 0.976 |
| ss_cold | 38.2 TOhm | 0.968 | 0.720 | 3.49 | 0.0807 |
| ss_hot | 18.9 GOhm | 0.28 | 0.720 | 183 | 47.1 |
| ff_cold | 21.9 TOhm | 0.981 | 0.720 | 4.61 | 0.142 |
| ff_hot | 15.6 GOhm | 0.38 | 0.720 | 202 | 77.6 |

The allowed feedback path with the greatest resistance at each corner that holds its level at every solved corner and a DC transfer of at least 0.1 at that corner alone:

| Corner | Path | R | DC transfer | VIN 4kTG (uVrms) |
|---|---|---|---|---|
| tt | feedback-pfet-l4-n2-vsg0.2-fixed | 26.7 TOhm | 0.295 | 4.37 |
| ss_cold | feedback-pfet-l4-n2-vsg0.15-fixed | 1.39 POhm | 0.125 | 0.579 |
| ss_hot | feedback-pfet-l4-n2-vsg0.3-fixed | 18.9 GOhm | 0.28 | 183 |
| ff_cold | feedback-pfet-l4-n2-vsg0.15-fixed | 1.11 POhm | 0.236 | 0.649 |
| ff_hot | feedback-pfet-l4-n2-vsg0.25-fixed | 26 GOhm | 0.125 | 156 |

### gmin check

Made by `python3 -m kisa_gmid.pseudores --out build/pseudores`, which reruns the chosen paths at gmin 1e-21 S.

| Path | Corner | R at gmin 1e-18 S | R at gmin 1e-21 S | Change of G | DC level at 1e-18 S / 1e-21 S (V) | DC transfer at 1e-18 S / 1e-21 S |
|---|---|---|---|---|---|---|
| feedback-pfet-l1-n2-off-fixed | tt | 63.5 TOhm | 63.5 TOhm | -0.007% | 0.7200 / 0.7200 | 1.75e-25 / 1.75e-25 |
| feedback-pfet-l4-n4-diode-fixed | tt | 63.2 TOhm | 63.2 TOhm | -0.007% | 0.7200 / 0.7200 | 1.14e-10 / 1.14e-10 |
| feedback-nfet-l1-n2-diode-substrate | tt | 154 TOhm | 154 TOhm | +0.083% | 0.6075 / 0.6077 | 0.318 / 0.32 |
| input-pfet-l1-n2-off-fixed | tt | 63.5 TOhm | 63.5 TOhm | -0.007% | 0.0000 / 0.0000 | 4.85e-27 / 4.85e-27 |
| input-pfet-l4-n4-diode-fixed | tt | 63.2 TOhm | 63.2 TOhm | -0.007% | 0.0000 / 0.0000 | 1.14e-10 / 1.14e-10 |
| feedback-pfet-l4-n2-vsg0.3-fixed | tt | 2.96 TOhm | 2.96 TOhm | -0.001% | 0.7200 / 0.7200 | 0.908 / 0.908 |
| feedback-pfet-l1-n2-off-fixed | ss_cold | 2.34 POhm | 2.35 POhm | -0.203% | 0.7200 / 0.7200 | 4.03e-24 / 4.04e-24 |
| feedback-pfet-l4-n4-diode-fixed | ss_cold | 2.33 POhm | 2.33 POhm | -0.204% | 0.7200 / 0.7200 | 2.38e-10 / 2.4e-10 |
| feedback-nfet-l1-n2-diode-substrate | ss_cold | 2.28 POhm | 2.3 POhm | -0.816% | 0.6572 / 0.6571 | 0.662 / 0.66 |
| input-pfet-l1-n2-off-fixed | ss_cold | 2.34 POhm | 2.35 POhm | -0.203% | 0.0000 / 0.0000 | 2.08e-29 / 2.09e-29 |
| input-pfet-l4-n4-diode-fixed | ss_cold | 2.33 POhm | 2.33 POhm | -0.202% | 0.0000 / 0.0000 | 2.38e-10 / 2.4e-10 |
| feedback-pfet-l4-n2-vsg0.3-fixed | ss_cold | 38.2 TOhm | 38.2 TOhm | -0.005% | 0.7200 / 0.7200 | 0.968 / 0.968 |
| feedback-pfet-l1-n2-off-fixed | ff_hot | 43.7 GOhm | 43.7 GOhm | +0.000% | 0.7200 / 0.7200 | 1.02e-20 / 1.02e-20 |
| feedback-pfet-l4-n4-diode-fixed | ff_hot | 43.6 GOhm | 43.6 GOhm | +0.000% | 0.7200 / 0.7200 | 4.09e-12 / 4.09e-12 |
| feedback-nfet-l1-n2-diode-substrate | ff_hot | 158 GOhm | 158 GOhm | +0.000% | 0.2596 / 0.2596 | 0.0357 / 0.0357 |
| input-pfet-l1-n2-off-fixed | ff_hot | 43.7 GOhm | 43.7 GOhm | +0.000% | 0.0000 / 0.0000 | 1.02e-20 / 1.02e-20 |
| input-pfet-l4-n4-diode-fixed | ff_hot | 43.6 GOhm | 43.6 GOhm | +0.000% | 0.0000 / 0.0000 | 4.09e-12 / 4.09e-12 |
| feedback-pfet-l4-n2-vsg0.3-fixed | ff_hot | 15.6 GOhm | 15.6 GOhm | +0.000% | 0.7200 / 0.7200 | 0.38 / 0.38 |

