LNA sizing
==========

``kisa-gmid size`` sizes the whole LNA from the specification and the device tables.
It reads the current and noise limits from signoff/lna.limits.toml, the bridge from kisa_gmid.bridge, the device tables from build/tables and the pseudo-resistor table from build/pseudores.
It writes build/sizing/lna.sizes.json and build/sizing/report.md.
design/lna.sizes.json is the committed copy of the sizes file, which the schematics and layouts read, and the sign-off compares it with the rebuilt one.
The sizes file names its generator and the command that wrote it.

Circuit
-------

The LNA is the folded cascode of the plan with a PMOS input pair.
Current sources and sinks are built from two kinds of unit, each a series stack of the longest tabled device at the least width.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Structure
   * - Sink unit
     - Eight nfet_01v8 of 0.42/16 µm in series, 2 nA at the sink gate voltage.
   * - Source unit
     - Four pfet_01v8 of 0.42/16 µm in series, 2 nA at VBP.
   * - Input pair
     - pfet_01v8 fingers of 4.5 µm in one n-well on the common source, a tail of source units.
   * - Folding sinks
     - Per side, sink units on the IREF gate voltage, one steered unit on the CMFB output and one servo unit on VT.
   * - Cascodes
     - One nfet_01v8 and one pfet_01v8 per side at 2 nA.
   * - CMFB
     - MIM sense capacitors and a pseudo-resistor pair onto a sense node CMS, a PMOS error pair of four fingers a device against VCM on two source units, and a sink-unit diode that drives the steered sinks.
   * - CM servo
     - A PMOS pair that compares the steered sinks' gate voltage CMC with VBN, on a tail of source units in series, into a mirror of sink units, whose output VT charges an nfet gate capacitor to VSS and drives the servo units.
   * - Bias cell
     - IREF of 1 nA into two sink units in series, a source-unit diode for VBP, a cascode replica on triode sink units for VBNC, a source-unit diode chain for VBPC, and the VPR and VPS generators.
   * - VPR generator
     - Four diode-connected pseudo-resistor elements from VCM, held against the leakage of three nfet drain diffusions to VSS, so that the feedback channels follow the junctions over temperature.
   * - VPS generator
     - The same with one element against eight drains, for the gates of the CMFB sense stacks, which take a larger drive than the feedback stacks.
   * - VCM divider
     - Five pfet_01v8 diodes, each in its own n-well, tapped at two fifths of VDD.

The stack depths, the unit current, IREF and the unit counts of the CMFB are drawn structure.
The schematic draws the same structure and reads every width, length and count from the sizes file.

Procedure
---------

The sizing runs in this order.

1. The current budget keeps the output branches, the CMFB, the bias cell and the divider at their drawn currents and gives the input pair what remains of 95% of the current limit, in whole pairs of source units.
   A limit that leaves less than four units for the pair is refused with an error, and no sizes file is written.
2. Cin follows from the gain of 8 from VIN with one unit capacitor of 50 fF for Cf and the bridge's Cs.
3. The PMOS cascode is sized for a gm/ID of 22 S/A at 2 nA and 0.5 µm.
4. The divider diode is the shortest of 0.35 µm to 1 µm at 4.5 µm whose string current stays under 0.25 nA at every corner.
5. The NMOS cascode is the shortest of 0.5 µm, 1 µm and 2 µm and then the narrowest of 1 µm to 64 µm, and the VBNC replica sits on the fewest sink units, that leave the folding sinks and the NMOS cascodes at least 20 mV over their 98% point at every corner, with the outputs at VCM minus 0.2 V.
6. The VBPC chain has the fewest source units that leave the output sources and the PMOS cascodes the same margin, with the outputs at VCM plus 0.2 V.
7. The input pair is the width and length, from 8 to 96 fingers in steps of 8 for the common-centroid layout and 0.35 µm to 1.4 µm, that gives the least total noise at the worst of tt and the cold corners.
   The hot corners do not steer the choice, because their junction floor alone is over the noise row.
8. The CMFB steers the most sink units of each side, of three, two and one, that leave the common-mode loop a phase margin of 60° by hand at every corner.
   For each share the CM servo's capacitor takes the fewest nfet fingers of 4.5/16 µm that put the servo's zero under a fortieth of the common-mode crossover at every corner.

The equations are sympy expressions in kisa_gmid/sizing/equations.py, turned into functions and evaluated against the table lookups.

Device model
------------

Each device is read from the tables at its current density.
A series stack of k devices of length L is taken as one device of length kL.
At equal gate voltage it carries the current that one device of length L carries at k times the density, so its gm and channel thermal noise are 1/k of that device's, its gds 1/k², its flicker current noise 1/k³ and its gate capacitance k times.
The saturation voltage is the VDS at which a device carries 98% of its saturated current, where the saturated current is the straight line through the table's points at 0.9 V and 1.5 V.
The tables hold VSB up to 0.5 V, and the sizing solves every node within that range.

Noise budget
------------

