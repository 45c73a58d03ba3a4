"""Print the wall time of each signoff bench run, from its run folder's file times."""
import sys
from pathlib import Path

root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
runs = sorted(p for p in root.glob("*/spec/*/*") if p.is_dir() and ".sim." not in p.parts[-4])
if not runs:
    print(f"no bench runs under {root}", file=sys.stderr)
    sys.exit(1)
for run in runs:
    times = [f.stat().st_mtime for f in run.rglob("*") if f.is_file()]
    if not times:
        continue
    config, _, bench, corner = run.parts[-4:]
    print(f"{config:8s} {bench:10s} {corner:14s} {max(times) - min(times):8.1f} s")
