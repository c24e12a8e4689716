"""The ngspice slots' priority (benches/spice.py, take_slot): a run waits while a live run of a
higher priority waits, and a waiting file whose process is gone holds nothing."""
import os
import subprocess
import sys
import tempfile
import threading

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import spice  # noqa: E402


def waiting_dir(tmp_path):
    d = tmp_path / f"topvane-slots-{os.getuid()}" / "waiting"
    d.mkdir(parents=True)
    return d


def taker(got):
    t = threading.Thread(target=lambda: got.append(spice.take_slot(poll=0.02)), daemon=True)
    t.start()
    return t


def test_a_higher_priority_waiter_holds_a_free_slot_back(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    monkeypatch.setenv("TOPVANE_SLOTS", "1")
    monkeypatch.setenv("TOPVANE_PRIORITY", "1")
    hi = waiting_dir(tmp_path) / f"2.{os.getpid()}.0000abcd"     # this process: alive
    hi.touch()
    got = []
    t = taker(got)
    t.join(0.5)
    assert not got                      # the slot is free, yet the run waits
    hi.unlink()
    t.join(10)
    assert got                          # the waiter of priority 2 left: the run takes the slot
    got[0].close()


def test_an_equal_or_lower_priority_or_a_dead_waiter_holds_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    monkeypatch.setenv("TOPVANE_SLOTS", "1")
    monkeypatch.setenv("TOPVANE_PRIORITY", "1")
    d = waiting_dir(tmp_path)
    p = subprocess.Popen([sys.executable, "-c", "pass"])
    p.wait()                            # a process that is gone
    (d / f"1.{os.getpid()}.00000001").touch()
    (d / f"0.{os.getpid()}.00000002").touch()
    (d / f"3.{p.pid}.00000003").touch()
    got = []
    t = taker(got)
    t.join(10)
    assert got
    got[0].close()
    assert not (d / f"3.{p.pid}.00000003").exists()     # the dead waiter's file is removed
