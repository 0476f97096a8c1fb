# THD bench, short and long forms

This record holds the THD bench at the five locked corners, the long form that simulates the large-signal steady state a second time, and the cause of the THD at ss_hot and ff_hot.
The short form is `benches/thd.sp`, which runs in CI, and the long form is `benches/thd_long.sp`.
Both decks share every line of the circuit and differ only in their title, two parameters of the long run and the part of the control section that reaches the steady state.
`benches/thd_post.py` reads the raw files of either deck.
Every run below used `build/netlist/lna.spice` as `make netlist` wrote it from `design/lna.sizes.json` as commit f0f1bc2 last changed it.
That is the current design, with one steered sink unit per side and no capacitor on CMS other than the two sense capacitors.
The netlist was the same as one written afresh from that sizes file by `python3 -m kisa_gmid.netlist`, and it did not change during the runs.
Runs on earlier netlists are not in this record, apart from one sentence under the short form.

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
| `python3 studies/thd_long/run.py --out build/thd_long/corners short:C`, once for each corner C in turn | the short form at the five corners | 8.3 s to 10.9 s each |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:ss_hot:0.5:25` | the long form, 0.5 s, 25 checkpoints | 27.8 s |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:ff_hot:0.5:25` | the long form, 0.5 s, 25 checkpoints | 25.1 s |
| `python3 studies/thd_long/run.py --out build/thd_long/study long:tt:20:100` | the long form, 20 s, 100 checkpoints | 570.3 s |
| `python3 studies/thd_long/run.py --out build/thd_long/steps short:ff_hot:P`, for P = 1000 and then P = 2000 | the short form with the measured run at 10 µs and 5 µs | 13.1 s and 12.8 s |
| `python3 studies/thd_long/cause.py --out build/thd_long/cause tt`, then `ss_hot`, then `ff_hot` | the short form with the output branch of the OTA and the elements' currents written | 7.3 s, 9.8 s and 8.9 s |

`run.py` makes a copy of a deck at the corner as `tests/test_benches.py` does, runs it through `kisa_gmid.spice.run` on one ngspice thread with at most two runs at once, and runs `thd_post.py` on its raw files.
A long job names the corner, the seconds of the long run and the number of checkpoints.
The wall times of `run.py` are its own `wall_s`, which includes the kit's load of about 4 s and leaves out `thd_post.py`.
Those of `cause.py` are the whole command as `/usr/bin/time` measured it.
Every command ran under `taskset -c 2-7` while a CI run held cores 0 and 1, and the long run at tt ran beside each of the others, so two runs of this record shared the six cores at a time.
The short form's budget was also measured with the loop forced through all its passes, by setting `tolerance_share` to 1e-9 in a scratch copy of `benches/thd.sp`.
That copy ran through the functions of `run.py`, one corner at a time, and `thd_post.py` then failed as it must, because the loop had not settled.
Seven passes took 12.3 s at tt and 11.1 s at ff_hot, within the 20 s of CI.

## Short form at the five corners

