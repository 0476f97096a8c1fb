# DC shift of the OTA input under a 0.2 V swing

These runs measure how far a feedback pseudo-resistor stack moves the OTA input when the OTA output swings 0.2 V at 100 Hz around 0.72 V, for design review entries DR-7 and DR-12. They follow `studies/second_review/rectification.sp` and change what the revised plan changed. The swing sits on 0.72 V, the OTA input is loaded by 0.63 pF to ground (Cseries 0.4 pF, Cf 50 fF and Cgs 180 fF), and a stack may have its wells on a fixed 0.72 V node in place of its element nodes (design review DR-15). The load is a grounded capacitor. The runs hold no OTA, so the input is not a virtual ground and the whole swing falls across the stack.

## Decks and command

Every figure below comes from `./run.sh` in this folder. It is a POSIX shell script that writes the kit's `.spiceinit` into its log folder (`OUT`, or a new temporary folder), makes one copy of a deck per corner by replacing the `.lib` section and the `.temp` line, runs each copy on one ngspice thread with at most two runs at once, and prints the `figure` and `trajectory` lines of each log. A job is written `deck:corner:temperature`. With no argument it runs every job below in that order. It also prints a line when a log shows a failed analysis, since ngspice exits 0 after falling back to a transient operating point.

| Deck | Contents |
|---|---|
| `shift.sp` | six copies in one transient. Case (a) is the stack as first drawn, four elements with each well on its element's source node and a well diode on each of those nodes. Case (b) is the same four elements with every well on a fixed 0.72 V node. Case (c) is eight such elements with every well on the fixed node. Each case has one copy driven by 0.72 V + 0.2 V at 100 Hz and one copy held at 0.72 V with no swing, so that leakage can be taken off. |
| `shift_fine` | `shift.sp` for 20 s with a 50 us step ceiling and reltol 1e-6, made by `run.sh`, as a second simulation of the start of every trajectory |
| `element.sp` | one element at zero bias and at 0.2 V either way, to separate the channel from the junctions |
| `leak.sp` | the operating point of case (a) without the swing, a second simulation of its settled leakage figure |
| `transfer.sp` | the DC transfer from the output end to the OTA input for cases (b) and (c) and for the bare stack as first drawn, in an operating point |

Each element is a pfet_01v8 of 0.42/4 um with its gate on its source. Its drain and source have AD = AS = 0.29 W = 0.122 um2 and PD = PS = 2 (W + 0.29) = 1.42 um, where 0.29 um is the outer diffusion of a lone finger in `kisa_gmid/layout/mos_array.py`. Each well carries the kit's `sky130_fd_pr__model__parasitic__diode_pd2nw` with the drawn area and perimeter of one element of lna_pseudores, 10.92 um2 and 14.30 um. The elements of the first half of a stack have gate, source and well on the node toward the OTA input and those of the second half on the node toward the output, as `kisa_gmid/layout/pseudores_pair.py` draws them. Case (a) therefore has well diodes on the OTA input, on the first internal node, on the last internal node and on the output.

`shift.sp` uses gear integration, abstol 1e-15 A, gmin 1e-18 S, reltol 1e-5, a 100 us step ceiling and `stop after 2400000` time points, and runs 200 s at every corner. Every node starts at 0.72 V through `.ic` and `uic`, which is the exact quiescent point of the stacks without well leakage. The operating point of these nearly floating nodes does not converge at these tolerances (see `leak.sp` below), and the transient operating point that ngspice falls back on leaves them wrong. The driven nodes are given `.ic` too. Without it `uic` starts the kit's charge states on those nodes at 0 V, and a first trial kicked the OTA input of cases (b) and (c) by 11 mV in the first step, with and without the swing.

The shift is the OTA input voltage minus 0.72 V, averaged over the last 10 ms period before each time. Rectification is the driven copy's shift minus the shift of the copy without swing.

## Runs

| Command | Runs | Time points reached | Iterations | Wall time |
|---|---|---|---|---|
| `OUT=/tmp/pseudores_shift_final ./run.sh shift:tt:27 shift:ff:100 shift:ss:0` | shift.sp to 200 s at tt 27 C, ff 100 C and ss 0 C | 2,000,012 at each corner, below the limit of 2,400,000 | 5,680,165, 5,740,044 and 5,702,617 | 684 s |
| `OUT=/tmp/pseudores_shift_checks ./run.sh element:tt:27 element:ff:100 element:ss:0 leak:tt:27 leak:ff:100 shift_fine:tt:27 shift_fine:ff:100` | the checks | 400,012 in each shift_fine run | 1,104,827 and 1,140,042 | 168 s |
| `OUT=/tmp/pseudores_shift_transfer ./run.sh transfer:ff:100 transfer:tt:27` | the DC transfer | | | 4 s |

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

## Not run

- ss 0 C for `element.sp` (`OUT=/tmp/pseudores_shift_checks ./run.sh element:ss:0`). The channel current does not change between 0.719 V and 0.721 V at this resolution, so the run divides by zero and gives no channel figure.
- `leak.sp` at tt 27 C and ss 0 C, and `transfer.sp` at tt 27 C and ss 0 C. The operating points at tt 27 C fail and fall back to a transient operating point (see above), and the second review found the same at ss 0 C, where `leak.sp` and `transfer.sp` were not tried.
- Runs longer than 200 s. The steady state at tt 27 C and ss 0 C for case (a) is extrapolated, not simulated.
- ss 100 C, ff 0 C and tt at other temperatures.
- Any run with an OTA, a real VCM divider or the bridge. The OTA input here is a grounded 0.63 pF node.
