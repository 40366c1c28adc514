"""Core slots that every ngspice run takes (fieldclock.spice.core_slot)."""
import threading
import time

from fieldclock import spice


def test_slots_are_handed_out_one_a_holder(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    with spice.core_slot(3, False) as first, spice.core_slot(3, False) as second:
        assert {first, second} == {"slot0", "slot1"}


def wait_order(tmp_path, monkeypatch, count, held_priority):
    """Order of a release and a waiting run's start, with held_priority priority slots held."""
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    monkeypatch.setattr(spice, "SLOT_POLL", 0.01)
    order = []

    def later():
        with spice.core_slot(count, False):
            order.append("started")

    holders = [spice.core_slot(count, True) for _ in range(held_priority)]
    for holder in holders:
        holder.__enter__()
    with spice.core_slot(count, False):
        waiting = threading.Thread(target=later)
        waiting.start()
        time.sleep(0.2)
        order.append("released")
    waiting.join(5)
    for holder in holders:
        holder.__exit__(None, None, None)
    return order


def test_a_run_waits_while_every_slot_is_held(tmp_path, monkeypatch):
    assert wait_order(tmp_path, monkeypatch, 1, 0) == ["released", "started"]


def test_priority_runs_take_cores_from_the_others(tmp_path, monkeypatch):
    # two cores, one taken by a priority run: a second ordinary run waits for the first
    assert wait_order(tmp_path, monkeypatch, 2, 1) == ["released", "started"]


def test_with_a_core_left_an_ordinary_run_starts_at_once(tmp_path, monkeypatch):
    assert wait_order(tmp_path, monkeypatch, 3, 1) == ["started", "released"]


def test_priority_runs_never_wait(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    with spice.core_slot(1, False), spice.core_slot(1, True) as first, \
            spice.core_slot(1, True) as second:
        assert (first, second) == ("priority0", "priority1")


def test_a_slot_is_free_again_after_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOT_FOLDER", tmp_path)
    try:
        with spice.core_slot(1, False):
            raise RuntimeError("run failed")
    except RuntimeError:
        pass
    with spice.core_slot(1, False) as name:
        assert name == "slot0"
