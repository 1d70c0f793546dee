import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(benches):
    header, rows = None, []
    for bench in benches:
        table = ROOT / f"build/signoff/gurla.sim.{bench}/spec/table.md"
        if not table.exists():
            sys.exit(f"no table from the {bench} bench: {table}")
        lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
        if len(lines) < 3:
            sys.exit(f"the {bench} table has no rows: {table}")
        header = header or lines[:2]
        rows += lines[2:]
    print("Every bench once at tt, from `make` (signoff sim, extracted netlist of gurla_core).")
    print()
    print("\n".join(header + rows))


if __name__ == "__main__":
    main(sys.argv[1:])
