# DR bench, long form and the gain traded for input range

This record holds two studies of the dr bench, `benches/dr.py`.
The first compares the bench's long form, three or more steady-state passes, with the one-pass form that CI runs, at tt, ss_cold, ss_hot and ff_hot.
The second is attempt 3 of the plan for the noise and dr rows at the hot corners, in which copies of the netlist with a larger Cf or a smaller Cin trade gain for input range.
Every run used `build/netlist/lna.spice` as `make netlist` writes it from `design/lna.sizes.json` at commit 93e097d, which gives the feedback stacks the weaker VPR generator and the CMFB sense stacks their own generator `lna_psbias` on VPS (md5 af0e5ed10fa5cc21dd117a3a5dc17a6f).
`python3 -m kisa_gmid.netlist --sizes design/lna.sizes.json --out build/dr_range/netlist` wrote the same fourteen files byte for byte.
The benches are those of commit 1ecb2ab, whose thd bench skips the Newton step in a pass whose currents already hold, and the project stood at commit 37b96ec.
An earlier version of this record ran on the netlist of sizes commit f0f1bc2, with one generator for both kinds of stack, and there the copies gave dr_db at ff_hot of 29.1, 41.0, 58.0 and 64.8 dB for Cf of 1, 2, 4 and 8 units.

## How run.py works

`run.py` takes jobs of two kinds and runs two at once, each with one ngspice at a time.

A dr job `cf:cin:corner:start:passes:steps` writes a copy of the netlist with Cf and Cin set to those numbers of MIM units and runs `python3 benches/dr.py --corner C --folder OUT/NAME --netlist OUT/netlists/cfN_cinM.spice --start S --passes P`, the bench's own standalone mode, with the SIGNOFF_ variables removed from its environment.
Steps `deck` leaves the first staircase as `benches/dr_staircase.sp` has it, eleven steps from 3 mV to 0.33 V peak at VIN.
A number of steps adds `--coarse-steps K`, an option of `benches/dr.py` that sets the number of steps of the first staircase and leaves the bench as it is when absent.
Thirteen steps reach 3 mV · 1.6^12 = 0.844 V peak and fourteen reach 1.35 V peak.
The copies change the `MF` and `m` of the lines `XCf_p`, `XCf_n`, `XCin_p` and `XCin_n` of the cap array and nothing else, and the script refuses a netlist whose own copy at the units of `design/lna.sizes.json` differs from it.
They are written only under the job's `--out` folder.

A thd job `thd:cf:cin:corner:output_peak` runs `benches/thd.sp` on the same copy with `output_peak` set and `feedback_capacitance` set to Cf, which scales the tolerance of its steady-state loop, at the corner as `tests/test_benches.py` runs a bench, and then runs `benches/thd_post.py` on its raw files.
It gives THD at one output swing from the thd bench's own steady state, which is the second simulation for each 1% point below.

The script also prints the gain at the 1% point, the output peak over the input peak, beside the capacitive gain by hand, Cs Cin / (Cs + Cin) / Cf with Cs = 0.5 pF and a unit of 50 fF.

## Commands and runs

Every command was run from the project's root as `taskset -c 2-7 python3 studies/dr_range/run.py --out build/dr_range/NAME JOBS`, held to six of the eight cores with at most three ngspice at once on an otherwise idle machine.
The runs wrote to that scratch folder in place of `build/dr_range`, and the table names each command by its NAME.
The wall times include the kit's load of about 4 s per ngspice start.

