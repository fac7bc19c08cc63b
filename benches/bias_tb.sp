* bias_tb: the bias block from a 1 ns supply ramp (en tied to the supply, as in use): ib_gm, ib_cp, vmid
* and the current of a convention device (nmos_lvt nfin=2) on each line at the end; the settling time of
* each to within 1 % of its final value; vmid loaded by the loop filter with hold on (the Rz-Cz junction,
* ~13 pF, charged through the hold switch), and the settling of that junction; supply power.
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/bias.sp
.include ../blocks/lpf.sp
Vdd vdd 0 pwl(0 0 1n {vdd})
Xb vdd 0 vdd ib_gm ib_cp vmid bias
Xf vctl 0 vmid vdd z lpf                      $ hold high: the filter's junction is tied to vmid
Vmg mg 0 {vdd/2}
Nmg mg ib_gm 0 0 nmos_lvt l=20n nfin=2        $ the convention device on ib_gm, drain at vdd/2
Vmp mp 0 {vdd/2}
Nmp mp ib_cp 0 0 nmos_lvt l=20n nfin=2        $ the convention device on ib_cp
Ngt gt ib_gm 0 0 nmos_lvt l=20n nfin=4        $ the gm cell's tail as a load on ib_gm
Vgt gt 0 0.12
.options method=trap
.control
tran 20p 150n 0 20p
let tlast = time[length(time)-1]
if tlast < 149.9n
  echo "ERROR: the run stopped early"
  echo "bias_failures = 1"
end
meas tran ibg_v find v(ib_gm) at=149n
meas tran ibp_v find v(ib_cp) at=149n
meas tran vmid_v find v(vmid) at=149n
meas tran z_v find v(z) at=149n
meas tran ig find i(vmg) at=149n
meas tran ip find i(vmp) at=149n
meas tran idd_avg avg i(vdd) from=140n to=149n
let ig_ua = -ig*1e6
let ip_ua = -ip*1e6
let pwr_uw = -idd_avg*v(vdd)[length(v(vdd))-1]*1e6
echo "bias_ib_gm_v = $&ibg_v"
echo "bias_ib_cp_v = $&ibp_v"
echo "bias_vmid_v = $&vmid_v"
echo "bias_i_gm_ua = $&ig_ua"
echo "bias_i_cp_ua = $&ip_ua"
echo "bias_power_uw = $&pwr_uw"
* settling: the last time each node is more than 1 % away from its final value
let tt_ = time
foreach nd ib_gm ib_cp vmid z
  let vv = v($nd)
  let vf = vv[length(vv)-2]
  let bad = abs(vv - vf) gt 0.01*abs(vf)
  let k = length(vv) - 1
  dowhile k > 0
    if bad[k] = 1
      break
    end
    let k = k - 1
  end
  let ts_ns = tt_[k]*1e9
  echo "bias_settle_ns_$nd = $&ts_ns"
end
.endc
.end
