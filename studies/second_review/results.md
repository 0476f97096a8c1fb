# Second review cases

These are the runs for the three cases of the second review of the plan. Each deck is a plain ngspice 45 deck on the kit's combined models at tt. `run.sh` writes a copy per corner and temperature by replacing the `.lib` section and the `.temp` line, runs it on one thread with at most two runs at once, and prints the figures. `./run.sh 1`, `./run.sh 2` and `./run.sh 3` run one case each. Case 1 and case 3 take about a minute together and case 2 about four minutes on two cores.

One element's n-well is taken as 2.5 um by 5.5 um, which is 13.75 um2 of area and 16 um of perimeter around the 0.42/4 um device and its tap. The wells of lna_pseudores as drawn since are 10.92 um2 and 14.30 um each, so the diode currents and conductances below are between a tenth and a quarter larger than the drawn wells give, and no verdict depends on that margin. The drain and source junctions of each pfet are given 0.29 um of diffusion length, so AD and AS are 0.122 um2 and PD and PS are 1.42 um. The pfet subcircuit of the kit defaults both to zero, which would leave the element with no junction at all.

The decks use gmin of 1e-18 S. The kit's diode and BSIM4 models put gmin across every junction, and 1e-15 S from a well at 0.7 V leaks 0.7 fA to the substrate. In a first run of case 2 at 1e-15 S this moved the 1 pF node by 0.23 V in 200 s, ten times the real leakage.

## Case 1: n-well to substrate diode

The kit's n-well to p-substrate junction is `sky130_fd_pr__model__parasitic__diode_pd2nw` in `continuous/models_diodes.spice`, with the substrate on its first terminal and the n-well on its second, area in um2 and perimeter in um. Its header names the nwdiode model it came from, and its capacitance scales with `sw_nw_pw_cj`. It has the same parameters as `sky130_fd_pr__model__parasitic__diode_ps2nw` of the older ngspice library and as the collector junction of `sky130_fd_pr__pnp_05v5`, whose collector is the n-well over the substrate. The name reads like a p+ to n-well diode, but that junction is `sky130_fd_pr__diode_pd2nw_05v5`. `ps2dn` and `pw2dn` are deep n-well junctions. The model has 4.21e-18 A/um2 and 4.94e-18 A/um of saturation current, n of 1.079, xti of 5.2 and 1.17 eV. No corner changes its current, so tt and ff give the same conductance and leakage, and the corners change only its capacitance.

Magic's extraction of the kit does not extract this diode. The extract section of `sky130A.tech` has device lines for drawn diode layers (`pdiode`, `ndiode` and their variants) and for the photodiode, none for an n-well over the substrate. The n-well gets one area capacitance, `defaultareacap nwell well dnwell dwell 120`, 120 aF/um2, with no perimeter term. For this well that is 1.65 fF where the kit model gives 10.5 fF at 0 V, most of it on the perimeter, and no conductance or leakage.

All figures below come from `well_diode.sp`. The feedback path holds the output end of a stack with four wells at 0.7 V and leaves the OTA input end held by the stack alone. The input path holds the proof-mass end and the substrate end at 0 V.

| Corner | Well at 0 V | Well leakage at 0.7 V | Stack at 0 V | Input path with wells | OTA input in the feedback path |
|---|---|---|---|---|---|
| tt, 27 C | 331 TOhm | 85 aA | 253 TOhm | 116 TOhm | 0.651 V |
| ff, 27 C | 331 TOhm | 85 aA | 252 TOhm | 116 TOhm | 0.655 V |
| tt, 100 C | 24.5 GOhm | 1.42 pA | 175 GOhm | 17.7 GOhm | 0.002 V |
| ff, 100 C | 24.5 GOhm | 1.42 pA | 175 GOhm | 17.7 GOhm | 0.002 V |
| ss, 0 C | 35 POhm | 1.4 aA | 9.6 POhm | 6.3 POhm | not solved |

At ss and 0 C the feedback copy leaks less than abstol and its operating point does not converge, so `run.sh` leaves it out there. The 0 C figures rest on currents near abstol and are good to tens of percent.

