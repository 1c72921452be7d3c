import pytest

from vesra import monitor


def test_window_at_each_corner_supply():
    assert monitor.window(0.70) == pytest.approx((0.25, 0.45))
    assert monitor.window(0.665) == pytest.approx((0.2375, 0.4275))
    assert monitor.window(0.735) == pytest.approx((0.2625, 0.4725))
    assert monitor.middle(0.70) == pytest.approx(0.35)


def test_window_refuses_a_supply_in_millivolts_or_garbled():
    with pytest.raises(ValueError):
        monitor.window(700)
    with pytest.raises(ValueError):
        monitor.window("0.7 V")
