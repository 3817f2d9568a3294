# ------------------------------------------------------------------
# test_cpal_buf.py : floorplan of the CPAL buffer's drives
# ------------------------------------------------------------------

import pytest

from lowtide.layout import tech
from lowtide.layout import template as row
from lowtide.layout.cells import cpal_buf


@pytest.mark.parametrize("name, sites", [("lowtide__cpal_buf_1", 29), ("lowtide__cpal_buf_2", 43)])
def test_drives_put_phi_on_a_track(name, sites):
    plan = cpal_buf.floorplan(*cpal_buf.DRIVES[name])
    assert plan.sites == sites
    assert row.is_column(plan.phi_bar)
    assert list(plan.c) == sorted(plan.c) and list(plan.d) == sorted(plan.d, reverse=True)
    assert len(plan.c) == len(plan.d) == cpal_buf.DRIVES[name][0] + 1


def test_buf_1_keeps_its_columns():
    plan = cpal_buf.floorplan(4, 810)
    assert (plan.x_riser, plan.c[0], plan.c[-1], plan.g34, plan.d[0], plan.y_riser, plan.b2) == \
        (2900, 4000, 5915, 6845, 9210, 10310, 12650)


@pytest.mark.parametrize("name", list(cpal_buf.DRIVES))
def test_capacitors_keep_diffusion_space(name):
    plan = cpal_buf.floorplan(*cpal_buf.DRIVES[name])
    reach = plan.cap_contact + tech.DIFF_END          # riser to the end of its capacitor's diffusion
    for left, riser, right in ((cpal_buf.A2, plan.x_riser, plan.c[0]), (plan.d[0], plan.y_riser, plan.b0)):
        assert (riser - reach) - (left + tech.DIFF_END) >= tech.DIFF_SPACE
        assert (right - tech.DIFF_END) - (riser + reach) >= tech.DIFF_SPACE


@pytest.mark.parametrize("fingers", [0, 3])
def test_odd_or_no_fingers_fail(fingers):
    with pytest.raises(ValueError, match="even number of fingers"):
        cpal_buf.floorplan(fingers, 810)


def test_unknown_drive_is_named():
    with pytest.raises(ValueError, match="no drive of the CPAL buffer is named lowtide__cpal_buf_3"):
        cpal_buf.generate("lowtide__cpal_buf_3")
