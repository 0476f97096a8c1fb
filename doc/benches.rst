LNA benches
===========

The benches are plain ngspice decks in benches/, which ``signoff run signoff/lna.toml`` runs on the LNA at every locked corner and over 30 mismatch samples at tt.
Until the LNA is laid out in step 5 they run on its schematic netlist, build/netlist/lna.spice.
A deck names the kit library but no netlist, because the sign-off supplies the cells.
The tests in tests/test_benches.py add the netlist when they run a deck on their own.

Common settings
---------------

Every bench runs with abstol 1e-17 A, gmin 1e-18 S and reltol 1e-5, as signoff/lna.toml sets them for all simulations.
The decks add vntol 0.1 mV and iteration limits of 1000, without which the operating point of the pseudo-resistor nodes, near 1 PΩ at the cold corners, does not converge.
The divider taps carry a .nodeset at k/5 of VDD, GP, GN, OUTP and OUTN at 0.4 VDD, and the CM servo's VT at a third of VDD, without which the first operating point needs gmin stepping.
``optran 1 1 1 0 0 0`` turns off ngspice's last fallback, the transient operating point, so a failed operating point is an error and voids the run (DR-18).
IREF takes 1 nA from VDD, as the sizes file states, so all current is drawn from VDD.

Op bench
--------

benches/op.sp runs one operating point and prints these figures.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - iq_na
     - all current drawn from VDD, IREF included
   * - vcm_v
     - VCM as the divider makes it
   * - vout_cm_v
     - the output common mode
   * - branch_*_na
     - the current of each branch from VDD, which sum to iq_na

The deck also carries the kit's n-well diode of every pseudo-resistor well, so that their leakage is in iq_na.

Noise bench
-----------

benches/noise.sp drives the LNA from the bridge in its Thevenin form, VIN/2 on each side behind Cs = 0.5 pF, with 1 pF on each output.
It prints vn_uvrms, the noise referred to VIN over 5 Hz to 200 Hz, as the integral of the input-referred density.
ngspice's own inoise_total refers each step of the sweep to the gain at its upper end, which reads 2% low at ss_hot, so it is not used.
benches/noise_post.py reads the deck's wide noise run and prints flicker_corner_hz, the highest frequency at which the summed flicker density of the amplifier's MOS devices equals their summed thermal density.
The pseudo-resistor elements are left out of both sums, because their noise is the injectors', and the kit's small share of it would otherwise count as thermal noise and pull the corner below 1 Hz at 100 °C.

The kit's BSIM4 junctions carry no noise, and its gate-biased channels far less than 4kT G, so the deck adds noise-only injectors from benches/noise_injector.sp.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Injector
     - Placed on
   * - junction
     - each source and drain diffusion of every pseudo-resistor element, into its well
   * - channel
     - each pseudo-resistor element, between its ends
   * - well
     - the n-well diode of every pseudo-resistor well

A first operating point sets the conductance of each injector from a replica of the drawn element, whose terminals follow the LNA's nodes through controlled sources, or from the well diode's own small-signal conductance.
The deck then alters each injector, resets and runs the noise analysis, so each conductance is the kit's at the bench's own corner and temperature.

Loop benches
------------

benches/loop.sp and benches/cmloop.sp measure the differential loop and the common-mode loop with Tian's probe, on the bridge's Thevenin form, the 1 pF loads and the 16 well diodes.
The OTA's gates and its CMC pin are inner nets of lna, so both benches drive lna_open, the LNA's schematic with those pins on ports of their own.
kisa_gmid.netlist holds lna_open equal to lna apart from those three nets, and tests/test_loop.py repeats the comparison on the netlist files.
The loop bench joins the CMC pins and breaks both gates, with the probes driven in antiphase, and the cmloop bench joins the gates and breaks CMC.
Each bench runs two AC sweeps from 1 Hz to 10 MHz at 50 points a decade, one with the probe's series voltage and one with its shunt current, and writes both as ASCII raw files.
benches/loop_post.py combines them in kisa_gmid.loopgain into the loop gain, which is positive at low frequency for negative feedback.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - pm_deg
     - 180° plus the unwrapped phase of the loop gain where its magnitude falls through 1, interpolated in log frequency
   * - ota_ugbw_khz
     - the frequency at which the OTA's differential output over the voltage between its gates falls through 1, from the voltage-injection sweep of the loop bench

The script fails when the loop gain crosses 1 not at all, more than once or only upward, when the phase steps by more than 90° between two points, and on a missing or garbled raw file.
On ideal loops probed by the benches' own lines, it gives 45.000° and 1.414 kHz where the hand figures are 45° and √2 kHz, and 60.000° for the common-mode loop.

AC bench
--------

