* tapload: the tap-loading rule's inverter (conventions), also the benches' reference driver stage.
.subckt tapload vdd vss a y
Np y a vdd vdd pmos_slvt l=20n nfin=3   $ the rule's device: every ring tap sees this gate
Nn y a vss vss nmos_rvt l=20n nfin=1   $ the rule's device
Cw_y y vss {cwire}
.ends tapload
