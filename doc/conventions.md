# Design conventions

The rules every circuit, bench and script of blusampler keeps. The specification and the architecture
(their sections named below) set the limits; this page sets the house style that makes blocks fit together.

## Circuits (blocks/, behav/)
- One leaf block a file: `blocks/NAME.sp` holds `.subckt NAME <ports exactly as architecture §3>`.
  `behav/NAME.sp` holds a behavioural subcircuit with the same name and ports (used only while closing the
  loop; a deck includes either the `behav/` or the `blocks/` version of a block, never both).
- Devices: ASAP7 BSIM-CMG through OSDI, names starting with N: `Nm1 d g s b nmos_lvt l=20n nfin=2`
  (rvt, lvt, slvt; pmos_*). Bulk of nmos to vss, of pmos to vdd. A short comment beside each device gives the
  reason for its size.
- Every resistor is written `{Rvalue*rscale}` and every capacitor `{Cvalue*cscale}`: the corner sets rscale
  and cscale (±15 %).
- Every local net carries `{cwire}` to vss: one line `Cw_<net> <net> vss {cwire}` for each internal net and
  each output port that the block drives (input ports get theirs from the block that drives them).
- Parameters come from the header that signoff writes (or a bench's own header when run by hand):
  `vdd rscale cscale cwire sigvt`. A block never sets them.
- Ring taps p1 n1 p2 n2 p3 n3 are loaded alike: each tap drives exactly one inverter of
  `pmos_slvt nfin=3` over `nmos_rvt nfin=1` (l=20n), which switches near the ring's 0.47 V crossing: the
  sampler's isolation inverters on p1/n1, the divider's input inverters on p2/n2 (in divider.sp), the
  output buffer's input on p3/n3. benches/tapload.sp holds the same inverter for the benches.
- Logic levels: 0 and vdd. Bias lines ib_gm and ib_cp are NMOS gate voltages: a `nmos_lvt l=20n nfin=2`
  whose gate sits at ib and whose source is at vss carries 10 uA at about half vdd on its drain at typical
  (the bias block's reference device is a diode of the same size carrying the same current).
- Levels above, never listed as cells: `blocks/detector.sp` (sampler, pulser, gmcell), `blocks/divider.sp`
  (input inverters on p2/n2, div2, four div23 in a chain), `blocks/blusampler.sp` (everything).

## Benches (benches/)
- A bench is a plain ngspice deck, or a command (Python 3, standard library and numpy) that writes plain
  decks, runs ngspice on them and reads the raw files with the C++ tool `meas/blumeas`.
- A command bench run by signoff reads `$SIGNOFF_HEADER` (models, .temp and the corner's .params) and
  `$SIGNOFF_NETLIST` (the cells), works only in `$SIGNOFF_DIR`, prints figures as `name = number` lines and
  nothing else with an `=` sign in it, prints its own run time as `runtime_s = N`, and exits non-zero when
  a simulation fails (an ngspice error, a missing raw file, a missing vector, a measure that found nothing).
- Each ngspice run has one thread: the run folder holds a `.spiceinit` with `set num_threads=1` and
  `osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`, found through `SPICE_USERINIT_DIR`.
- Transient: `method=trap`, a maximum step chosen from the recorded 1/2/4 ps comparison (R8), save only the
  vectors the measurement reads.
- Run by hand (outside signoff), a bench uses `benches/header.py CORNER [TEMP]` to write the same header
  that signoff writes, from the locked corner table.

## Control window and bias points (aims at typical; every block bench prints what it got)
- Control window: 0.20 to 0.50 V, where the gm cell and the pump keep their current within 10 % of its
  value at mid-window (0.35 V).
- vmid (the band-search and hold voltage): 0.44 vdd less the buffer's offset, near the window's middle at
  every corner (0.30 V at typical; design review H16).
- Ring: 4-bit band code b3..b0, band 0 slowest; K_v about 3.4-4.9 GHz/V near 4-5 GHz (doc/ring.md).
- Ports added by repairs (architecture section 3's table, until the datasheet's port table rules):
  `lpf vctl vss vmid hold z` (the Rz-Cz junction brought out) and `cp vdd vss upg dng ib vctl z` (the
  junction pump, I_z); blusampler wires both z to the net vz.
