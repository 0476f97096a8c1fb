# DC shift of the OTA input under a 0.2 V swing

These runs measure how far a feedback pseudo-resistor stack moves the OTA input when the OTA output swings 0.2 V at 100 Hz around 0.72 V, for design review entries DR-7 and DR-12. They follow `studies/second_review/rectification.sp` and change what the revised plan changed. The swing sits on 0.72 V, the OTA input is loaded by 0.63 pF to ground (Cseries 0.4 pF, Cf 50 fF and Cgs 180 fF), and a stack may have its wells on a fixed 0.72 V node in place of its element nodes (design review DR-15). The load is a grounded capacitor. The runs hold no OTA, so the input is not a virtual ground and the whole swing falls across the stack.

## Decks and command

Every figure below comes from `./run.sh` in this folder. It is a POSIX shell script that writes the kit's `.spiceinit` into its log folder (`OUT`, or a new temporary folder), makes one copy of a deck per corner by replacing the `.lib` section and the `.temp` line, runs each copy on one ngspice thread with at most two runs at once, and prints the `figure` and `trajectory` lines of each log. A job is written `deck:corner:temperature`, and a job of the gate-biased decks `deck:corner:temperature:vsg:seconds`. With no argument it runs every job below in that order. It also prints a line when a log shows a failed analysis, since ngspice exits 0 after falling back to a transient operating point.

| Deck | Contents |
|---|---|
| `shift.sp` | six copies in one transient. Case (a) is the stack as first drawn, four elements with each well on its element's source node and a well diode on each of those nodes. Case (b) is the same four elements with every well on a fixed 0.72 V node. Case (c) is eight such elements with every well on the fixed node. Each case has one copy driven by 0.72 V + 0.2 V at 100 Hz and one copy held at 0.72 V with no swing, so that leakage can be taken off. |
| `shift_fine` | `shift.sp` for 20 s with a 50 us step ceiling and reltol 1e-6, made by `run.sh`, as a second simulation of the start of every trajectory |
| `element.sp` | one element at zero bias and at 0.2 V either way, to separate the channel from the junctions |
| `leak.sp` | the operating point of case (a) without the swing, a second simulation of its settled leakage figure |
| `transfer.sp` | the DC transfer from the output end to the OTA input for cases (b) and (c) and for the bare stack as first drawn, in an operating point |
| `biased.sp` | case (d), the gate-biased stack that studies/pseudores recommends, one copy with the swing and one without, at the source-gate voltage and for the time that the job names |
| `biased_fine` | `biased.sp` with a 50 us step ceiling and reltol 1e-6, made by `run.sh`, as a second simulation of case (d) |

Each element is a pfet_01v8 of 0.42/4 um with its gate on its source. Its drain and source have AD = AS = 0.29 W = 0.122 um2 and PD = PS = 2 (W + 0.29) = 1.42 um, where 0.29 um is the outer diffusion of a lone finger in `kisa_gmid/layout/mos_array.py`. Each well carries the kit's `sky130_fd_pr__model__parasitic__diode_pd2nw` with the drawn area and perimeter of one element of lna_pseudores, 10.92 um2 and 14.30 um. The elements of the first half of a stack have gate, source and well on the node toward the OTA input and those of the second half on the node toward the output, as `kisa_gmid/layout/pseudores_pair.py` draws them. Case (a) therefore has well diodes on the OTA input, on the first internal node, on the last internal node and on the output.

`shift.sp` uses gear integration, abstol 1e-15 A, gmin 1e-18 S, reltol 1e-5, a 100 us step ceiling and `stop after 2400000` time points, and runs 200 s at every corner. Every node starts at 0.72 V through `.ic` and `uic`, which is the exact quiescent point of the stacks without well leakage. The operating point of these nearly floating nodes does not converge at these tolerances (see `leak.sp` below), and the transient operating point that ngspice falls back on leaves them wrong. The driven nodes are given `.ic` too. Without it `uic` starts the kit's charge states on those nodes at 0 V, and a first trial kicked the OTA input of cases (b) and (c) by 11 mV in the first step, with and without the swing.