benches/ac.sp sweeps the differential gain from VIN from 10 nHz to 100 kHz at 20 points a decade, and then runs three single-point analyses at 100 Hz, each with one source on: VIN, an AC source on VDD, and a common-mode source under both sides of the bridge.
It prints gain_db, psrr_db, the differential gain over the gain from VDD to the differential output, and cmrr_db, the differential gain over the gain from the common-mode source to the differential output.
benches/ac_post.py prints hp_corner_hz, the highest frequency below the greatest gain of the sweep at which the gain rises through that gain over √2, interpolated on log-log axes.
It fails when the greatest gain lies at either end of the sweep or when the lowest point is already within 3 dB of it.
At 100 °C the greatest gain sags to about 7.8 near 400 Hz, because the OTA's own pole lies only a decade higher, and the corner is taken against that value.
Without mismatch the two halves are equal, so PSRR and CMRR at the corners are rounding residue of a symmetric circuit, and only the mismatch samples give them meaning.

Offset bench
------------

benches/offset.sp runs one operating point and prints offset_mv, v(GP) − v(GN) in mV, and vout_dm_mv, the differential output in mV.
The OTA's DC gain of about 7700 against the feedback stacks' DC transfer of about 0.16 at tt holds the OTA's own offset across its gates.
The outputs then split by the offset over that transfer, about six times the offset.

THD bench
---------

benches/thd.sp drives the bridge with a 100 Hz tone whose amplitude gives 0.8 Vpp at the differential output, and benches/thd_post.py prints thd_pct from harmonics 2 to 5 of the last two whole periods.
It starts from the large-signal steady state of the pseudo-resistor nodes (DR-12).
Every slow node, the OTA inputs, the inner nodes of the feedback and sense stacks, CMS, the outputs and the proof-mass nodes, takes its initial voltage from a parameter, and Newton passes inside one ngspice session move them until the mean current into each over one period is under 1e-3 of the signal current of Cf.
The CM servo's VT is held too, at its voltage at the end of the last pass, because with the slow nodes held its integrator has no operating point off its rails.
The mean currents are the elements' own conduction currents, so they carry a sample's mismatch.
A pass whose currents already hold only rescales the tone to the measured fundamental.
kisa_gmid.harmonics resamples the record onto 500 points per period, removes a linear drift, and fails on a tone that leaks between the harmonic bins.
The document "THD bench, short and long forms" holds the method, the long form that reaches the same state by a long transient, and the comparison of the two, on the netlist before the CM servo.
With the servo, ``python3 studies/thd_long/run.py --out build/thd_long/servo short:ss_hot short:ff_hot long:ss_hot:0.5:25 long:ff_hot:0.5:25`` at commit 39ff19d gives 0.4331% and 0.4346% at ss_hot and ff_hot in the short form and 0.4331% and 0.4345% in the long form.
``signoff run signoff/lna.toml -D thd=benches/thd_long.sp`` runs the long form in place of the short one.

DR bench
--------

benches/dr.py is a command that writes its own decks from the header and the netlist that the sign-off gives it.
It runs benches/noise.sp as it stands and integrates its input-referred density over 5 Hz to 200 Hz with the noise bench's own script.
It then runs benches/dr_staircase.sp, a 100 Hz tone whose amplitude steps by 1.6 at zero crossings, eleven steps of four periods from 3 mV to 0.33 V peak at VIN, and reads THD at each step from its last two periods.
The THD bench's deck then finds the steady state at three quarters of the output at the first staircase's 1% point, and a second staircase of seven steps of seven periods round that point starts from it.
A step whose record leaks more than 1e-3 of its fundamental between the harmonic bins is not settled, and one next to the 1% point fails the run.
The 1% point is the first step at or over 1%, interpolated on log-log axes with the step below it.
dr_db is 20 log10 of the VIN rms at that point over the integrated noise.
The bench fails when no step reaches 1%, when the first is already over it, or when the steady state is not reached.

Power-up bench
--------------

benches/powerup.sp starts every node at 0 V, ramps VDD from 0 V to 1.8 V in 1 ms, and runs for 1000 s with at most 20000 points.
IREF follows VDD as a PMOS mirror's output would, so it carries no current while VDD is at IREF.
benches/powerup_post.py prints settle_ms, the last time at which the output common mode enters a band of 20 mV round the final VCM, and fails when the run ends outside the band, when the entry comes in the second half of the run, or when the run stops short.
The band stays inside the sizing's smallest headroom margin of 33 mV and well wide of the CMFB's resting offset, at most 3.0 mV at the corners in the op bench.
It also prints VCM, the output and input common modes and VPR at the end, and the bias voltages at 1 ms, 10 ms and 100 ms.
signoff/lna.toml holds the row at ss_cold and ff_hot with a limit of 1 s, three times the 0.30 s that the divider alone took to reach 0.70 V at ss and 0 °C in the review.

