# THD bench, short and long forms

This record holds the THD bench at the five locked corners, the long form that simulates the large-signal steady state a second time, and the cause of the THD at ss_hot and ff_hot.
The short form is `benches/thd.sp`, which runs in CI, and the long form is `benches/thd_long.sp`.
Both decks share every line of the circuit and differ only in their title, two parameters of the long run and the part of the control section that reaches the steady state.
`benches/thd_post.py` reads the raw files of either deck.
Every run below used `build/netlist/lna.spice` as `make netlist` wrote it from `design/lna.sizes.json` as commit 93e097d last changed it, with the gate-bias generators of the same commit.
That netlist has one steered sink unit per side, no capacitor on CMS other than the two sense capacitors, and no CM servo (DR-29), which came later.
The feedback stacks take their gate from VPR, whose generator `lna_prbias` has three leaking nfet drains to four pfet replicas, and the CMFB sense stacks take theirs from VPS, whose generator `lna_psbias` has eight leaking nfet drains to one pfet replica.
The netlist was the same as one written afresh from that sizes file by `python3 -m kisa_gmid.netlist`, and it did not change during the runs.
Runs on earlier netlists are not in this record, apart from two sentences under the short form.

## How the short form reaches the steady state

The slow nodes are those whose only DC paths are pseudo-resistor elements and junctions, that is the OTA inputs, the inner nodes of the feedback and CMFB sense stacks, CMS, the proof masses and the inner nodes of the input stacks.
The outputs carry the charge of the feedback and sense capacitors, so the deck sets their initial voltages too.
Each is set by `.ic` through a parameter, which `alterparam` and `reset` change inside one ngspice session.

1. An operating point, then a one-point AC run at 100 Hz, whose gain from VIN sets the first amplitude of the tone.
2. The sense stacks rectify the output swing A = 0.2 V while the CMFB holds CMS, so the outputs come to rest near UT ln I0(A/UT) below CMS, where I0 is the modified Bessel function of order zero. The first pass starts the outputs there and every other slow node at its operating point.
3. Each pass runs two periods with a 50 µs step ceiling and takes the mean current into every slow node over the second. The currents are the elements' own conduction currents, from the kit's `id`, `ibd` and `ibs` of each of the 16 pseudo-resistor elements, so they carry the elements' mismatch. The kit gives `id` unsigned in the direction of the device's mode, and the deck signs it by the sign of the source-drain voltage.
4. The loop is done when every mean current is below 1e-3 of the signal current through one Cf (2π · 100 Hz · 50 fF · 0.2 V = 6.28 pA, so 6.28 fA) and the fundamental is within 0.1% of 0.4 V.
5. Otherwise one Newton step in exp(V/UT) follows. Its Jacobian comes from replicas of the feedback and sense elements, and of the first element of each input stack, on copies of the slow nodes 1 mV higher. The step is solved in closed form along the chains GP, XFB.P1, OUTN, XSENSE.N1 and GN, XFB.N1, OUTP, XSENSE.P1 to CMS, with GP and GN moved together because the OTA holds their difference. The proof masses take a step of their own. When one node would move by more than 0.1 V, all steps are scaled down alike.
6. The next pass starts every slow node where the last one ended, plus its step, and the amplitude is rescaled to the measured fundamental. There are at most 7 passes.
7. The measured run starts from the last pass's state, runs one period for the fast loops and two more with a 20 µs step ceiling, and writes `thd.raw`. It also takes the mean currents over its own last period, which `thd_post.py` holds to the same tolerance, and writes them with the operating point and the mean node voltages into `thd_state.raw`.

`kisa_gmid/harmonics.py` resamples the last two whole periods of the differential output by linear interpolation onto 500 points per period, which is the measured run's step, removes a linear drift taken from the means of the two periods, and reads harmonics 1 to 5 from the FFT.
THD is sqrt(H2² + H3² + H4² + H5²) / H1.
`thd_post.py` fails when the loop did not settle, when a mean current of the measured run exceeds the tolerance, or when the fundamental misses 0.4 V by more than 1%.

## How the long form reaches it