| NAME | Jobs | Wall time |
|---|---|---|
| `long` | `1:40:C:steady:3:deck` and `1:40:C:steady:1:deck` for C in tt, ss_cold, ff_hot and ss_hot | 253 s in all |
| `long5` | `1:40:tt:steady:5:deck` | 134.6 s |
| `range` | `1:40:ff_hot:steady:1:13`, `1:20:ff_hot:steady:1:13`, `U:ss_hot:steady:1:13` for U in 1:40, 2:40, 4:40 and 1:20, `8:40:ss_hot:steady:1:14`, `U:tt:steady:1:13` for U in 1:40, 2:40, 4:40 and 1:20, and `8:40:tt:steady:1:14` | 270 s in all |
| `range_tt` | `U:tt:quiescent:1:13` for U in 4:40, 1:40, 2:40 and 1:20, and `8:40:tt:quiescent:1:14` | 109 s in all |
| `b`, `c`, `d`, `e`, `f`, `g`, `h`, `i` | one job per command, each thd job of the tables below and the dr jobs `2:40:ff_hot:steady:1:13`, `4:40:ff_hot:steady:1:13` and `8:40:ff_hot:steady:1:14` | 7.2 s to 15.9 s per thd job |

The wall time of each dr run is in the tables.

## Long form against the one-pass form

| Corner | Passes | Input of the steady state per pass (mVrms) | vin_max_mvrms | vout_max_vpp | vn_uvrms | dr_db | Wall time (s) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 51.156 | 61.048 | 1.3510 | 11.576 | 74.44 | 43.8 |
| tt | 3 | 51.156, 55.864, 58.295 | 59.823 | 1.3246 | 11.576 | 74.27 | 89.5 |
| tt | 5 | 51.156, 55.864, 58.295, 59.224, 59.527 | 59.402 | 1.3159 | 11.576 | 74.21 | 134.6 |
| ss_cold | 1 | 56.071 | 61.453 | 1.3621 | 9.2571 | 76.44 | 44.7 |
| ss_cold | 3 | 56.071, 58.913, 58.867 | 58.796 | 1.3034 | 9.2571 | 76.06 | 91.1 |
| ff_hot | 1 | 34.108 | 50.956 | 1.1069 | 261.03 | 45.81 | 38.3 |
| ff_hot | 3 | 34.108, 41.519, 45.811 | 50.966 | 1.1069 | 261.03 | 45.81 | 78.0 |
| ss_hot | 1 | 33.543 | 49.274 | 1.0719 | 259.60 | 45.57 | 38.6 |
| ss_hot | 3 | 33.543, 40.502, 44.585 | 49.351 | 1.0728 | 259.60 | 45.58 | 77.9 |

The runs are the jobs of the commands `long` and `long5`.
The one-pass rows give the figures of the sign-off, 74.44, 76.44, 45.81 and 45.57 dB, to every printed digit.
The vin_max of pass 1, 2 and 3 is 61.048, 60.518 and 59.823 mVrms at tt and 61.453, 58.881 and 58.796 mVrms at ss_cold, so the long form at ss_cold settles within 0.15% by the third pass, while at tt the third pass still moves it by 1.1%.
At tt passes 4 and 5 give 59.511 and 59.402 mVrms, so the long form settles there within 0.2% from the fifth pass.
At ff_hot and ss_hot the passes move the 1% point by less than 0.3%, because the slow nodes settle within 0.1 s there (record "THD bench, short and long forms") and the steady state of the first pass already holds.
Unlike the earlier version of this record, the long form at ss_cold completes (section "The thd bench's loop at ss_cold").

The thd bench at a fixed output swing places the same points by a second simulation.

| Corner | thd job | Output (Vpp) | Input (mV peak) | THD (%) | Wall time (s) |
|---|---|---|---|---|---|
| tt | `thd:1:40:tt:0.62` | 1.23949 | 78.608 | 0.6112 | 9.6 |
| tt | `thd:1:40:tt:0.64` | 1.28001 | 81.607 | 0.9206 | 10.6 |
| tt | `thd:1:40:tt:0.655` | 1.30989 | 83.941 | 1.2005 | 9.8 |
| tt | `thd:1:40:tt:0.6623` | 1.32440 | 85.119 | 1.3530 | 9.9 |
| tt | `thd:1:40:tt:0.67` | 1.33966 | 86.392 | 1.5248 | 8.9 |
| tt | `thd:1:40:tt:0.6755` | 1.35053 | 87.322 | 1.6537 | 9.7 |
| ss_cold | `thd:1:40:ss_cold:0.64` | 1.27913 | 81.259 | 0.7479 | 7.9 |
| ss_cold | `thd:1:40:ss_cold:0.6517` | 1.30335 | 83.096 | 0.9690 | 11.0 |
| ss_cold | `thd:1:40:ss_cold:0.655` | 1.30989 | 83.604 | 1.0328 | 11.4 |
| ss_cold | `thd:1:40:ss_cold:0.68105` | 1.36175 | 87.869 | 1.6344 | 10.0 |
| ff_hot | `thd:1:40:ff_hot:0.55345` | 1.10822 | 72.099 | 1.0224 | 8.2 |
| ss_hot | `thd:1:40:ss_hot:0.53595` | 1.07294 | 69.739 | 1.0144 | 9.3 |

