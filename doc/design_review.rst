Design review
=============

This document keeps the project's table of faults found in the design of the LNA and what the project does about each.
DR-1 to DR-10 are the project's review identifiers for the faults found in the first review of the plan, and new entries continue that numbering as the table grows.
Where the part that covers a fault is not built yet, its entry names the step of the plan's order of work that builds it and the row of signoff/pending that stays open until then.

First review
------------

An entry whose cover is a pytest test has no row in signoff/pending, because CI fails on that test directly.
The paper cited below is "An Ultralow-Power Triaxial MEMS Accelerometer With High-Voltage Biasing and Electrostatic Mismatch Compensation".

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 18 10 10

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Step
     - Open row
   * - DR-1
     - The first noise budget counted the input pair but not the NMOS loads.
       Sized at gm/ID 12 for 14 nA, each load came to about 0.42/70 µm and added twice the noise power of one input device.
       The OTA alone then reached 12.6 to 14.1 µV at tt, above the 12 µV limit.
     - high
     - The loads are now folding sinks built as stacks of long nfet_01v8 devices of about 170 µm² each, at gm/ID of 8 or less.
       The tool budgets the thermal and flicker noise of every device from its own tables at every corner.
     - Per-device noise budget in the sizing report.
       The noise row at every corner and over mismatch after extraction.
     - 3 (sizing), 5 (extraction)
     - lna:spec:noise, lna:spec:noise_mc
   * - DR-2
     - The budget referred the noise of the feedback pseudo-resistors through the source capacitance Cs where the series capacitance Cseries applies.
       It gave 3.6 µV in place of 4.1 µV.
     - medium
     - Feedback paths are referred through Cseries and input paths through Cs.
     - Unit test of the referral equations against a hand calculation.
     - 3 (sizing)
     - none (pytest)
   * - DR-3
     - Because the input common mode equals the output common mode, a telescopic OTA swings up only to the source-gate voltage of its input pair less two saturation voltages, whatever VCM is.
       That voltage is 0.38 V at ff_hot, too little for the THD row at 0.8 Vpp.
       A reduced deck reached 2.2% THD at that corner.
     - high
     - The OTA is a folded cascode, whose output swing does not depend on the input common mode.
       The tool checks headroom at the output peak rather than at VCM.
     - Headroom section of the sizing report.
       The THD row at ff_hot.
     - 3 (sizing and benches), 5 (extraction)
     - lna:spec:thd, lna:spec:thd_mc
   * - DR-4
     - The kit's models do not give the pseudo-resistors a noise that fits their conductance.
       The junction conductance of about 3.6 TΩ per element is noiseless in BSIM4, while a bare device at ff_hot shows hundreds of times its thermal noise.
       With the fall of two to three decades that the plan assumed, the pseudo-resistors alone add 25 to 57 µV at the hot corners.
     - high
     - The pseudo-resistor study measures the conductance and noise of each candidate stack against 4kT G at every corner.
       Where the kit leaves a conductance without noise, the noise benches add a stated noise-only injector.
       Each path must hold about 56 TΩ at ff_hot.
       If no continuous-time stack can, the fallback is the sample-and-average feedback resistor of the paper, Section IV.
     - The document "Pseudo-resistor study" gives every candidate path's conductance and the kit's noise against 4kT G at every corner.
       The kit gives the diode-connected and off paths with their wells on the fixed end at most 1.6e-5 of 4kT G, and the chosen gate-biased feedback path 9e-4 at tt, so the injectors carry nearly all of their noise.
       No path holds 56 TΩ at ss_hot or ff_hot, and the best that the plan allows holds 43.7 GΩ there, the node's own p+ diffusion.
       The injector is a bench subcircuit, and a test holds its noise on a capacitor to kT/C by hand within 3%; the run came within 0.06% in power.
       The noise row at ss_hot and ff_hot.
     - 2 (study, done), 3 (benches), 5 (extraction)
     - lna:spec:noise
   * - DR-5
     - The common-mode loop had neither compensation nor a row of its own.
       A 4 nA error amplifier driving two load gates of 0.2 pF left about 0.4 degrees of phase margin at tt, and no bench would have shown a common-mode oscillation.
     - high
     - CMFB steers only part of each folding sink and is compensated.
       A cmloop bench measures the common-mode phase margin against a binding row of at least 55 degrees.
       A power-up transient shows the output common mode settling to VCM.
     - The cm_pm row at every corner and over mismatch.
       The power-up bench.
     - 3 (benches), 5 (extraction)
     - lna:spec:cm_pm, lna:spec:cm_pm_mc
   * - DR-6
     - Thirty-five runs each of THD at 60 s and DR at 120 s took 52 minutes on two cores by themselves, more than the 40 minutes then allowed for the whole sign-off.
     - high
     - Each bench has a short form for CI and a long form for characterisation.
       A short THD run takes at most 20 s.
       A short DR run takes at most one minute, from one amplitude staircase transient and one noise run.
       The long forms run once per release outside CI.
     - Step times in the CI log.
       Bench run times in the sizing report.
     - 1 (CI), 3 (benches)
     - lna:spec:thd, lna:spec:dr
   * - DR-7
     - Under a 0.2 V swing at 100 Hz the feedback pseudo-resistor stack rectifies and moves the OTA input common mode by 75 to 124 mV within about 0.3 s.
       Junction capacitance puts most of the swing across one element.
     - medium
     - Each element sits in its own n-well.
       The pseudo-resistor study measures the DC shift, and the long-form THD runs last long enough to include it.
     - Geometry test of one n-well per element in lna_pseudores.
       The document "DC shift of the OTA input under a 0.2 V swing" holds 200 s transients of a 0.63 pF OTA input at tt 27 °C, ff 100 °C and ss 0 °C.
       With the wells on the element nodes the input moves by -113 mV in 200 s at tt, -88 mV of it from rectification, and at ff 100 °C the wells pull it to 2.5 mV with or without the swing.
       With the wells on VCM no shift is resolved down to 2 µV, but then the stack carries no DC (DR-19).
       Record of the long-form THD runs.
     - 1 (cells), 2 (study, done), 3 (benches)
     - lna:spec:thd
   * - DR-8
     - With the very small current tolerance that the noise runs need, transient runs at ff_hot stopped with "timestep too small".
     - medium
     - Operating point, AC and noise runs keep abstol at 1e-17 A, and transient runs use 1e-15 A.
       A table sweep fails on any point that does not converge.
     - Test that a 20 ms transient of a feedback stack at ff_hot with abstol 1e-15 reaches its stop time.
       Tests that a table sweep fails when ngspice falls back to a transient operating point and when one point's noise analysis did not run.
       The failure itself did not come back: the same transient at abstol 1e-17 reached 20 ms in 211 points, so the circuit that stopped in review is not known here.
     - 2 (tables, done), 3 (benches)
     - none (pytest)
   * - DR-9
     - The plan's bridge formula differed from equation (6) of the paper, Section II-B, by a factor of 3.2 at a Cpar of 0.3 pF.
     - medium
     - The plan states how the equation maps onto the bridge, with Cpar counted per proof mass, and the tool holds the formula in one place.
     - Unit test of the bridge equations against the behavioural deck at one point.
     - 3 (bridge model)
     - none (pytest)
   * - DR-10
     - A quarter-area input pair raises its own flicker noise but lowers the noise gain by about as much, so the noise row may not catch this planted fault.
       On the plan's numbers the total stays between 9.3 and 9.5 µV.
     - medium
     - None to the design, which is not weakened to make the fault visible.
       The fault stays as the specification names it and is paired with the predict test on noise density.
       A miss is listed with its calculation.
     - The faults check, through the noise row and the predict test.
     - 4 (predict), 6 (faults)
     - lna:faults:input_pair_quarter_area

