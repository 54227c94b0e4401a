import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import slots  # noqa: E402


def test_slots_are_never_shared(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", str(tmp_path))
    monkeypatch.setattr(slots, "count", lambda: 2)
    monkeypatch.setattr(slots, "POLL_SECONDS", 0.01)
    got = []
    with slots.slot() as first, slots.slot() as second:
        assert {first, second} == {0, 1}
        waiter = threading.Thread(target=lambda: got.append(slots.slot().__enter__()))
        waiter.start()
        waiter.join(0.3)
        assert waiter.is_alive() and not got
    waiter.join(5)
    assert got and got[0] in (0, 1)


def test_a_freed_slot_is_taken_again(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", str(tmp_path))
    monkeypatch.setattr(slots, "count", lambda: 1)
    for _ in range(3):
        with slots.slot() as number:
            assert number == 0


def test_an_urgent_waiter_takes_the_freed_slot_first(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", str(tmp_path))
    monkeypatch.setattr(slots, "count", lambda: 1)
    monkeypatch.setattr(slots, "POLL_SECONDS", 0.01)
    order = []

    def wait(name, urgent):
        with slots.slot(urgent):
            order.append(name)

    with slots.slot():
        plain = threading.Thread(target=wait, args=("plain", False))
        plain.start()
        urgent = threading.Thread(target=wait, args=("urgent", True))
        urgent.start()
        plain.join(0.2)
        assert not order
    plain.join(5)
    urgent.join(5)
    assert order == ["urgent", "plain"]
    assert not [name for name in slots.os.listdir(tmp_path) if name.startswith(slots.URGENT)]


def test_a_marker_of_an_ended_process_is_ignored(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "FOLDER", str(tmp_path))
    monkeypatch.setattr(slots, "count", lambda: 1)
    monkeypatch.setattr(slots, "alive", lambda pid: False)
    (tmp_path / f"{slots.URGENT}999999-1").write_text("")
    with slots.slot() as number:
        assert number == 0
    assert not (tmp_path / f"{slots.URGENT}999999-1").exists()
