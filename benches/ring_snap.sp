* ring_snap: the ring at the loop's operating point (band and vctl from ring_op.spice), taps loaded by the
* tap-loading rule, from rest to a settled state. Its last point is the snapshot that ring_isf.sp starts
* from; benches/ringnoise.py checks that the period has settled over the last two 4 ns windows.
* Run from a folder holding header.spice, cells.spice, ring_op.spice and ring_len.spice (the run's .tran),
* written by benches/ringnoise.py.
.include header.spice
.include cells.spice
.include ring_op.spice
.include tapload.sp
Vdd vdd 0 {vdd}
Vc vctl 0 {vctl}
Vb0 b0 0 {bb0*vdd}
Vb1 b1 0 {bb1*vdd}
Vb2 b2 0 {bb2*vdd}
Vb3 b3 0 {bb3*vdd}
Xring vdd 0 vctl b0 b1 b2 b3 p1 n1 p2 n2 p3 n3 ring
Xl_p1 vdd 0 p1 y_p1 tapload
Xl_n1 vdd 0 n1 y_n1 tapload
Xl_p2 vdd 0 p2 y_p2 tapload
Xl_n2 vdd 0 n2 y_n2 tapload
Xl_p3 vdd 0 p3 y_p3 tapload
Xl_n3 vdd 0 n3 y_n3 tapload
Bd d 0 V = v(p1) - v(n1)
* start: taps held in a legal state while the operating point is solved
.ic v(p1)=0 v(n1)={vdd} v(p2)={vdd} v(n2)=0 v(p3)=0 v(n3)={vdd}
.options method=trap chgtol=1e-17 rshunt=1e12
* The run: .tran 4p T 0 4p (about 50 points a cycle), T = 12 ns first, longer while the ring still drifts
* (the off band plates' far nodes and the tail node settle with about 1 ns). T is written as a plain
* number: as a parameter ({tsnap}) the same 12 ns moved the waveforms by 0.25 nV.
.include ring_len.spice
.end
