* dzd_windows -- the dead-zone detector's two windows at the header's corner (design review R1)
* Two dzd, narrow low (wide window) and narrow high (narrow window), dn low.
*  tdz_*_ps        the delay from up rising to upg rising, both through vdd/2, on a long up pulse;
*  tdz_*_pulse_ps  the shortest up pulse (width at vdd/2, 10 ps edges) of a ladder that gives an upg
*                  reaching vdd/2: ladder widths 2 4 6 8 10 14 18 22 ps (narrow, 2 ps edges) and 120..345 ps in
*                  15 ps steps (wide), so the window lies
*                  between this value less one step and this value. A ladder with no passing pulse,
*                  or whose first pulse passes, prints no figure (an error).
* Then the flags (the narrow chain gets a 38 ps pulse at 10.5 ns, after its ladder: at ss the ladder's
* one passing pulse lies within the flag's gate): aup set by a pulse while clr is high stays set; clr's
* next rising edge clears it; a set that overlaps a clear pulse and outlasts it is kept (R9).
* Run: python3 benches/header.py CORNER > RUN/header.spice, then in RUN: ngspice -b dzd_windows.sp
.include header.spice
.include ../blocks/dzd.sp
.option method=trap
Vdd vdd 0 {vdd}
* long pulse at 0.2 ns for the delay reading, then the ladder from 1.5 ns, one pulse a ns
Vuw upw 0 PWL(0 0 0.2n 0 0.21n {vdd} 1.2n {vdd} 1.21n 0 1.5000n 0 1.5100n {vdd} 1.6200n {vdd} 1.6300n 0 2.5000n 0 2.5100n {vdd} 2.6350n {vdd} 2.6450n 0 3.5000n 0 3.5100n {vdd} 3.6500n {vdd} 3.6600n 0 4.5000n 0 4.5100n {vdd} 4.6650n {vdd} 4.6750n 0 5.5000n 0 5.5100n {vdd} 5.6800n {vdd} 5.6900n 0 6.5000n 0 6.5100n {vdd} 6.6950n {vdd} 6.7050n 0 7.5000n 0 7.5100n {vdd} 7.7100n {vdd} 7.7200n 0 8.5000n 0 8.5100n {vdd} 8.7250n {vdd} 8.7350n 0 9.5000n 0 9.5100n {vdd} 9.7400n {vdd} 9.7500n 0 10.5000n 0 10.5100n {vdd} 10.7550n {vdd} 10.7650n 0 11.5000n 0 11.5100n {vdd} 11.7700n {vdd} 11.7800n 0 12.5000n 0 12.5100n {vdd} 12.7850n {vdd} 12.7950n 0 13.5000n 0 13.5100n {vdd} 13.8000n {vdd} 13.8100n 0 14.5000n 0 14.5100n {vdd} 14.8150n {vdd} 14.8250n 0 15.5000n 0 15.5100n {vdd} 15.8300n {vdd} 15.8400n 0 16.5000n 0 16.5100n {vdd} 16.8450n {vdd} 16.8550n 0 21.3n 0 21.31n {vdd} 21.8n {vdd} 21.81n 0)
Vun upn 0 PWL(0 0 0.2n 0 0.21n {vdd} 1.2n {vdd} 1.21n 0 1.5000n 0 1.5020n {vdd} 1.5020n {vdd} 1.5040n 0 2.5000n 0 2.5020n {vdd} 2.5040n {vdd} 2.5060n 0 3.5000n 0 3.5020n {vdd} 3.5060n {vdd} 3.5080n 0 4.5000n 0 4.5020n {vdd} 4.5080n {vdd} 4.5100n 0 5.5000n 0 5.5020n {vdd} 5.5100n {vdd} 5.5120n 0 6.5000n 0 6.5020n {vdd} 6.5140n {vdd} 6.5160n 0 7.5000n 0 7.5020n {vdd} 7.5180n {vdd} 7.5200n 0 8.5000n 0 8.5020n {vdd} 8.5220n {vdd} 8.5240n 0 10.5n 0 10.502n {vdd} 10.540n {vdd} 10.542n 0 21.3n 0 21.31n {vdd} 21.8n {vdd} 21.81n 0)
Xw vdd 0 upw 0 0 clr upgw dngw aupw adnw dzd
Xn vdd 0 upn 0 vdd clr upgn dngn aupn adnn dzd
* each upg drives a pump switch, about 0.5 fF
Cw upgw 0 0.5f
Cn upgn 0 0.5f
* clr: high from 0.1 ns to 0.15 ns (clears the power-up state), high again from 1.3 ns to 20 ns;
* the ladder's pulses arrive while it is high; it rises again at 20.5 ns, and at 21.5 ns within a
* 500 ps up pulse from 21.3 ns (the wide window's upg rises in the clear pulse, the narrow one's before).
Vclr clr 0 PWL(0 0 0.1n 0 0.11n {vdd} 0.15n {vdd} 0.16n 0 1.3n 0 1.31n {vdd} 20n {vdd} 20.01n 0 20.5n 0 20.51n {vdd}
+ 21n {vdd} 21.01n 0 21.5n 0 21.51n {vdd})
.control
set noaskquit
tran 1p 22.2n 0 1p
meas tran tu when v(upw)=0.35 rise=1
meas tran tw when v(upgw)=0.35 rise=1
meas tran tn when v(upgn)=0.35 rise=1
let tdz_wide_ps = 1e12*(tw-tu)
let tdz_narrow_ps = 1e12*(tn-tu)
echo "tdz_wide_ps = $&tdz_wide_ps"
echo "tdz_narrow_ps = $&tdz_narrow_ps"
let tdz_wide_w = 0
let tdz_wide_first = 0
meas tran tdz_wide15 max v(upgw) from=16.450n to=17.450n
if tdz_wide15 gt 0.35
  let tdz_wide_w = 345
end
meas tran tdz_wide14 max v(upgw) from=15.450n to=16.450n
if tdz_wide14 gt 0.35
  let tdz_wide_w = 330
end
meas tran tdz_wide13 max v(upgw) from=14.450n to=15.450n
if tdz_wide13 gt 0.35
  let tdz_wide_w = 315
end
meas tran tdz_wide12 max v(upgw) from=13.450n to=14.450n
if tdz_wide12 gt 0.35
  let tdz_wide_w = 300
end
meas tran tdz_wide11 max v(upgw) from=12.450n to=13.450n
if tdz_wide11 gt 0.35
  let tdz_wide_w = 285
end
meas tran tdz_wide10 max v(upgw) from=11.450n to=12.450n
if tdz_wide10 gt 0.35
  let tdz_wide_w = 270
end
meas tran tdz_wide9 max v(upgw) from=10.450n to=11.450n
if tdz_wide9 gt 0.35
  let tdz_wide_w = 255
end
meas tran tdz_wide8 max v(upgw) from=9.450n to=10.450n
if tdz_wide8 gt 0.35
  let tdz_wide_w = 240
end
meas tran tdz_wide7 max v(upgw) from=8.450n to=9.450n
if tdz_wide7 gt 0.35
  let tdz_wide_w = 225
end
meas tran tdz_wide6 max v(upgw) from=7.450n to=8.450n
if tdz_wide6 gt 0.35
  let tdz_wide_w = 210
end
meas tran tdz_wide5 max v(upgw) from=6.450n to=7.450n
if tdz_wide5 gt 0.35
  let tdz_wide_w = 195
end
meas tran tdz_wide4 max v(upgw) from=5.450n to=6.450n
if tdz_wide4 gt 0.35
  let tdz_wide_w = 180
end
meas tran tdz_wide3 max v(upgw) from=4.450n to=5.450n
if tdz_wide3 gt 0.35
  let tdz_wide_w = 165
end
meas tran tdz_wide2 max v(upgw) from=3.450n to=4.450n
if tdz_wide2 gt 0.35
  let tdz_wide_w = 150
end
meas tran tdz_wide1 max v(upgw) from=2.450n to=3.450n
if tdz_wide1 gt 0.35
  let tdz_wide_w = 135
end
meas tran tdz_wide0 max v(upgw) from=1.450n to=2.450n
if tdz_wide0 gt 0.35
  let tdz_wide_w = 120
  let tdz_wide_first = 1
end
if (tdz_wide_w gt 0) and (tdz_wide_first eq 0)
  echo "tdz_wide_pulse_ps = $&tdz_wide_w"
else
  echo "tdz_wide: ladder did not bracket the window"
end
let tdz_narrow_w = 0
let tdz_narrow_first = 0
meas tran tdz_narrow7 max v(upgn) from=8.450n to=9.450n
if tdz_narrow7 gt 0.35
  let tdz_narrow_w = 22
end
meas tran tdz_narrow6 max v(upgn) from=7.450n to=8.450n
if tdz_narrow6 gt 0.35
  let tdz_narrow_w = 18
end
meas tran tdz_narrow5 max v(upgn) from=6.450n to=7.450n
if tdz_narrow5 gt 0.35
  let tdz_narrow_w = 14
end
meas tran tdz_narrow4 max v(upgn) from=5.450n to=6.450n
if tdz_narrow4 gt 0.35
  let tdz_narrow_w = 10
end
meas tran tdz_narrow3 max v(upgn) from=4.450n to=5.450n
if tdz_narrow3 gt 0.35
  let tdz_narrow_w = 8
end
meas tran tdz_narrow2 max v(upgn) from=3.450n to=4.450n
if tdz_narrow2 gt 0.35
  let tdz_narrow_w = 6
end
meas tran tdz_narrow1 max v(upgn) from=2.450n to=3.450n
if tdz_narrow1 gt 0.35
  let tdz_narrow_w = 4
end
meas tran tdz_narrow0 max v(upgn) from=1.450n to=2.450n
if tdz_narrow0 gt 0.35
  let tdz_narrow_w = 2
  let tdz_narrow_first = 1
end
if (tdz_narrow_w gt 0) and (tdz_narrow_first eq 0)
  echo "tdz_narrow_pulse_ps = $&tdz_narrow_w"
else
  echo "tdz_narrow: ladder did not bracket the window"
end
* flags: both ladders set aup while clr was high (1.31-20 ns); read at 19.9 ns, and after the
* clear edge at 20.5 ns, read at 20.9 ns
meas tran fw1 find v(aupw) at=19.9n
meas tran fw2 find v(aupw) at=20.9n
meas tran fn1 find v(aupn) at=19.9n
meas tran fn2 find v(aupn) at=20.9n
meas tran fw0 find v(aupw) at=1.25n
let dzd_flag_kept_during_clr = (fw1 gt 0.5*v(vdd)[0]) and (fn1 gt 0.5*v(vdd)[0])
let dzd_flag_cleared_at_edge = (fw2 lt 0.5*v(vdd)[0]) and (fn2 lt 0.5*v(vdd)[0])
echo "dzd_flag_kept_during_clr = $&dzd_flag_kept_during_clr"
echo "dzd_flag_cleared_at_edge = $&dzd_flag_cleared_at_edge"
* review R9: a set that overlaps the clear pulse and outlasts it is kept; read at 22.1 ns
meas tran fw3 find v(aupw) at=22.1n
meas tran fn3 find v(aupn) at=22.1n
meas tran fw4 find v(aupw) at=21.45n
let dzd_flag_set_over_clear = (fw3 gt 0.5*v(vdd)[0]) and (fn3 gt 0.5*v(vdd)[0]) and (fw4 lt 0.5*v(vdd)[0])
echo "dzd_flag_set_over_clear = $&dzd_flag_set_over_clear"
.endc
.end