The shift is the OTA input voltage minus 0.72 V, averaged over the last 10 ms period before each time. Rectification is the driven copy's shift minus the shift of the copy without swing.

## Runs

| Command | Runs | Time points reached | Iterations | Wall time |
|---|---|---|---|---|
| `OUT=/tmp/pseudores_shift_final ./run.sh shift:tt:27 shift:ff:100 shift:ss:0` | shift.sp to 200 s at tt 27 C, ff 100 C and ss 0 C | 2,000,012 at each corner, below the limit of 2,400,000 | 5,680,165, 5,740,044 and 5,702,617 | 684 s |
| `OUT=/tmp/pseudores_shift_checks ./run.sh element:tt:27 element:ff:100 element:ss:0 leak:tt:27 leak:ff:100 shift_fine:tt:27 shift_fine:ff:100` | the checks | 400,012 in each shift_fine run | 1,104,827 and 1,140,042 | 168 s |
| `OUT=/tmp/pseudores_shift_transfer ./run.sh transfer:ff:100 transfer:tt:27` | the DC transfer | | | 4 s |
| `OUT=/tmp/pseudores_shift_biased ./run.sh biased:tt:27:0.2:200 biased:ss:0:0.3:200 biased:tt:27:0.3:20 biased:ff:100:0.3:1 biased:ff:100:0.25:1 biased_fine:tt:27:0.3:2 biased_fine:ff:100:0.3:1` | case (d) and its second simulation | see the section on case (d) | see the section on case (d) | 56 s |

The tt and ff transients ran side by side for about 6.5 minutes, and the ss transient ran for about 5.5 minutes after them. An earlier form of `run.sh`, which named the jobs tt_27, ff_100 and ss_0 and made the same decks, ran the three transients first in 696 s, and the run above gave the same figures to the last digit. Of the checks, `element:ss:0`, `leak:tt:27` and `transfer:tt:27` gave no figure (see below) and are not in the default job list.

## Case (a), wells on the element nodes

Shift of the OTA input in mV, from `shift.sp`:

| Time | tt 27 C, swing | tt 27 C, no swing | tt 27 C, rectification | ff 100 C, swing | ff 100 C, no swing | ss 0 C, swing | ss 0 C, no swing | ss 0 C, rectification |
|---|---|---|---|---|---|---|---|---|
| 50 ms | -0.008 | -0.005 | -0.002 | -157.1 | -157.3 | 0.000 | 0.000 | 0.000 |
| 0.5 s | -0.195 | -0.078 | -0.117 | -717.535 | -717.536 | -0.002 | -0.002 | 0.000 |
| 2 s | -1.24 | -0.40 | -0.85 | -717.535 | -717.536 | -0.010 | -0.002 | -0.008 |
| 10 s | -7.63 | -2.07 | -5.56 | -717.535 | -717.536 | -0.082 | -0.002 | -0.079 |
| 20 s | -15.46 | -3.99 | -11.48 | -717.535 | -717.536 | -0.214 | -0.002 | -0.212 |
| 50 s | -37.50 | -9.19 | -28.31 | -717.535 | -717.536 | -0.742 | -0.002 | -0.740 |
| 100 s | -68.93 | -16.03 | -52.90 | -717.535 | -717.536 | -1.763 | -0.002 | -1.761 |
| 150 s | -93.74 | -21.04 | -72.70 | -717.535 | -717.536 | -2.829 | -0.002 | -2.827 |
| 200 s | -112.73 | -25.02 | -87.71 | -717.535 | -717.536 | -3.901 | -0.002 | -3.899 |

The middle node of the driven copy sits 95 mV low at tt 27 C after 2 s and 127 mV low after 200 s, 703 mV low at ff 100 C after 0.5 s, and 104 mV low at ss 0 C after 200 s.