Second review
-------------

The second review read the plan and the specification and raised three cases without simulating them.
Each was run in the shortest deck that shows it, and all three hold for the plan.
The decks are in studies/second_review, its run.sh runs them one thread each, and results.md there holds every figure with the deck that made it.
The runs also showed that the plan's bound on gmin is too loose for the pseudo-resistor nodes, entered as DR-14.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 18 10 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
     - Open row
   * - DR-11
     - No simulation holds the n-well to substrate diode of a pseudo-resistor element.
       The pfet model ends at its bulk terminal, and the kit's Magic extraction gives a well only an area capacitance, with no diode.
       In well_diode.sp the kit's diode of one such well is 331 TΩ at 27 °C and 24.5 GΩ at 100 °C, where it leaks 1.42 pA at 0.7 V and pulls the OTA input of a feedback path to 2 mV.
       The bare four-element stack is itself only 175 GΩ at ff and 100 °C, so no stack of this kind holds the 56 TΩ of the noise budget above about 40 °C.
     - high
     - The pseudo-resistor study, the LNA schematic and the post-extraction benches add the kit's diode sky130_fd_pr__model__parasitic__diode_pd2nw to every pseudo-resistor well, with the drawn area and perimeter, and count its noise.
       The study decides between wells tied to the stack nodes and other ties, and between a continuous-time stack and the sample-and-average resistor.
     - Report of the pseudo-resistor study.
       The noise row at every corner.
     - 2 (study), 3 (benches), 5 (extraction)
     - lna:spec:noise
   * - DR-12
     - A short THD or DR bench that starts from the quiescent point ends long before rectification in the feedback stacks settles.
       In rectification.sp the stack with its wells moves a 1 pF node by 0.004 mV in 50 ms and by 86 mV in 200 s at tt and 27 °C, and the steady shift extrapolates to about 0.2 V.
       The shift is downward, not upward as the case supposed, and the bare stack that the kit simulates today shows almost none of it.
     - medium
     - The THD and DR benches start from the large-signal steady state, with initial voltages that give zero mean current in every stack, and their results are held to the binding rows.
     - The thd and dr rows at every corner.
     - 2 (study), 3 (benches)
     - lna:spec:thd, lna:spec:dr
   * - DR-13
     - Nothing makes VCM, and the block has no port for it, so a bench would supply an ideal 0.7 V.
       In common_mode.sp two nfet diodes on VSS give 1.09 V at ss and 0 °C and leave the tail 59 mV.
       Five identical single-finger pfet_01v8 diodes of 4.5/0.5 µm across VDD, each in its own well, hold 0.720 V at ss 0 °C, tt 27 °C and ff 100 °C and draw at most 0.21 nA.
     - high
     - The block makes VCM itself, from a ratioed divider of identical diodes, and its current counts in the iq row.
       The lna cell in signoff/lna.toml lists the seven ports of the plan, and the LNA schematic of step 3 must match that list.
     - The iq and cm_pm rows.
       The port list of the lna cell.
     - 3 (schematic and benches), 5 (extraction)
     - lna:spec:iq, lna:spec:cm_pm
   * - DR-14
     - The plan allows gmin up to 1e-15 S, but ngspice puts gmin across every junction, and 1e-15 S is a third of the conductance of one pseudo-resistor well at 27 °C.
       In a first run of rectification.sp it moved the 1 pF node by 0.23 V in 200 s, ten times the leakage of the wells.
     - medium
     - signoff/lna.toml sets gmin to 1e-18 S for every simulation, within the plan's bound.
       The pseudo-resistor study checks that its figures do not move when gmin falls further.
     - The document "Pseudo-resistor study", section gmin: from 1e-18 S to 1e-21 S the conductance of the drawn four-element geometry moves by -0.007% at tt, 0.000% at ff_hot and -0.20% at ss_cold, and that of the chosen feedback path by -0.001%, 0.000% and -0.005%.
     - 2 (study, done)
     - none

