import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("typical_table", ROOT / "scripts" / "typical_table.py")
typical_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(typical_table)

HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]


def write_table(root, bench, rows, config="gurla"):
    folder = root / f"build/signoff/{config}.sim.{bench}/spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text("\n".join(HEADER + rows) + "\n")


def row(about, worst="14.4", status="met"):
    return f"| {about} | at least 10 | {worst} | dB | tt | {worst} | {worst} | {status} |"


@pytest.mark.parametrize("order", [["tran", "power"], ["power", "tran"]])
def test_rows_follow_the_order_of_the_benches(tmp_path, capsys, order):
    write_table(tmp_path, "tran", [row("Transient gain")])
    write_table(tmp_path, "power", [row("Supply power", "11.8")])
    typical_table.main(order, tmp_path)
    lines = capsys.readouterr().out.splitlines()
    found = [line.split(" | ")[0].lstrip("| ") for line in lines if line.startswith("| ") and "---" not in line][1:]
    assert found == [{"tran": "Transient gain", "power": "Supply power"}[bench] for bench in order]


def test_stretch_row_may_miss_and_an_escaped_bar_stays_in_its_cell(tmp_path, capsys):
    write_table(tmp_path, "sp", [row(r"S11 \| both modes", "-9.6", "missed (stretch)")])
    typical_table.main(["sp"], tmp_path)
    assert r"S11 \| both modes" in capsys.readouterr().out


@pytest.mark.parametrize("rows, message", [
    ([row("Transient gain", "", "not measured")], "no figure"),
    ([row("Transient gain", "9.2", "missed")], "is missed"),
    (["| Transient gain | at least 10 | 14.4 | dB |"], "garbled"),
    ([], "no rows"),
])
def test_bad_table_fails(tmp_path, rows, message):
    write_table(tmp_path, "tran", rows)
    with pytest.raises(SystemExit, match=message):
        typical_table.main(["tran"], tmp_path)


def test_missing_table_fails(tmp_path):
    write_table(tmp_path, "tran", [row("Transient gain")])
    with pytest.raises(SystemExit, match="no table from the power bench"):
        typical_table.main(["tran", "power"], tmp_path)


def test_no_bench_fails(tmp_path):
    with pytest.raises(SystemExit, match="no bench"):
        typical_table.main([], tmp_path)


def test_bench_of_another_configuration_reads_its_own_table(tmp_path, capsys):
    write_table(tmp_path, "coil", [row("Coil Q at 2.4 GHz", "11.8")], config="gurla_ld")
    write_table(tmp_path, "coil", [row("Wrong coil table", "3.0")])
    typical_table.main(["gurla_ld.coil"], tmp_path)
    out = capsys.readouterr().out
    assert "Coil Q at 2.4 GHz" in out and "Wrong coil table" not in out


def test_bench_of_a_configuration_without_a_run_fails(tmp_path):
    write_table(tmp_path, "coil", [row("Coil Q at 2.4 GHz", "11.8")])
    with pytest.raises(SystemExit, match="no table from the gurla_ld.coil bench"):
        typical_table.main(["gurla_ld.coil"], tmp_path)


def write_config(root, config, rows, pending):
    (root / "signoff").mkdir(exist_ok=True)
    (root / f"signoff/{config}.limits.toml").write_text(
        "".join(f'[[spec]]\nname = "{name}"\nabout = "{about}"\n' for name, about in rows))
    (root / f"signoff/{config}.toml").write_text(f'include = "signoff/{config}.limits.toml"\n')
    (root / "signoff/pending").write_text("# open items\n" + "".join(f"{key}  reason\n" for key in pending))


def test_missed_row_open_in_pending_is_printed_as_open(tmp_path, capsys):
    write_table(tmp_path, "coil", [row("Coil Q at 2.4 GHz", "9.2", "missed")], config="gurla_dg")
    write_config(tmp_path, "gurla_dg", [("q_dg", "Coil Q at 2.4 GHz")], ["gurla_dg:spec:q_dg"])
    typical_table.main(["gurla_dg.coil"], tmp_path)
    assert "missed, open in signoff/pending (q_dg)" in capsys.readouterr().out


@pytest.mark.parametrize("pending", [["gurla_dg:spec:q_ld"], ["gurla_ld:spec:q_dg"], ["q_dg"], []])
def test_missed_row_open_under_another_key_fails(tmp_path, pending):
    write_table(tmp_path, "coil", [row("Coil Q at 2.4 GHz", "9.2", "missed")], config="gurla_dg")
    write_config(tmp_path, "gurla_dg", [("q_dg", "Coil Q at 2.4 GHz")], pending)
    with pytest.raises(SystemExit, match="is missed"):
        typical_table.main(["gurla_dg.coil"], tmp_path)


def test_missed_row_without_a_figure_fails_even_when_open(tmp_path):
    write_table(tmp_path, "coil", [row("Coil Q at 2.4 GHz", "", "not measured")], config="gurla_dg")
    write_config(tmp_path, "gurla_dg", [("q_dg", "Coil Q at 2.4 GHz")], ["gurla_dg:spec:q_dg"])
    with pytest.raises(SystemExit, match="no figure"):
        typical_table.main(["gurla_dg.coil"], tmp_path)


@pytest.mark.parametrize("status, passes", [("met on the schematic", True), ("missed on the schematic", False),
                                            ("metered", False)])
def test_status_naming_the_netlist(tmp_path, status, passes):
    write_table(tmp_path, "sp", [row("Differential S21", "13.4", status)], config="gurla_diff")
    if passes:
        typical_table.main(["gurla_diff.sp"], tmp_path)
    else:
        with pytest.raises(SystemExit, match="is "):
            typical_table.main(["gurla_diff.sp"], tmp_path)
