* Smallest deck that stops on trap (doc/failures.md, dead-zone deck): an unloaded minimum inverter whose
* input falls 0.6 V in 300 ps. Run from a folder holding header.spice (benches/header.py tt) and a
* .spiceinit that loads the OSDI BSIM-CMG; at tt it stops at 1.085 ns with "timestep too small".
.include header.spice
Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0.7 1n 0.7 1.3n 0.1 2n 0.1 2.3n 0.7)
Np out in vdd vdd pmos_lvt l=20n nfin=1
Nn out in 0 0 nmos_lvt l=20n nfin=1
.options method=trap chgtol=1e-17 rshunt=1e12
.control
tran 0.5p 3n 0 200p
rusage tranpoints
.endc
.end