Review of the revised plan
--------------------------

After the first cells were built, the plan was revised for the VCM divider, the well ties of the pseudo-resistors, the junction noise floor of the hot corners, the noise-only injectors and gmin.
The review of the revised plan read it with the earlier findings and ran small decks with an ideal OTA around real pseudo-resistor stacks and the real divider.
Its entries continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 18 10 10

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
     - Step
     - Open row
   * - DR-15
     - With the wells of the feedback stacks tied to the OTA outputs, the diffusion on the OTA input sits in a well that swings 0.2 V below it on every cycle.
       THD at 0.8 Vpp was 4.07% at ss and ff at 100 °C and 0.85% at ff and 80 °C, against 0.010% and 0.005% with the wells on the real VCM divider.
     - high
     - The wells of the feedback stacks are tied to VCM and those of the input stacks to VSS.
       The high-pass corner at 100 °C then comes from the stack alone, about 18 Hz.
       VCM carries eight wells and moves by about 10 mV at ss_hot.
     - The well ties of the LNA schematic.
       The thd row at ss_hot and ff_hot.
     - 3 (schematic and benches), 5 (extraction)
     - lna:spec:thd
   * - DR-16
     - Diode replicas sized like the devices that they bias cannot bias the NMOS cascode.
       A sink stack of 160 µm² at 14 nA needs 0.16 V to 0.20 V for 98% of its current at the five corners, a cascode diode replica leaves it 0.02 V, and a sink replica under the cascode replica lifts the output floor to 0.74 V to 0.82 V, above VCM.
     - high
     - A wide-swing cascode bias puts each cascode gate at its own VGS plus the saturation voltage of the source below it.
       The sizing report checks the VDS of every current source against its 98% point at the output peak at every corner, PMOS sources included.
     - The sizing report and its test with a case just past the 98% point.
       The thd and iq rows at every corner.
     - 3 (sizing and benches)
     - lna:spec:thd, lna:spec:iq
   * - DR-17
     - The junction floor was worked out for one node, but all four high-impedance nodes carry a junction, so the floor is 1.81 times larger.
       It is 5.2 µV at 27 °C, 8.5 µV at 35 °C and 11.4 µV at 40 °C, so the noise row is lost near 35 °C.
       The tt budget cannot hold 100 TΩ paths, because one junction is 62.6 TΩ at 27 °C, and the tt total is at least 10.0 µV.
     - medium
     - The budget sums all four nodes, the limit is stated as about 35 °C, and the tt total is 10.0 µV with 17% margin.
     - A hand calculation of the floor against the noise bench at 100 °C, within 20%.
       The noise row at every corner.
     - 2 (study), 3 (benches)
     - lna:spec:noise
   * - DR-18
     - When every stepping method fails, ngspice falls back to a transient operating point and reports success.
       The divider with four wells at ss and 27 °C gave VCM at 0.102 V in place of 0.720 V with exit code 0.
     - medium
     - reltol is fixed for every bench, the divider nodes get a .nodeset, and a run that falls back fails.
       The op bench prints VCM.
     - The project's ngspice runner fails on the fallback, and a test forces the fallback in a table sweep, which must fail.
       A test that runs the failing divider case and must fail or give VCM within 10 mV of 0.4 VDD.
       The VCM figure of the op bench.
     - 2 (runner), 3 (benches)
     - lna:spec:iq

