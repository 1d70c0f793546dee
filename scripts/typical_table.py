import re
import sys
import tomllib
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

    # a row without a figure or short of its limit is never a pass, stretch rows and open items aside
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
        if len(cells) != 8:
            sys.exit(f"the {bench} table has a garbled row: {line}")
        about, worst, status = cells[0], cells[2], cells[7]
        if not worst:
            sys.exit(f"the {bench} bench gave no figure for the row {about}: {status}")
        # sim names the netlist where it is not the extracted one, as in "met on the schematic"
        met = status == "met" or status.startswith("met on the ")
        if not met and not status.endswith("(stretch)"):
            name = pending_row(config or "gurla", about, root)
            if name is None:
                sys.exit(f"the {bench} bench's row {about} is {status}")
            line = line.replace(f"| {status} |", f"| {status}, open in signoff/pending ({name}) |")
        rows.append(line)
    return lines[:2], rows


def row_names(config, root):
    # about text to row name, from the configuration and the limits it includes
    names, path = {}, root / f"signoff/{config}.toml"
    while path is not None:
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError):
            return names
        names |= {row.get("about"): row.get("name") for row in data.get("spec", [])}
        path = root / data["include"] if "include" in data else None
    return names


def pending_row(config, about, root):
    # a missed row passes here only where signoff/pending holds it as CONFIG:spec:NAME
    name = row_names(config, root).get(about)
    try:
        keys = {line.split()[0] for line in (root / "signoff/pending").read_text().splitlines()
                if line.strip() and not line.startswith("#")}
    except OSError:
        return None
    return name if name and f"{config}:spec:{name}" in keys else None


def main(benches, root=ROOT):
    if not benches:
        sys.exit("no bench named")
    header, rows = None, []
    for bench in benches:
        head, found = rows_of(bench, root)
        header = header or head
        rows += found
    print("Every bench once at tt, from `make` (signoff sim; extracted netlists of gurla_core, gurla_ld and gurla_dg, "
          "the schematic of gurla_diff_core).")
    print()
    print("\n".join(header + rows))
    print()
    print("Every row above ran at tt. The mismatch rows' text names 1.08 V, slow, -40 C, where `signoff run`"
          " holds them; here their 100 samples ran at tt.")


if __name__ == "__main__":
    main(sys.argv[1:])
