Device tables
=============

The device tables hold what the sizing step needs of nfet_01v8 and pfet_01v8 as the kit's BSIM4 models give it, at every corner of the specification and at tt at the temperatures of the cold and hot corners.
The sizing reads them through one lookup function and never runs a simulator itself.

Design
------

Each table is one ngspice run of one device at one corner.
The run places one finger of every length side by side on shared terminals, so that one operating point serves all lengths, and reads each device's own values and noise contributions at every point of the grid.
Every finger is drawn with the junctions that a lone laid-out finger has, with the outer diffusion of the mos_array primitive on both sides, because the junctions set the behaviour of a device that is off.

.. list-table:: Grid
   :header-rows: 1
   :widths: 20 50 30

   * - Axis
     - Values
     - Unit
   * - Width
     - 4.5, the finger of the input pair
     - µm
   * - Junctions
     - AD = AS = 0.29 W, PD = PS = 2 (W + 0.29)
     - µm², µm
   * - L
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8, 11, 16
     - µm
   * - \|VGS\|
     - 0 to 1.8 in steps of 0.02
     - V
   * - \|VDS\|
     - 0.05, 0.1, 0.2, 0.4, 0.9, 1.5
     - V
   * - \|VSB\|
     - 0, 0.25, 0.5
     - V
   * - Noise frequency
     - 2, 20, 200
     - Hz

.. list-table:: Corners
   :header-rows: 1
   :widths: 30 30 40

   * - Table corner
     - Process
     - Temperature (°C)
   * - tt
     - tt
     - 27
   * - ss_cold
     - ss
     - 0
   * - ss_hot
     - ss
     - 100
   * - ff_cold
     - ff
     - 0
   * - ff_hot
     - ff
     - 100
   * - tt_cold
     - tt
     - 0
   * - tt_hot
     - tt
     - 100

The first five are read from the locked limits file, so a corner added there is swept without a change to the code.
Every run uses the operating-point and noise settings of the plan, abstol 1e-17 A, gmin 1e-18 S and reltol 1e-4.

Quantities
----------

All voltages and currents are magnitudes in the sense of the device, so a pfet table reads like an nfet table.
Currents, conductances, capacitances and noise densities belong to one finger of the table width.

.. list-table::
   :header-rows: 1
   :widths: 25 55 20

   * - Name
     - Meaning
     - Unit
   * - id
     - drain current
     - A
   * - gm, gds, gmb
     - transconductance, output conductance, body transconductance
     - S
   * - cgg
     - gate capacitance, with the overlap capacitances
     - F
   * - cgs, cgd
     - -dQg/dVs and -dQg/dVd with their overlaps, positive for a normal device
     - F
   * - cdd
     - drain capacitance, with the gate-drain overlap and the drain junction
     - F
   * - vth, vdsat
     - threshold and saturation voltage
     - V
   * - thermal_2hz, thermal_20hz, thermal_200hz
     - channel thermal noise of the drain current
     - A²/Hz
   * - flicker_2hz, flicker_20hz, flicker_200hz
     - flicker noise of the drain current
     - A²/Hz
   * - gm_id, gm_gds, ft, id_w
     - gm/ID, gm/gds, gm/(2π cgg) and ID/W, derived
     - S/A, 1, Hz, A/µm
   * - flicker_exponent
     - slope of the flicker density between 2 Hz and 200 Hz, derived
     - 1

BSIM4 reports its capacitances without the overlap capacitances, which the instance gives apart and bias-dependent, so the sweep adds them.
Without them the gate capacitance of a 4.5 µm finger reads 2.2 fF low for nfet_01v8 and 0.6 fF low for pfet_01v8.
The noise densities come from ngspice's own contributions of each device, the channel term and the flicker term, so the flicker slope of the models is kept.
At tt and \|VDS\| = 0.4 V the nfet_01v8 flicker density falls as 1/f^0.84 at L = 4 µm and gm/ID 8 S/A, and the pfet_01v8 density as 1/f at L = 0.5 µm and gm/ID 20 S/A, read with the lookup below.