Figures
-------

These are the figures of ``signoff run signoff/lna.toml --only spec`` at commit 39ff19d, on the schematic sized by design/lna.sizes.json.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - iq_na
     - 36.72
     - 36.58
     - 36.57
     - 36.72
     - 36.84
   * - vn_uvrms
     - 11.59
     - 9.26
     - 260.2
     - 9.31
     - 261.0
   * - loop pm_deg
     - 87.9
     - 87.5
     - 89.0
     - 87.9
     - 89.4
   * - ota_ugbw_khz
     - 38.7
     - 39.6
     - 32.9
     - 40.6
     - 33.3
   * - cmloop pm_deg
     - 61.5
     - 60.0
     - 61.6
     - 62.4
     - 61.0
   * - psrr_db
     - 151.7
     - 137.2
     - 197.1
     - 136.1
     - 174.2
   * - hp_corner_hz
     - 0.015
     - 0.00047
     - 13.2
     - 0.00048
     - 13.7
   * - thd_pct
     - 0.0038
     - 0.0034
     - 0.43
     - 0.0035
     - 0.43
   * - dr_db
     - 74.5
     - 76.6
     - 45.6
     - 76.7
     - 45.8
   * - flicker_corner_hz
     - 49.2
     - 58.6
     - 36.3
     - 56.7
     - 34.7
   * - settle_ms
     -
     - 24284
     -
     -
     - 26.0

With the four drawn cells extracted in place of their schematics, the noise row fails at tt, ss_cold and ff_cold.

Over the mismatch samples at tt, from the same run:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Samples
   * - iq_mc
     - 35.07 nA to 38.60 nA
   * - noise_mc
     - 11.49 µVrms to 11.90 µVrms
   * - pm_mc
     - 87.7° to 88.1°
   * - cm_pm_mc
     - 60.2° to 63.6°
   * - psrr_mc
     - 80.4 dB to 110.9 dB
   * - thd_mc
     - 0.0033% to 0.0061%
   * - dr_mc
     - 74.2 dB to 74.6 dB
   * - offset
     - 3σ about the mean from −4.07 mV to 2.75 mV
   * - cmrr
     - 61.1 dB to 116.3 dB
   * - psrr_mc100, 100 samples
     - 78.1 dB to 110.9 dB
   * - thd_mc100, 100 samples
     - 0.0033% to 0.0061%

In the op and offset benches of the same run the output common mode rests from 10.9 mV under to 13.6 mV over VCM in the 30 samples, and the differential output from −8.9 mV to 29.1 mV.
The kit draws the threshold mismatch of a device from its own area and its mult parameter, so a unit instance with m=5 mismatches as one device copied five times, and the schematic's sinks and tail mismatch by √5 and √12 more than five and twelve drawn units would.

Run times
---------

``signoff run signoff/lna.toml --only spec`` at commit 39ff19d took 1011 s on eight cores for all benches at five corners, 30 samples and the 100 samples of psrr_mc100 and thd_mc100.
In that run the median run of one bench at one corner or sample took 2.0 s to 6.6 s for op, offset, loop, cmloop, ac and noise, 14.7 s for thd (93.3 s at most) and 118 s for dr (221 s at most), and the two power-up runs 26.6 s and 31.1 s, from the files' times in each run's folder while eight ran side by side.
Alone on one core at tt, the same decks took 1.3 s for op, 1.7 s for ac, 2.3 s for noise, 1.8 s for loop, 1.9 s for cmloop and 8.1 s for thd, against 0.9 s, 1.4 s, 1.7 s, 1.2 s, 1.3 s and 4.8 s on the netlist before the CM servo, whose 67 MOS devices more take 184 to 251.
A signoff run starts ngspice on the header's model files rather than the combined library, so each run loads faster than a standalone deck.

A run of benches/noise.sp at tt at commit 39ff19d, read by ``python3 benches/noise_post.py --breakdown noise_band.raw``, splits the noise as follows, in µVrms referred to VIN: input pair 7.40, folding sinks with the servo units 5.32, cascodes 2.82, output sources and tail 1.89, junction injectors 5.32 and channel injectors 3.38.
The servo's own devices give 0.0002, because their noise is common mode.
At 100 °C the four junction injectors on GP, GN, INP and INN give the hand floor of 4kT G referred through Cseries and Cs within 2%, about 220 µVrms.
With the feedback generator of three drains the bench total is about 1.2 times that floor, inside the plan's 20%, where the first generator of four drains gave 1.3 times.
