# Cell datasheets

import re
import shutil
from pathlib import Path

import pytest

from amplegate import datasheet, liberty, summary
from amplegate.datasheet import DatasheetError
from amplegate.library import Entry, load

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
READ = datasheet.read_liberty


def own_lib(folder, corner):
    return Path(folder) / f"amplegate_{corner}.lib"


def table(text, caption):
    """Rows of the list-table with this caption, heads first."""
    lines = text.split("\n")
    assert f".. list-table:: {caption}" in lines, f"no table {caption!r}"
    rows = []
    for line in lines[lines.index(f".. list-table:: {caption}") + 1:]:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
        elif line.strip() and not line.startswith("   :"):
            break
    return rows


def row(rows, *first):
    found = [entry for entry in rows if tuple(entry[:len(first)]) == first]
    assert len(found) == 1, f"{len(found)} rows begin with {first}"
    return dict(zip(rows[0], found[0]))


def tie_and_filler():
    return [Entry("TIEHL", "TIE", 1, 1.0, "m1", "sg13g2_tiehi sg13g2_tielo", "logic"),
            Entry("FILL", "", 0, 1.0, "m1", "sg13g2_fill_1", "fill")]


@pytest.fixture(scope="module", autouse=True)
def kit_read_once():
    # keep each kit Liberty after its first read, because a read takes about half a second
    cache = {}

    def read(path):
        if not Path(path).name.startswith("sg13g2_stdcell_"):
            return READ(path)
        if str(path) not in cache:
            print(f"reading {path}")
            cache[str(path)] = READ(path)
        return cache[str(path)]

    patch = pytest.MonkeyPatch()
    patch.setattr(datasheet, "read_liberty", read)
    yield
    patch.undo()


@pytest.fixture(scope="module")
def views(repository):
    return repository / "views" / "lib", repository / "views" / "lef"


@pytest.fixture(scope="module")
def sheets(kit_read_once, views, tmp_path_factory):
    out = tmp_path_factory.mktemp("datasheets")
    print(f"writing the datasheets of the committed views into {out}")
    datasheet.write(load(CASES / "cells.toml"), *views, out)
    return out


@pytest.fixture
def copied(views, tmp_path):
    # both corners of the committed Liberty in a folder of their own
    folder = tmp_path / "lib"
    shutil.copytree(views[0], folder)
    return folder


def garble(path, old, new):
    text, count = re.subn(old, new, path.read_text(), count=1, flags=re.M)
    assert count == 1, f"{path} holds no {old!r}"
    path.write_text(text)


# Faulty inputs

@pytest.mark.parametrize("old, new", [
    (r"^      \}\n(      internal_power \(\) \{)", r"\1"),
    (r'^(\s+"[^"]*), [^",]+(", \\)$', r"\1\2"),
], ids=["brace", "row"])
def test_garbled_liberty_is_refused(copied, views, old, new, tmp_path):
    path = own_lib(copied, TYPICAL)
    garble(path, old, new)
    print(f"writing from {path}")
    with pytest.raises(DatasheetError) as refused:
        datasheet.write(load(CASES / "cells.toml"), copied, views[1], tmp_path / "out")
    print(f"refused: {refused.value}")
    assert str(path) in str(refused.value)


def test_empty_liberty_is_refused(copied, views, tmp_path):
    path = own_lib(copied, SLOW)
    path.write_text("")
    with pytest.raises(DatasheetError, match=re.escape(str(path)) + ".*empty"):
        datasheet.write(load(CASES / "cells.toml"), copied, views[1], tmp_path / "out")


def test_missing_liberty_is_refused(copied, views, tmp_path):
    path = own_lib(copied, TYPICAL)
    path.unlink()
    with pytest.raises(DatasheetError, match=re.escape(str(path)) + ": no such Liberty file"):
        datasheet.write(load(CASES / "cells.toml"), copied, views[1], tmp_path / "out")


