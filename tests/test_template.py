# Row template and finger counts

import math

import pytest

from amplegate.template import Template, TemplateError, finger_count

# Wf: NMOS Activ, PMOS Activ
ACTIV = {
    0.40: ((0.30, 0.70), (4.12, 4.72)),
    1.00: ((0.30, 1.30), (3.22, 4.72)),
    1.20: ((0.30, 1.50), (2.92, 4.72)),
}

GRID_WIDTHS = [round(n * 0.005, 3) for n in range(80, 241)]


def on_grid(value):
    return math.isclose(value / 0.005, round(value / 0.005), abs_tol=1e-6)


# finger width limits
@pytest.mark.parametrize("wf", [0.395, 1.205])
def test_width_just_past_a_limit_is_refused(wf):
    with pytest.raises(TemplateError) as caught:
        Template(wf)
    assert f"{wf:g}" in str(caught.value)


@pytest.mark.parametrize("wf", [0.40, 1.20])
def test_width_at_a_limit_is_built(wf):
    assert Template(wf).wf == wf


def test_off_grid_width_is_refused():
    with pytest.raises(TemplateError, match="grid") as caught:
        Template(0.402)
    assert "0.402" in str(caught.value)


@pytest.mark.parametrize("wf", ["1.0", True, None, float("nan")], ids=repr)
def test_width_that_is_not_a_number_is_refused(wf):
    with pytest.raises(TemplateError, match="not a number"):
        Template(wf)


# Activ bands
@pytest.mark.parametrize("wf", sorted(ACTIV))
def test_activ_bands_at_hand_values(wf):
    template = Template(wf)
    nmos, pmos = ACTIV[wf]
    assert template.nmos == pytest.approx(nmos, abs=1e-9)
    assert template.pmos == pytest.approx(pmos, abs=1e-9)


def test_activ_bands_across_the_whole_range():
    for wf in GRID_WIDTHS:
        template = Template(wf)

        # check NMOS from the bottom edge and PMOS from the top edge
        assert template.nmos[0] == pytest.approx(0.30, abs=1e-9)
        assert template.nmos[1] == pytest.approx(0.30 + wf, abs=1e-9)
        assert template.pmos[1] == pytest.approx(4.72, abs=1e-9)

        # check the PMOS width is 1.5 Wf rounded to the grid
        assert on_grid(template.pmos[0]), wf
        assert abs(template.pmos[0] - (4.72 - 1.5 * wf)) <= 0.0025 + 1e-9, wf


# channel tracks
def test_channel_tracks_at_default_width():
    assert Template(1.00).tracks == pytest.approx((1.68, 2.10, 2.52, 2.94), abs=1e-9)


@pytest.mark.xfail(strict=True, reason="listed miss: with 0.21 um track wires Wf 1.20 leaves two channel tracks, "
                                       "and 1.15 is the widest Wf with three")
def test_widest_accepted_width_keeps_three_tracks():
    assert len(Template(1.20).tracks) >= 3


# finger counts
@pytest.mark.parametrize("drive, wf, fingers", [(8, 1.0, 6), (4, 1.0, 3), (2, 1.0, 2), (1, 1.0, 1), (8, 0.4, 15)])
def test_finger_count(drive, wf, fingers):
    assert finger_count(drive, wf) == fingers


@pytest.mark.parametrize("drive", [0, -1, 2.5, True], ids=repr)
def test_bad_drive_is_refused(drive):
    with pytest.raises(TemplateError) as caught:
        finger_count(drive, 1.0)
    assert repr(drive) in str(caught.value)
