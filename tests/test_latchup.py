import klayout.db as db
import pytest

from layout import latchup

UM = 1000  # database units of 1 nm


def layout_of(shapes):
    """One top cell with rectangles given as (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 1.0 / UM
    top = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.Box(x0 * UM, y0 * UM, x1 * UM, y1 * UM))
    return layout


def n_plus(x0, y0, x1, y1):
    return [(latchup.ACTIV, x0, y0, x1, y1)]


def tie(x0, y0, x1, y1):
    return [(latchup.ACTIV, x0, y0, x1, y1), (latchup.PSD, x0, y0, x1, y1)]


def far_area_um2(shapes):
    far, _ = latchup.far_parts(layout_of(shapes))
    return far.area() / UM**2


def test_only_the_part_beyond_the_reach_is_far():
    # a 30 um tall diffusion 1 um above the tie's top edge: y from 20 to 31 is far, 4 um wide
    assert far_area_um2(tie(0, -1, 4, 0) + n_plus(0, 1, 4, 31)) == pytest.approx(44.0, abs=0.1)


def test_a_diffusion_wholly_within_reach_passes():
    assert far_area_um2(tie(0, -1, 4, 0) + n_plus(0, 1, 4, 19.5)) == 0


def test_reach_is_round_at_a_tie_corner():
    # 15 um right of and 15 um above the tie's corner is 21.2 um away; a square reach would pass it
    assert far_area_um2(tie(0, 0, 1, 1) + n_plus(16, 16, 16.5, 16.5)) == pytest.approx(0.25, abs=0.01)
    # 13 um and 13 um is 18.4 um away
    assert far_area_um2(tie(0, 0, 1, 1) + n_plus(14, 14, 14.5, 14.5)) == 0


def test_a_ring_reaches_its_middle():
    # a ring 40 um across: the middle of the diffusion is 19 um from its inner edge, and the part of the
    # diffusion above it from y 40 to 60 lies more than 20 um from its outer edge
    ring = tie(-20, -20, 20, -19) + tie(-20, 19, 20, 20) + tie(-20, -20, -19, 20) + tie(19, -20, 20, 20)
    assert far_area_um2(ring + n_plus(-15, -15, 15, 15)) == 0
    assert far_area_um2(ring + n_plus(-15, -15, 15, 15) + n_plus(-2, 30, 2, 60)) == pytest.approx(4 * 20.0, abs=0.1)


def test_p_diffusion_in_the_well_is_no_tie_and_n_diffusion_in_it_is_not_checked():
    well = [(latchup.NWELL, 20, -5, 60, 60)]
    # the only p+ near the far part lies in the n-well, so the part from y 20 to 31 stays far
    assert far_area_um2(tie(0, -1, 4, 0) + n_plus(0, 1, 4, 31) + well + tie(25, 25, 30, 30)) == pytest.approx(44.0, abs=0.1)
    # an N+ diffusion inside the n-well is a well tie, 40 um from any p+ and not checked
    assert far_area_um2(tie(0, -1, 4, 0) + well + n_plus(45, 40, 50, 50)) == 0


def test_roles_are_not_swapped():
    # a lone p+ diffusion is not checked, a lone N+ diffusion is far all over
    assert far_area_um2(tie(0, 0, 5, 5)) == 0
    assert far_area_um2(n_plus(0, 0, 5, 5)) == pytest.approx(25.0)


def test_main_fails_on_a_far_part_and_passes_a_clean_file(tmp_path, capsys):
    far = tmp_path / "far.gds"
    layout_of(tie(0, -1, 4, 0) + n_plus(0, 1, 4, 31)).write(str(far))
    clean = tmp_path / "clean.gds"
    layout_of(tie(0, -1, 4, 0) + n_plus(0, 1, 4, 19.5)).write(str(clean))
    assert latchup.main([str(clean)]) == 0
    assert latchup.main([str(clean), str(far)]) == 1
    assert "(2.000, 25.500), 4.00 x 11.00 um" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert latchup.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout stream\n" * 4)
    assert latchup.main([str(garbled)]) == 2


def test_no_file_fails():
    assert latchup.main([]) == 2


def test_two_top_cells_fail(tmp_path):
    layout = layout_of(tie(0, 0, 1, 1))
    layout.create_cell("other")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert latchup.main([str(path)]) == 2