Pseudo-resistor study
---------------------

The runs of step 2 found two more faults in the plan.
Their figures come from the documents "DC shift of the OTA input under a 0.2 V swing" and "Pseudo-resistor study".

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 18 10 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
     - Open row
   * - DR-19
     - With the wells of a feedback stack on VCM, the stack no longer carries DC from the OTA output to the OTA input.
       A diode-connected element's channel at zero bias is 18.4 PΩ at tt and 27 °C and 18.1 TΩ at ff and 100 °C, while one p+ diffusion into its well is 63.4 TΩ and 43.7 GΩ.
       The stack as first drawn conducts through the junctions that bridge each element, with a DC transfer from output to input of 1.00 at tt, but its well diodes pull the OTA input to VSS at the hot corners.
       With the wells on VCM those junctions go to VCM, the transfer of the drawn four-element stack is 1.1e-10 at tt and 4.1e-12 at ff_hot, and the conductance seen at the OTA input is its own diffusion to VCM.
       The differential output DC is then held by no feedback, and the plan's 18 Hz high-pass corner at 100 °C belongs to the stack as first drawn.
     - high
     - The pseudo-resistor study tabulates the DC transfer of every feedback path and asks at least 0.1 at every corner of the path chosen for the LNA.
       The chosen feedback path is two gate-biased pfet_01v8 elements of 0.42/4 µm with their wells on VCM, whose gate bias must follow the corner; at one fixed bias it fails the noise row at tt.
       The plan's text on well ties and the high-pass corner needs a revision, which is outside this project's files.
     - The DC transfer in the document "Pseudo-resistor study".
       The op bench's differential output DC and the thd row at every corner.
     - 2 (study), 3 (benches)
     - lna:spec:thd, lna:spec:pm
   * - DR-20
     - The chosen feedback path rectifies the output swing.
       Two gate-biased elements with their wells on VCM conduct in proportion to exp(Vs/UT) - exp(Vd/UT), and a 0.2 V swing at 100 Hz on the output end raises a 0.63 pF OTA input by 136 mV to 151 mV at tt and ss and by 74 mV to 76 mV at ff and 100 °C, at both gate biases that were run.
       Both outputs swing in opposite phase, so both OTA inputs rise alike while the swing lasts.
       At 0.2 V the stack also carries 3.6 pA against 6.3 pA through Cf at tt, and the swing drives up to 0.11 nA from two stacks into VCM at ff and 100 °C.
     - high
     - None yet.
       More elements share the swing but lose the DC transfer at the hot corners, and the sample-and-average resistor of the paper, Section IV, avoids the exponential channel.
       The choice is made with the LNA schematic of step 3, against the thd and dr rows.
     - The document "DC shift of the OTA input under a 0.2 V swing".
       The thd and dr rows at every corner, and the op bench's VCM under a swing.
     - 2 (study), 3 (benches)
     - lna:spec:thd, lna:spec:dr