The long form starts every node at its operating point, with the tone at the amplitude of the AC run, and runs `settle_time` seconds with a 50 µs step ceiling.
At each of `checkpoints` evenly spaced times it stops, measures the fundamental of the last period, corrects the gain of the bridge sources and resumes.
The state at the end of the long run then starts the same measured run as in the short form.
The record's `passes` is the number of checkpoints.
The sign-off takes the form from its variable thd, `benches/thd.sp` by default or `benches/thd_long.sp` with `-D thd=benches/thd_long.sp`, with the same post script.

## Commands and runs

| Command | Runs | Wall time |
|---|---|---|
| `python3 studies/thd_long/run.py --out build/thd_long/corners short:C`, once for each corner C in turn | the short form at the five corners | 8.0 s to 10.6 s each |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:ss_hot:0.5:25` | the long form, 0.5 s, 25 checkpoints | 24.1 s |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:ff_hot:0.5:25` | the long form, 0.5 s, 25 checkpoints | 26.6 s |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:ff_hot:1:50`, then `long:ss_hot:1:50` | the long form, 1 s, 50 checkpoints | 44.5 s and 34.5 s |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:ff_hot:2:100`, then `long:ss_hot:2:100` | the long form, 2 s, 100 checkpoints | 75.9 s and 89.8 s |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:tt:20:100` | the long form, 20 s, 100 checkpoints | 545.4 s |
| `python3 studies/thd_long/run.py --out build/thd_long/steps short:ff_hot:P`, for P = 1000 and then P = 2000 | the short form with the measured run at 10 µs and 5 µs | 10.6 s and 14.4 s |
| `python3 studies/thd_long/cause.py --out build/thd_long/cause tt`, then `ss_hot`, then `ff_hot` | the short form with the output branch of the OTA and the elements' currents written | 8.5 s, 8.7 s and 8.6 s |

`run.py` makes a copy of a deck at the corner as `tests/test_benches.py` does, runs it through `kisa_gmid.spice.run` on one ngspice thread with at most two runs at once, and runs `thd_post.py` on its raw files.
A long job names the corner, the seconds of the long run and the number of checkpoints.
The wall times of `run.py` are its own `wall_s`, which includes the kit's load of about 4 s and leaves out `thd_post.py`.
Those of `cause.py` are the whole command as `/usr/bin/time` measured it.
Every command ran under `taskset -c 2-7`, which leaves cores 0 and 1 to CI, and the long run at tt ran beside each of the others, so two runs of this record shared the six cores at a time.
The short form's budget was also measured with the loop forced through all its passes, by setting `tolerance_share` to 1e-9 in a scratch copy of `benches/thd.sp`.
That copy ran through the functions of `run.py`, one corner at a time, and `thd_post.py` then failed as it must, because the loop had not settled.
Seven passes took 13.2 s at tt and 14.2 s at ff_hot, within the 20 s of CI.

## Short form at the five corners

| Corner | Passes | THD (%) | H3 (%) | H5 (%) | 2 H1 (V) | Sine amplitude (mV) | AC gain | Output CM shift (mV) | GP shift (mV) | CMS shift (mV) | Largest mean current (fA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.00386 | 0.00386 | 0.00012 | 0.8000 | 50.27 | 7.958 | -150.44 | -0.024 | 0.006 | 0.205 |
| ss_cold | 1 | 0.00349 | 0.00348 | 0.00021 | 0.7997 | 50.24 | 7.962 | -153.67 | -0.016 | -0.112 | 0.030 |
| ss_hot | 2 | 0.4053 | 0.3879 | 0.1142 | 0.8011 | 51.57 | 7.724 | -111.98 | -0.319 | -0.281 | 2.517 |
| ff_cold | 1 | 0.00346 | 0.00345 | 0.00020 | 0.7997 | 50.25 | 7.960 | -153.62 | -0.009 | -0.057 | 0.038 |
| ff_hot | 2 | 0.4235 | 0.4036 | 0.1244 | 0.8012 | 51.63 | 7.700 | -111.65 | -0.169 | -0.102 | 2.729 |

A shift is the mean over the measured run's last period less the operating point.
H2 and H4 are at most 0.000015% at tt, ss_cold and ff_cold.
At ss_hot and ff_hot the short form gives an H2 of 0.026% and 0.028% and an H4 of 0.011% and 0.013%, together with a differential output offset of -5.3 mV and -5.7 mV, which the long form does not keep.
The thd row of the specification, at most 1%, is met at all five corners in this form.
A design with a 50 fF capacitor from CMS to VSS, not kept, gave 1.895% at ss_hot and 2.299% at ff_hot in the same short form.
The design of sizes commit f0f1bc2, with one generator for the gates of both the feedback and the sense stacks, gave 1.824% at ss_hot and 2.249% at ff_hot in the same short form.

At 0 °C and 27 °C the output common mode falls by the rectified level of the sense stacks.
By hand, UT ln I0(0.2 V / UT) is 153.56 mV at 0 °C and 150.23 mV at 27 °C, against 153.62 mV to 153.67 mV and 150.44 mV in the table.
At 100 °C this no longer holds.
The hand figure there is 141.78 mV, and the outputs fall by 111.6 mV to 112.0 mV, about 30 mV less.
The hand figure assumes that the CMFB holds the outputs' common mode still over the period, and at 100 °C it does not.
`cause.py` measures 164 mV and 167 mV peak to peak of common-mode ripple on the outputs at ss_hot and ff_hot, against 1.0 mV at tt.
In the short form the OTA inputs stay within 0.35 mV of their operating point.

## Long form against short form

| Run | GP (V) | XFB.P1 (V) | Output CM (V) | CMS (V) | XSENSE.P1 (V) | INP (mV) | INN (mV) | Differential output (mV) | H2 (%) | THD (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| operating point, ss_hot | 0.70248 | 0.70261 | 0.70334 | 0.70319 | 0.70322 | 0.000 | 0.000 | 0.000 | | |
| short form, ss_hot | 0.70216 | 0.70199 | 0.59136 | 0.70291 | 0.69806 | -0.416 | -0.345 | -5.280 | 0.02556 | 0.40535 |
| long form, ss_hot, 0.5 s | 0.70213 | 0.70191 | 0.59149 | 0.70291 | 0.69820 | -0.348 | -0.347 | 0.168 | 0.00075 | 0.40534 |
| long form, ss_hot, 1 s | 0.70214 | 0.70192 | 0.59149 | 0.70291 | 0.69820 | -0.368 | -0.368 | -0.011 | 0.00006 | 0.40533 |
| long form, ss_hot, 2 s | 0.70214 | 0.70192 | 0.59149 | 0.70291 | 0.69820 | -0.369 | -0.369 | -0.026 | 0.00011 | 0.40532 |
| operating point, ff_hot | 0.71283 | 0.71325 | 0.71546 | 0.71502 | 0.71513 | 0.000 | 0.000 | 0.000 | | |
| short form, ff_hot | 0.71266 | 0.71267 | 0.60381 | 0.71492 | 0.71022 | -0.420 | -0.345 | -5.703 | 0.02838 | 0.42346 |
| long form, ff_hot, 0.5 s | 0.71264 | 0.71259 | 0.60395 | 0.71492 | 0.71037 | -0.355 | -0.354 | 0.134 | 0.00060 | 0.42343 |
| long form, ff_hot, 1 s | 0.71265 | 0.71259 | 0.60395 | 0.71492 | 0.71036 | -0.378 | -0.378 | -0.034 | 0.00016 | 0.42343 |
| long form, ff_hot, 2 s | 0.71265 | 0.71259 | 0.60395 | 0.71492 | 0.71036 | -0.379 | -0.378 | -0.019 | 0.00010 | 0.42343 |
| operating point, tt | 0.71906 | 0.71914 | 0.71953 | 0.71945 | 0.71947 | 0.000 | 0.000 | 0.000 | | |
| short form, tt | 0.71904 | 0.71964 | 0.56909 | 0.71946 | 0.71534 | -0.019 | -0.020 | -0.023 | 0.00001 | 0.00386 |
| long form, tt, 20 s | 0.71557 | 0.71867 | 0.56824 | 0.71947 | 0.71509 | -2.091 | -2.091 | -0.371 | 0.00003 | 0.00447 |

The voltages are means over the measured run's last period, from `thd_state.raw`, and the differential output is OUTP less OUTN.
At ss_hot and ff_hot the two forms agree within 0.015 mV on GP and GN, within 0.082 mV on the inner nodes of the feedback stacks, within 0.142 mV on those of the sense stacks and on the output common mode, within 0.002 mV on CMS and within 0.00003 percentage points of the THD.
They differ in the differential mode.
The short form ends with a differential output offset of -5.3 mV at ss_hot and -5.7 mV at ff_hot and its proof masses 0.07 mV apart, while its largest mean currents, 2.5 fA and 2.7 fA, are within the tolerance of 6.28 fA.
In the long form the offset is 0.17 mV and 0.13 mV at 0.5 s and -0.03 mV and -0.02 mV at 2 s.
With the offset the short form's H2 is 0.026% and 0.028% and its H3 is 0.0008 and 0.0009 percentage points lower than the long form's, and the two changes leave the THD within 0.00003 percentage points.

The output common mode and CMS of the long runs at ss_hot and ff_hot settle within 0.1 s.
From 0.1 s to 2 s the output common mode stays within a band of 0.051 mV at the checkpoints, and CMS within 0.009 mV.
The proof masses still drift by 0.28 mV at ss_hot and 0.33 mV at ff_hot from 0.1 s to 0.5 s, by 0.025 mV and 0.028 mV from 0.5 s to 1 s, and by 0.005 mV from 1 s to 2 s, and GP follows them by 0.16 mV and 0.18 mV from 0.1 s to 0.5 s.
An exponential fitted to the proof masses' checkpoints from 0.1 s to 0.5 s has a time constant of 0.15 s at both corners, and one fitted from 0.1 s to 2 s has 0.16 s.
At 0.5 s the largest mean current of the measured run is 0.55 fA at ss_hot and 0.89 fA at ff_hot, and the mean current into INN is 0.53 fA and 0.59 fA, all within the tolerance, so the 0.5 s runs pass `thd_post.py` with the proof masses still 0.02 mV from where the 2 s runs leave them.
The proof masses do not change the THD, which moves by at most 0.00002 percentage points from 0.5 s to 2 s.

At tt the long run had not settled in 20 s.
Its output common mode fell by 0.53 mV between 1 s and 2 s and moved by 0.001 mV between 10 s and 11 s and by 0.017 mV between 19 s and 20 s, and it ended 0.85 mV below the short form's.
The proof masses and GP are slower.
The proof masses were at -11.8 mV at 1 s and still rose by 0.82 mV between 1 s and 2 s, by 0.49 mV between 10 s and 11 s and by 0.25 mV between 19 s and 20 s, to end at -2.1 mV, and GP ended 3.5 mV below its operating point.
The mean currents at tt are of order 0.1 fA to 0.2 fA, 0.205 fA in the short form and 0.13 fA at the end of the long run, five to ten times below the transient's abstol of 1 fA, and a pass of the short form cannot resolve them.
Forced through its seven passes at tt, the loop kept its largest mean current between 0.13 fA and 0.80 fA while its largest step per pass wandered between 2.0 mV and 26.1 mV, so the short form places the tt steady state only to some 26 mV on the nodes that its loop moves.
THD at tt differs by 0.0006 percentage points between the forms, 0.00447% in the long form against 0.00386% in the short form, and the long form's figure is that of a run still moving.
Forced through its seven passes at ff_hot, the loop's largest mean current fell from 29.7 fA to 2.4 fA by the third pass and then rose to 8.1 fA and 7.5 fA at the sixth and seventh, on the inner node of the sense stack at OUTN, above the tolerance, while its largest step per pass shrank from 0.86 mV to 0.08 mV.
The bench stops after its second pass at ff_hot, so its figures do not come from those later passes.
The long form was not run at ss_cold and ff_cold, where the largest mean current of the short form is 0.03 fA to 0.04 fA, some thirty times below the transient's abstol, and no run of practical length would settle them. The short form there starts at the hand estimate of the output common mode and meets its tolerance in the first pass.

## Time step of the measured run

| Points per period of the measured run | THD at ff_hot (%) | H3 (%) | H5 (%) |
|---|---|---|---|
| 500 (the bench) | 0.42346 | 0.40358 | 0.12436 |
| 1000 | 0.42352 | 0.40364 | 0.12437 |
| 2000 | 0.42352 | 0.40363 | 0.12438 |

## Cause of the THD at ss_hot and ff_hot

`cause.py` runs the short form with the feedback elements' currents and the output branch of the OTA written, and compares the output's harmonics with those that the feedback stacks inject.
The stacks' differential current into the OTA inputs flows through Cf, so its harmonic k gives the output a harmonic of I_k / (k ω Cf).

| Figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| output H2 (%) | 0.00001 | 0.02556 | 0.02838 |
| H2 from the feedback stacks' current (%) | 0.00000 | 0.02296 | 0.02607 |
| output H3 (%) | 0.00386 | 0.38791 | 0.40358 |
| H3 from the feedback stacks' current (%) | 0.00004 | 0.34073 | 0.35863 |
| output H5 (%) | 0.00012 | 0.11421 | 0.12436 |
| H5 from the feedback stacks' current (%) | 0.00000 | 0.10117 | 0.10929 |
| stacks' differential current at 100 Hz (pA) | 0.0000 | 0.4595 | 0.4868 |
| the same over ω Cf times the 0.4 V fundamental | 0.0000 | 0.0365 | 0.0387 |
| I3 / I1 of the stacks' current | 0.372 | 0.280 | 0.278 |
| I5 / I1 of the stacks' current | 0.079 | 0.139 | 0.141 |
| lowest output voltage (V) | 0.3696 | 0.3342 | 0.3460 |
| least VDS minus VDSAT of the NMOS cascode (mV) | 150.7 | 55.3 | 75.0 |
| sink drain voltage (V) | 0.1766 to 0.1823 | 0.2256 to 0.2367 | 0.2177 to 0.2288 |
| NMOS cascode current (nA) | 1.814 to 2.091 | 1.694 to 2.187 | 1.703 to 2.201 |
| steepest output slope (V/s) | 125.8 | 227.8 | 229.8 |
| CMC ripple (mV peak to peak) | 0.178 | 8.547 | 8.017 |
| VPR ripple (mV peak to peak) | 1.019 | 5.017 | 2.613 |
| output common-mode ripple (mV peak to peak) | 1.031 | 163.864 | 166.630 |

The feedback stacks no longer give nearly all of the third harmonic at 100 °C.
At ss_hot and ff_hot their current alone gives 0.341% and 0.359% of H3, 88% and 89% of the output's, and 0.101% and 0.109% of H5, 89% and 88% of the output's.
`cause.py` does not trace the remaining 11% to 12%.
Their channels conduct 3.7% and 3.9% of the signal current through Cf at 100 Hz.
By hand ω Cf times 0.4 V is 12.57 pA, and 0.4868 pA over it is 0.0387 at ff_hot, as in the table.
The harmonics of the stacks' current are no longer those of an exponential channel under a still OTA input.
By hand that channel gives I3/I1 = I3(a)/I1(a) = 0.504 for a = 0.2 V / UT at 100 °C, against 0.280 and 0.278 from the runs.
H3 from the stacks is about I3/I1 / 3 of their share, 0.278 / 3 · 0.0387 = 0.359% at ff_hot, as in the table.
The NMOS cascode keeps at least 55 mV above its saturation voltage at the lowest output, the sinks' drain moves by 11 mV, and the output branch carries 1.69 nA to 2.20 nA while the load, Cf and the sense capacitor, about 1.1 pF, need about 0.25 nA at the steepest slope, so the output stage neither leaves saturation nor slews.
These figures do not show whether the output stage gives the part of H3 that the stacks do not.
The CMFB now moves CMC by 8.0 mV to 8.5 mV peak to peak at the hot corners, and the outputs' common mode ripples by 164 mV to 167 mV peak to peak.
With that ripple the lowest output lies 57 mV and 58 mV below the mean output common mode less 0.2 V.
In the long form at 2 s, with a differential output offset of 0.03 mV or less, H2 is 0.0001% at both hot corners, and its common-mode ripple was not measured.
The short form's H2 of 0.026% and 0.028% comes with its differential output offset, and the stacks' current gives 0.023% and 0.026% of it.
At tt the stacks give 0.00004% of the 0.0039%, and `cause.py` does not show where the rest comes from.

The share of the stacks' current grows roughly as exp(Vout,cm / UT) against the fixed gate and well of the elements, so THD at the hot corners should follow the output common mode.
No run in this record moves the output common mode alone, so that dependence is not measured here.

## Not run

The long form was run at tt for 20 s only, where it did not settle, and not at ss_cold or ff_cold.
The loop forced through its seven passes was run at tt and ff_hot only.
No mismatch sample was run.
`cause.py` writes the ripple of VPR and not that of VPS, the gate of the sense stacks.
The short form's loop, its post script and the long form were run on the nominal netlist at the five locked corners only.
Runs on earlier netlists were not repeated, and their figures above come from the earlier records.
