# DR bench, long form and the gain traded for input range

This record holds two studies of the dr bench, `benches/dr.py`.
The first compares the bench's long form, three or more steady-state passes, with the one-pass form that CI runs, at tt, ss_cold, ss_hot and ff_hot.
The second is attempt 3 of the plan for the noise and dr rows at the hot corners, in which copies of the netlist with a larger Cf or a smaller Cin trade gain for input range.
Every run used `build/netlist/lna.spice` as `make netlist` writes it from `design/lna.sizes.json` at commit f0f1bc2 (md5 afd251798df309f455ba0e352a63b5b5).
`python3 -m kisa_gmid.netlist --sizes design/lna.sizes.json --out build/dr_range/netlist` wrote the same files byte for byte.

## How run.py works

`run.py` takes jobs of two kinds and runs two at once, each with one ngspice at a time.

A dr job `cf:cin:corner:start:passes:steps` writes a copy of the netlist with Cf and Cin set to those numbers of MIM units and runs `python3 benches/dr.py --corner C --folder OUT/NAME --netlist OUT/netlists/cfN_cinM.spice --start S --passes P`, the bench's own standalone mode, with the SIGNOFF_ variables removed from its environment.
Steps `deck` leaves the first staircase as `benches/dr_staircase.sp` has it, eleven steps from 3 mV to 0.33 V peak at VIN.
A number of steps adds `--coarse-steps K`, an option of `benches/dr.py` added with this record that sets the number of steps of the first staircase and leaves the bench as it was when absent.
Thirteen steps reach 3 mV · 1.6^12 = 0.844 V peak and fourteen reach 1.35 V peak.
The copies change the `MF` and `m` of the lines `XCf_p`, `XCf_n`, `XCin_p` and `XCin_n` of the cap array and nothing else, and the script refuses a netlist whose own copy at the units of `design/lna.sizes.json` differs from it.
They are written only under the job's `--out` folder.

A thd job `thd:cf:cin:corner:output_peak` runs `benches/thd.sp` on the same copy with `output_peak` set and `feedback_capacitance` set to Cf, which scales the tolerance of its steady-state loop, at the corner as `tests/test_benches.py` runs a bench, and then runs `benches/thd_post.py` on its raw files.
It gives THD at one output swing from the thd bench's own steady state, which is the second simulation for each 1% point below.

The script also prints the gain at the 1% point, the output peak over the input peak, beside the capacitive gain by hand, Cs Cin / (Cs + Cin) / Cf with Cs = 0.5 pF and a unit of 50 fF.

## Commands and runs

Every command was run from the project's root, held to six of the eight cores with `taskset -c 2-7`, while other runs shared the machine.
The wall times include the kit's load of about 4 s per ngspice start.

| Command | Runs | Wall time |
|---|---|---|
| `python3 studies/dr_range/run.py --out build/dr_range/long 1:40:tt:steady:3:deck 1:40:tt:steady:1:deck 1:40:ss_cold:steady:3:deck 1:40:ss_cold:steady:1:deck 1:40:ff_hot:steady:3:deck 1:40:ff_hot:steady:1:deck 1:40:ss_hot:steady:3:deck 1:40:ss_hot:steady:1:deck` | the long and one-pass forms at four corners | 335 s in all |
| `python3 studies/dr_range/run.py --out build/dr_range/range 1:40:tt:steady:5:deck` followed by `U:C:steady:1:13` for U in 1:40, 2:40, 4:40, 8:40 and 1:20 and C in ff_hot, ss_hot and tt | five passes at tt, and the copies with the 13-step staircase | 450 s in all |
| `python3 studies/dr_range/run.py --out build/dr_range/range_tt 8:40:tt:steady:1:14 8:40:tt:quiescent:1:14 4:40:tt:quiescent:1:13 2:40:tt:quiescent:1:13 1:40:tt:quiescent:1:13 1:20:tt:quiescent:1:13` | the copies at tt from the operating point, and Cf of 8 units with 14 steps | 133 s in all |
| `python3 studies/dr_range/run.py --out build/dr_range/thdN JOBS`, seven commands for N empty and 2 to 7, with the thd jobs named in the tables below | the thd bench at fixed output peaks | 8.4 s to 20.8 s per job |

The wall time of each dr run is in the tables.

## Long form against the one-pass form

