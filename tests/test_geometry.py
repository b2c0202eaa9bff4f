import pytest

from rusticbias.geometry import Layout, contact_count, cut_array, cut_row
from rusticbias.tech import SKY130, snap


def test_contact_count_edges():
    # Two 0.17 um cuts at 0.17 um need 0.51 um.
    assert contact_count(0.51, 0.17, 0.17) == 2
    assert contact_count(0.505, 0.17, 0.17) == 1
    assert contact_count(0.165, 0.17, 0.17) == 0


def test_cut_array_is_centred_on_grid():
    layout = Layout(SKY130)
    count = cut_array(layout, "licon", 0.0, 0.0, 1.0, 0.6, 0.17, 0.17)
    cuts = [shape for shape in layout.shapes if shape.layer == "licon"]
    assert count == len(cuts) == 3 * 2
    x0, y0, x1, y1 = layout.bbox()
    assert (x0 + x1) / 2 == pytest.approx(0.5, abs=0.005)
    assert (y0 + y1) / 2 == pytest.approx(0.3, abs=0.005)
    for cut in cuts:
        assert cut.width == pytest.approx(0.17) and cut.height == pytest.approx(0.17)
        assert cut.x0 == pytest.approx(snap(cut.x0), rel=1e-12, abs=1e-12)
        assert cut.y0 == pytest.approx(snap(cut.y0), rel=1e-12, abs=1e-12)
    lefts = sorted({cut.x0 for cut in cuts})
    assert [round(b - a, 3) for a, b in zip(lefts, lefts[1:])] == pytest.approx([0.34, 0.34], rel=1e-12)


def test_no_cut_fits():
    with pytest.raises(ValueError, match="no licon cut"):
        cut_row(Layout(SKY130), "licon", 0.0, 0.1, 0.0, 0.17, 0.17)


def test_empty_rectangle_fails():
    with pytest.raises(ValueError, match="empty"):
        Layout(SKY130).rect("met1", 0.0, 0.0, 0.0, 1.0)