At ff and 100 C the wells pull the OTA input from 0.72 V to 2.5 mV within 0.5 s, with or without the swing. The swing changes that by 1 uV. `leak.sp` at ff 100 C gives the same settled shift in an operating point, -717.536 mV, so the transient and the operating point agree to 1 uV.

At tt and 27 C the run does not settle in 200 s, and the steady state below is an extrapolation. The rectification part grows by 24.6, 19.8 and 15.0 mV in the last three 50 s intervals. A geometric continuation with the last ratio, 0.76, adds 47 mV and ends near -135 mV with a time constant near 180 s. The leakage part grows by 6.8, 5.0 and 4.0 mV, and the same continuation with the last ratio, 0.80, ends near -41 mV. The driven copy alone continues the same way to about -175 mV, so the OTA input of the first-drawn stack would come to rest near 0.55 V. The second review reached -86 mV in 200 s on a 1 pF node with larger wells and extrapolated to about -0.2 V, which fits a node that is 0.63 pF here.

The leakage end point is checked by hand. The wells on the OTA input, on the first internal node and on the last internal node each leak about 72 aA at 0.72 V and 27 C. That is the second review's 85 aA for a 13.75 um2, 16 um well, scaled by the kit's area and perimeter currents to the drawn well. All 217 aA must pass the reverse-biased drain junction of the element at the output end. Taking one p+ diffusion's saturation current as kT/q over its zero-bias resistance from `element.sp`, 0.0259 V / 63.4 TOhm = 0.41 fA, with an ideality of 1, the drops along the stack are 19.6 mV (217 aA reverse through that junction), 11.3 mV (145 aA reverse through the next), 7.9 mV (145 aA forward) and 4.2 mV (72 aA forward). The input then settles 43 mV low, against 41 mV from the extrapolation. `leak.sp` cannot check this point, because its operating point at tt 27 C fails gmin and source stepping and falls back to a transient operating point, which puts the input 701 mV low. `run.sh` reports that run as not converged and the figure is not used.

At ss and 0 C the rectification still grows in a straight line at 21 uV/s after 200 s. The stack's small-signal time constant there is about 6,000 s (the second review's 9.6 POhm times 0.63 pF), and the same line over that time suggests a shift of the order of 0.1 V reached after hours, which this run cannot confirm. The well leakage at 0 C (about 1.4 aA per well) is below abstol, and the copy without swing stays 2 uV low from the first half second on, which is not a resolved figure.

`shift_fine` repeats the first 20 s with half the step ceiling and reltol 1e-6. At tt 27 C it gives -15.70 mV with the swing, -4.26 mV without and -11.44 mV of rectification at 20 s, against -15.46, -3.99 and -11.48 mV above. At ff 100 C it gives -157.05 mV at 50 ms and -717.535 mV from 0.5 s on, against -157.13 and -717.535 mV.

## Cases (b) and (c), wells on 0.72 V

Shift of the OTA input in uV, from `shift.sp`:

| Time | (b) tt, swing | (b) tt, no swing | (c) tt, swing | (c) tt, no swing | (b) ff, swing | (b) ff, no swing | (c) ff, swing | (c) ff, no swing | (b) ss, swing | (b) ss, no swing | (c) ss, swing | (c) ss, no swing |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 50 ms | 0.000 | 0.000 | 0.004 | 0.002 | -0.001 | -0.003 | 0.000 | 0.000 | 0.013 | 0.010 | 0.012 | 0.012 |
| 2 s | -0.028 | -0.007 | 0.071 | 0.013 | -0.002 | -0.007 | 0.000 | 0.000 | 0.568 | 0.337 | 0.049 | 0.073 |
| 20 s | -0.169 | -0.016 | 0.080 | 0.319 | -0.001 | -0.007 | 0.000 | 0.001 | 1.188 | 0.940 | 0.073 | 0.073 |
| 100 s | -0.169 | -0.007 | 0.081 | 0.328 | -0.002 | -0.007 | 0.000 | 0.000 | 1.187 | 0.940 | 0.073 | 0.085 |
| 200 s | -0.169 | -0.007 | 0.317 | 0.328 | -0.001 | -0.007 | 0.000 | 0.001 | 1.188 | 0.940 | 0.085 | 0.085 |