These ran in the commands `b`, `d` and `i`.
Interpolated on log-log axes between the two runs around 1%, the thd bench puts the 1% point at 1.289 Vpp and 58.21 mVrms at tt and at 1.307 Vpp and 58.94 mVrms at ss_cold, between the jobs at 0.64 and 0.655 V peak at tt and at 0.6517 and 0.655 V peak at ss_cold.
At tt the long form's 59.823 mVrms with three passes and 59.402 mVrms with five lie 2.8% and 2.0% above that point and the one-pass form's 61.048 mVrms lies 4.9% above it, which is 0.41 dB of dr_db, and the thd bench gives 1.35% and 1.65% at the outputs of the three-pass and one-pass forms.
At ss_cold the long form's 58.796 mVrms lies 0.2% below that point, with 0.97% by the thd bench at its output, and the one-pass form's 61.453 mVrms lies 4.2% above it, 0.36 dB of dr_db, with 1.63% at its output.
At ff_hot and ss_hot the thd bench gives 1.022% and 1.014% at the bench's 1% output, and its input there, 50.98 mVrms and 49.31 mVrms, is within 0.1% of the bench's.

### What the long form leaves out

Each pass takes one steady state of the slow nodes, from the thd bench's Newton loop at one output swing, and the seven steps of the staircase around the 1% point all start from it.
The steps at other amplitudes carry the slow-node voltages of that one swing and not their own.
At tt and the cold corners the slow nodes take seconds to move (the record "THD bench, short and long forms" found the output common mode at tt still moving by 0.09 mV per second after 20 s), so within a staircase only the step nearest the steady state's swing is close to its own steady state.
The long form shrinks that distance instead of removing it, and at tt pass 3 takes its steady state at 58.295 mVrms against a 1% point of 59.823 mVrms, and pass 5 at 59.527 mVrms against 59.402 mVrms.
The first staircase still starts from the operating point and only sets where the first steady state is taken, the noise run is the same in every pass, and each steady state comes from the thd bench's short Newton loop and not from a long transient.
The settling check of the bench looks only at the leakage of the two steps around the 1% point, which catches a fast transient but not a slow-node state that belongs to another swing.

## The thd bench's loop at ss_cold

The earlier version of this record found that the thd bench's steady-state loop at ss_cold failed at 0.655132 V peak, 1.310 Vpp, after a Newton step from a pass whose currents already held.
On the current netlist with the loop of commit 1ecb2ab every run at ss_cold and at tt converges.
The design change of 93e097d and the loop change of 1ecb2ab were not run apart, so this record does not say which of them removed the failure.

| Corner | Output peak (V) | Output (Vpp) | THD (%) | Passes of the loop |
|---|---|---|---|---|
| ss_cold | 0.64 | 1.27913 | 0.7479 | 2 |
| ss_cold | 0.655 | 1.30989 | 1.0328 | 3 |
| ss_cold | 0.655132 | 1.31018 | 1.0358 | 3 |
| ss_cold | 0.662 | 1.32388 | 1.1826 | 3 |
| ss_cold | 0.668 | 1.33581 | 1.3171 | 3 |
| ss_cold | 0.7 | 1.39879 | 2.1476 | 3 |
| ss_cold | 0.75 | 1.49945 | 3.4443 | 4 |
| ss_cold | 0.8 | 1.59794 | 4.2078 | 4 |
| tt | 0.7 | 1.39862 | 2.2737 | 3 |
| tt | 0.75 | 1.49761 | 3.5749 | 5 |
| tt | 0.8 | 1.59806 | 4.2540 | 7 |

