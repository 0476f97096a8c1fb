capacitive bridge of the accelerometer with VB stepped on, open and with a load across the proof masses
.option abstol=1e-15 gmin=1e-18 reltol=1e-5

.param rest=100f
.param delta=0.894f
.param parasitic=0.3p
.param bias=23.3
.param load=1p

* The proof masses float in DC. r_hold gives the operating point a path to
* ground, and its 500 s time constant with Cs is 5e10 times the 10 ns run, so
* each proof mass keeps the zero charge it had before VB came on and settles
* at the exact capacitive-divider voltage.
.subckt proof_mass mass top bottom delta=0
c_top mass top {rest+delta}
c_bottom mass bottom {rest-delta}
c_parasitic mass 0 {parasitic}
r_hold mass 0 1e15
.ends proof_mass

v_top el1 0 pwl(0 0 1n {bias})
v_bottom el2 0 pwl(0 0 1n {-bias})

* open circuit
x_mass1 pm1 el1 el2 proof_mass delta={delta}
x_mass2 pm2 el1 el2 proof_mass delta={-delta}

* loaded
x_loaded1 lm1 el1 el2 proof_mass delta={delta}
x_loaded2 lm2 el1 el2 proof_mass delta={-delta}
c_load lm1 lm2 {load}

.control
set num_threads=1
tran 0.1n 10n 0 0.1n
meas tran pm1_end find v(pm1) at=10n
meas tran pm2_end find v(pm2) at=10n
meas tran lm1_end find v(lm1) at=10n
meas tran lm2_end find v(lm2) at=10n
let vin_open = pm1_end - pm2_end
let vin_load = lm1_end - lm2_end
echo "vpm = $&pm1_end"
echo "vin = $&vin_open"
echo "vin_loaded = $&vin_load"
.endc
.end
