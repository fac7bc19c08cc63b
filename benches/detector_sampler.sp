* detector_sampler: the sampler alone, driven by an ideal differential 5 GHz sine on p and n over the
* ring's tap swing (0.37 vdd to 0.985 vdd) and a 250 MHz ref: supply power over one reference cycle, and
* the held sp, sn 20 ps and 100 ps after the hold edge at the phase of the detector's zero at typical
* (ph = 71 degrees, detector_tb_pw3.sp), loaded by the gm cell's input pair (two slvt nfin=8 gates, their
* sources on a 0.1 V tail).
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/sampler.sp
.param ph=71
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 0.995n 10p 10p 1.99n 4n)   $ 50 % at 1.0 ns (hold edge), falls at 3.0 ns
.param vm={0.6775*vdd} va={0.3075*vdd}             $ the ring's tap swing, 0.37 vdd to 0.985 vdd
Bp p 0 v = {vm} + {va}*sin(2*pi*5e9*time + {ph}*pi/180)
Bn n 0 v = {vm} - {va}*sin(2*pi*5e9*time + {ph}*pi/180)
Xs vdd 0 ref p n sp sn sampler
Vt tl 0 0.1
N1 dl sp tl 0 nmos_slvt l=20n nfin=8          $ the gm cell's input pair as the load on sp, sn
N2 dl sn tl 0 nmos_slvt l=20n nfin=8
Vdl dl 0 0.34
.options method=trap
.control
tran 1p 4.9n 0 1p
let tlast = time[length(time)-1]
if tlast < 4.899n
  echo "ERROR: the run stopped early"
  echo "sampler_failures = 1"
end
meas tran idd avg i(vdd) from=0.9n to=4.9n
meas tran sp20 find v(sp) at=1.02n
meas tran sn20 find v(sn) at=1.02n
meas tran sp100 find v(sp) at=1.1n
meas tran sn100 find v(sn) at=1.1n
let pw_uw = -idd*@vdd[dc]*1e6
let d20 = (sp20 - sn20)*1e3
let d100 = (sp100 - sn100)*1e3
let cm20 = (sp20 + sn20)/2
echo "sampler_power_uw = $&pw_uw"
echo "sampler_held_cm_v = $&cm20"
echo "sampler_held_diff_mv_20ps = $&d20"
echo "sampler_held_diff_mv_100ps = $&d100"
.endc
.end