| Corner | Passes | Input of the steady state per pass (mVrms) | vin_max_mvrms | vout_max_vpp | vn_uvrms | dr_db | Wall time (s) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 51.623 | 64.692 | 1.4327 | 11.941 | 74.68 | 55.1 |
| tt | 3 | 51.623, 58.060, 58.571 | 58.009 | 1.2846 | 11.941 | 73.73 | 141.2 |
| tt | 5 | 51.623, 58.060, 58.571, 58.245, 58.344 | 58.041 | 1.2856 | 11.941 | 73.73 | 143.4 |
| ss_cold | 1 | 57.723 | 60.298 | 1.3369 | 9.2736 | 76.26 | 59.5 |
| ss_cold | 3 | failed in pass 2 | | | | | 105.4 |
| ff_hot | 1 | 6.3705 | 8.4091 | 0.17462 | 295.22 | 29.09 | 49.8 |
| ff_hot | 3 | 6.3705, 7.3212, 7.8482 | 8.4061 | 0.17457 | 295.22 | 29.09 | 102.5 |
| ss_hot | 1 | 7.6269 | 10.001 | 0.21446 | 287.79 | 30.82 | 48.6 |
| ss_hot | 3 | 7.6269, 8.7340, 9.3468 | 10.003 | 0.21452 | 287.79 | 30.82 | 84.2 |

The runs are the jobs `1:40:C:steady:P:deck` of the first two commands.
The vin_max of pass 1, 2 and 3 at tt is 64.692, 58.863 and 58.009 mVrms, and passes 4 and 5 give 58.359 and 58.041 mVrms, so the long form settles within 0.6% from the third pass.
At ff_hot and ss_hot the passes move the 1% point by less than 0.1%, because the slow nodes settle within 0.1 s there (record "THD bench, short and long forms") and the steady state of the first pass already holds.

The thd bench at a fixed output swing places the same points by a second simulation.

| Corner | thd job | Output (Vpp) | THD (%) | Wall time (s) |
|---|---|---|---|---|
| tt | `thd:1:40:tt:0.6423` | 1.28439 | 0.8906 | 11.5 |
| tt | `thd:1:40:tt:0.655` | 1.31004 | 1.1438 | 12.0 |
| tt | `thd:1:40:tt:0.71635` | steady state not reached in 7 passes | | 19.3 |
| ss_cold | `thd:1:40:ss_cold:0.64` | 1.28121 | 0.7031 | 11.6 |
| ss_cold | `thd:1:40:ss_cold:0.655132` | steady state not reached in 7 passes | | 16.7 |
| ss_cold | `thd:1:40:ss_cold:0.6613` | 1.32349 | 1.2067 | 12.4 |
| ss_cold | `thd:1:40:ss_cold:0.66845` | 1.33658 | 1.4671 | 11.4 |
| ff_hot | `thd:1:40:ff_hot:0.08731` | 0.17459 | 1.0021 | 11.4 |
| ss_hot | `thd:1:40:ss_hot:0.10723` | 0.21438 | 1.0022 | 10.8 |

Interpolated on log-log axes between the two runs around 1%, the thd bench puts the 1% point at 1.296 Vpp and 58.52 mVrms at tt and at 1.309 Vpp and 59.06 mVrms at ss_cold.
At tt the long form's 58.009 mVrms lies 0.9% below that point and the one-pass form's 64.692 mVrms lies 10.5% above it, which is 0.87 dB of dr_db.
At ss_cold the one-pass form's 60.298 mVrms lies 2.1% above it, 0.18 dB of dr_db, and the thd bench gives 1.47% at the one-pass form's output of 1.3369 Vpp.
At ff_hot and ss_hot the thd bench gives 1.002% at the bench's 1% output.

At ss_cold the long form fails in its second pass.
The second steady state is asked at 0.655132 V peak, 1.310 Vpp, between the first one and the 1.3369 Vpp of the first pass.
The thd bench's loop there meets its current tolerance of 10.3 fA in its first pass, with 3.6 aA, but its fundamental of 0.6449 V misses the target by 1.6%, so it takes a Newton step whose move of OUTN reaches the 0.1 V limit.
Over the next six passes the mean currents grow to 4.2 fA and the fundamental stays between 0.621 V and 0.648 V, and the bench stops with "the steady state was not reached in 7 passes".
The thd job at the same output peak repeats this failure, while 0.64, 0.6613 and 0.66845 V peak converge in two or three passes, so the loop fails at this swing although it converges at larger ones.
No long-form figure at ss_cold is therefore given, and the one-pass form is the only dr figure there.

