import struct

import pytest

from gurla import noise, rawfile, rf


@pytest.fixture
def sp_folder(simulate, tmp_path):
    folder = simulate("ladder.sp", tmp_path / "run")
    (folder / "sp_lg.raw").write_bytes((folder / "sp_hg.raw").read_bytes())
    return folder


def header_end(content):
    return content.index(b"Binary:\n") + len(b"Binary:\n")


def truncate(content):
    return content[:-100]


def rename_points(content):
    return content.replace(b"No. Points:", b"No. Pints:", 1)


def drop_binary_line(content):
    return content.replace(b"Binary:\n", b"Binery:\n", 1)


def fewer_points(content):
    return content.replace(b"No. Points: 991", b"No. Points: 990", 1)


def more_points(content):
    return content.replace(b"No. Points: 991", b"No. Points: 992", 1)


def garble_points(content):
    return content.replace(b"No. Points: 991", b"No. Points: 9x1", 1)


def fewer_variables(content):
    return content.replace(b"No. Variables: 5", b"No. Variables: 4", 1)


def not_a_number(content):
    # real part of s_2_1 at the eighth point, five complex variables a point
    offset = header_end(content) + 7 * 80 + 2 * 16
    return content[:offset] + struct.pack("<d", float("nan")) + content[offset + 8:]


def drop_vector(content):
    return content.replace(b"s_1_2", b"s_1_3", 1)


CORRUPTIONS = [
    (truncate, "truncated"),
    (rename_points, "lacks 'No. Points:'"),
    (drop_binary_line, "no 'Binary:' line"),
    (fewer_points, "bytes beyond 990 points"),
    (more_points, "truncated"),
    (garble_points, "garbled variable or point count"),
    (fewer_variables, "declares 4 variables but lists 5"),
    (not_a_number, "vector s_2_1 holds NaN"),
    (drop_vector, "no vector s_1_2"),
]


@pytest.mark.parametrize("corrupt, message", CORRUPTIONS,
                         ids=[corrupt.__name__ for corrupt, _ in CORRUPTIONS])
def test_damaged_sp_rawfile(sp_folder, post, corrupt, message):
    path = sp_folder / "sp_lg.raw"
    path.write_bytes(corrupt(path.read_bytes()))

    with pytest.raises(rawfile.RawfileError, match="sp_lg.raw") as raised:
        rf.load(path)
    assert message in str(raised.value)

    done = post("sp", sp_folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "gurla.post sp:" in done.stderr and message in done.stderr


def test_missing_files(sp_folder, simulate, post, tmp_path):
    (sp_folder / "sp_lg.raw").unlink()
    with pytest.raises(rawfile.RawfileError, match="sp_lg.raw: no such file"):
        rawfile.read(sp_folder / "sp_lg.raw")
    done = post("sp", sp_folder)
    assert done.returncode != 0 and done.stdout == ""
    assert "sp_lg.raw: no such file" in done.stderr

    # mc needs the noise file as well
    done = post("mc", sp_folder)
    assert done.returncode != 0 and done.stdout == ""
    assert "noise_hg.raw: no such file" in done.stderr

    done = post("noise", tmp_path / "elsewhere")
    assert done.returncode != 0 and "is not a folder" in done.stderr


def test_missing_noise_vector(simulate, post, tmp_path):
    folder = simulate("pad.sp", tmp_path)
    path = folder / "noise_hg.raw"
    path.write_bytes(path.read_bytes().replace(b"inoise_spectrum", b"inoise_spectrux", 1))
    with pytest.raises(rawfile.RawfileError, match="no vector inoise_spectrum"):
        noise.noise_figures(rawfile.read(path))
    done = post("noise", folder)
    assert done.returncode != 0 and done.stdout == ""
    assert "no vector inoise_spectrum" in done.stderr


def test_ascii_rawfile_is_refused(simulate, tmp_path):
    folder = simulate("pad.sp", tmp_path, {"set filetype": "set filetype=ascii"})
    with pytest.raises(rawfile.RawfileError, match="ASCII rawfile"):
        rawfile.read(folder / "noise_hg.raw")


# grids that miss the band

@pytest.mark.parametrize("analysis, message", [
    ("sp lin 241 0.1e9 2.5e9", "lacks 2.1 to 2.7 GHz"),
    ("sp lin 500 0.1e9 10e9", "lacks 2.1 to 2.7 GHz"),
    ("sp lin 981 0.2e9 10e9", "lacks 0.1 to 10 GHz"),
])
def test_sp_grid_without_band(simulate, post, tmp_path, analysis, message):
    folder = simulate("ladder.sp", tmp_path, {"sp lin": analysis})
    (folder / "sp_lg.raw").write_bytes((folder / "sp_hg.raw").read_bytes())

    network = rf.load(folder / "sp_hg.raw")
    with pytest.raises(ValueError, match=message):
        rf.sp_figures(network, network)

    done = post("sp", folder)
    assert done.returncode != 0 and done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("analysis", [
    "noise v(rfout) vsrc lin 41 2.1e9 2.5e9",
    "noise v(rfout) vsrc lin 51 2.2e9 2.7e9",
])
def test_noise_grid_without_band(simulate, post, tmp_path, analysis):
    folder = simulate("pad.sp", tmp_path, {"noise v(rfout)": analysis})
    with pytest.raises(ValueError, match="lacks 2.1 to 2.7 GHz"):
        noise.noise_figures(rawfile.read(folder / "noise_hg.raw"))

    done = post("noise", folder)
    assert done.returncode != 0 and done.stdout == ""
    assert "noise_hg.raw: frequency grid" in done.stderr