Noise and DR rows at the hot corners
------------------------------------

The plan expects the noise and dr rows to be out of reach at ss_hot and ff_hot with this sensor.
A release needs the analysis below and three recorded attempts.

Analysis
~~~~~~~~

Every DC path into an OTA input or a proof mass ends in at least one junction, so each of the four high-impedance nodes carries at least one p+ diffusion of 0.122 µm² and 1.42 µm.
The pseudo-resistor study measures that diffusion at 43.7 GΩ at zero bias at 100 °C, at ss and at ff alike, because no corner changes the kit's junction current.
Its 4kT G noise over 5 Hz to 200 Hz, referred to VIN as the plan refers it, is 4kT G (1/5 Hz - 1/200 Hz) / (4π² C²).
At 373.15 K that is 120.7 µVrms through Cseries = 0.4 pF for an OTA input and 96.5 µVrms through Cs = 0.5 pF for a proof mass.
The four nodes together give 219 µVrms against the 12 µVrms of the row, before any noise of the OTA.
To meet the row beside the OTA's 8.5 µVrms, each node would need about 29 TΩ, and by the plan's figures a smallest diffusion falls below that between 27 °C (63 TΩ) and 40 °C (14 TΩ).
Over a floor of 219 µVrms the dr row's 60 dB asks an input of 0.22 Vrms at 1% THD.
The output reaches 1% THD at about 1.1 Vpp at 100 °C in the dr bench, 0.39 Vrms, so the row can hold there only at a gain under 1.8, where the OTA's own noise at tt is over the noise row (attempt 3).