The noise of the OTA's own devices is referred to the differential OTA input through the pair's gm, and to VIN through the noise gain (Cseries + Cf + Cgg) / Cseries.
Cgg is the whole gate capacitance of one pair device, because its source and its n-well are both the common source, which is an AC ground for the differential signal.
The cascodes are left out, because their sources see the high impedance of the sinks and the output sources.
The noise bench nevertheless finds 2.8 µVrms from them at tt, because the pair's own gds lowers the impedance at the folding node.
A trial that added a cascode line to the budget, with the table's gds of the sink units, moved the pair from 24 to 16 fingers, which the noise bench measured at 11.97 µVrms at tt against 11.94 µVrms, so the line was not kept.
The junction floor takes the study's smallest p+ diffusion on each OTA input, referred through Cseries, and the chosen input path on each proof mass, referred through Cs.
The feedback channels are the study's gate-biased two-element path at the bias where its DC transfer is 0.25, which is where a VPR generator of four drains held it.
The drawn generator has three drains and holds the stacks at about 0.16 at tt, so this line of the budget is pessimistic.
That figure includes the path's own junction, which the floor already counts, so the channel line is the difference.

Common-mode loop
----------------

The common-mode loop runs from the outputs through the sense capacitors to CMS, through the error pair into the CMC diode, and back through the steered sinks to both outputs.
The sense capacitors share the output's common-mode swing with the gate of the error device, so CMS moves by 2 Csense / (2 Csense + Cgg) of it.
Half of the error pair's gm turns that into current in the CMC diode, and each steered sink copies it in proportion to its gm against the diode's.
The loop has its pole at the origin on the output capacitance, which is the load, Cf and the part of the sense capacitor that CMS does not follow.
The CMC node is its second pole, the diode's gm over the gate capacitance of the diode and both steered sinks, and the folding node is its third.
The margin by hand is 90° less the phase of those two poles at the crossing, less the lag of the CM servo's zero.
More steered units give the CMFB more range and DC gain, and they raise the crossing and lower the CMC pole together.
The benches measure every row with 1 pF on each output, and a lighter load fails the cm_pm row.

The first schematic steered two units per side, and the cmloop bench measured 33.8° to 37.5° there, because the CMC pole near 3.5 kHz lay below the crossing near 4 kHz.
The hand model gives 28.4° at tt for that circuit, and 61.2° at tt for the drawn one, with one steered unit and the CM servo, where the bench measures 61.5° in the run at commit 39ff19d.
The sizing asks 60° of its estimate, 5° over the row.

A capacitor from CMS to VSS would have bought more margin, and runs of benches/cmloop.sp gave 67.2° to 72.8° at the five corners with one unit of 50 fF.
It fails benches/powerup.sp at ss_cold and ff_cold, because the sense capacitors and that capacitor start empty, so the CMFB first brings CMS rather than the outputs to VCM.
The outputs then sit 0.36 V too high and run to VDD, and only the sense stacks can move the charge back, which takes an hour at 0 °C.
The same capacitor to VCM has no such charge to move, but its coupling into the error pair's VCM input took the margin down to 54.6° at ss_hot.
CMS therefore carries the sense capacitors and the error device's gate only.

Common-mode servo
-----------------

The error pair alone corrects a common-mode current error only by moving CMS off VCM, by that error over the pair's transconductance.
The mismatch of the bias mirrors and the sinks asks tens of millivolts of it, and the feedback and sense stacks cannot follow the outputs that far under VCM (DR-29).
A servo therefore integrates the steered sinks' gate voltage CMC against VBN, the gate voltage of a fixed sink unit, and drives one sink unit a side from its output VT.
It settles where the steered units carry a fixed unit's current and the error pair is balanced, so that CMS sits at VCM within the offset of the error pair and the servo.
Under its zero, gm_servo gm_unit / (2π C_VT gm_steered), the servo's path carries more of the loop than the steered units, where C_VT is the nfet gate capacitor with the gates of both servo units.
The servo senses CMC on the OTA's side of the cmloop bench's break, so that bench measures the loop with both paths in it.
The servo's tail is eight source units in series from VBP, which run at about an eighth of a unit, so that the capacitor stays near 1000 µm² of gate.

Report
------

build/sizing/report.md gives, at every locked corner, the sizes, the current of each branch and the total, the VDS of every current source against its 98% point at the output peaks, the ID, gm/ID, gm, gds and VDS of the input pair, a tail unit, a sink unit, both cascodes, an output source unit, a CMFB pair device, the VBNC replica, a CM servo pair device and a servo unit, the loop crossover, the folding-node pole, the high-pass corner, the common-mode crossover, the CMC node's pole, the CM servo's zero and the common-mode margin by hand, and the noise budget line by line.
Its last section lists every row that a corner cannot meet, with the figure and the cause.

Limits of the prediction
------------------------

The report is a prediction from the tables.
The op and noise benches measure the schematic, and the comparison at one point is in tests/test_benches.py.
The CM servo's zero is compared at tt with a run of the cmloop bench that senses the drain currents of a steered unit and a servo unit, in tests/test_loop.py.
The stack model holds for long devices and leaves out the drain-induced barrier lowering of each device in a stack.
Against ngspice at tt, it reads the gm of a sink unit about 18% high and its gds about 3.3 times low, so the sink line of the budget is pessimistic.
The feedback-channel line rests on the pseudo-resistor study's paths and on the generator's design transfer, not on the generator itself.
