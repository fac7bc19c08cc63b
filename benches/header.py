#!/usr/bin/env python3
"""Write the ngspice header that signoff writes for a corner, for decks run by hand.

usage: benches/header.py CORNER [TEMP]  > header.spice
Reads the locked corner table in signoff/blusampler.limits.toml; TEMP overrides the corner's temperature
(the oscillator rows run at 0 and 105 C at each process corner).
"""
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def corner(name):
    with open(os.path.join(ROOT, "signoff", "blusampler.limits.toml"), "rb") as f:
        table = tomllib.load(f)
    for c in table["corner"]:
        if c["name"] == name:
            return c
    raise SystemExit(f"header.py: no corner {name!r} in the limits file")


def header(name, temp=None):
    c = corner(name)
    t = c["temp"] if temp is None else temp
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f"* {name} temp={t}",
             f".include {pdk}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             ".option seed=1",
             f".temp {t}",
             f".param vdd={c['vdd']}"]
    for k, v in c["params"].items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    sys.stdout.write(header(sys.argv[1], float(sys.argv[2]) if len(sys.argv) == 3 else None))