### What the long form leaves out

Each pass takes one steady state of the slow nodes, from the thd bench's Newton loop at one output swing, and the seven steps of the staircase around the 1% point all start from it.
The steps at other amplitudes, five periods each, carry the slow-node voltages of that one swing and not their own.
At tt and the cold corners the slow nodes take seconds to move (the record "THD bench, short and long forms" found the output common mode at tt still moving by 0.09 mV per second after 20 s), so within a staircase only the step nearest the steady state's swing is close to its own steady state.
The long form shrinks that distance instead of removing it, and at tt pass 3 takes its steady state at 58.571 mVrms against a 1% point of 58.009 mVrms.
The first staircase still starts from the operating point and only sets where the first steady state is taken, the noise run is the same in every pass, and each steady state comes from the thd bench's short Newton loop and not from a long transient.
The settling check of the bench looks only at the leakage of the two steps around the 1% point, which catches a fast transient but not a slow-node state that belongs to another swing.

## Gain traded for input range

The copies set Cf to 1, 2, 4 and 8 MIM units with Cin at 40 units, and Cin to 20 units with Cf at 1 unit.
Every row ran with the 13-step staircase, `--coarse-steps 13`, and the steady-state start of one pass.
With Cf at 1 unit the 13-step staircase gives the same 1% point as the bench's own staircase at ff_hot, ss_hot and tt to every printed digit, because the steps below the crossing are the same.

### ff_hot and ss_hot

