* detector_tb: the detector's charge per reference cycle against the ring's phase at the hold edge, and
* its gain K_d/f_ref in C per VCO radian at the falling zero, at pulse code pw = 4 (the nominal code).
* The deck body is detector_kd_core.sp. Run from a folder holding header.spice
* (benches/header.py CORNER > header.spice) and .spiceinit. About 11 transients of ~18 s at tt (3.3 min).
.include header.spice
.param pwc=4
.include detector_kd_core.sp