With every well on the fixed 0.72 V node the OTA input does not move by a resolved amount at any corner. Every figure lies within 1.2 uV of zero and within 0.3 uV of the copy without swing, and the copies without swing, which carry no current at all, wander as far. These runs resolve about 2 uV and no more. `shift_fine` gives the same picture at 20 s, 1.8 uV with the swing and 0.3 uV without for case (b) at tt 27 C, and under 0.01 uV at ff 100 C. The middle node of case (b) sits 9 uV low at tt 27 C, 1 uV low at ff 100 C and 31 uV high at ss 0 C, and the middle node of case (c) stays within 3 uV.

The reason is in `element.sp`. With its well on a fixed node, an element's channel at zero bias is far weaker than one p+ diffusion into that well.

| Figure from `element.sp` | tt 27 C | ff 100 C |
|---|---|---|
| channel of one element at zero bias, well on 0.72 V | 18.4 POhm | 18.1 TOhm |
| one 0.122 um2 p+ diffusion to its well at zero bias | 63.4 TOhm | 43.7 GOhm |
| current from the far end into the output end, output end at 0.52 V and far end at 0.72 V, well on 0.72 V | 0.82 fA | 0.19 pA |
| the same with the well on the output end, as first drawn | 167 fA | 96 pA |
| current from the far end into the output end, output end at 0.92 V, well on 0.72 V | -0.019 fA | -9.1 fA |
| the same with the well on the output end, as first drawn | -0.56 fA | -0.99 pA |

In the stack as first drawn each element's drain diffusion lies in a well tied to its source, so a junction bridges every element. Four such elements give 4 (63.4 TOhm in parallel with 18.4 POhm) = 253 TOhm at tt 27 C and 4 (43.7 GOhm in parallel with 18.1 TOhm) = 174 GOhm at ff 100 C. The second review measured the bare stack at 253 TOhm and 175 GOhm in `studies/second_review/well_diode.sp`, so the two decks agree. With the wells on 0.72 V that bridge is gone. The OTA input is held at the well voltage by its own diffusion (63.4 TOhm at tt 27 C, 43.7 GOhm at ff 100 C), and the channel that would carry rectified current to it is 290 (tt) and 410 (ff) times weaker. Every internal node is held the same way by its two diffusions. Taking the first internal node to move no more than the middle node, the input shift is by hand at most the middle node's shift times 63.4 TOhm / 18.4 POhm, 0.03 uV at tt 27 C and 0.002 uV at ff 100 C, below what these runs resolve, as found.

The time constant of the OTA input in cases (b) and (c) is its diffusion's resistance times the 0.63 pF, about 40 s at tt 27 C and 28 ms at ff 100 C, so 200 s is five time constants or more at both corners.

## What this means for the plan

The shift that DR-7 and DR-12 describe belongs to the stack as first drawn. With the wells on VCM, which the revised plan uses, no shift of the OTA input is resolved at tt 27 C, ff 100 C or ss 0 C, down to about 2 uV.

The same figures show that with the wells on VCM the stack no longer sets the OTA input's DC from the output. From output to input the path at zero bias is four channels in series, about 74 POhm at tt 27 C and 72 TOhm at ff 100 C, while the input's own diffusion ties it to VCM through 63 TOhm and 44 GOhm and every internal node is tied to VCM through two diffusions. By hand the DC transfer from the output end to the input is the product of one divider per node, (21.9 GOhm / 18.1 TOhm) cubed times 43.7 GOhm / 18.1 TOhm, about 4e-12 at ff 100 C. `transfer.sp` at ff 100 C (`./run.sh transfer:ff:100`) gives 1.000 for the bare stack as first drawn and 5e-8 for case (b) and 8e-8 for case (c), which is zero within the run's resolution. At tt 27 C its operating point falls back to a transient operating point and gives no figure. The differential DC of the OTA outputs would then be held by no feedback at all, and an OTA input offset, or a difference between the leakage currents into the two inputs times the 63 TOhm or 44 GOhm of their diffusions, would reach the outputs multiplied by the OTA's DC gain. The second review's THD runs used an ideal OTA without offset and would not show it. The plan's "high-pass corner at 100 C from the feedback stack alone (about 18 Hz for the 175 GOhm stack)" rests on the 175 GOhm stack, which is the junctions bridging each element with the wells on their sources, and does not describe a stack with its wells on VCM. No bench has checked either point yet.

