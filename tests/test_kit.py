# Kit paths and ngspice set-up

import pytest

from amplegate import kit


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(kit.KitError, match="holds no ihp-sg13g2 kit"):
        kit.kit_root()


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="holds no ihp-sg13g2 kit"):
        kit.kit_root()


def test_spiceinit_sets_one_thread_first(tmp_path):
    kit.spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert not any("$PDK" in line for line in lines)


@pytest.mark.parametrize("line, trouble", [
    ("Error: &dfall: no such variable.", True),
    (" meas tran bad when v(a)=5 failed!", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("tfall               =  5.772e-11 targ=  1.1e-09 trig=  1.05e-09", False),
    ("point 0 0 1.7E-11 3.5E-11", False),
])
def test_ngspice_trouble_lines(line, trouble):
    assert bool(kit.NGSPICE_TROUBLE.search(line)) is trouble
