* detector_tb_pw3: as detector_tb.sp at pulse code pw = 3.
* The deck body is detector_kd_core.sp. Run from a folder holding header.spice
* (benches/header.py CORNER > header.spice) and .spiceinit. About 11 transients of ~18 s at tt (3.3 min).
.include header.spice
.param pwc=3
.include detector_kd_core.sp
