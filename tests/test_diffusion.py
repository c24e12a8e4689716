# ------------------------------------------------------------------------------------------
# test_diffusion.py: the generated diffusion sections
# ------------------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import diffusion  # noqa: E402

KIT = all(os.path.exists(p) for p in diffusion.LIBRARIES)


# ---- the generated sections --------------------------------------------------------------

@pytest.mark.skipif(not KIT, reason="the kit's extracted libraries are not installed")
def test_fit_is_the_committed_value():
    c_fin, fixed, points = diffusion.fit()
    assert c_fin == 0.0153
    assert len(points) == 33


@pytest.mark.skipif(not KIT, reason="the kit's extracted libraries are not installed")
def test_cells_equal_the_generator_output():
    c_fin = diffusion.fit()[0]
    for path in diffusion.cell_files():
        text = open(path).read()
        assert diffusion.rewrite(text, c_fin) == text, f"{path}: run benches/diffusion.py"


def test_a_small_cell_sums_its_fins():
    text = "\n".join([
        ".subckt pair a b y vdd vss",
        "Np y a vdd vdd pmos_slvt nfin=4          $ drain on y",
        "Nn y b m vss nmos_slvt nfin=2 nf=3",
        "Nm m b vss vss nmos_slvt nfin=2 m=2",
        "Nd y a y vss nmos_slvt nfin=1             $ dummy: both ends on y",
        "Cw1 y vss {0.15f*wire*cscale}",
        ".ends pair",
    ])
    out = diffusion.rewrite(text, 0.01)
    body = diffusion.subcircuits(out)["pair"][1]
    caps = {t[1]: t[3] for t in body if t[0].startswith("Cdiffusion_")}
    assert caps == {"y": "0.12f", "m": "0.1f"}      # y: 4 + 6 + 2 x 1, m: 6 + 4
    assert diffusion.rewrite(out, 0.01) == out

