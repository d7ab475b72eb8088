# Command line

from amplegate import cli


def test_build_writes_layout_and_views(tmp_path, capsys):
    assert cli.main(["build", "INV", "--drive", "8", "--out", str(tmp_path)]) == 0
    assert "INV_8: 3.84 x 5.04 um" in capsys.readouterr().out
    assert (tmp_path / "gds" / "INV_8.gds").is_file()
    for view in ("cdl/INV_8.cdl", "lef/INV_8.lef", "verilog/INV_8.v"):
        assert (tmp_path / "views" / view).is_file()


def test_build_refuses_bad_input(tmp_path, capsys):
    assert cli.main(["build", "INV", "--drive", "8", "--wf", "0.395", "--out", str(tmp_path)]) == 2
    assert "0.395" in capsys.readouterr().err
    assert cli.main(["build", "XOR2", "--drive", "4", "--out", str(tmp_path)]) == 2
    assert "'XOR2'" in capsys.readouterr().err
    assert cli.main(["build", "INV", "--drive", "0", "--out", str(tmp_path)]) == 2
    assert "drive 0" in capsys.readouterr().err
    assert cli.main(["build", "INV", "--drive", "8", "--strap", "m1m2", "--out", str(tmp_path)]) == 2
    assert "m1m2" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_library_reports_a_missing_list(tmp_path, capsys):
    assert cli.main(["library", "--cells", str(tmp_path / "none.toml")]) == 2
    assert "no such cell list" in capsys.readouterr().err


def test_library_builds_only_the_named_cells(tmp_path, capsys):
    gds, views = tmp_path / "gds", tmp_path / "views"
    assert cli.main(["library", "--gds", str(gds), "--views", str(views), "--only", "TAP", "FILL"]) == 0
    assert sorted(path.name for path in gds.iterdir()) == ["FILL.gds", "TAP.gds"]
    assert cli.main(["library", "--gds", str(gds), "--views", str(views), "--only", "NOCELL"]) == 2
    assert "holds no cell NOCELL" in capsys.readouterr().err