## Case (d), gate-biased stack with wells on 0.72 V

Case (d) is the feedback path that studies/pseudores recommends, two pfet_01v8 elements of 0.42/4 um in series with every well on the fixed 0.72 V node and both gates on a fixed node at 0.72 V minus vsg. Element 1 has its source on the output end and element 2 its source on the OTA input, and both drains are on the middle node, as `kisa_gmid/layout/pseudores_pair.py` draws a stack of two. The junction geometry and the well diodes on the fixed node are those of `shift.sp`, and the deck converged with the well diodes in. `biased.sp` holds one copy driven by 0.72 V + 0.2 V at 100 Hz and one copy held at 0.72 V, each with its own well and gate sources, and a 0 V source in series with each 0.63 pF load, so that the current that the stack delivers to the load can be read. Its settings are those of `shift.sp`, gear integration, abstol 1e-15 A, gmin 1e-18 S, reltol 1e-5, a 100 us step ceiling and every node started at its quiescent point through `.ic` and `uic`, for the reason given at the start of this record. The operating point of case (d) was not tried at these tolerances, and studies/pseudores took it at reltol 1e-3 with the deck's ground at VCM. The gate node is started at 0.72 V minus vsg. The run is bounded by `stop after` 1.2 times the number of points that the step ceiling gives, plus 1000.

The figures come from the command in the table of runs. It ran vsg = 0.3 V at tt 27 C, ss 0 C and ff 100 C, and the bias that follows the corner at two of them, vsg = 0.2 V at tt 27 C and 0.25 V at ff 100 C. Each run lasts at least five small-signal time constants of the path resistances of studies/pseudores with 0.63 pF, which are about 2 s, 17 s and 24 s at tt 27 C (0.3 V and 0.2 V) and ss 0 C and about 10 ms and 16 ms at ff 100 C (0.3 V and 0.25 V).

| Job | Simulated | Time points | Bound | Iterations | Wall time |
|---|---|---|---|---|---|
| `biased:tt:27:0.3:20` | 20 s | 200,012 | 241,000 | 500,062 | 8 s |
| `biased:tt:27:0.2:200` | 200 s | 2,000,012 | 2,401,000 | 4,881,152 | 41 s |
| `biased:ss:0:0.3:200` | 200 s | 2,000,012 | 2,401,000 | 4,840,457 | 39 s |
| `biased:ff:100:0.3:1` | 1 s | 10,012 | 13,000 | 30,530 | 4 s |
| `biased:ff:100:0.25:1` | 1 s | 10,012 | 13,000 | 29,726 | 3 s |
| `biased_fine:tt:27:0.3:2` | 2 s | 40,012 | 49,000 | 98,676 | 3 s |
| `biased_fine:ff:100:0.3:1` | 1 s | 20,163 | 25,000 | 56,230 | 4 s |

The wall times are those of each log file against its deck, with two runs at once. The whole command took 56 s. An earlier form of `biased.sp`, whose two copies shared their well and gate sources, ran the same jobs in 74 s and gave the same shift, ripple and harmonic figures to the last digit printed. No log shows a failed analysis.

### Shift of the OTA input

The shift is the OTA input voltage minus 0.72 V, averaged over the last 10 ms period of the run, and the rectification is the driven copy's shift minus the shift of the copy without swing.

