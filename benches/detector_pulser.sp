* detector_pulser: pulse width of the pulser for each code pw = 0..7, its delay after ref's rising edge,
* the ratio of adjacent codes, the code steps against their mean (pw_step_dev_pct, the largest departure),
* code 0 in mean steps (pw_w0_steps, 2 by design), steps that are not positive (pw_nonmonotonic), no pulse
* at ref's falling edge or with en low.
* Run from a folder holding header.spice (benches/header.py CORNER > header.spice) and .spiceinit.
.include header.spice
.include ../blocks/pulser.sp
.param vdd_=vdd
Vdd vdd 0 {vdd}
Vref ref 0 pulse(0 {vdd} 100p 10p 10p 490p 4n)   $ rising (hold) edge at 0.1 ns, falling edge at 0.6 ns
Ven en 0 {vdd}
Vpw0 pw0 0 0
Vpw1 pw1 0 0
Vpw2 pw2 0 0
Xp vdd 0 ref en pw0 pw1 pw2 pul pulser
Cl pul 0 2f                                 $ the gm cell's steering gates and inverter
.options method=trap
.control
let vddv = @vdd[dc]
let w = vector(8)
let dl = vector(8)
let k = 0
let nbad = 0
let nfail = 0
dowhile k < 8
  let b0 = k - 2*floor(k/2)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b2 = floor(k/4)
  let v0 = b0*vddv
  let v1 = b1*vddv
  let v2 = b2*vddv
  alter vpw0 dc = $&v0
  alter vpw1 dc = $&v1
  alter vpw2 dc = $&v2
  tran 0.5p 0.9n 0 1p
  let tlast = time[length(time)-1]
  if tlast < 0.899n
    let nfail = nfail + 1
  end
  let vdh = 0.5*v(vdd)[0]
  let tr = 0
  let tf = 0
  meas tran tr when v(pul)=$&vdh rise=1
  meas tran tf when v(pul)=$&vdh fall=1
  meas tran tref when v(ref)=$&vdh rise=1
  meas tran pmax2 max v(pul) from=0.6n to=0.9n
  if tr > 0 and tf > tr
    let w[k] = (tf - tr)*1e12
  else
    let w[k] = 0
    echo "ERROR: no pulse crossing at code $&k"
    let nfail = nfail + 1
  end
  let dl[k] = (tr - tref)*1e12
  let wk = w[k]
  let dk = dl[k]
  echo "pw_width_ps_$&k = $&wk"
  echo "pw_delay_ps_$&k = $&dk"
  if pmax2 > vdh
    let nbad = nbad + 1
  end
  let k = k + 1
end
let k = 1
dowhile k < 8
  let r = w[k]/w[k-1]
  echo "pw_ratio_$&k = $&r"
  let k = k + 1
end
let wmean = (w[7] - w[0])/7
let smin = 1e9
let smax = -1e9
let nmono = 0
let k = 1
dowhile k < 8
  let st = w[k] - w[k-1]
  if st < smin
    let smin = st
  end
  if st > smax
    let smax = st
  end
  if st <= 0
    let nmono = nmono + 1
  end
  let k = k + 1
end
let sdev = 100*max(abs(smax/wmean - 1), abs(smin/wmean - 1))
let w0s = w[0]/wmean
echo "pw_step_mean_ps = $&wmean"
echo "pw_step_min_ps = $&smin"
echo "pw_step_max_ps = $&smax"
echo "pw_step_dev_pct = $&sdev"
echo "pw_w0_steps = $&w0s"
echo "pw_nonmonotonic = $&nmono"
echo "falling_edge_pulses = $&nbad"
echo "pulser_failures = $&nfail"
alter ven dc = 0
alter vpw0 dc = $&vddv
alter vpw1 dc = $&vddv
tran 0.5p 0.9n 0 1p
meas tran pmax_en0 max v(pul)
echo "pul_max_en_low_v = $&pmax_en0"
.endc
.end
