* lna_cap_array capacitance from the current at 1 kHz
.lib @LIB@ tt
.include @NETLIST@
X1 inp inn gp gn outp outn vss lna_cap_array
VINP inp 0 dc 0 ac 1
VGP gp 0 dc 0
VINN inn 0 dc 0
VGN gn 0 dc 0
VOUTP outp 0 dc 0
VOUTN outn 0 dc 0
VVSS vss 0 dc 0
.options abstol=1e-17 gmin=1e-15
.control
set num_threads=1
ac lin 1 1k 1k
let input_gp = mag(i(vgp)) / (2 * pi * 1e3)
print input_gp
alter @vinp[acmag] = 0
alter @voutn[acmag] = 1
ac lin 1 1k 1k
let feedback_gp = mag(i(vgp)) / (2 * pi * 1e3)
print feedback_gp
.endc
.end
