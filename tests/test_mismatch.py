"""benches/mismatch.py: named seeds give fixed draws with sigma = 30 mV / sqrt(nfin x nf) on
every device of the flattened netlist."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import mismatch  # noqa: E402


def test_every_device_of_the_front_end_once():
    subs = mismatch.read_subckts()
    devs = mismatch.flatten([("xafe", "rx_afe")], subs)
    paths = [d[0] for d in devs]
    assert len(paths) == len(set(paths))
    # every comparator of every slice is there, with its own path
    for k in range(4):
        for j in range(1, 8):
            assert any(p.startswith(f"n.xafe.xs{k}.xc{j}.") for p in paths)
    n_comp = sum(1 for kind, *_ in subs["comparator"] if kind == "n")
    comp = re.compile(r"^n\.xafe\.xs[0-3]\.xc[1-7]\.")
    assert sum(1 for p in paths if comp.match(p)) == 28 * n_comp


def test_named_seed_is_fixed_and_sigma_follows_fins():
    devs = [(f"n.x.d{i}", "nmos_rvt", 4, 25) for i in range(4000)]
    a = mismatch.draw("offset-tt-1", devs)
    b = mismatch.draw("offset-tt-1", devs)
    c = mismatch.draw("offset-tt-2", devs)
    assert a == b and a != c
    v = np.array(list(a.values()))
    assert abs(v.std() / (0.030 / 10) - 1) < 0.05          # sqrt(4 x 25) = 10
    assert abs(v.mean()) < 4 * 0.003 / np.sqrt(len(v))


def test_alter_line_names_the_flattened_device():
    lines = mismatch.alter_lines({"n.xafe.xs0.xc1.ni1": 1e-3})
    assert lines == ["alter @n.xafe.xs0.xc1.ni1[delvtrand] = 1.000000e-03"]


def test_one_seed_one_die_across_decks():
    lane = mismatch.draw("die-1", [("n.xafe.xs2.xc5.ni1", "nmos_rvt", 24, 1)])
    offset = mismatch.draw("die-1", [("n.xs2.xc5.ni1", "nmos_rvt", 24, 1)])
    assert list(lane.values()) == list(offset.values())
