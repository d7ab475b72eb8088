# Row template and finger counts

import math

import pytest

from amplegate.rules import rule
from amplegate.template import (AREA_LANDING, CLEARANCES, STRAP_WIDTH, TRACK_WIDTH, VIA_LANDING, VIA_STRAP_WIDTH,
                                Clearance, Template, TemplateError, clearance, finger_count)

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


# Via1 landings on the off-rail straps
def metal1_area(strap, landing):
    overlap = max(0.0, min(strap[1], landing[1]) - max(strap[0], landing[0]))
    return (strap[1] - strap[0]) * STRAP_WIDTH + (landing[1] - landing[0]) * VIA_STRAP_WIDTH - overlap * STRAP_WIDTH


@pytest.mark.parametrize("wf", GRID_WIDTHS)
def test_landing_holds_metal1_area_and_keeps_the_rails(wf):
    template = Template(wf)
    cap = rule("M1.c1")
    for rows, landing, via in ((template.nmos_inner, template.nmos_landing, template.nmos_via),
                               (template.pmos_inner, template.pmos_landing, template.pmos_via)):
        strap = (rows.bottom - cap, rows.top + cap)
        assert metal1_area(strap, landing) >= rule("M1.d") - 1e-9
        assert landing[0] <= via - VIA_LANDING / 2 + 1e-9 and via + VIA_LANDING / 2 <= landing[1] + 1e-9
        assert landing[0] < strap[1] and strap[0] < landing[1]
    assert template.nmos_landing[0] >= template.vss_rail[1] + rule("M1.b") - 1e-9
    assert template.pmos_landing[1] <= template.vdd_rail[0] - rule("M1.b") + 1e-9
    for y in template.tracks:
        assert y - TRACK_WIDTH / 2 >= template.nmos_landing[1] + rule("M1.b") - 1e-9
        assert y + TRACK_WIDTH / 2 <= template.pmos_landing[0] - rule("M1.b") + 1e-9


# Wf: NMOS landing length, PMOS landing length, on both sides of each change
@pytest.mark.parametrize("wf, nmos, pmos", [(0.40, 0.43, 0.43), (0.475, 0.43, 0.43), (0.48, 0.43, 0.29),
                                            (0.735, 0.43, 0.29), (0.74, 0.29, 0.29), (1.00, 0.29, 0.29)])
def test_landing_lengthens_only_where_the_short_one_is_under_m1_d(wf, nmos, pmos):
    template = Template(wf)
    found = [round(high - low, 3) for low, high in (template.nmos_landing, template.pmos_landing)]
    print(f"Wf {wf}: landings {found}")
    assert found == [nmos, pmos]
    assert AREA_LANDING * VIA_STRAP_WIDTH >= rule("M1.d") and (AREA_LANDING - 0.005) * VIA_STRAP_WIDTH < rule("M1.d")


def test_landing_at_wf_1_00_is_the_via_and_its_end_caps():
    template = Template(1.00)
    assert template.nmos_landing == (0.86, 1.15) and template.nmos_via == 1.005
    assert template.pmos_landing == (3.29, 3.58) and template.pmos_via == 3.435


# clearances across the channel
def _with(kinds, value):
    return [entry for entry in CLEARANCES if entry.kinds != kinds] + [Clearance("M1.b", kinds, value)]


@pytest.mark.parametrize("kinds, figure", [
    (("strap", "rail"), lambda template: template.nmos_inner.bottom),
    (("track", "strap"), lambda template: template.tracks),
    (("pad", "activ"), lambda template: template.pad_tracks),
])
def test_each_clearance_moves_what_it_keeps(kinds, figure):
    # each entry of the table, set 0.25 um wider, changes what the template draws at Wf 1.00
    value = clearance(kinds)
    wider = Template(1.00, _with(kinds, value + 0.25))
    print(kinds, figure(Template(1.00)), figure(wider))
    assert figure(wider) != figure(Template(1.00))


def test_template_keeps_the_table_values():
    assert clearance(("strap", "rail")) == rule("M1.b")
    assert clearance(("pad", "activ")) == rule("Cnt.e")
    assert clearance(("pin", "strap")) == rule("M1.b")