| Run | With swing (mV) | Without swing (uV) | Rectification (mV) | Trajectory of the driven copy (mV) | Middle node shift (mV) |
|---|---|---|---|---|---|
| vsg 0.3 V, tt 27 C | +145.221 | -0.17 | +145.222 | 145.093 at 0.1 s, 145.225 from 0.2 s to 10 s | +138.46 |
| vsg 0.2 V, tt 27 C | +136.430 | -0.17 | +136.430 | 85.93 at 0.5 s, 131.59 at 1 s, 136.423 at 2 s, 136.430 from 5 s to 200 s | +128.57 |
| vsg 0.3 V, ss 0 C | +150.870 | +0.93 | +150.869 | 95.07 at 0.2 s, 150.398 at 0.5 s, 150.871 from 1 s to 150 s | +144.36 |
| vsg 0.3 V, ff 100 C | +75.576 | -0.0002 | +75.576 | 75.653 from 20 ms to 0.5 s | +69.29 |
| vsg 0.25 V, ff 100 C | +73.496 | -0.0006 | +73.496 | 73.442 at 20 ms, 73.509 from 50 ms to 0.5 s | +65.64 |

Every run settled. The input rises, the opposite sense to the stack as first drawn, and it comes to rest within 2 s at every run and within 20 ms to 50 ms at ff 100 C, long before the small-signal time constants. The copies without swing stay within 1 uV of 0.72 V, which is what these runs resolve. At ff 100 C the average over the very last period is 0.08 mV (vsg 0.3 V) and 0.013 mV (vsg 0.25 V) below the averages over earlier periods, and the same step occurs at the end of a 0.2 s trial run, so it comes from the last steps of the run and not from drift. The shift at ff 100 C is resolved to about 0.3 mV, and to about 0.05 mV at the other runs (see the second simulation below).

The mechanism is the weak-inversion law of an element whose gate and well are both fixed. Its current is I_K (exp((Vs - VCM)/Ut) - exp((Vd - VCM)/Ut)), with no preference between source and drain, so the two elements in series carry I_K/2 (exp(uo) - exp(ui)) from the output end to the input, where u is a node's voltage above VCM over Ut. The average of exp(uo) over a 0.2 V swing is I0(0.2 V / Ut), the modified Bessel function, which is 333 at 27 C, 681 at 0 C and 82 at 100 C. The average current is zero only when exp(ui) averages to the same value, so the input climbs by about Ut ln I0(0.2 V / Ut), 150 mV at 27 C, less what the input's own diffusion to the well drains away. The level does not depend on how strong the channel is, only on the swing against Ut and on the channel against the diffusion, so the weaker corner-following bias at tt 27 C moves the input almost as far as vsg = 0.3 V. The rectified current is also I0 times the small-signal current, which is why the shift settles so fast. The last part of the climb has the time constant C Ut / (I0 I_K/2), which is 6 ms, 116 ms, 36 ms, 0.23 ms and 0.76 ms for the runs in the order of the table with I_K from the next paragraph, and the whole climb takes about ln I0 of those, 0.7 s at vsg 0.2 V at tt 27 C.

This is checked by hand with that law. I_K is Ut over one element's resistance from the ladder fit of studies/pseudores (1.59 TOhm at vsg 0.3 V and 30.6 TOhm at 0.2 V at tt, 19.6 TOhm at ss 0 C, 15.2 GOhm and 49.3 GOhm at ff 100 C, the last two fitted here to the path resistance in the same way), and the input's diffusion is a diode of Ut over its zero-bias resistance (63.4 TOhm, 2.33 POhm and 43.7 GOhm). With the input held still the average current vanishes at exp(ui) = (I_K/2 I0 + I_d) / (I_K/2 + I_d), which gives 149.0, 132.8, 153.2, 125.1 and 104.6 mV in the order of the table. The same one-node model integrated in time with the 0.63 pF load, so that the input's own ripple counts, gives 147.2, 132.8, 153.1, 77.0 and 77.0 mV, by a short calculation outside the tests. That is within 5% of the table at every run. At ff 100 C the input's own ripple of 100 mVpp to 155 mVpp, and not its diffusion, is what lowers the held-input figures of 125 mV and 105 mV to 77 mV.

