# VPR generator for the gate-biased feedback stacks

This study designs the circuit of the bias cell that drives VPR, the gate of the gate-biased feedback and CMFB pseudo-resistor stacks, and measures what it gives the stacks at the five locked corners and at tt 0 C and tt 100 C (kisa_gmid.corners.table_corners). Each stack is two pfet_01v8 elements of 0.42/4 um with their wells on VCM, as in the document "Pseudo-resistor study". The generator must make VCM - VPR follow the corner so that the channel stays stronger than the junctions to the wells at the hot corners (a DC transfer of 0.1 or more from the OTA output to the OTA input) and stays weak at tt and cold (noise). It must use nfet_01v8 and pfet_01v8 only, draw at most 0.1 nA from VDD and have one resting state.

## The chosen circuit

```
.subckt lna_prbias VDD VSS VCM VPR
xreplica VPR VPR VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xjunction VPR VSS VPR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
.ends
```

| Device | Type | W (um) | L (um) | m | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|---|---|
| xreplica | pfet_01v8 | 0.42 | 4 | 4 | VPR | VPR | VCM | VCM (n-well) |
| xjunction | nfet_01v8 | 0.42 | 4 | 4 | VPR | VSS | VPR | VSS (substrate) |

Every device is a lone finger with the outer diffusion of the stack elements, 0.29 um long, so each drain and source is 0.1218 um2 with 1.42 um of perimeter, as kisa_gmid.layout.mos_array gives for W = 0.42 um. VDD is a port of the cell with nothing on it inside.

The four replicas are the stack element itself, diode-connected between VCM and VPR with their wells on VCM. The four junction nfets have drain and source both on VPR and their gate on VSS, so no channel current flows and each puts two n+ diffusions reverse-biased into the substrate. Their leakage is the only current that leaves VPR, and the replicas must carry it. A replica carries its channel current and the leakage of its own drain diffusion into its well, so its channel carries two n+ diffusions' leakage less one p+ diffusion's.

The kit's junction currents follow temperature alike for both diffusions. The n+ diffusion leaks 1.17 times the p+ diffusion at 27 C, 1.23 times at 0 C and 1.03 times at 100 C, and no process corner changes either (`elements.sp`, table below). In weak inversion an element's channel conductance at zero drain-source voltage is its saturated current over UT, and a diffusion's zero-bias conductance is its saturation current over UT. The channel of every stack element therefore holds a near-fixed ratio of about 1.4 to 2.2 to the diffusion on the OTA input at every corner and temperature, whatever the pfet's threshold does, as the two-conductance model below reads it from the transfer. VCM - VPR comes out at 0.157 V to 0.175 V at 0 C, 0.197 V at tt and 0.273 V to 0.289 V at 100 C, close to the corner-following biases read from the study's grid (0.15 V, 0.2 V, 0.25 V and 0.3 V).

The generator needs no start-up path. The current into VPR falls monotonically with VPR: below the resting point the replicas conduct more than the junctions leak, above it less, above VCM the replicas' drain diffusions are forward-biased into their wells, and below VSS the n+ diffusions are. A DC sweep of a forced VPR from 0.1 V below VSS to 0.1 V above VCM crosses zero current once at every corner, and transients started from VPR = VCM and from VPR = VSS end within 0.5 mV of the operating point.

## Decks and runs

All decks are in this folder. `run.sh` runs them, at most two ngspice at once, and ends with `summary.py`, which reads the logs and writes tables.md in the output folder. The command was `OUT=/tmp/prbias_final studies/prbias/run.sh`, which ran 30 jobs in 67 s of wall time. No log matched the failure patterns of kisa_gmid.spice.run, and the seven `operating` decks were run once more through kisa_gmid.spice.run itself, with the op fallback to a transient operating point disabled by `optran 1 1 1 0 0 0`, and all passed.

