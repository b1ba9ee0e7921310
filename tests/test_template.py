"""Row template tests"""

import pytest

from damask.template import TEMPLATE, TemplateError, template


def test_template_holds():
    print("checking the recorded template")
    assert TEMPLATE.validate() is TEMPLATE
    assert TEMPLATE.height == 5.04
    assert TEMPLATE.site_width == 0.48


@pytest.mark.parametrize("changes, words", [
    ({"rail_width": 2.6}, "wider than the height allows"),
    ({"height": 5.00}, "Metal1 tracks"),
    ({"site_width": 0.42}, "Metal2 pitch"),
    ({"pmos_top": 4.735}, "NW.c1"),
    ({"nmos_bottom": 0.335}, "TGO.c"),
    ({"pmos_top": 4.705}, "TGO.c|pSD above"),
    ({"column_pitch": 0.48}, "Gat.b1|Cnt.f"),
    ({"tap_substrate_tie": 0.25}, "substrate tie holds no contact"),
    ({"tap_psd_margin": 0.275}, "pSD.d"),
    ({"tap_well_tie": 2.025}, "NW.e1"),
    ({"rail_width": 0.85}, "substrate tie holds no contact"),
    ({"nwell_bottom": 1.135, "nmos_top_limit": 0.82, "psd_bottom": 1.26, "pad_y": 1.0}, "NW.f1"),
    ({"rail_width": 2.45}, "no room for an NMOS contact"),
    ({"nwell_bottom": 2.005}, "NW.d1"),
    ({"nwell_bottom": 2.615}, "NW.c1"),
    ({"psd_bottom": 2.095}, "pSD.j1"),
    ({"psd_bottom": 2.525}, "pSD.i1"),
    ({"nmos_length": 0.445}, "Gat.a3"),
    ({"pmos_length": 0.395}, "Gat.a4"),
    ({"first_column": 0.23}, "Act.b"),
    ({"jog_y": 2.465}, "M1.b of the gate pads"),
    ({"pad_width": 0.205}, "Via1"),
    ({"tap_well_tie": 0.675}, "pSD.l"),
    ({"pmos_top": 4.705}, "pSD above the well tie"),
    ({"tap_width": 1.00}, "site width"),
    ({"tap_pitch_limit": 40.005}, "LU.a or LU.b"),
    ({"tap_pitch_widths": 42}, "tap pitch 40.32 um is over the 40.0 um"),
    ({"tap_pitch_widths": 3}, "no room between the taps of a core's top and bottom rows"),
    ({"tap_pitch_widths": 39.0}, "not a whole number"),
    ({"pad_y": 1.003}, "grid"),
])
def test_template_just_past_a_rule_is_refused(changes, words):
    print(f"refusing {changes}")
    with pytest.raises(TemplateError, match=words):
        template(**changes)


@pytest.mark.parametrize("changes", [
    {"rail_width": 0.84},
    {"pmos_top": 4.70},
    {"nmos_bottom": 0.34},
    {"tap_psd_margin": 0.27},
    {"tap_well_tie": 2.02},
    {"nwell_bottom": 2.01},
    {"psd_bottom": 2.10},
    {"jog_y": 2.47},
    {"pad_width": 0.21},
    {"tap_well_tie": 0.68},
    {"first_column": 0.235},
    {"tap_pitch_widths": 41},
    {"tap_pitch_widths": 4},
])
def test_template_at_a_rule_is_taken(changes):
    print(f"taking {changes}")
    template(**changes)


def test_cell_width_off_the_site_grid_is_refused():
    TEMPLATE.check_width(1.44)
    with pytest.raises(TemplateError, match="multiple of the site width"):
        TEMPLATE.check_width(1.45)


def test_cell_wider_than_the_room_between_taps_is_refused():
    TEMPLATE.check_width(36.48)
    with pytest.raises(TemplateError, match="36.96 um is more than the 36.48 um between two taps of a block's inner row"):
        TEMPLATE.check_width(36.96)


def test_tap_pitch_gives_the_flow_distance_and_the_rooms_of_each_row():
    assert TEMPLATE.tap_pitch == pytest.approx(37.44)
    assert TEMPLATE.tap_distance == pytest.approx(18.72)
    assert TEMPLATE.widest_cell == pytest.approx(36.48)
    assert TEMPLATE.edge_room == pytest.approx(17.28)


@pytest.mark.parametrize("widths, edge_room", [(38, 17.28), (39, 17.28), (40, 18.24), (4, 0.96)])
def test_edge_room_is_half_the_pitch_in_whole_tap_widths_less_a_tap(widths, edge_room):
    assert template(tap_pitch_widths=widths).edge_room == pytest.approx(edge_room)


def test_metal2_tracks_sit_at_site_centres():
    assert TEMPLATE.metal2_tracks(1.44) == [0.24, 0.72, 1.2]
