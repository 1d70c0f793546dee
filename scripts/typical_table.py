import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows_of(bench, root):
    # a bench of gurla.toml goes by its name, one of another configuration as CONFIG.BENCH (gurla_ld.coil)
    config, _, name = bench.rpartition(".")
    table = root / f"build/signoff/{config or 'gurla'}.sim.{name}/spec/table.md"
    if not table.exists():
        sys.exit(f"no table from the {bench} bench: {table}")
    lines = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        sys.exit(f"the {bench} table has no rows: {table}")

    # a row without a figure or short of its limit is never a pass, stretch rows aside
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            sys.exit(f"the {bench} table has a garbled row: {line}")
        about, worst, status = cells[0], cells[2], cells[7]
        if not worst:
            sys.exit(f"the {bench} bench gave no figure for the row {about}: {status}")
        if status != "met" and not status.endswith("(stretch)"):
            sys.exit(f"the {bench} bench's row {about} is {status}")
    return lines[:2], lines[2:]


def main(benches, root=ROOT):
    if not benches:
        sys.exit("no bench named")
    header, rows = None, []
    for bench in benches:
        head, found = rows_of(bench, root)
        header = header or head
        rows += found
    print("Every bench once at tt, from `make` (signoff sim; extracted netlists of gurla_core and gurla_ld).")
    print()
    print("\n".join(header + rows))
    print()
    print("Every row above ran at tt. The mismatch row's text names 1.08 V, slow, -40 C, where `signoff run`"
          " holds it; here its 100 samples ran at tt.")


if __name__ == "__main__":
    main(sys.argv[1:])