Building the tables
-------------------

``make tables`` or ``kisa-gmid tables`` sweeps both devices at all seven corners, one ngspice run on one thread per worker and one run folder per run, and writes build/tables/DEVICE_CORNER.npz.
It prints a line as each run ends and then writes eight plots to build/plots, gm/ID against ID/W and gm/gds, fT and the flicker density at 20 Hz against gm/ID, one curve per length, at tt with \|VDS\| = 0.4 V and \|VSB\| = 0.

``--jobs`` defaults to the cores that the process may use.
The full set took 170 s with two workers held to two of this machine's eight cores by ``taskset -c 6,7``, while other simulations ran on the remaining cores.
Each run takes about 25 s, of which about 4 s load the kit's models.

A sweep fails as a whole when any point fails.
Every point must print its noise analysis, every value must be present once and finite, and the log must hold no error and no sign of ngspice's fallback to a transient operating point, which reports success after gmin and source stepping have failed.
No table is written for a run that fails, and the lookup never interpolates across a missing point.

Lookup
------

``kisa_gmid.tables.lookup(device, quantity, *, corner, L, gm_id=None, vgs=None, vds, vsb=0.0)`` returns one quantity at one bias, given by exactly one of vgs and gm_id.
It interpolates between the grid points and never extrapolates.
A request outside the table, an unknown device, corner or quantity, and a missing or garbled table file each raise ``TableError`` with the reason and, for names, the list of what exists.

Length is interpolated in its logarithm.
Current, the conductances and the noise densities are interpolated in their logarithm along every axis, because they move exponentially with VGS in weak inversion, and the other quantities linearly.

A gm/ID request is answered on the branch above the gm/ID peak.
Below the peak, leakage makes gm/ID fall again and a value there would have two biases.
Above it, the pfet_01v8 models show a second hump between about 1e-9 and 1e-6 A/µm, where a gm/ID near 17 S/A has up to three biases, and the lookup takes the lowest, the first crossing going up from the peak.

Peak gm/ID at \|VDS\| = 0.4 V and \|VSB\| = 0, read from the tables of one ``make tables`` run:

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Corner
     - nfet, L = 0.5 µm
     - nfet, L = 4 µm
     - pfet, L = 0.5 µm
     - pfet, L = 4 µm
   * - tt
     - 27.0
     - 27.1
     - 30.6
     - 30.8
   * - ss_cold, ff_cold, tt_cold
     - 29.6 to 29.7
     - 29.8
     - 33.6
     - 33.9
   * - ss_hot, ff_hot, tt_hot
     - 21.6 to 21.7
     - 21.8
     - 24.6
     - 24.8

The plan's gm/ID of 25 S/A for the input pair cannot be reached at 100 °C, where the weak-inversion limit of the pfet is about 24.7 S/A.
The sizing must ask for less there or take the weak-inversion limit as its figure.

Checks against a second source
------------------------------