A temperature sweep at tt in the same deck places both crossings of 56 TOhm near 40 C.

| Temperature | Well at 0 V | Stack at 0 V |
|---|---|---|
| 35 C | 95 TOhm | 97 TOhm |
| 40 C | 45 TOhm | 55 TOhm |
| 50 C | 10.8 TOhm | 18.3 TOhm |
| 60 C | 2.8 TOhm | 6.5 TOhm |
| 80 C | 0.23 TOhm | 0.97 TOhm |

Verdict: **holds**. No deck of the plan includes the well diode, and extraction would not add it. The kit's diode is 2300 times below 56 TOhm at 100 C, not 1.7 times as the case estimates, and its 1.42 pA of leakage pulls the OTA input of a feedback path from 0.7 V to 2 mV. Even at 27 C the leakage of the wells moves that node by 49 mV. The same runs show a second problem that the case does not name. The bare stack alone is 175 GOhm at ff and 100 C, so no continuous-time stack of this kind holds 56 TOhm above about 40 C with or without its wells. This favours the sample-and-average fallback of the plan, or a hot corner specification near 40 C.

## Case 2: rectification against the bench length

`rectification.sp` drives one end of a stack with 0.7 V plus 0.2 V at 100 Hz and loads the other end with 1 pF to ground. It carries three copies in one transient. The bare stack is what the kit simulates today. The second copy adds the four well diodes of case 1, and the third has the wells without the swing, so that leakage alone can be taken off. Every node starts at 0.7 V through `.ic` and `uic`, the exact quiescent point of the bare stack. The operating point of these nearly floating nodes does not converge at these tolerances, and the transient operating point that ngspice falls back on leaves them millivolts off, which then drifts like a shift. The run uses gear integration, a 100 us step ceiling, reltol of 1e-5 and a limit of 2,100,000 time points, and it reached 200 s in 2,000,033 points at both corners. Scratch runs of 1 s with the same initial conditions, at gmin of 1e-15 S, agreed within 20 uV for reltol from 1e-3 to 1e-6 and for 25 us steps.

The small-signal time constant is the stack resistance of case 1 times 1 pF, 253 s at tt and 27 C and about 9,600 s at ss and 0 C. With the 0.63 pF of the OTA input node these become 159 s and 6,000 s.

Shift of the 1 pF node, averaged over the last period before each time:

| Corner | Time | Bare stack | Stack with wells | Wells, no swing | Rectification with wells |
|---|---|---|---|---|---|
| tt, 27 C | 50 ms | +0.014 mV | -0.004 mV | 0.000 mV | -0.003 mV |
| tt, 27 C | 2 s | +0.010 mV | -0.78 mV | -0.17 mV | -0.61 mV |
| tt, 27 C | 100 s | -0.13 mV | -48.5 mV | -13.9 mV | -34.6 mV |
| tt, 27 C | 200 s | -0.23 mV | -86.3 mV | -23.7 mV | -62.6 mV |
| ss, 0 C | 50 ms | +0.014 mV | +0.000 mV | +0.001 mV | 0.000 mV |
| ss, 0 C | 2 s | +0.002 mV | -0.006 mV | -0.003 mV | -0.003 mV |
| ss, 0 C | 100 s | -0.31 mV | -1.13 mV | -0.045 mV | -1.09 mV |
| ss, 0 C | 200 s | -0.62 mV | -2.54 mV | -0.045 mV | -2.49 mV |

Inside the stack the shift forms within half a second. The middle node of the bare stack sits 31 mV low at tt and 34 mV low at ss from then on, and the middle node of the stack with wells is 118 mV low at tt and 94 mV low at ss after 200 s. The 1 pF node follows only through the whole stack resistance.

The steady state is an extrapolation. At tt and 27 C the rectification part grows by 16.8, 14.9 and 13.1 mV in successive 50 s intervals, a ratio near 0.88, so a geometric continuation ends near -0.16 V with a time constant near 400 s. The leakage part settles at -49 mV, the operating point of case 1, so the node would come to rest near -0.2 V. The bare stack extrapolates the same way to about -0.4 mV. At ss and 0 C the shift still grows in a straight line at 14 uV/s after 200 s. Taken over the 9,600 s time constant that line suggests a shift of the order of 0.1 V reached after hours, which this run cannot confirm.

