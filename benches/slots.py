"""One machine-wide pool of ngspice slots, one per core, shared by every bench that starts ngspice.

An urgent process (one that sign-off starts late, or the rerun that ends a bench) leaves a marker
while it waits, and no other process takes a freed slot while a live one is waiting.
"""

import contextlib
import fcntl
import os
import tempfile
import threading
import time

FOLDER = os.path.join(tempfile.gettempdir(), f"biops-ngspice-slots-{os.getuid()}")
POLL_SECONDS = 0.5
URGENT = "urgent-"


def count():
    return len(os.sched_getaffinity(0)) or 1


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def urgent_waiting():
    """Whether a live urgent process waits; markers of ended processes are removed."""
    waiting = False
    for name in os.listdir(FOLDER):
        if not name.startswith(URGENT):
            continue
        pid = int(name[len(URGENT):].split("-")[0])
        if alive(pid):
            waiting = True
        else:
            with contextlib.suppress(FileNotFoundError):
                os.remove(os.path.join(FOLDER, name))
    return waiting


@contextlib.contextmanager
def slot(urgent=False):
    """Hold one slot while the block runs. The lock goes with the process, so a crash frees it."""
    os.makedirs(FOLDER, exist_ok=True)
    marker = os.path.join(FOLDER, f"{URGENT}{os.getpid()}-{threading.get_ident()}") if urgent else None
    if marker:
        open(marker, "w").close()
    try:
        while True:
            if marker or not urgent_waiting():
                for number in range(count()):
                    handle = open(os.path.join(FOLDER, f"slot{number}"), "a")
                    try:
                        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        handle.close()
                        continue
                    if marker:
                        os.remove(marker)
                        marker = None
                    try:
                        yield number
                    finally:
                        fcntl.flock(handle, fcntl.LOCK_UN)
                        handle.close()
                    return
            time.sleep(POLL_SECONDS)
    finally:
        if marker:
            with contextlib.suppress(FileNotFoundError):
                os.remove(marker)