``python3 -m pytest tests/test_tables_second_source.py`` holds the tables against one ngspice run at each of tt, ss_cold and ff_hot, in which every check has its own device and sources, and against hand calculations and the kit's corner steps.
``make tables-check`` runs the same file on the tables already built, and a planted fault that reads every flicker density one length too far must make it fail.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - Figure
     - Second source
     - Result
   * - gm/ID in weak inversion, L = 1 µm, \|VDS\| = 0.4 V
     - 1/(n UT), with n from the table's own current over its 20 mV steps
     - gm/ID n UT within 0.05% of 1 for both devices at all seven corners, with n from 1.44 to 1.45 for nfet_01v8 and 1.31 to 1.32 for pfet_01v8
   * - fT, L = 0.5 µm, \|VDS\| = 0.9 V
     - the frequency where the drain current of an AC run falls to the gate current
     - table over AC run 0.938 for nfet_01v8 and 0.944 to 0.945 for pfet_01v8 at the three corners, against 15%
   * - cgg at the same bias
     - the gate current of the AC run at 1 MHz
     - within 0.7% at the three corners, against 3%
   * - flicker and thermal density at 2, 20 and 200 Hz, L = 1 µm, \|VDS\| = 0.4 V
     - a noise run of the one device
     - within 1e-4 at the three corners, against 5%; the neighbouring lengths read 0.27 to 3.7 times the run and the other device orders of magnitude apart
   * - thermal density at 200 MHz
     - the total noise of the same run, where the flicker noise has fallen to 2% of it
     - within 1.7%, against 5%
   * - gds, L = 0.5 µm, \|VDS\| = 0.9 V, the bias of the fT check
     - the slope of the drain current in a DC sweep of the drain, 5 mV each side
     - table over sweep 1.004 to 1.010 at the three corners, against 2%
   * - gmb at \|VSB\| = 0.25 V, same L, \|VGS\| and \|VDS\|
     - the slope of the drain current in a DC sweep of the body, 5 mV each side, and the drain current of the operating point
     - table over sweep 1.002 to 1.008, against 2%, and ID within 1e-4, while the slope with the body forward by 0.25 V reads 1.8 to 4.5 times the table
   * - cgd, L = 0.5 µm, \|VDS\| = 0.2 V, \|VGS\| = 1.0 V for nfet_01v8 and 1.4 V for pfet_01v8
     - the gate current of an AC run at 1 MHz with the drain driven and the gate and source at AC ground
     - table over AC run 0.990 to 0.995, against 3%, while the table's cgs reads 1.9 to 3.1 times the run
   * - cgs at the same bias
     - the gate current of an AC run at 1 MHz with the source driven and the bulk held apart
     - table over AC run 1.006 to 1.008, against 3%
   * - cdd at the same bias
     - the drain current of the run with the drain driven
     - table over AC run 1.002 to 1.010, against 3%
   * - vth, L = 1 µm, \|VDS\| = 0.05 V
     - the \|VGS\| at which the drain current of a DC gate sweep reaches 100 nA W/L
     - vth 1 mV to 40 mV above the crossing at the three corners, against 50 mV
   * - rise of vth from \|VSB\| = 0 to 0.5 V at the same bias
     - the shift of that crossing
     - a rise of 111 mV to 124 mV, table over sweeps 0.97 to 1.06, against 10%
   * - vth of ss above that of ff at 0 °C and at 100 °C, L = 4 µm, read from the tables alone
     - the vth0 step of the kit's corner files times the geometry factor of the delvto line of each subcircuit, 30.9 mV for nfet_01v8 and 20.8 mV for pfet_01v8
     - table over step 0.976 to 1.002, against 5%
   * - vdsat in weak inversion, L = 1 µm, \|VDS\| = 0.4 V, \|VGS\| = 0.3 V for nfet_01v8 and 0.5 V for pfet_01v8, read from the tables alone
     - 2 UT/Abulk, the BSIM4 limit as the gate drive vanishes, with Abulk between 1 and 1.6
     - 1.53 to 1.54 UT for nfet_01v8 and 1.69 to 1.70 UT for pfet_01v8 at all seven corners, against 1.25 to 2 UT
   * - vdsat in strong inversion, L = 4 µm, \|VDS\| = 0.4 V, \|VGS\| = 0.86 V for nfet_01v8 and 1.3 V for pfet_01v8
     - 2 ID/gds0 of the square law, with ID from the operating point and gds0 from a DC sweep of the drain 1 mV each side of the source
     - table over 2 ID/gds0 0.933 to 0.975, against 10%, while vth at that bias reads 1.2 to 5.1 times it

The fT of the table, gm/(2π cgg), reads about 6% below the AC run at the three corners, inside the 15% of the check, and the cause of that offset was not traced.
The table figures were read with the lookup from the tables of a ``make tables`` run after the overlap capacitances were added, and the second-source runs were made by the test's own deck.
