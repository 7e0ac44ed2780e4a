"""Simulator slots shared by every bench of one CI run, so that no more ngspice processes run than it allows."""

import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

# FOLDER:COUNT. Each slot is a lock file in the folder; a process holds one while its simulator runs.
# Without the variable every simulator starts at once, as when a bench is run by hand.
VARIABLE = "SOUND_STEP_SLOTS"
POLL_S = 0.5


class SlotError(RuntimeError):
    pass


def setting(environ=None):
    """The slot folder and count from the environment, or None when no limit is set."""
    text = (os.environ if environ is None else environ).get(VARIABLE, "")
    if not text:
        return None
    folder, _, count = text.rpartition(":")
    try:
        count = int(count)
    except ValueError:
        raise SlotError(f"{VARIABLE}={text!r} does not end in a slot count") from None
    if count < 1:
        raise SlotError(f"{VARIABLE}={text!r} allows no simulator")
    if not folder or not Path(folder).is_dir():
        raise SlotError(f"{VARIABLE}={text!r} names no folder")
    return Path(folder), count


@contextmanager
def slot(environ=None):
    """Hold one free slot for the body, waiting until one frees; yields its index, or None without a limit."""
    found = setting(environ)
    if found is None:
        yield None
        return
    folder, count = found
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                handle.close()
            return
        time.sleep(POLL_S)
