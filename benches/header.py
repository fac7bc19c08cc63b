#!/usr/bin/env python3
"""Write the ngspice header that signoff writes for a corner, for decks run by hand.

usage: benches/header.py CORNER [TEMP] [--at NAME=VALUE ...]  > header.spice
Reads the locked corner table in signoff/blusampler.limits.toml; TEMP overrides the corner's temperature
(the oscillator rows run at 0 and 105 C at each process corner). --at sets temp, vdd or one of the corner's
parameters (rscale, cscale, cwire, sigvt) as signoff sim --at does, one value each.
"""
import argparse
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


def parse_at(items):
    """['cwire=0.3e-15', 'temp=0'] -> {'cwire': 3e-16, 'temp': 0.0}; a malformed item or a list fails."""
    out = {}
    for it in items or []:
        k, sep, v = it.partition("=")
        k = k.strip()
        if not sep or not k or "," in v:
            raise SystemExit(f"header.py: --at {it!r} is not NAME=VALUE (one value)")
        try:
            out[k] = float(v)
        except ValueError:
            raise SystemExit(f"header.py: --at {it!r}: {v!r} is no number")
    return out


def conditions(name, temp=None, at=None):
    """The corner's vdd, temp and params with the overrides applied; an unknown name fails."""
    c = corner(name)
    at = dict(at or {})
    params = dict(c["params"])
    t = float(c["temp"] if temp is None else temp)
    vdd = float(c["vdd"])
    for k, v in at.items():
        if k == "temp":
            t = v
        elif k == "vdd":
            vdd = v
        elif k in params:
            params[k] = v
        else:
            raise SystemExit(f"header.py: --at {k}: not temp, vdd or a parameter of corner {name}")
    return {"process": c["process"], "temp": t, "vdd": vdd, "params": params}


def num(v):
    return f"{float(v):.12g}"


def header(name, temp=None, at=None):
    c = conditions(name, temp, at)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    extra = "".join(f" {k}={num(v)}" for k, v in sorted((at or {}).items()) if k != "temp")
    lines = [f"* {name} temp={num(c['temp'])}{extra}",
             f".include {pdk}/asap7/models/ngspice/7nm_{c['process'].upper()}.pm",
             ".option seed=1",
             f".temp {num(c['temp'])}",
             f".param vdd={num(c['vdd'])}"]
    for k, v in c["params"].items():
        lines.append(f".param {k}={num(v)}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    ap = argparse.ArgumentParser(usage=__doc__)
    ap.add_argument("corner")
    ap.add_argument("temp", nargs="?", type=float, default=None)
    ap.add_argument("--at", action="append", default=[])
    a = ap.parse_args()
    sys.stdout.write(header(a.corner, a.temp, parse_at(a.at)))