| Corner | Passes | THD (%) | H3 (%) | H5 (%) | 2 H1 (V) | Sine amplitude (mV) | AC gain | Output CM shift (mV) | GP shift (mV) | CMS shift (mV) | Largest mean current (fA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 0.00354 | 0.00353 | 0.00025 | 0.8001 | 50.27 | 7.957 | -150.25 | -0.002 | 0.001 | 0.049 |
| ss_cold | 1 | 0.00360 | 0.00360 | 0.00023 | 0.7997 | 50.24 | 7.962 | -153.78 | -0.027 | -0.224 | 0.003 |
| ss_hot | 3 | 1.824 | 1.797 | 0.313 | 0.7996 | 51.20 | 7.427 | -142.75 | -0.777 | -0.690 | 0.365 |
| ff_cold | 1 | 0.00334 | 0.00334 | 0.00019 | 0.7997 | 50.25 | 7.960 | -153.27 | 0.027 | 0.270 | 0.006 |
| ff_hot | 3 | 2.249 | 2.214 | 0.391 | 0.7996 | 51.61 | 7.175 | -142.11 | -0.343 | -0.304 | 0.193 |

A shift is the mean over the measured run's last period less the operating point.
H2 and H4 are at most 0.00021% at every corner.
The thd row of the specification, at most 1%, fails at ss_hot and ff_hot.
A design with a 50 fF capacitor from CMS to VSS, not kept, gave 1.895% at ss_hot and 2.299% at ff_hot in the same short form.

The output common mode falls by the rectified level of the sense stacks.
By hand, UT ln I0(0.2 V / UT) is 153.56 mV at 0 °C, 150.23 mV at 27 °C and 141.78 mV at 100 °C, against 153.3 mV to 153.8 mV, 150.25 mV and 142.1 mV to 142.7 mV in the table.
The OTA inputs stay within 0.8 mV of their operating point, because they come to rest the same rectified level above the outputs.

## Long form against short form

| Run | GP (V) | XFB.P1 (V) | Output CM (V) | CMS (V) | XSENSE.P1 (V) | INP (mV) | THD (%) |
|---|---|---|---|---|---|---|---|
| operating point, ss_hot | 0.71130 | 0.71178 | 0.71377 | 0.71130 | 0.71178 | 0.000 | |
| short form, ss_hot | 0.71052 | 0.70781 | 0.57103 | 0.71061 | 0.70768 | -0.135 | 1.82365 |
| long form, ss_hot, 0.5 s | 0.71054 | 0.70781 | 0.57095 | 0.71061 | 0.70768 | -0.167 | 1.82351 |
| operating point, ff_hot | 0.71868 | 0.72017 | 0.72583 | 0.71868 | 0.72017 | 0.000 | |
| short form, ff_hot | 0.71834 | 0.71569 | 0.58372 | 0.71838 | 0.71560 | -0.144 | 2.24867 |
| long form, ff_hot, 0.5 s | 0.71834 | 0.71569 | 0.58365 | 0.71838 | 0.71560 | -0.158 | 2.24852 |
| operating point, tt | 0.72008 | 0.72033 | 0.72133 | 0.72008 | 0.72033 | 0.000 | |
| short form, tt | 0.72008 | 0.72098 | 0.57108 | 0.72008 | 0.72099 | -0.001 | 0.00354 |
| long form, tt, 20 s | 0.72006 | 0.72016 | 0.56842 | 0.72007 | 0.72013 | -0.030 | 0.00378 |

The voltages are means over the measured run's last period, from `thd_state.raw`.
At ss_hot and ff_hot the two forms agree within 0.013 mV on every stack node, within 0.08 mV on the output common mode and within 0.01% of the THD.
The long runs there settle within 0.1 s, and from 0.1 s to 0.5 s the output common mode moves by at most 0.002 mV at the checkpoints.
Over the same time the proof masses still drift by 0.29 mV at ss_hot and 0.12 mV at ff_hot, and GP follows them by 0.11 mV and 0.04 mV.
An exponential fitted to the proof masses' checkpoints from 0.1 s to 0.5 s has a time constant of 0.14 s at ss_hot and 0.13 s at ff_hot.
The proof masses do not change the THD.

At tt the long run had not settled in 20 s.
Its output common mode fell by 15.2 mV between 1 s and 2 s, by 0.58 mV between 10 s and 11 s and by 0.10 mV between 19 s and 20 s, and it ended 2.7 mV below the short form's.
The mean currents at tt are of order 0.05 fA, twenty times below the transient's abstol of 1 fA, and a pass of the short form cannot resolve them.
Forced through its seven passes at tt, the loop kept its largest mean current between 0.082 fA and 0.26 fA while its largest step per pass wandered between 2.3 mV and 21.7 mV, so the short form places the tt steady state only to some 20 mV on the nodes that its loop moves.
THD at tt differs by 0.0002 percentage points between the forms.
The long form was not run at ss_cold and ff_cold, where the mean currents into the slow nodes are more than two decades below the transient's abstol and no run of practical length would settle them. The short form there starts at the hand estimate of the output common mode and meets its tolerance in the first pass.

## Time step of the measured run

| Points per period of the measured run | THD at ff_hot (%) | H3 (%) | H5 (%) |
|---|---|---|---|
| 500 (the bench) | 2.24867 | 2.21444 | 0.39089 |
| 1000 | 2.24894 | 2.21473 | 0.39078 |
| 2000 | 2.24886 | 2.21465 | 0.39080 |

## Cause of the THD at ss_hot and ff_hot

`cause.py` runs the short form with the feedback elements' currents and the output branch of the OTA written, and compares the output's harmonics with those that the feedback stacks inject.
The stacks' differential current into the OTA inputs flows through Cf, so its harmonic k gives the output a harmonic of I_k / (k ω Cf).

| Figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| output H3 (%) | 0.00353 | 1.79658 | 2.21444 |
| H3 from the feedback stacks' current (%) | 0.00012 | 1.80380 | 2.22628 |
| output H5 (%) | 0.00025 | 0.31304 | 0.39089 |
| H5 from the feedback stacks' current (%) | 0.00002 | 0.31502 | 0.39566 |
| stacks' differential current at 100 Hz (pA) | 0.0002 | 1.343 | 1.678 |
| the same over ω Cf times the 0.4 V fundamental | 0.0000 | 0.107 | 0.134 |
| I3 / I1 of the stacks' current | 0.256 | 0.506 | 0.500 |
| I5 / I1 of the stacks' current | 0.059 | 0.147 | 0.148 |
| lowest output voltage (V) | 0.3713 | 0.3739 | 0.3840 |
| least VDS minus VDSAT of the NMOS cascode (mV) | 152.4 | 93.7 | 112.0 |
| sink drain voltage (V) | 0.1766 to 0.1823 | 0.2272 to 0.2345 | 0.2193 to 0.2267 |
| NMOS cascode current (nA) | 1.814 to 2.091 | 1.792 to 2.072 | 1.800 to 2.082 |
| steepest output slope (V/s) | 125.7 | 134.3 | 137.0 |
| CMC ripple (mV peak to peak) | 0.092 | 0.783 | 0.765 |
| VPR ripple (mV peak to peak) | 0.807 | 7.689 | 5.009 |
| output common-mode ripple (mV peak to peak) | 0.445 | 17.738 | 21.071 |

At ss_hot and ff_hot the feedback stacks account for the output's H3 within 0.6% and its H5 within 1.3% of their values.
Their channels conduct 11% and 13% of the signal current through Cf at 100 Hz, with the harmonics of an exponential channel under a still OTA input.
By hand that channel gives I3/I1 = I3(a)/I1(a) = 0.504 for a = 0.2 V / UT at 100 °C, against 0.500 and 0.506.
H3 is then about I3/I1 / 3 of the stacks' share, 0.500 / 3 · 0.134 = 2.23% at ff_hot.
The output stage is not the cause.
The NMOS cascode keeps at least 93 mV above its saturation voltage at the lowest output, the sinks' drain moves by 7 mV, and the output branch carries 1.8 nA to 2.1 nA while the load, Cf and the sense capacitor need about 0.15 nA at the steepest slope, so it neither leaves saturation nor slews.
The CMFB moves CMC by less than 1 mV, and the common-mode ripple of the outputs, 18 mV to 21 mV peak to peak, does not reach the differential output, whose H2 is 0.0002% at ss_hot and less at ff_hot.
At tt the stacks give 0.00012% of the 0.0035%, and the rest comes from the OTA.

The share of the stacks' current grows roughly as exp(Vout,cm / UT) against the fixed gate and well of the elements, so THD at the hot corners should follow the output common mode.
No run in this record moves the output common mode alone, so that dependence is not measured here.

## Not run

The long form was run at tt for 20 s only and not at ss_cold or ff_cold.
No mismatch sample was run.
The short form's loop, its post script and the long form were run on the nominal netlist at the five locked corners only.
Runs on earlier netlists were not repeated.