| Deck | What it holds | Settings |
|---|---|---|
| generators.sp | lna_prbias and the three other candidates as subcircuits | |
| operating.sp | each candidate driving four stacks (two feedback, two CMFB), one of them measured; op, stack conductance and DC transfer by AC at 1 uHz as in kisa_gmid.pseudores, VPR's own conductance and capacitance by AC at 1 Hz, and a DC sweep of a second copy with VPR forced | abstol 1e-17, gmin 1e-18, reltol 1e-3, vntol 0.1 mV, itl1 1000 |
| settle.sp | lna_prbias and prbias_off with the same four stacks, VPR held by a bench switch at VCM or VSS and let go at 1 us | abstol 1e-15, gmin 1e-18, reltol 1e-3, gear, step ceiling a 5000th of the run, `stop after` 7000 steps |
| elements.sp | one p+ diffusion into a VCM well and one n+ diffusion into the substrate, for the hand checks | as operating.sp |
| wells.sp | the kit's n-well diode of one replica element on VCM | as operating.sp |

Each deck's ground is VCM, as in the pseudo-resistor study, except wells.sp. With the well diode's anode below the deck ground the kit's diode gave 1.9 uA of rounding noise, so wells.sp takes VSS as its ground. The measured stack's conductance G is Re(I/V) at the OTA input end, and its DC transfer is Re(v(input)/v(output)) with the input floating, both at 1 uHz. The VIN-referred noise is kisa_gmid.pseudores.referral.thermal_vin of G through Cseries = 0.4 pF over 5 Hz to 200 Hz, for one OTA input and for the two together (times the square root of 2). A settling time is the time from release after which VPR stays within 1 mV of the operating point of operating.sp.

## Candidates

| Candidate | Subcircuit | Leakage from VPR to VSS |
|---|---|---|
| A, chosen | lna_prbias | four nfets, drain and source on VPR (eight n+ diffusions) |
| A with fewer junctions | prbias_three | three such nfets to four replicas |
| A with more junctions | prbias_six | six such nfets to four replicas |
| B | prbias_off | four off nfets of 0.42/10 um, drain on VPR, gate, source and body on VSS |

All four have the same four replicas. Candidate B takes its current from the channel of an off nfet, whose leakage rises only about 100 times from 27 C to 100 C while the junctions rise 1450 times, so its bias cannot follow the junctions. It was sized so that its hot corners lie near the grid's best bias, and at tt it then gives the fixed 0.3 V of the study. No candidate draws current from VDD.

## Results

### lna_prbias, the chosen generator

| Corner | vsg (V) | R of the stack | DC transfer | VIN one stack (uVrms) | VIN two stacks (uVrms) | VDD current | VCM current | VSS current | Zero crossings | Deck |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1965 | 28.1 TOhm | 0.269 | 4.27 | 6.04 | 0 A | 5.17 fA | 5.2 fA | 1 | operating_tt_27.sp |
| ss_cold | 0.1747 | 1 POhm | 0.287 | 0.682 | 0.964 | 0 A | 136 aA | 146 aA | 1 | operating_ss_0.sp |
| ss_hot | 0.2887 | 21.3 GOhm | 0.221 | 173 | 245 | 0 A | 8.19 pA | 8.19 pA | 1 | operating_ss_100.sp |
| ff_cold | 0.1573 | 992 TOhm | 0.291 | 0.685 | 0.969 | 0 A | 136 aA | 146 aA | 1 | operating_ff_0.sp |
| ff_hot | 0.2730 | 21.1 GOhm | 0.225 | 174 | 245 | 0 A | 8.19 pA | 8.19 pA | 1 | operating_ff_100.sp |
| tt_cold | 0.1668 | 997 TOhm | 0.289 | 0.683 | 0.967 | 0 A | 136 aA | 146 aA | 1 | operating_tt_0.sp |
| tt_hot | 0.2817 | 21.2 GOhm | 0.222 | 173 | 245 | 0 A | 8.19 pA | 8.19 pA | 1 | operating_tt_100.sp |

