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
