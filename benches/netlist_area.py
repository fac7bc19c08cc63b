"""Device counts of the SPICE subcircuits in blocks/ for the datasheet's area table (reported, never binding).

Each subcircuit is expanded through its subcircuit instances (X lines, with m=) and the files it includes:
transistors (N or M lines, times m), fins (nfin times m; a stack of l=20n gates counts every device),
capacitors and resistors (count and total value at nominal, rscale = cscale = 1). Wire-load capacitors (the
{cwire} lines that every net carries) are counted apart, since they estimate wiring, not drawn devices.
Parameter expressions ({88*mv}, {Ch*cscale}) are evaluated with the subcircuit's params: defaults and the
instance's overrides; an expression that cannot be evaluated fails with its file and line.
"""
import math
import os
import re

NOMINAL = {"rscale": 1.0, "cscale": 1.0, "cwire": 0.15e-15, "vdd": 0.7, "sigvt": 0.015}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUM = re.compile(r"(?<![A-Za-z_0-9.])(\d+\.?\d*(?:[eE][+-]?\d+)?|\.\d+(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?"
                 r"(?![A-Za-z_0-9])", re.I)


class NetlistError(Exception):
    pass


def _num(m):
    v = float(m.group(1))
    if m.group(2):
        v *= SUFFIX[m.group(2).lower()]
    return repr(v)


def value(text, params, where):
    """A SPICE value or {expression} with the given params."""
    t = text.strip()
    if t.startswith("{") and t.endswith("}"):
        t = t[1:-1]
    if t.startswith("'") and t.endswith("'"):
        t = t[1:-1]
    expr = NUM.sub(_num, t)
    names = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", expr))
    env = {}
    for n in names:
        key = n.lower()
        if key in params:
            env[n] = params[key]
        elif key in NOMINAL:
            env[n] = NOMINAL[key]
        else:
            raise NetlistError(f"{where}: unknown name {n} in {text!r}")
    try:
        v = float(eval(expr, {"__builtins__": {}}, env))      # names checked above; arithmetic only
    except Exception as e:                                   # noqa: BLE001
        raise NetlistError(f"{where}: cannot evaluate {text!r}: {e}")
    if not math.isfinite(v):
        raise NetlistError(f"{where}: {text!r} is not finite")
    return v


def _strip(line):
    for mark in ("$", ";"):
        i = line.find(mark)
        if i >= 0:
            line = line[:i]
    return line.rstrip()


def _logical_lines(path):
    """(line number, text) with + continuations joined and comments removed."""
    out = []
    for k, raw in enumerate(open(path), 1):
        s = raw.rstrip("\n")
        if s.lstrip().startswith("*") or not s.strip():
            continue
        s = _strip(s)
        if not s.strip():
            continue
        if s.lstrip().startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{k}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s.lstrip()[1:])
        else:
            out.append((k, s.strip()))
    return out


def _split_params(tokens):
    pos, kw = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            kw[k.lower()] = v
        else:
            pos.append(t)
    return pos, kw


def _tokens(text):
    # keep {..} expressions whole, and "name = value" as one token
    text = re.sub(r"\s*=\s*", "=", text)
    return re.findall(r"\S*\{[^}]*\}\S*|\S+", text)