The DC transfer is 0.22 or more at every corner, more than twice the limit of 0.1, and the OTA input rests at VCM (level 0.000 V from VCM in every run). At tt one OTA input puts 4.27 uVrms on VIN against 4.37 uVrms for the grid's best corner-following bias and 13.1 uVrms for the fixed 0.3 V of the study. With the plan's 8.5 uVrms for the OTA and 2.28 uVrms for each proof mass the tt total is sqrt(8.5^2 + 2 x 4.27^2 + 2 x 2.28^2) = 10.9 uVrms by hand, against the 12 uVrms row. No bench has run that figure. At the hot corners one OTA input gives 173 uVrms, set by the diffusion as the design review's section "Noise row at the hot corners" explains, and a little below the 183 uVrms (ss_hot) and above the 156 uVrms (ff_hot) of the grid's best biases.

The generator draws nothing from VDD. It draws 5.2 fA from VCM at tt and 8.19 pA at the hot corners, which flows through VPR into VSS. The four replica wells on VCM add 1.23 pA each at 100 C and 72.5 aA at 27 C (`wells.sp`), 4.9 pA at 100 C if each replica has its own well, so the generator loads VCM with about 13.1 pA at 100 C.

At 0 C the current from VCM is 136 aA and the current into VSS 146 aA. The 10 aA between them enters through VPR from the stacks, which touch VPR only by their gates, and its source was not found. With gmin 1e-21 S in place of 1e-18 S (`operating_gmin` jobs) the VSS current is unchanged, the VCM current falls to 131 aA, vsg moves from 0.1747 V to 0.1731 V, G by -2.4% and the transfer from 0.287 to 0.275 at ss_cold. At tt vsg moves by 0.04 mV and G by -0.06%.

### The other candidates