Attempts
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - What was tried
     - Best figure at ff_hot
   * - 1
     - The pseudo-resistor study of step 2, 143 candidate paths of pfet_01v8 and nfet_01v8 elements at three lengths, two to eight elements, diode-connected, off or gate-biased, with the wells on the element nodes or on the fixed end.
     - 43.7 GΩ on each node for the paths that the plan allows, 219 µVrms from the four nodes by 4kT G; no path holds 56 TΩ at ss_hot or ff_hot.
       A feedback path that also carries DC holds 15.6 GΩ at one fixed gate bias and 26.0 GΩ with a bias that follows the corner.
   * - 2
     - The LNA of step 3 as sized by ``kisa-gmid size`` and drawn in xschem, with the feedback and CMFB sense stacks on VPR from the leakage-tracking generator of the study "VPR generator for the gate-biased feedback stacks", wells on VCM, and the input stacks with wells on VSS.
       The noise bench carries an injector on every junction, channel and well of the pseudo-resistors.
     - 290.9 µVrms on the schematic (``signoff run signoff/lna.toml --only spec``), of which the four junction injectors give about 222 µVrms, the floor by hand within 2%, and the feedback channels about 165 µVrms.
       ss_hot gives 287.2 µVrms.
       After the CMFB's change to one steered unit the same run gives 295.5 µVrms at ff_hot and 288.0 µVrms at ss_hot, and the dr bench 29.1 dB and 30.8 dB.
       With the separate gate biases of DR-20 and DR-21 it gives 261.3 µVrms and 259.8 µVrms, about 1.2 times the floor by hand, and the dr bench 45.8 dB and 45.6 dB.
   * - 3
     - The gain traded for input range, in copies of the final netlist run through the dr bench's method with a first staircase up to 0.84 V peak (document "DR bench, long form and the gain traded for input range").
       Halving Cin leaves the 1% point at the same output swing and raises the noise of the OTA inputs referred through Cseries, so the dynamic range moves by 0.25 dB.
       Raising Cf lowers the gain and lets the input grow to the same output swing.
     - dr_db at ff_hot of 45.8 dB at a gain of 8, 52.4 dB with Cf of 2 units (gain 4), 59.0 dB with 4 units (gain 2) and 65.6 dB with 8 units (gain 1), and 65.6 dB at ss_hot with 8 units.
       The noise at VIN stays at 261 µVrms, and at tt it rises to 12.3, 13.8 and 16.8 µVrms, over the 12 µVrms of the row at every gain under 8.
       The dr row at the hot corners can be met only at a gain that fails the noise row at tt.
       Before the separate gate biases, the same copies gave 29.1, 41.0, 58.0 and 64.8 dB at ff_hot.

LNA schematic
-------------

Step 3 built the sizing, the schematic and the op and noise benches, which cover parts of DR-15 to DR-18.
The figures below come from ``signoff run signoff/lna.toml --only spec`` and from tests/test_benches.py, and the document "LNA benches" holds them all.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - ID
     - State after step 3
   * - DR-15
     - The schematic ties the wells of the feedback and CMFB sense stacks to VCM and those of the input stacks to VSS.
       THD is measured by the thd bench of the next issue, so lna:spec:thd stays open.
   * - DR-16
     - The bias cell is a wide-swing cascode bias, with the NMOS cascode replica on three sink units in triode.
       The sizing report checks every current source against its 98% point with the outputs at VCM plus and minus 0.2 V, and tests/test_sizing.py has cases 1 mV past that margin on each side.
       On the schematic the iq row is met at every corner, from 36.27 nA to 36.53 nA.
       The bias cell has no start-up path, which the plan asks for: IREF is forced from outside, so no branch of the cell can rest at zero current, and the VPR generator has one resting state by the study's sweep.
       The power-up bench of the next issue is the check.
   * - DR-17
     - The sizing budget and the noise bench both sum the four high-impedance nodes.
       At 100 °C the junction injectors give the floor by hand within 2%, but the bench total is about 1.3 times the floor because the feedback channels add about 165 µVrms.
       The plan's comparison of the total with the floor within 20% therefore fails and is kept as a listed miss in tests/test_benches.py.
   * - DR-18
     - reltol is 1e-5 for every bench, the divider taps carry a .nodeset, and ``optran 1 1 1 0 0 0`` turns off the transient operating point, so a failed operating point voids the run.
       The review's case at ss and 27 °C gives VCM at 0.720 V through the op bench's settings, and a case that still falls back without the optran line (ss at 0 °C, reltol 1e-6) fails with it.
       Both are tests.
       The op bench prints VCM, 0.710 V to 0.721 V at the five corners.