class Library:
    """Every subcircuit of the files read (and of the files they include)."""

    def __init__(self):
        self.subckts = {}                    # name -> dict(ports, params, body, file)
        self.read_files = set()

    def read(self, path):
        path = os.path.abspath(path)
        if path in self.read_files:
            return
        if not os.path.isfile(path):
            raise NetlistError(f"missing file {path}")
        self.read_files.add(path)
        cur = None
        for k, text in _logical_lines(path):
            where = f"{os.path.basename(path)}:{k}"
            low = text.lower()
            if low.startswith(".include") or low.startswith(".inc "):
                inc = text.split(None, 1)[1].strip().strip("'\"")
                self.read(os.path.join(os.path.dirname(path), inc))
            elif low.startswith(".subckt"):
                if cur:
                    raise NetlistError(f"{where}: .subckt inside {cur['name']}")
                toks = _tokens(text)[1:]
                pos = [t for t in toks if "=" not in t and t.lower() != "params:"]
                kw = {}
                for t in toks:
                    if "=" in t:
                        a, b = t.split("=", 1)
                        kw[a.lower()] = b
                cur = {"name": pos[0].lower(), "ports": pos[1:], "params": kw, "body": [], "file": where}
            elif low.startswith(".ends"):
                if not cur:
                    raise NetlistError(f"{where}: .ends with no .subckt")
                if cur["name"] in self.subckts:
                    raise NetlistError(f"{where}: subcircuit {cur['name']} defined twice")
                self.subckts[cur["name"]] = cur
                cur = None
            elif low.startswith("."):
                continue
            elif cur is not None:
                cur["body"].append((where, text))
        if cur:
            raise NetlistError(f"{path}: .subckt {cur['name']} has no .ends")

    def count(self, name, overrides=None, depth=0):
        """Totals of one instance of subcircuit `name`: a dict of counts and sums."""
        name = name.lower()
        if name not in self.subckts:
            raise NetlistError(f"no subcircuit {name}")
        if depth > 20:
            raise NetlistError(f"subcircuit {name}: instances nested too deep")
        sc = self.subckts[name]
        params = {}
        for k, v in sc["params"].items():
            params[k] = value(v, params, sc["file"])
        for k, v in (overrides or {}).items():
            params[k] = v
        tot = {"transistors": 0, "fins": 0, "caps": 0, "cap_f": 0.0, "wire_caps": 0, "wire_f": 0.0,
               "resistors": 0, "res_ohm": 0.0, "instances": {}}
        for where, text in sc["body"]:
            toks = _tokens(text)
            kind = toks[0][0].upper()
            if kind in ("N", "M"):
                pos, kw = _split_params(toks)
                if len(pos) < 6:
                    raise NetlistError(f"{where}: transistor with fewer than four nodes and a model")
                m = value(kw.get("m", "1"), params, where)
                if "nfin" not in kw:
                    raise NetlistError(f"{where}: transistor without nfin")
                nfin = value(kw["nfin"], params, where)
                tot["transistors"] += m
                tot["fins"] += nfin * m
            elif kind == "C":
                pos, kw = _split_params(toks)
                if len(pos) < 4:
                    raise NetlistError(f"{where}: capacitor without a value")
                m = value(kw.get("m", "1"), params, where)
                c = value(pos[3], params, where) * m
                if "cwire" in pos[3].lower():
                    tot["wire_caps"] += m
                    tot["wire_f"] += c
                else:
                    tot["caps"] += m
                    tot["cap_f"] += c
            elif kind == "R":
                pos, kw = _split_params(toks)
                if len(pos) < 4:
                    raise NetlistError(f"{where}: resistor without a value")
                m = value(kw.get("m", "1"), params, where)
                tot["resistors"] += m
                tot["res_ohm"] += value(pos[3], params, where) * m   # total drawn value (m copies)
            elif kind == "X":
                pos, kw = _split_params([t for t in toks if t.lower() != "params:"])
                sub = pos[-1].lower()
                m = value(kw.pop("m", "1"), params, where)
                ov = {k: value(v, params, where) for k, v in kw.items()}
                child = self.count(sub, ov, depth + 1)
                for k in ("transistors", "fins", "caps", "cap_f", "wire_caps", "wire_f", "resistors", "res_ohm"):
                    tot[k] += child[k] * m
                tot["instances"][sub] = tot["instances"].get(sub, 0) + m
                for k, v in child["instances"].items():
                    tot["instances"][k] = tot["instances"].get(k, 0) + v * m
            else:
                raise NetlistError(f"{where}: element {toks[0]} is not counted (only N, M, C, R, X)")
        return tot


def library(paths):
    lib = Library()
    for p in paths:
        lib.read(p)
    return lib
