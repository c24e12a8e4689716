# ------------------------------------------------------------------------------------------
# test_diffusion.py: generated diffusion sections and wire loads
# ------------------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import diffusion  # noqa: E402

KIT = all(os.path.exists(p) for p in diffusion.LIBRARIES)


def cells():
    """{cell: (ports, body)} over analog/*.sp."""
    out = {}
    for path in diffusion.cell_files():
        out.update(diffusion.subcircuits(open(path).read()))
    return out


def nets(tokens):
    kind = tokens[0][0].upper()
    if kind == "N":
        return tokens[1:5]
    if kind in "RCVIL":
        return tokens[1:3]
    if kind == "X":
        return [t for t in tokens[1:-1] if "=" not in t]
    raise AssertionError(f"no rule for {tokens[0]}")


def wire_loaded(body):
    return {t[1] for t in body if t[0][0].upper() == "C" and "wire" in t[3] and t[2] == "vss"}


def unloaded(ports, body, found, top):
    """Nets of a cell without a wire load.  A net on a port that the instantiated cell loads
    itself counts as loaded, and in a cell that nothing instantiates the ports count too."""
    loaded = wire_loaded(body)
    for t in body:
        if t[0][0].upper() == "X":
            inner_ports, inner_body = found[t[-1]]
            inner_loaded = wire_loaded(inner_body)
            loaded |= {n for p, n in zip(inner_ports, nets(t)) if p in inner_loaded}
    every = {n for t in body for n in nets(t)}
    skip = diffusion.SUPPLIES | (set() if top else set(ports))
    return sorted(every - skip - loaded)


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


# ---- wire loads --------------------------------------------------------------------------

def test_every_net_carries_a_wire_load():
    found = cells()
    used = {t[-1] for _, body in found.values() for t in body if t[0][0].upper() == "X"}
    missing = {}
    for name, (ports, body) in found.items():
        left = unloaded(ports, body, found, top=name not in used)
        if left:
            missing[name] = left
    assert not missing
