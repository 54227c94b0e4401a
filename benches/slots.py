"""One machine-wide pool of ngspice slots, one per core, shared by every bench that starts ngspice."""

import contextlib
import fcntl
import os
import tempfile
import time

FOLDER = os.path.join(tempfile.gettempdir(), f"biops-ngspice-slots-{os.getuid()}")
POLL_SECONDS = 0.5


def count():
    return len(os.sched_getaffinity(0)) or 1


@contextlib.contextmanager
def slot():
    """Hold one slot while the block runs. The lock goes with the process, so a crash frees it."""
    os.makedirs(FOLDER, exist_ok=True)
    while True:
        for number in range(count()):
            handle = open(os.path.join(FOLDER, f"slot{number}"), "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_SECONDS)