def test_cell_missing_from_liberty_is_refused(views, tmp_path):
    entries = load(CASES / "cells.toml") + [Entry("INV_16", "INV", 16, 1.0, "m1", "none", "logic")]
    with pytest.raises(DatasheetError, match=re.escape(str(own_lib(views[0], TYPICAL))) + ": no cell INV_16"):
        datasheet.write(entries, *views, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_input_without_capacitance_is_refused(copied, views, tmp_path):
    garble(own_lib(copied, SLOW), r"^      capacitance : ", "      nominal_capacitance : ")
    with pytest.raises(DatasheetError, match="input A of INV_8 has no capacitance"):
        datasheet.write(load(CASES / "cells.toml"), copied, views[1], tmp_path / "out")


def test_load_past_the_table_is_refused(views, tmp_path):
    # 16 times the input of sg13g2_inv_16 lies past the largest load of INV_8
    entries = [Entry("INV_8", "INV", 8, 1.0, "m1", "sg13g2_inv_16", "logic")]
    with pytest.raises(DatasheetError, match=re.escape(str(own_lib(views[0], TYPICAL))) + ".*outside the table"):
        datasheet.write(entries, *views, tmp_path / "out")
    assert not (tmp_path / "out" / "INV_8.rst").exists()


def test_command_line_removes_the_failed_datasheet(views, tmp_path, capsys):
    out, lef = tmp_path / "out", tmp_path / "lef"
    shutil.copytree(views[1], lef)
    (lef / "INV_8.lef").unlink()
    out.mkdir()
    (out / "INV_8.rst").write_text("stale\n")
    (out / "index.rst").write_text("stale\n")
    status = datasheet.main(["--cells", str(CASES / "cells.toml"), "--liberty", str(views[0]), "--lef", str(lef),
                             "--out", str(out)])
    error = capsys.readouterr().err
    print(error, end="")
    assert status == 1
    assert error.startswith("datasheet: ") and "INV_8.lef" in error
    assert not (out / "INV_8.rst").exists() and not (out / "index.rst").exists()


# Figures of the committed views

def test_area_is_the_lef_outline(sheets, views):
    lef = (views[1] / "INV_8.lef").read_text()
    width, height = map(float, re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef).groups())
    size = row(table((sheets / "INV_8.rst").read_text(), "Size"), "INV_8")
    print(f"INV_8: {size}")
    assert abs(float(size["Area (um2)"]) - width * height) <= 0.005
    assert abs(float(size["Area (um2)"]) - 2 * width * height) > 1
    assert float(size["Width (um)"]) == pytest.approx(width) and size["Sites"] == str(round(width / 0.48))


def by_hand(table_data, slew, load):
    """Bilinear interpolation between the four entries around the point."""
    slews, loads, values = table_data["index_1"], table_data["index_2"], table_data["values"]
    i = next(n for n in range(len(slews) - 1) if slews[n] <= slew <= slews[n + 1])
    j = next(n for n in range(len(loads) - 1) if loads[n] <= load <= loads[n + 1])
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * values[i][j] + (1 - x) * y * values[i][j + 1]
            + x * (1 - y) * values[i + 1][j] + x * y * values[i + 1][j + 1])


def test_delay_is_read_between_the_table_entries(sheets, views):
    kit = datasheet.read_liberty(summary.kit_liberty(TYPICAL))
    load_pf = 4 * kit.cells["sg13g2_inv_8"]["pins"]["A"]["capacitance"]
    timing = liberty.read(own_lib(views[0], TYPICAL))["cells"]["INV_8"]["pins"]["Y"]["timing"]
    tables = next(group for group in timing if group["when"] is None)["tables"]
    rise, fall = (by_hand(tables[name], 0.1, load_pf) * 1e3 for name in ("cell_rise", "cell_fall"))

    delays = table((sheets / "INV_8.rst").read_text(), f"Delay and output transition at {TYPICAL} (ps)")
    entry = row(delays, "A to Y rise", "INV_8")[f"0.1 ns, {load_pf * 1e3:.2f} fF"]
    printed = float(entry.split("/")[0])
    print(f"INV_8 A to Y rise at 0.1 ns and {load_pf * 1e3:.2f} fF: {printed} ps printed, {rise:.3f} ps by hand, "
          f"fall {fall:.3f} ps")
    assert abs(printed - rise) <= 0.05 + 1e-9
    assert abs(printed - fall) > 0.1


def test_rerun_is_identical(sheets, views, tmp_path):
    datasheet.write(load(CASES / "cells.toml"), *views, tmp_path)
    names = sorted(path.name for path in sheets.iterdir())
    assert names == sorted(path.name for path in tmp_path.iterdir())
    for name in names:
        assert (tmp_path / name).read_bytes() == (sheets / name).read_bytes(), name
    assert str(views[0]) not in (sheets / "INV_8.rst").read_text()


# Tie and filler cells

def test_tie_and_filler_have_no_timing(tmp_path):
    datasheet.write(tie_and_filler(), CASES / "liberty", CASES / "lef", tmp_path)
    tie, filler = ((tmp_path / f"{name}.rst").read_text() for name in ("TIEHL", "FILL"))
    for text in (tie, filler):
        assert "Delay" not in text and "Energy" not in text
    assert "``HI = 1`` and ``LO = 0``" in tie
    assert row(table(tie, "Pins"), "HI")["Kit pin"] == "L_HI (sg13g2_tiehi)"
    assert row(table(tie, "Leakage (pW)"), "TIEHL")[f"{SLOW} (pW)"] == "402"
    assert row(table(tie, "Size"), "sg13g2_tielo")["Area (um2)"] == "7.26"
    assert "Pins" not in filler and row(table(filler, "Leakage (pW)"), "FILL")[f"{TYPICAL} (pW)"] == "0"
    assert (tmp_path / "index.rst").read_text().endswith("   TIEHL\n   FILL\n")


def test_tie_without_leakage_is_refused(tmp_path):
    folder = tmp_path / "liberty"
    shutil.copytree(CASES / "liberty", folder)
    path = own_lib(folder, TYPICAL)
    garble(path, r"^    cell_leakage_power : .*\n", "")
    with pytest.raises(DatasheetError, match=re.escape(str(path)) + ": TIEHL has no cell_leakage_power"):
        datasheet.write(tie_and_filler(), folder, CASES / "lef", tmp_path / "out")
    assert not (tmp_path / "out" / "TIEHL.rst").exists()