Verdict: **holds**. A 50 ms bench sees less than 0.02 mV of a shift that reaches tens of millivolts after 100 s at tt and would need hours at ss and 0 C. A long form of a few seconds sees under 1 mV. The shift comes from the well capacitances, since the bare stack that the kit simulates today rectifies almost nothing, so a bench without the well diodes would miss it at any length. In this mirror-symmetric stack the OTA input moves down, not up as the case supposes. A lower input common mode widens the tail headroom and narrows the input pair's source-drain voltage above the folding node.

## Case 3: common-mode reference

`common_mode.sp` biases one input device, 40 fingers of 4.5/0.5 um with its well on its source, at 12 nA with its gate at 0.7 V and its drain at 0.3 V. Beside it are four candidate references. Two nfet diodes of 0.42/4 um stand on VSS at 2 nA. Two pfet diodes of 0.42/4 um hang from VDD at 2 nA. A tail replica stacks a 0.42/4 um pfet diode over three input fingers at the input pair's current density. A ratioed divider puts five identical single-finger pfet diodes across the supply with the tap at 2/5 of VDD. Tail headroom is VDD minus VCM minus the input device's VSG.

| Figure | ss, 0 C | tt, 27 C | ff, 100 C |
|---|---|---|---|
| input VSG at 12 nA | 0.648 V | 0.566 V | 0.372 V |
| tail headroom at VCM of 0.7 V | 0.452 V | 0.534 V | 0.728 V |
| nfet diodes, VCM | 1.093 V | 0.974 V | 0.748 V |
| nfet diodes, tail headroom | 0.059 V | 0.260 V | 0.681 V |
| pfet diodes, VCM | 0.091 V | 0.225 V | 0.512 V |
| tail replica, VCM | 0.339 V | 0.491 V | 0.830 V |
| tail replica, tail headroom | 0.813 V | 0.743 V | 0.598 V |
| divider, VCM | 0.720 V | 0.720 V | 0.720 V |
| divider, string current | 31 fA | 0.58 pA | 0.21 nA |
| divider, tail headroom | 0.432 V | 0.514 V | 0.708 V |

The input VSG moves 0.28 V between the corners, as the case says. At a fixed 0.7 V the tail keeps 0.45 V at ss and 0 C, more than the 0.25 V that the plan states. A stack of nfet diodes on VSS rises 0.35 V from ff at 100 C to ss at 0 C, and at ss and 0 C it leaves the tail 59 mV, so the failure the case describes is real for that form. Diodes hanging from VDD move the other way and help the tail, but this sizing puts VCM far below 0.7 V. The tail replica sized here sits too low as well.

Taking 0.15 V as the least tail voltage, the folded cascode needs the input common mode below about 1.0 V at ss and 0 C, and the output common mode between about 0.55 V and 1.25 V for a 0.2 V peak on each output inside the 0.35 V to 1.45 V swing. A constant VCM of 0.72 V meets both at every corner with 0.43 V of tail or more. The ratioed divider gives that value at all three corners, because five identical diodes with their wells on their sources share the supply equally whatever their current. Its string current is 0.21 nA at ff and 100 C, inside the 3 nA margin. At ss and 0 C it falls to 31 fA, so the tap has about a teraohm of source resistance. That is enough for a capacitive CMFB gate, but the leakage of the string's own wells has to stay small against it, 1.4 pA per well at 100 C against 0.21 nA. The generator suggested is therefore this divider, five single-finger 4.5/0.5 um pfet_01v8 diodes in series across VDD, each in its own well tied to its source, tapped at 2/5 of VDD. It draws at most 0.21 nA, and its tap drives only the CMFB error amplifier's reference gate. With the case 2 shift of about 0.2 V downward the input common mode would still sit near 0.5 V, which the input pair tolerates at every corner.

Verdict: **holds**. The block has no VCM source, and the natural replica on VSS leaves the tail 59 mV at ss and 0 C. A divider of identical diodes across VDD holds 0.72 V at every corner within the current margin.
