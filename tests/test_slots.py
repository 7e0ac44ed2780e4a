import threading
import time

import pytest

from sound_step import slots


def test_no_variable_means_no_limit():
    with slots.slot({}) as index:
        assert index is None


@pytest.mark.parametrize("text", ["{folder}", "{folder}:0", "{folder}:two", "/nonexistent/folder:2", ":2"])
def test_garbled_setting_fails(tmp_path, text):
    with pytest.raises(slots.SlotError):
        with slots.slot({slots.VARIABLE: text.format(folder=tmp_path)}):
            pass


def test_no_more_holders_than_slots(tmp_path):
    environ = {slots.VARIABLE: f"{tmp_path}:2"}
    lock = threading.Lock()
    held, most = [0], [0]

    def work():
        with slots.slot(environ) as index:
            assert index in (0, 1)
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.3)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2
    assert held[0] == 0


def test_a_slot_frees_when_its_body_fails(tmp_path):
    environ = {slots.VARIABLE: f"{tmp_path}:1"}
    with pytest.raises(ValueError):
        with slots.slot(environ):
            raise ValueError("simulator failed")
    with slots.slot(environ) as index:
        assert index == 0