`biased_fine` repeats two runs with half the step ceiling and reltol 1e-6. At tt 27 C and vsg 0.3 V it gives +145.179 mV at 2 s against +145.221 mV, and at ff 100 C +75.343 mV at 1 s against +75.576 mV, with 75.467 mV over the earlier periods against 75.653 mV. The middle node's shift is 138.37 mV against 138.46 mV at tt 27 C and 69.06 mV against 69.29 mV at ff 100 C.

### Ripple and harmonics

The ripple is the peak-to-peak voltage of the OTA input over the last period. The harmonics are those of the current into the 0.63 pF load, which is the stack's current less the little that charges the input's own junction and gate capacitance, taken by correlation with sines and cosines of 100 Hz, 200 Hz and 300 Hz over the last ten periods. ngspice's `fourier` command over the last period gives the second reading in the table.

| Run | Ripple (mVpp) | Middle node ripple (mVpp) | Load current at 100 Hz (pA) | 200 Hz over 100 Hz | 300 Hz over 100 Hz | `fourier`, 200 Hz and 300 Hz over 100 Hz |
|---|---|---|---|---|---|---|
| vsg 0.3 V, tt 27 C | 21.8 | 64.7 | 3.56 | 0.827 | 0.578 | 0.827, 0.577 |
| vsg 0.2 V, tt 27 C | 1.38 | 67.0 | 0.227 | 0.809 | 0.574 | 0.809, 0.573 |
| vsg 0.3 V, ss 0 C | 3.71 | 52.2 | 0.606 | 0.820 | 0.591 | 0.819, 0.589 |
| vsg 0.3 V, ff 100 C | 154.8 | 179.0 | 24.6 | 1.032 | 0.740 | 1.031, 0.738 |
| vsg 0.25 V, ff 100 C | 101.1 | 150.4 | 15.3 | 0.994 | 0.742 | 0.993, 0.740 |

The current that the stack delivers is far from a sine. Its second harmonic is 0.81 to 1.03 times its fundamental and its third 0.57 to 0.74 times. The law above, with the input held still, gives I2/I1 and I3/I1 of the modified Bessel functions at 0.2 V / Ut, 0.813 and 0.579 at 27 C, 0.829 and 0.610 at 0 C and 0.771 and 0.504 at 100 C, which agree at tt and ss 0 C. At ff 100 C the input follows the swing, and the current is that of a peak follower with larger harmonics. The one-node model above gives ripples of 29.7, 1.60, 4.72, 159 and 123 mVpp, within 1.4 times the table. `biased_fine` gives 21.87 mVpp, 0.827 and 0.578 at tt 27 C and 154.7 mVpp, 1.031 and 0.738 at ff 100 C.

These ratios are not the LNA's THD. They are the harmonics of a current into a grounded 0.63 pF node, with no OTA, no Cf and no loop, and the THD needs the OTA bench. They do show the size of the stack's part in the feedback at this swing. The 0.2 V swing is each output's share of the 0.8 Vpp differential output of the THD row at 100 Hz, where Cf = 50 fF carries 6.3 pA. The stack here carries 3.6 pA at 100 Hz at tt 27 C and vsg 0.3 V and 15 pA to 25 pA at ff 100 C, so at that swing it is not a small part of the feedback at 100 Hz in those runs. It carries 0.23 pA at vsg 0.2 V at tt 27 C and 0.61 pA at ss 0 C.

### Current into the wells

