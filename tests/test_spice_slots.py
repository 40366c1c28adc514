"""Core slots that every ngspice run takes (fieldclock.spice.core_slot)."""
import threading
import time

from fieldclock import spice


def test_slots_are_handed_out_one_a_holder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    with spice.core_slot(3) as first, spice.core_slot(3) as second:
        assert {first, second} == {0, 1}


def test_a_run_waits_while_every_slot_is_held(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    order = []

    def later():
        with spice.core_slot(1):
            order.append("second")

    with spice.core_slot(1):
        waiting = threading.Thread(target=later)
        waiting.start()
        time.sleep(0.2)
        order.append("first released")
    waiting.join(5)
    assert order == ["first released", "second"]


def test_a_slot_is_free_again_after_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    try:
        with spice.core_slot(1):
            raise RuntimeError("run failed")
    except RuntimeError:
        pass
    with spice.core_slot(1) as index:
        assert index == 0
