#!/usr/bin/env python3
"""The README's table of results, from a signoff run's values (build/signoff/blusampler/spec/values.csv)
and verdict (report.json). `make results` rewrites the part of README.md between the RESULTS markers;
an argument names another run folder (such as a clean clone's build/signoff/blusampler).

Every row of the specification is listed: its limit, the value at each corner where it was measured,
and its state (met, unmet, not measured, pending); the heading names the run that made the figures.
"""
import csv
import datetime
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_spec import spec_rows  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "blusampler")
SOURCE = {"vco": "schematic (transistors)", "loop": "schematic (transistors)",
          "buffer": "schematic (transistors)", "model": "model, on block tables from the corner's transistors",
          "agree": "model against schematic", "logic": "logic benches", "flow": "OpenROAD flow"}


def main():
    global RUN
    where = "this checkout's build/signoff/blusampler"
    if len(sys.argv) > 1:
        RUN = os.path.abspath(sys.argv[1])       # another checkout's build/signoff/blusampler
        where = sys.argv[2] if len(sys.argv) > 2 else RUN
    limits = {"spec": spec_rows(ROOT)}
    report = json.load(open(os.path.join(RUN, "report.json")))
    values = {}
    for r in csv.DictReader(open(os.path.join(RUN, "spec", "values.csv"))):
        values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    status = {it["name"]: it["status"] for it in report["checks"]["spec"]["items"]}
    pending = set()
    for line in open(os.path.join(ROOT, "signoff", "pending")):
        m = re.match(r"blusampler:spec:(\w+)\s", line)
        if m:
            pending.add(m.group(1))
    when = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(RUN, "report.json")),
                                           datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = [f"From `signoff run signoff/blusampler.toml` of {when} (verdict {report['verdict']}; "
           f"{where}, spec/values.csv), made into this table by benches/results.py. "
           "Pre-layout, on ASAP7's predictive models; the source column says where each figure comes from.", "",
           "| row | figure | limit | source | measured (corner: value) | state |", "|---|---|---|---|---|---|"]
    for s in limits["spec"]:
        lim = (f"{s['min']:g} to {s['max']:g}" if "min" in s and "max" in s else
               f"≥ {s['min']:g}" if "min" in s else f"≤ {s['max']:g}")
        unit = s.get("unit", "")
        vals = "; ".join(f"{w}: {v:g}" for w, v in values.get(s["name"], [])) or "—"
        st = status.get(s["name"], "")
        state = ("met" if st == "pass" else
                 "stretch" if s.get("stretch") else
                 "pending (signoff/pending)" if s["name"] in pending else st or "not run")
        src = SOURCE.get(s["figure"].split(".")[0], "")
        out.append(f"| {s['name']} | {s['figure']} | {lim} {unit} | {src} | {vals} | {state} |")
    text = "\n".join(out)
    readme = os.path.join(ROOT, "README.md")
    body = open(readme).read()
    new, n = re.subn(r"(<!-- RESULTS -->\n).*?(<!-- /RESULTS -->)", lambda m: m.group(1) + text + "\n" + m.group(2),
                     body, flags=re.S)
    if n != 1:
        sys.exit("results.py: README.md has no RESULTS markers")
    open(readme, "w").write(new)


if __name__ == "__main__":
    main()