The swing forward-biases the p+ diffusions on the output end, the middle node and the input into their wells on the fixed node. Averaged over the last period, the driven copy puts 0.128 pA into its well source at tt 27 C and vsg 0.3 V, 0.107 pA at vsg 0.2 V, 5.0 fA at ss 0 C, 54.3 pA at ff 100 C and vsg 0.3 V and 41.4 pA at vsg 0.25 V, each taken against the copy without swing, whose wells leak 0.14 fA (tt) and 2.46 pA (ff 100 C) to the substrate. By hand, the output end's diffusion alone carries Ut / R0 times (I0 - 1), 0.135 pA at 27 C, 6.9 fA at 0 C and 60 pA at 100 C. The current drawn from the output end is 0.142 pA against 0.128 pA at tt 27 C and vsg 0.3 V, 8.0 fA against 5.0 fA at ss 0 C and within 0.1% of the well current at ff 100 C. The gap of 14 fA at tt 27 C falls to 7 fA with half the step ceiling in `biased_fine`, which points to the discretised average of the capacitive current on the output end and not to another path. In the LNA this current flows from each OTA output into VCM while the outputs swing. Two feedback stacks at ff 100 C put 0.08 nA to 0.11 nA into VCM, up to half the divider's current of at most 0.21 nA. The same junction sits on the output end of every stack with its wells on VCM, the drawn geometry of cases (b) and (c) included, so this is not special to the gate bias. How far VCM moves under it has not been run.

### What the shift means for the LNA

The shift is that of the OTA input's DC level with an ideal capacitive load. In the LNA the OTA's loop holds its inputs, and a shift at one input would turn into an output DC shift of the shift divided by the DC transfer of studies/pseudores. Taken linearly, that is 160 mV at vsg 0.3 V and 462 mV at vsg 0.2 V at tt 27 C, 156 mV at ss 0 C, and 199 mV at vsg 0.3 V and 588 mV at vsg 0.25 V at ff 100 C, by hand. The last two are beyond what a linear reading can hold, since 588 mV would put the output below the plan's swing floor of 0.35 V.

The THD row's swing is differential, though. Both outputs swing 0.2 V in opposite phase, and the rectification depends only on the size of the swing, so both OTA inputs rise alike. That common part is a shift of the OTA input common mode, which the differential loop does not correct and which the CMFB does not see, since it holds the output common mode. To first order the input common mode therefore rises by about the shift in the table, 136 mV to 151 mV at tt and ss 0 C, while the swing lasts, and only the difference between the two stacks' shifts reaches the output, as that difference over the DC transfer. At ff 100 C the loop also holds the 100 Hz part of each input, which the grounded load here lets through, so the hand figures with the input held still, 125 mV and 105 mV, are the nearer guide there than the 76 mV and 73 mV of the table. The plan leaves the PMOS input pair's tail at least 0.25 V at ss_cold with the input at VCM, so a 151 mV rise would leave it about 0.1 V at ss_cold by the plan's figure. None of this has been run with an OTA. A gate bias that follows the corner does not help, as the tt runs show, because the level is set by the swing over Ut and not by the channel's strength.

## Not run

- ss 0 C for `element.sp` (`OUT=/tmp/pseudores_shift_checks ./run.sh element:ss:0`). The channel current does not change between 0.719 V and 0.721 V at this resolution, so the run divides by zero and gives no channel figure.
- `leak.sp` at tt 27 C and ss 0 C, and `transfer.sp` at tt 27 C and ss 0 C. The operating points at tt 27 C fail and fall back to a transient operating point (see above), and the second review found the same at ss 0 C, where `leak.sp` and `transfer.sp` were not tried.
- Runs longer than 200 s. The steady state at tt 27 C and ss 0 C for case (a) is extrapolated, not simulated.
- ss 100 C, ff 0 C and tt at other temperatures.
- Any run with an OTA, a real VCM divider or the bridge. The OTA input here is a grounded 0.63 pF node.
- For case (d), the gate-biased stack at ss 100 C and ff 0 C, the corner-following biases at ss 0 C and ff 0 C (vsg 0.15 V), other swings and frequencies, stacks of four or eight gate-biased elements, and biases that the bias cell would give. The gate and the wells sit on ideal sources, and the swing on an ideal source that supplies the current into the wells.