| Corner | Cf (units) | Cin (units) | Gain by hand | vn_uvrms | vin_max_mvrms | vout_max_vpp | Gain at 1% | dr_db | Wall time (s) | thd job at that output | THD (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 40 | 8 | 295.22 | 8.4091 | 0.17462 | 7.342 | 29.09 | 40.1 | `thd:1:40:ff_hot:0.08731` | 1.0021 |
| ff_hot | 2 | 40 | 4 | 295.26 | 32.957 | 0.36413 | 3.906 | 40.95 | 67.3 | `thd:2:40:ff_hot:0.182065` | 1.0013 |
| ff_hot | 4 | 40 | 2 | 295.35 | 234.34 | 1.3029 | 1.966 | 57.99 | 42.8 | `thd:4:40:ff_hot:0.65145` | 0.9758 |
| ff_hot | 8 | 40 | 1 | 295.58 | 510.79 | 1.4195 | 0.9825 | 64.75 | 50.6 | `thd:8:40:ff_hot:0.70975` | 0.9811 |
| ff_hot | 1 | 20 | 6.667 | 349.84 | 10.092 | 0.17439 | 6.109 | 29.20 | 52.1 | `thd:1:20:ff_hot:0.087195` | 1.0008 |
| ss_hot | 1 | 40 | 8 | 287.79 | 10.001 | 0.21446 | 7.582 | 30.82 | 51.8 | `thd:1:40:ss_hot:0.10723` | 1.0022 |
| ss_hot | 2 | 40 | 4 | 287.83 | 98.688 | 1.1004 | 3.942 | 50.70 | 54.5 | `thd:2:40:ss_hot:0.5502` | 0.9825 |
| ss_hot | 4 | 40 | 2 | 287.93 | 236.95 | 1.3149 | 1.962 | 58.31 | 51.9 | `thd:4:40:ss_hot:0.65745` | 0.9896 |
| ss_hot | 8 | 40 | 1 | 288.16 | 515.53 | 1.4306 | 0.9811 | 65.05 | 48.5 | `thd:8:40:ss_hot:0.7153` | 0.9846 |
| ss_hot | 1 | 20 | 6.667 | 340.33 | 12.012 | 0.21438 | 6.310 | 30.95 | 41.4 | `thd:1:20:ss_hot:0.10719` | 1.0022 |

The dr rows are the jobs `CF:CIN:C:steady:1:13` of the second command, and the thd jobs ran in the commands with N empty and 7, 10.8 s to 13.3 s each.
The thd bench gives 0.976% to 1.002% at every 1% output of the table.
The gain at the 1% point is within 2.4% of the capacitive gain from Cf of 2 units up, and 8% at ff_hot and 5% at ss_hot under it with Cf of 1 unit, where the feedback stacks conduct part of the signal current of Cf.
The thd jobs with Cf of 1 unit print the small-signal gain as 7.175 at ff_hot and 7.427 at ss_hot, against 7.342 and 7.582 at the 1% point.

Raising Cf lowers the stacks' current against the current of Cf at a given output swing, so the 1% point rises in output as well as in input.
The output at 1% grows from 0.17 Vpp at 1 unit to 1.30 Vpp at 4 units at ff_hot, and from 4 to 8 units it grows only to 1.42 Vpp, near the 1.30 Vpp to 1.44 Vpp at which the thd bench puts 1% at tt with Cf of 1 to 4 units.
Halving Cin leaves the output at 1% within 0.2% of its value and lowers the gain, and the noise at VIN rises by nearly as much as the input at 1%, so dr_db moves by 0.11 dB at ff_hot and 0.13 dB at ss_hot.

dr_db reaches the 60 dB of the row at both hot corners only with Cf of 8 units, a gain of 1, with 64.75 dB at ff_hot and 65.05 dB at ss_hot.
With 4 units it is 57.99 dB and 58.31 dB.

### tt

| Cf (units) | Cin (units) | vn_uvrms | dr bench, steady start | dr bench, from the operating point | 1% point by the thd bench |
|---|---|---|---|---|---|
| 1 | 40 | 11.941 | 64.692 mVrms, 1.4327 Vpp, 74.68 dB (44.8 s) | 70.174 mVrms, 1.5498 Vpp, 75.38 dB (38.3 s) | 58.52 mVrms, 1.296 Vpp, 73.81 dB |
| 2 | 40 | 12.633 | 132.08 mVrms, 1.4650 Vpp, 80.39 dB (49.9 s) | 146.68 mVrms, 1.6199 Vpp, 81.30 dB (38.5 s) | 123.47 mVrms, 1.369 Vpp, 79.80 dB |
| 4 | 40 | 14.068 | failed (50.2 s) | 306.89 mVrms, 1.6924 Vpp, 86.77 dB (40.6 s) | 263.09 mVrms, 1.443 Vpp, 85.44 dB |
| 8 | 40 | 17.079 | failed with 13 steps (21.2 s), 866.24 mVrms, 2.3455 Vpp, 94.10 dB with 14 steps (56.3 s) | 876.85 mVrms, 2.3725 Vpp, 94.21 dB with 14 steps (44.9 s) | no crossing found |
| 1 | 20 | 13.089 | 80.854 mVrms, 1.4900 Vpp, 75.82 dB (47.5 s) | 84.512 mVrms, 1.5535 Vpp, 76.20 dB (37.9 s) | 70.15 mVrms, 1.292 Vpp, 74.58 dB |

The steady-start rows are the jobs `CF:CIN:tt:steady:1:13` of the second command and `8:40:tt:steady:1:14` of the third, and the rows from the operating point are the jobs `CF:CIN:tt:quiescent:1:13` and `8:40:tt:quiescent:1:14` of the third.
The bench does not hold a run from the operating point to its settling check, so those rows are a comparison only.
In every run that gave a point the gain at 1% is 2.0% to 4.3% under the capacitive gain by hand.
The last column interpolates on log-log axes between the two thd jobs around 1% and takes dr_db with the vn_uvrms of the row.

| thd jobs at tt | Output (Vpp) and THD (%) |
|---|---|
| `thd:2:40:tt:0.66`, `0.68`, `0.7`, `0.7325` | 1.3208 at 0.657, 1.3596 at 0.946, 1.4007 at 1.219, and no steady state at 0.7325 |
| `thd:4:40:tt:0.6`, `0.65`, `0.7`, `0.75`, `0.8`, `0.85`, `0.9` | 1.2000 at 0.112, 1.2997 at 0.354, 1.3999 at 0.741, 1.5013 at 1.486, 1.6011 at 1.457, 1.7021 at 1.355, and no steady state at 0.9 |
| `thd:8:40:tt:0.65`, `0.75`, `0.8`, `0.825`, `0.85`, `0.9`, `1.0`, `1.1728` | 1.3003 at 0.197, 1.4990 at 0.799, 1.5988 at 0.946, 1.6485 at 0.969, no steady state at 0.85, 1.7970 at 0.714, 2.0006 at 0.486, 2.3463 at 0.592 |
| `thd:1:20:tt:0.62`, `0.65`, `0.68`, `0.7`, `0.72`, `0.745` | 1.2410 at 0.479, 1.3014 at 1.134, no steady state at 0.68, 1.4014 at 1.714, and no steady state at 0.72 and 0.745 |

These ran in the commands with N of 4, 5 and 6, and the first, 8.4 s to 20.8 s each.

At tt the steady-start bench places the 1% point 7% to 15% higher in input than the thd bench does, for the reason of the section above.
With Cf of 4 units it fails because the staircase around the point starts at 339.9 mV peak and 1.329 Vpp with 1.126% THD.
Its steady state was taken at three quarters of the first staircase's output at 1%, 1.561 Vpp, and the slow nodes of that larger swing raise THD at the smaller one, while the thd bench's own steady state gives 0.35% at 1.300 Vpp.
With Cf of 8 units the 13-step staircase reaches 0.461% at 0.844 V peak and no 1%.
The 14-step run crosses 1% at 2.35 Vpp after THD of 0.92%, 0.88%, 0.50% and 0.48% on the steps from 1.60 Vpp to 2.21 Vpp, while the thd bench gives 0.59% at that output and at most 0.969% at 1.65 Vpp, and its loop does not converge at 1.70 Vpp.
The 1% point with Cf of 8 units at tt is therefore not established by either method.
If THD stays under 1% between the thd bench's runs, the point lies above the 849 mV peak of its 0.969% run, and dr_db above 90.9 dB.

### Noise against a hand estimate

At the hot corners the noise at VIN stays within 0.13% of 295.2 µVrms and 287.8 µVrms for every Cf.
By hand the junction and channel currents at an OTA input reach VIN through Cseries = Cs Cin / (Cs + Cin) whatever Cf is, and those at a proof mass through Cs, so Cf does not enter.
Halving Cin lowers Cseries from 0.4 pF to 0.333 pF, which scales the sources at the OTA inputs by 1.2 and leaves the proof masses' at 96.5 µVrms each (4kT G over 5 Hz to 200 Hz through 0.5 pF with G = 1/43.7 GΩ at 373.15 K).
That puts the ratio between 1 and 1.2, and the runs give 349.84 / 295.22 = 1.185 and 340.33 / 287.79 = 1.183.
Scaling all but the two proof masses by 1.2 gives 342.5 µVrms and 333.3 µVrms, 2.1% under the runs.

At tt the OTA's voltage noise at GP reaches VIN multiplied by (Cseries + Cf + Cg) / Cseries, where Cg is the rest of the capacitance at GP.
Fitted to the runs with Cf of 1 and 8 units, Cg is 0.363 pF, and the same line gives 12.675, 14.143 and 13.155 µVrms for Cf of 2 and 4 units and for Cin halved, against 12.633, 14.068 and 13.089 µVrms from the runs.
By hand one input device of W = 108 µm and L = 0.35 µm has Cox W L of 0.309 pF with the kit's toxe of 4.23 nm and 0.011 pF of overlap, 12% under the fitted Cg.
The noise row, at most 12 µVrms, is met at tt with Cf of 1 unit only, and fails from Cf of 2 units (gain 4, 12.633 µVrms).

## Conclusion of attempt 3

The dr row at both hot corners needs Cf of 8 units, a gain of 1, for 64.75 dB at ff_hot and 65.05 dB at ss_hot.
At that gain the noise at tt is 17.079 µVrms against the 12 µVrms of the noise row, and the noise at the hot corners stays near 290 µVrms against the same row.
Halving Cin moves dr_db by 0.1 dB.
The figures of attempt 3 in the design review, 29.1, 41.0, 58.0 and 64.8 dB at ff_hot and 12.6, 14.1 and 17.1 µVrms at tt, agree with these runs to their printed digits.

## Not run

The long form was not run at ff_cold, and the copies were not run at ss_cold or ff_cold.
No copy ran the long form, and no mismatch sample was run.
The long transient of `benches/thd_long.sp` was not used for any steady state.
The 14-step staircase ran at tt with Cf of 8 units only.
The sign-off was not run.