| Corner | prbias_three vsg (V) | transfer | VIN one stack (uVrms) | prbias_six vsg (V) | transfer | VIN one stack (uVrms) | prbias_off vsg (V) | transfer | VIN one stack (uVrms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1773 | 0.152 | 3.79 | 0.2176 | 0.433 | 5.03 | 0.3041 | 0.917 | 13.9 |
| ss_cold | 0.1579 | 0.169 | 0.607 | 0.1929 | 0.444 | 0.799 | 0.3120 | 0.978 | 4.23 |
| ss_hot | 0.2602 | 0.105 | 153 | 0.3179 | 0.389 | 204 | 0.2563 | 0.094 | 151 |
| ff_cold | 0.1407 | 0.174 | 0.61 | 0.1756 | 0.449 | 0.804 | 0.3255 | 0.992 | 6.94 |
| ff_hot | 0.2446 | 0.108 | 153 | 0.3025 | 0.396 | 205 | 0.2739 | 0.229 | 174 |
| tt_cold | 0.1500 | 0.170 | 0.608 | 0.1851 | 0.447 | 0.801 | 0.3186 | 0.986 | 5.33 |
| tt_hot | 0.2533 | 0.106 | 153 | 0.3109 | 0.391 | 204 | 0.2650 | 0.147 | 160 |

These figures come from the operating deck of each corner (operating_tt_27.sp and so on), and tables.md holds their conductances and currents. The junction ratio is the design's one knob. Three nfets to four replicas give the least noise at tt but leave only 0.105 at ss_hot, and six give 0.39 to 0.45 everywhere at 5.03 uVrms at tt. Four to four keeps a factor of 2.2 on the transfer at the cost of 0.48 uVrms at tt against three. Candidate B misses the transfer at ss_hot (0.094) and puts 13.9 uVrms on VIN from one OTA input at tt. Its bias falls from 0.30 V to 0.26 V from 27 C to 100 C, the opposite of what the junctions need.

### Settling of VPR

| Corner | lna_prbias from VCM | lna_prbias from VSS | VPR capacitance | C over VPR conductance | prbias_off from VCM | prbias_off from VSS | Deck |
|---|---|---|---|---|---|---|---|
| tt | 4.86 s | 1.84 s | 46.5 fF | 526 ms | 271 ms | 43.3 ms | settle_tt_27_20.sp |
| ss_cold | 168 s | 63.3 s | 49 fF | 16.6 s | 2.75 s | 747 ms | settle_ss_0_500.sp |
| ss_hot | 4.73 ms | 1.78 ms | 46.3 fF | 472 us | 8.43 ms | 3.6 ms | settle_ss_100_0.05.sp |
| ff_cold | 151 s | 59.9 s | 47.9 fF | 15.7 s | 1.04 s | 441 ms | settle_ff_0_500.sp |
| ff_hot | 4.45 ms | 1.74 ms | 45.6 fF | 463 us | 4.21 ms | 1.64 ms | settle_ff_100_0.05.sp |
| tt_cold | 160 s | 61.2 s | 48.4 fF | 16.2 s | 1.74 s | 644 ms | settle_tt_0_500.sp |
| tt_hot | 4.6 ms | 1.76 ms | 45.9 fF | 468 us | 6.11 ms | 2.49 ms | settle_tt_100_0.05.sp |

The runs lasted 20 s at tt, 500 s at 0 C and 50 ms at 100 C, with 5017 to 5047 time points each against a bound of 7000, and every run reached its end. The capacitance and conductance of VPR come from operating.sp. VPR carries the gates of eight stack elements and four replicas, about 46 fF. From VCM the replicas start off and only the leakage of the junctions pulls VPR down, so lna_prbias takes 150 s to 170 s at 0 C, 4.9 s at tt and under 5 ms at 100 C. From VSS the replicas start strongly on and it takes about a third of that. At 0 C the transient ends within 0.47 mV of the operating point, inside the 1 mV band. In the LNA the OTA inputs rest on conductances of about 1 POhm with some 0.6 pF at 0 C, a time constant near 600 s, so VPR is not the slowest node there. More replicas and junctions in the same ratio would shorten the settling towards the replicas' own C over G, at the price of more current from VCM.

### Hand checks and second simulations

The two-conductance model of the stack takes the channel conductance of one element as the replica's channel current over UT, that current being the VSS current over four less one p+ diffusion's reverse current, and a junction conductance g_j for each diffusion. With r the channel over g_j, the input conductance is g_j (1 + r (r + 2) / (2 r + 2)) and the DC transfer r^2 / (r^2 + 4 r + 2). summary.py evaluates it from `elements.sp` and the operating runs.

| Corner | One diffusion at zero bias | p+ diffusion at 0.2 V reverse | n+ diffusion at 0.5 V reverse | n+ over p+ | R by the model | R simulated | Transfer by the model | Transfer simulated | Deck |
|---|---|---|---|---|---|---|---|---|---|
| tt | 63.5 TOhm | 553 aA | 647 aA | 1.169 | 28.3 TOhm | 28.1 TOhm | 0.265 | 0.269 | elements_tt_27.sp |
| ss_cold | 2.34 POhm | 13.9 aA | 17 aA | 1.227 | 949 TOhm | 1 POhm | 0.314 | 0.287 | elements_ss_0.sp |
| ss_hot | 43.7 GOhm | 992 fA | 1.02 pA | 1.032 | 21.7 GOhm | 21.3 GOhm | 0.210 | 0.221 | elements_ss_100.sp |
| ff_cold | 2.34 POhm | 13.9 aA | 17 aA | 1.227 | 949 TOhm | 992 TOhm | 0.314 | 0.291 | elements_ff_0.sp |
| ff_hot | 43.7 GOhm | 992 fA | 1.02 pA | 1.032 | 21.7 GOhm | 21.1 GOhm | 0.210 | 0.225 | elements_ff_100.sp |
| tt_cold | 2.34 POhm | 13.9 aA | 17 aA | 1.227 | 949 TOhm | 997 TOhm | 0.314 | 0.289 | elements_tt_0.sp |
| tt_hot | 43.7 GOhm | 992 fA | 1.02 pA | 1.032 | 21.7 GOhm | 21.2 GOhm | 0.210 | 0.222 | elements_tt_100.sp |

The model lies within 5% of the simulated resistance and within 10% of the simulated transfer at every corner. The diffusion figures match the study's 63.4 TOhm, 2.33 POhm and 43.7 GOhm.

The VSS current at tt is eight n+ diffusions of 647 aA, 5.18 fA by hand against 5.20 fA, and at 100 C eight of 1.02 pA, 8.16 pA against 8.19 pA. The VIN figure at tt by hand is sqrt(4 k 300.15 K x 3.56e-14 S x (1/5 - 1/200) / (4 pi^2 (0.4 pF)^2)) = 4.27 uVrms.

The settling at tt follows from one node. The replicas' channel carries 5.20 fA - 4 x 0.553 fA = 2.99 fA, and VPR's conductance of 88.4 fS gives n UT = 33.8 mV and C over G = 0.526 s. The net current into VPR is the channel current times (1 - exp(-x / n UT)) with x the distance above the resting point, which integrates to 0.526 s x (ln(exp(5.81) - 1) - ln(exp(0.0296) - 1)) = 4.90 s from VCM and 0.526 s x (ln(1 - exp(-15.5)) - ln(1 - exp(-0.0296))) = 1.86 s from VSS, against 4.86 s and 1.84 s simulated.

`settle_fine` repeats the settling of lna_prbias at tt and ss_cold with abstol 1e-17 and half the step ceiling. It gives 4.86 s and 1.84 s at tt and 168 s and 62.3 s at ss_cold, against 4.86 s, 1.84 s, 168 s and 63.3 s, and ends within 0.54 mV of the operating point. The end of each settling run is also a second reading of vsg, within 0.03 mV of the operating point at tt and 100 C.

`test_summary.py` in this folder tests summary.py (`python3 -m pytest studies/prbias/test_summary.py`, 12 tests, all pass). It lies outside the repository's test path, since this task writes only this folder.

## What was run and what was not

Run: every deck above at the seven corners, the second settling simulation at tt and ss_cold, and operating.sp with gmin 1e-21 S at tt and ss_cold.

Not run:

- Mismatch. The replicas and the stacks are separate devices of 1.68 um2, and neither the kit's mismatch switch nor a Monte Carlo run was used. The transfer margin of 2.2 at the hot corners is what mismatch would have to eat.
- The real VCM divider. Every deck holds VCM on an ideal 0.72 V source. The generator and its wells draw about 13 pA from VCM at 100 C, and how far the divider moves under it, with the eight stack wells and the swing current of DR-20, is open. VPR follows VCM, so vsg itself does not depend on it.
- The generator inside lna_bias, inside the LNA, under the output swing of DR-20, and after layout extraction. The junction ratio depends on the drawn diffusions of the junction nfets and the stack elements being the same lone-finger diffusion. Drawn with shared or longer diffusions, the nfet count must be set again.
- A power-up with VDD and VCM ramping. The one resting state is shown by the forced sweep and by the two starting points, not by a ramp.
- A leakage of p+ diffusions in an n-well on VPR. That n-well's own diode to the substrate would leak beside them, and by `wells.sp` one element's well carries 0.094 times one p+ diffusion's reverse current at 0 C, 0.13 times at 27 C and 1.24 times at 100 C, so it would not track the diffusions. It was not tried.
- The kit's own noise of the stacks, and their noise on a bench with the noise-only injectors. All noise figures here are 4kT G.

The LNA now draws this generator with three junction nfets in place of four, which lowers the feedback stacks' gate drive against the THD of DR-20, and gives the CMFB sense stacks a generator of their own with one replica and eight junction nfets (DR-21). The figures above are those of the four-to-four generator.