The jobs are `thd:1:40:C:P` for the corner C and the output peak P, in the commands `b` and `c`, 7.9 s to 11.9 s each.
The run at tt and 0.8 V peak converges in the seventh and last pass the loop allows.

## Gain traded for input range

The copies set Cf to 1, 2, 4 and 8 MIM units with Cin at 40 units, and Cin to 20 units with Cf at 1 unit.
Every row ran with the steady-state start of one pass and the 13-step staircase, `--coarse-steps 13`, except the rows with Cf of 8 units, which ran with 14 steps, `--coarse-steps 14`.
Both first staircases have the same steps up to 0.844 V peak, so a 14-step run gives the same 1% point as a 13-step run wherever its first staircase crosses 1% below that input.
With Cf at 1 unit the 13-step staircase gives the same 1% point as the bench's own staircase at ff_hot, ss_hot and tt to every printed digit.

### ff_hot and ss_hot

| Corner | Cf (units) | Cin (units) | Gain by hand | vn_uvrms | vin_max_mvrms | vout_max_vpp | Gain at 1% | dr_db | Wall time (s) | thd job at that output | THD (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 40 | 8 | 261.03 | 50.956 | 1.1069 | 7.680 | 45.81 | 40.7 | `thd:1:40:ff_hot:0.55345` | 1.0224 |
| ff_hot | 2 | 40 | 4 | 261.08 | 108.61 | 1.1936 | 3.885 | 52.38 | 47.6 | `thd:2:40:ff_hot:0.5968` | 1.0038 |
| ff_hot | 4 | 40 | 2 | 261.18 | 233.43 | 1.2876 | 1.950 | 59.02 | 41.8 | `thd:4:40:ff_hot:0.6438` | 1.0323 |
| ff_hot | 8 | 40 | 1 | 261.44 | 500.42 | 1.3833 | 0.9773 | 65.64 | 46.3 | `thd:8:40:ff_hot:0.69165` | 1.0300 |
| ff_hot | 1 | 20 | 6.667 | 305.89 | 61.459 | 1.1126 | 6.400 | 46.06 | 42.9 | `thd:1:20:ff_hot:0.5563` | 1.0142 |
| ss_hot | 1 | 40 | 8 | 259.60 | 49.274 | 1.0719 | 7.691 | 45.57 | 44.6 | `thd:1:40:ss_hot:0.53595` | 1.0144 |
| ss_hot | 2 | 40 | 4 | 259.65 | 105.76 | 1.1622 | 3.885 | 52.20 | 45.3 | `thd:2:40:ss_hot:0.5811` | 1.0055 |
| ss_hot | 4 | 40 | 2 | 259.76 | 228.34 | 1.2594 | 1.950 | 58.88 | 43.5 | `thd:4:40:ss_hot:0.6297` | 1.0321 |
| ss_hot | 8 | 40 | 1 | 260.02 | 494.69 | 1.3666 | 0.9767 | 65.59 | 45.3 | `thd:8:40:ss_hot:0.6833` | 1.0400 |
| ss_hot | 1 | 20 | 6.667 | 304.05 | 59.546 | 1.0786 | 6.404 | 45.84 | 52.7 | `thd:1:20:ss_hot:0.5393` | 1.0197 |

The dr rows with Cf of 2, 4 and 8 units at ff_hot ran in the command `c` and the others in `range`, and the thd jobs ran in the commands `d`, `f` and `h`, 7.5 s to 10.0 s each.
The thd bench gives 1.004% to 1.040% at every 1% output of the table, so it places each 1% point a little under the dr bench's output.
The gain at the 1% point is 2.3% to 4.0% under the capacitive gain by hand in every row, and the thd jobs print the small-signal gain as 7.700, 3.923, 1.978, 0.993 and 6.421 at ff_hot for the rows in order.

Raising Cf lowers the stacks' current against the current of Cf at a given output swing, so the 1% point rises in output as well as in input.
The output at 1% grows from 1.11 Vpp at 1 unit to 1.38 Vpp at 8 units at ff_hot and from 1.07 Vpp to 1.37 Vpp at ss_hot, near the 1.29 Vpp to 1.44 Vpp at which the thd bench puts 1% at tt with Cf of 1 to 4 units.
Halving Cin leaves the output at 1% within 0.7% of its value and lowers the gain, and the noise at VIN rises by nearly as much as the input at 1%, so dr_db moves by 0.25 dB at ff_hot and 0.27 dB at ss_hot.

dr_db reaches the 60 dB of the row at both hot corners only with Cf of 8 units, a gain of 1, with 65.64 dB at ff_hot and 65.59 dB at ss_hot.
With 4 units, a gain of 2, it is 59.02 dB and 58.88 dB.

### tt

| Cf (units) | Cin (units) | vn_uvrms | dr bench, steady start | dr bench, from the operating point | 1% point by the thd bench |
|---|---|---|---|---|---|
| 1 | 40 | 11.576 | 61.048 mVrms, 1.3510 Vpp, 74.44 dB (54.8 s) | 61.666 mVrms, 1.3629 Vpp, 74.53 dB (38.2 s) | 58.21 mVrms, 1.289 Vpp, 74.03 dB |
| 2 | 40 | 12.289 | 128.71 mVrms, 1.4245 Vpp, 80.40 dB (39.2 s) | 129.52 mVrms, 1.4305 Vpp, 80.46 dB (35.2 s) | 122.46 mVrms, 1.357 Vpp, 79.97 dB |
| 4 | 40 | 13.760 | failed (40.0 s) | failed (35.7 s) | 261.25 mVrms, 1.444 Vpp, 85.57 dB |
| 8 | 40 | 16.825 | failed with 14 steps (39.9 s) | failed with 14 steps (35.3 s) | no crossing up to 2.40 Vpp |
| 1 | 20 | 12.606 | 74.290 mVrms, 1.3660 Vpp, 75.41 dB (41.3 s) | 74.182 mVrms, 1.3677 Vpp, 75.39 dB (37.4 s) | 70.40 mVrms, 1.298 Vpp, 74.94 dB |

The steady-start rows are the jobs `CF:CIN:tt:steady:1:13` and `8:40:tt:steady:1:14` of the command `range`, and the rows from the operating point the jobs `CF:CIN:tt:quiescent:1:13` and `8:40:tt:quiescent:1:14` of the command `range_tt`.
The bench does not hold a run from the operating point to its settling check, so those rows are a comparison only.
The bench runs its noise deck before any staircase, and the vn_uvrms of Cf of 4 and 8 units is the band integral of that noise run in the failed steady-start jobs, taken with the bench's own `noise_rms` of `benches/dr.py`.
In every run that gave a point the gain at 1% is 2.2% to 2.5% under the capacitive gain by hand.
The last column interpolates on log-log axes between the two thd jobs around 1%, in output and in input, and takes dr_db with the vn_uvrms of the row.

| thd jobs at tt | Output (Vpp) and THD (%) |
|---|---|
| `thd:2:40:tt:0.66`, `0.68`, `0.7` | 1.3191 at 0.736, 1.3598 at 1.021, 1.3993 at 1.340 |
| `thd:4:40:tt:0.65`, `0.7`, `0.75` | 1.2999 at 0.356, 1.3987 at 0.795, 1.4976 at 1.301 |
| `thd:8:40:tt:0.7`, `0.8`, `0.825`, `0.85`, `0.875`, `0.9`, `1.0`, `1.1`, `1.2` | 1.3994 at 0.509, 1.5982 at 0.966, 1.6494 at 0.902, 1.6994 at 0.816, 1.7501 at 0.731, 1.7989 at 0.668, 1.9999 at 0.533, 2.1997 at 0.419, 2.3999 at 0.578 |
| `thd:1:20:tt:0.62`, `0.64`, `0.66` | 1.2395 at 0.569, 1.2789 at 0.851, 1.3199 at 1.207 |

These ran in the commands `e` and `g`, 7.2 s to 15.9 s each, and every one of them converged.

At tt the steady-start bench places the 1% point 4.9% to 5.5% higher in input than the thd bench does, for the reason of the section above.
With Cf of 4 units it fails because the smallest step of the staircase around the point, 337.3 mV peak, already gives 1.122% THD, and from the operating point the smallest step, 395 mV peak, gives 1.212%.
With Cf of 8 units the staircase around the point reaches 0.498% at its largest step of 1058 mV peak from the steady start, and 0.652% at 1237 mV peak from the operating point, with no 1% in either.
The thd bench gives at most 0.966% at 1.60 Vpp with Cf of 8 units and 0.578% at 2.40 Vpp, 884.5 mVrms at VIN.
The 1% point with Cf of 8 units at tt is therefore not established by either method.
If THD stays under 1% between the thd bench's runs, the point lies above 884.5 mVrms and dr_db above 94.4 dB.

### Noise against a hand estimate

At the hot corners the noise at VIN stays within 0.16% of 261.0 µVrms and 259.6 µVrms for every Cf.
By hand the junction and channel currents at an OTA input reach VIN through Cseries = Cs Cin / (Cs + Cin) whatever Cf is, and those at a proof mass through Cs, so Cf does not enter.
Halving Cin lowers Cseries from 0.4 pF to 0.333 pF, which scales the sources at the OTA inputs by 1.2 and leaves the proof masses' at 96.5 µVrms each (4kT G over 5 Hz to 200 Hz through 0.5 pF with G = 1/43.7 GΩ at 373.15 K).
That puts the ratio between 1 and 1.2, and the runs give 305.89 / 261.03 = 1.172 and 304.05 / 259.60 = 1.171.
Scaling all but the two proof masses by 1.2 gives 299.9 µVrms and 298.1 µVrms, 2.0% under the runs.

At tt the OTA's voltage noise at GP reaches VIN multiplied by (Cseries + Cf + Cg) / Cseries, where Cg is the rest of the capacitance at GP.
Fitted to the runs with Cf of 1 and 8 units, Cg is 0.322 pF, and the same line gives 12.326, 13.826 and 12.691 µVrms for Cf of 2 and 4 units and for Cin halved, against 12.289, 13.760 and 12.606 µVrms from the runs, within 0.7%.
The noise row, at most 12 µVrms, is met at tt with Cf of 1 unit only, and fails from Cf of 2 units (gain 4, 12.289 µVrms).

## Conclusion of attempt 3

On the current netlist the dr row at both hot corners needs Cf of 8 units, a gain of 1, for 65.64 dB at ff_hot and 65.59 dB at ss_hot, and Cf of 4 units falls about 1 dB short with 59.02 dB and 58.88 dB.
At a gain of 1 the noise at tt is 16.825 µVrms and at a gain of 2 it is 13.760 µVrms, against the 12 µVrms of the noise row, and the noise at the hot corners stays near 260 µVrms against the same row.
Halving Cin moves dr_db by 0.3 dB.
The dr row at the hot corners can therefore be met only at a gain that fails the noise row at tt, as with the earlier design of the introduction.
Against that design's figures the separate gate biases raise dr_db at ff_hot by 16.7 dB and 11.4 dB with Cf of 1 and 2 units and by about 1 dB with Cf of 4 and 8 units.

## Not run

The long form was not run at ff_cold, and the copies were not run at ss_cold or ff_cold.
No copy ran the long form, and no mismatch sample was run.
The long transient of `benches/thd_long.sp` was not used for any steady state.
The 1% point with Cf of 8 units at tt was not found, and the thd bench was not run past 2.40 Vpp with that Cf.
The sign-off was not run.