The sizing also found that the plan's sink stacks at a gm/ID of 8 cannot be mirrored from the bias cell's current, because a unit at the same density would need 1.2 mm of channel at 2 nA.
The sinks are therefore units of eight 0.42/16 µm devices at a gm/ID of 16 to 20, and their noise is the second largest line of the budget after the input pair.
At tt the schematic meets the noise row with 0.06 µVrms to spare, and over mismatch it does not.

Benches of step 3
-----------------

The loop, cmloop, ac, offset, thd, dr and power-up benches measure every remaining row on the schematic.
The figures below come from ``signoff run signoff/lna.toml --only spec`` at commit 1ecb2ab unless an entry names another run, and the document "LNA benches" holds them all.
Two changes of the design followed from these benches, one steered sink unit per side for the CM loop and separate gate biases for the feedback and the sense stacks, and the entries give the figures before and after.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - ID
     - State after the benches of step 3
   * - DR-5
     - The first schematic steered two of seven sink units per side with no compensation, and the cmloop bench measured 33.8° to 37.5° at the five corners, because the pole of the CMC node near 3.5 kHz lay under the crossing near 4 kHz.
       The sizing now models the loop and steers the most units that leave it 60° by hand, which is one.
       With the CM servo of DR-29 the cmloop bench measures 60.0° to 62.4° at the corners and 60.2° to 63.6° over 30 samples in the run at commit 39ff19d, so cm_pm and cm_pm_mc are met on the schematic.
   * - DR-12
     - The thd bench finds the steady state inside its own deck, by Newton passes on the mean current into every slow node, and the dr bench takes the same state near its 1% point.
       The document "THD bench, short and long forms" compares it with a long transient from the operating point at ss_hot and ff_hot, where the slow nodes settle within a second.
       Under the full tone the stacks rectify the swing, and the output common mode settles 150 mV to 154 mV under VCM at tt and the cold corners, which is UT ln I0(0.2 V / UT) by hand.
   * - DR-15
     - With the wells on VCM, THD at 0.8 Vpp is 0.43% at ss_hot and ff_hot in the run at commit 39ff19d, against 4.07% with the wells on the outputs in the review, and the thd row is met at every corner.
       The first schematic, with one gate bias for both kinds of stack, gave 1.82% and 2.25% (DR-20).
   * - DR-16
     - The power-up bench starts the bias cell from 0 V at every corner.
       Every branch hangs from IREF through mirrors into diode loads, so no branch can rest at zero current while IREF flows, and VBNC and VBPC reach their operating points within 10 ms.

