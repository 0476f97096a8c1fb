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
The divider taps carry a .nodeset at k/5 of VDD, and GP, GN, OUTP and OUTN at 0.4 VDD.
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

Figures
-------

These are the figures of ``signoff run signoff/lna.toml --only spec`` on the schematic sized by design/lna.sizes.json.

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
     - 36.45
     - 36.32
     - 36.27
     - 36.45
     - 36.53
   * - vn_uvrms
     - 11.94
     - 9.28
     - 287.2
     - 9.33
     - 290.9

Over 30 mismatch samples at tt, iq_na stays at or below 38.15 nA and vn_uvrms lies between 11.2 µVrms and 13.3 µVrms, with 21 samples over the 12 µVrms row.
The flicker corner lies between 34.4 Hz (ff_hot) and 58.6 Hz (ss_cold), against the 20 Hz of its stretch row.

A run of benches/noise.sp at tt, read by ``python3 benches/noise_post.py --breakdown noise_band.raw``, splits the noise as follows, in µVrms referred to VIN: input pair 7.40, folding sinks 5.32, cascodes 2.82, output sources and tail 1.89, junction injectors 5.43 and channel injectors 4.32.
At 100 °C the four junction injectors on GP, GN, INP and INN give the hand floor of 4kT G referred through Cseries and Cs within 2%, about 220 µVrms, and the feedback channels add about 165 µVrms.
The bench total is therefore about 1.3 times the floor by hand, so the plan's comparison of the 100 °C figure with the floor within 20% does not hold, and tests/test_benches.py keeps that case as a listed miss.
