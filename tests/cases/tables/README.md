# Block tables at tt, ss and ff

Made from the blocks of commit 544bfda by `python3 benches/model.py --corner C --tables-only --out tests/cases/tables/C` (C = tt, ss, ff; 2026-12-20); made again after the block repairs now in progress (ring, pulser, gm cell, pump, filter).
