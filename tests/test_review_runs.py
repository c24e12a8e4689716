"""Design-review runs at the typical corner that are too long for every corner of the blocks
bench (design review R4 and R7; "Design review of the Topvane plan").

R4: the T&H's held value against its input at the hold edge + t_s, within 1 mV.
R7: two slices on one CTLE output; a neighbour's track start moves the slice in hold by at most
    1 mV at bench duties of 45, 50 and 53 %.
"""
import os
import sys
from concurrent.futures import ProcessPoolExecutor

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spice  # noqa: E402


def run(args):
    deck, folder = args
    spice.standalone_context(folder, "tt")
    return spice.run(f"benches/decks/{deck}.sp", folder, deck)


@pytest.fixture(scope="module")
def review(tmp_path_factory):
    # each run in its own folder under pytest's temporary tree (kept to pytest's own retention)
    folders = [str(tmp_path_factory.mktemp(d)) for d in ("th_r4", "th_r7")]
    with ProcessPoolExecutor(2) as pool:
        r4, r7 = pool.map(run, zip(["th_r4", "th_r7"], folders))
    return {"r4": r4, "r7": r7}


def test_r4_held_value_follows_the_input_at_the_sampling_instant(review):
    assert review["r4"]["r4_held_err_max_mv"] <= 1.0


def test_r7_neighbour_track_start_leaves_the_held_slice_alone(review):
    for duty in (45, 50, 53):
        assert review["r7"][f"held_err_mv_d{duty}"] <= 1.0, duty