The benches also found these faults.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 25 18 10 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
     - Open row
   * - DR-20
     - The gate-biased feedback stacks rectify the output swing and conduct exponentially at its peaks.
       With one VPR generator of four replicas and four leaking drains, at ss_hot and ff_hot they carried 10.7% and 13.4% of the signal current of Cf at 100 Hz, and their current over the impedance of Cf predicted the output's third harmonic within 0.6%.
       THD was 1.82% and 2.25%, and the dr bench's 1% point fell to 0.21 Vpp and 0.17 Vpp.
     - high
     - The VPR generator has three leaking drains to four replicas, which lowers the stacks' gate drive at every corner, and the sense stacks have a generator of their own (DR-21).
       In the run at commit 39ff19d THD is 0.43% at the hot corners and under 0.004% elsewhere, the noise is 11.59 µVrms at tt and 260 µVrms to 261 µVrms hot, and the 1% point lies at 1.07 Vpp to 1.10 Vpp hot.
       The feedback stacks' DC transfer at tt fell from about 0.28 to 0.16 by the offset bench's hand figure, over the 0.1 that the study asks (DR-19).
       Two drains, tried first in a copy with one generator for both stacks, gave 0.34% at ff_hot, but the operating point at ss_cold did not converge.
     - The thd row at every corner.
     - 3 (benches)
     - none on the schematic
   * - DR-21
     - The CMFB could not pull CMS more than about 7 mV under VCM.
       Below VCM the gate-biased sense elements conduct exponentially less, while the junctions of CMS still leak toward the wells on VCM, so the sense stacks' DC transfer from the outputs collapses.
       The mismatch of the folding sinks, the tail and the error pair asks for CMS from 9.3 mV under to 40.2 mV over VCM, in 30 runs of the op bench with the kit's mismatch section and seeds 1 to 30, and 9 of those runs took the output common mode far under VCM.
       In the sign-off's 30 samples of the first schematic, 7 ran it to 0.14 V to 0.41 V, with 38.9 dB to 48.9 dB of PSRR, no steady state in the thd bench, and 46.4 dB to 47.8 dB or no figure in the dr bench.
     - high
     - The sense stacks take their gates from lna_psbias, a generator of one replica against eight leaking drains, so they conduct more than the feedback stacks and CMS can sit tens of millivolts under VCM.
       Its eight drains move VCM by 8 mV at ss_hot, where a generator of four replicas and 64 drains moved it by 72 mV.
       None of the sign-off's 30 samples collapsed after this fix, but 2 of 100 did, which DR-29 mends.
       Two other fixes were tried in copies of the netlist and not kept.
       An error pair whose CMS device is twice the VCM device set CMS about 23 mV over VCM and left none of the 30 runs collapsed, but it lifted the output common mode to 44 mV to 65 mV over VCM and THD to 6.93% at ff_hot.
       A larger steered share widens the range too but lowers the common-mode margin.
     - The psrr_mc, thd_mc and dr_mc rows.
     - 3 (benches), 5 (extraction)
     - none on the schematic
   * - DR-22
     - A capacitor from CMS to VSS, which raised the common-mode margin to 67.2° to 72.8° with one MIM unit, starts empty at power-up like the sense capacitors.
       The CMFB then brings CMS to VCM with the outputs 0.36 V higher, they run to VDD for tens of milliseconds and drag VCM and VPR up, and only the sense stacks can move the charge back, which took about an hour at 0 °C in the power-up bench.
       The same capacitor to VCM left 54.6° at ss_hot, because it couples CMS into the error pair's other input.
     - high
     - CMS carries no capacitor but the sense capacitors, and the CM loop is compensated by its steered share alone.
     - The power-up row.
     - 3 (sizing and benches)
     - lna:spec:powerup
   * - DR-23
     - At power-up the OTA inputs start at 0 V and charge through the feedback stacks, which takes hours at 0 °C.
       With the CM servo of DR-29, CMS sits at VCM from 1 s, but the outputs stay more than 20 mV under it until 24.3 s at ss_cold, against the row's 1 s, held by the charge that the sense capacitors took at power-up, which only the sense stacks move.
       Runs of the same bench by ``signoff sim`` at the other corners settle in 28.2 s at ff_cold, 79 ms at tt and 28.7 ms at ss_hot, and at ss_cold the OTA inputs still sit at 0.09 V after 1000 s.
       With one generator for both kinds of stack ss_cold took 150.5 s.
     - medium
     - None yet.
       A reset that holds the OTA inputs and CMS at VCM until the bias cell has started would remove it, and step 7 of the plan adds one.
     - The power-up row at ss_cold.
     - 3 (benches)
     - lna:spec:powerup
   * - DR-29
     - Two of 100 mismatch samples lost the DC feedback: the outputs' common mode fell under VCM and a feedback stack saturated.
     - high
     - A common-mode servo keeps the steered sinks at a fixed unit's current.
     - psrr_mc100, thd_mc100
     - 3
     - none
