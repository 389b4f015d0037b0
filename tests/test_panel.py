import pytest

from abbuf import panel
from abbuf.panel import PanelError


def test_line_inversion_of_one_third_bias():
    slots = panel.schedule(4, 3, [(True, False, False, False)])
    assert len(slots) == 8
    first, second = slots[0], slots[1]
    assert first.drive == {"com0": "vlcd", "com1": "v1", "com2": "v1", "com3": "v1", "seg": "vss"}
    assert second.drive == {"com0": "vss", "com1": "v2", "com2": "v2", "com3": "v2", "seg": "vlcd"}
    assert slots[2].drive["seg"] == "v2" and slots[3].drive["seg"] == "v1"
    assert slots[1].start_s == pytest.approx(1 / (64 * 8))


def test_half_bias_segments_use_the_rails():
    slots = panel.schedule(3, 2, [(False, False, False)])
    assert {slot.drive["seg"] for slot in slots} == {"vlcd", "vss"}
    assert panel.level_fraction("v1", 2) == panel.level_fraction("v2", 2) == 0.5


def test_gates_break_before_they_make():
    slots = panel.schedule(4, 3, [(True, False, False, False)])
    off = panel.gate_points(slots, "com0", "vlcd", 3.3, 20e-9, 200e-9)
    on = panel.gate_points(slots, "com0", "vss", 3.3, 20e-9, 200e-9)
    boundary = slots[1].start_s
    assert off[:3] == [(0.0, 3.3), (boundary, 3.3), (boundary + 20e-9, 0.0)]
    assert on[:3] == [(0.0, 0.0), (boundary + 200e-9, 0.0), (boundary + 220e-9, 3.3)]


def test_windows_split_connected_from_released():
    slots = panel.schedule(4, 3, [(True, False, False, False)] * 2 + [(True,) * 4])
    connected, released = panel.windows(slots, "v2", {1})
    # V2 drives every negative half (unselected COM lines) and the unlit segment in three positive halves
    assert len(connected) == 7 and len(released) == 1
    _, lit_released = panel.windows(slots, "v2", {2})
    assert len(lit_released) == 4
    start, stop = released[0]
    assert stop - start == pytest.approx(0.25 / (64 * 8))


@pytest.mark.parametrize("duty, bias, patterns", [(4.0, 3, [(True,) * 4]), (4, 4, [(True,) * 4]),
                                                  (4, 3, [(True,) * 3]), (4, 3, []), (0, 3, [()])])
def test_bad_schedules_fail(duty, bias, patterns):
    with pytest.raises(PanelError):
        panel.schedule(duty, bias, patterns)
