"""Shared part of make wireload2x and make crossings: run a command with its wall and CPU time, read the
figures that signoff sim and benches/blockdecks.py print, and hold them to the limits file's rows.

signoff sim prints one line a run, 'BENCH WHERE: name=value, name=value, ...' (WHERE is the corner and its
--at settings, such as 'tt temp=0'); blockdecks.py prints 'deck.name = value'. A figure printed more than
once keeps every value; signoff sim shows several values of one figure (the model's, one for each N) as
'least..greatest', which is read as those two values. The margin is the distance to the limit in the
row's unit, positive when met; a row with both bounds takes the nearer.
"""
import os
import re
import subprocess
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join("signoff", "blusampler.toml")
LIMITS = os.path.join("signoff", "blusampler.limits.toml")

SIM_LINE = re.compile(r"^([A-Za-z_]\w*) ([a-z]+(?: [A-Za-z_]\w*=[^\s:]+)*): (.*)$")
NUM = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?|nan|inf|-inf"
PAIR = re.compile(rf"^([A-Za-z_]\w*)=({NUM})(?:\.\.({NUM}))?$")
LOG_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({NUM})$")
DECK_LINE = re.compile(r"^([A-Za-z_]\w*)\.([A-Za-z_]\w*) = (\S+)$")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as f:
        return tomllib.load(f)


def benches():
    """The configuration's benches: [(name, entry)], in its order."""
    return [(b["name"], b) for b in load(CONFIG).get("bench", [])]


def rows():
    """The limits file's rows, as data."""
    return load(LIMITS)["spec"]


def run(cmd, log):
    """Run cmd (a list) from the project's root with its output in log; return (exit code, wall s, CPU s).
    The CPU time is the child's and every descendant's that it waited for (os.wait4)."""
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, time.time() - t0, ru.ru_utime + ru.ru_stime


def parse_sim(text, bench):
    """{where: {name: [values]}} from signoff sim's output for one bench, and a list of failure lines.
    A line for the bench whose content is not all name=number pairs is a failure, never a figure."""
    out, bad = {}, []
    for line in text.splitlines():
        m = SIM_LINE.match(line.strip())
        if not m or m.group(1) != bench:
            if re.search(r"fail|error|time.?out|timed out|crash|abort", line, re.I) and not line.startswith("row "):
                bad.append(line.strip())
            continue
        figs = {}
        # signoff sim shortens a long line to its first figures and ' and N more'
        for item in re.sub(r" and \d+ more$", "", m.group(3)).split(", "):
            p = PAIR.match(item.strip())
            if not p:
                bad.append(line.strip())
                figs = None
                break
            figs.setdefault(p.group(1), []).append(float(p.group(2)))
            if p.group(3) is not None:      # 'a..b': the least and greatest of several values
                figs[p.group(1)].append(float(p.group(3)))
        if figs:
            out.setdefault(m.group(2), {})
            for k, v in figs.items():
                out[m.group(2)].setdefault(k, []).extend(v)
    return out, bad


def sim_figures(text, bench, folder):
    """As parse_sim, with every figure of each run that printed its line read from the bench's own output
    (FOLDER/spec/BENCH/WHERE/command.log, 'name = number' lines), since signoff sim's line may be shortened.
    A run whose output is missing is a failure."""
    out, bad = parse_sim(text, bench)
    full = {}
    for where in out:
        log = os.path.join(ROOT, folder, "spec", bench, where.replace(" ", "_").replace("=", "_"), "command.log")
        if not os.path.exists(log):
            bad.append(f"{bench} {where}: no output at {log}")
            continue
        figs = {}
        for line in open(log, errors="replace"):
            m = LOG_LINE.match(line.strip())
            if m:
                figs.setdefault(m.group(1), []).append(float(m.group(2)))
        if not figs:
            bad.append(f"{bench} {where}: no figure in {log}")
            continue
        full[where] = figs
    return full, bad


def parse_blocks(text):
    """{deck: {name: [values]}} and {deck: reason} of failed decks from blockdecks.py's output."""
    out, failed = {}, {}
    for line in text.splitlines():
        m = DECK_LINE.match(line.strip())
        if m:
            try:
                v = float(m.group(3))
            except ValueError:
                failed[m.group(1)] = f"unreadable figure: {line.strip()}"
                continue
            out.setdefault(m.group(1), {}).setdefault(m.group(2), []).append(v)
        elif line.startswith("FAILED "):
            name = line.split()[1]
            failed[name] = line[len("FAILED ") + len(name):].strip()
    return out, failed


def where_key(where, drop=()):
    """'tt temp=0 cwire=3e-16' -> 'tt temp=0' with the named settings dropped (pairs 1x with 2x)."""
    parts = where.split()
    return " ".join([parts[0]] + [p for p in parts[1:] if p.split("=")[0] not in drop])


def corner_of(where):
    return where.split()[0]


def rows_for(figure, corner, spec_rows):
    """The rows that hold bench.figure at this corner (a row with corners = [...] holds only those)."""
    return [r for r in spec_rows if r["figure"] == figure and corner in r.get("corners", [corner])]


def limit_text(r):
    unit = (" " + r["unit"]) if r.get("unit") else ""
    if "min" in r and "max" in r:
        s = f"{r['min']:g} to {r['max']:g}{unit}"
    elif "min" in r:
        s = f"≥ {r['min']:g}{unit}"
    else:
        s = f"≤ {r['max']:g}{unit}"
    return s + (" (stretch)" if r.get("stretch") else "")


def margin(r, value):
    """Distance of value to the row's limit, positive when met; nan fails (returns -inf)."""
    if value != value:
        return float("-inf")
    m = []
    if "min" in r:
        m.append(value - r["min"])
    if "max" in r:
        m.append(r["max"] - value)
    if not m:
        raise ValueError(f"row {r['name']} has no limit")
    return min(m)


def worst(r, values):
    """(value, margin) of the value that comes nearest the row's limit, or beyond it."""
    if not values:
        raise ValueError("no value")
    best = None
    for v in values:
        g = margin(r, v)
        if best is None or g < best[1]:
            best = (v, g)
    return best


def fmt(v):
    if v is None:
        return "—"
    if v != v or v in (float("inf"), float("-inf")):
        return str(v)
    return f"{v:.4g}"


def fmt_values(values):
    """One value, or the least and greatest of several."""
    if not values:
        return "—"
    if len(set(values)) == 1:
        return fmt(values[0])
    return f"{fmt(min(values))} … {fmt(max(values))}"


def git(*args):
    r = subprocess.run(["git"] + list(args), cwd=ROOT, capture_output=True, text=True)
    return r.stdout.strip()


def provenance():
    """'commit abc1234' (with ', uncommitted changes' when the tree differs) and the UTC date."""
    commit = git("rev-parse", "--short=12", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())
    return commit + (" with uncommitted changes" if dirty else ""), when


def execute(job, lock):
    """Run one job (its cmd into its log) and add rc, wall, cpu and text to it; start and end lines go out
    under the lock."""
    with lock:
        print("start:", " ".join(job["cmd"]), flush=True)
    rc, wall, cpu = run(job["cmd"], job["log"])
    job.update(rc=rc, wall=wall, cpu=cpu, text=open(job["log"], errors="replace").read())
    with lock:
        print(f"done ({rc}, {wall / 60:.1f} min, {cpu / 60:.1f} CPU min):", " ".join(job["cmd"]), flush=True)
    return job
