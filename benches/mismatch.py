"""Device mismatch: one threshold offset a transistor, drawn from a fixed named seed.

Every BSIM-CMG device of a deck gets its own threshold offset through the instance parameter
DELVTRAND (volts), set by `alter` in the deck's control block before its first analysis
(notes on this kit: BSIM-CMG through OSDI takes DELVTRAND as an instance parameter).  Pelgrom's
law for a device of nfin fins and nf fingers:

    sigma_vt = A_vt / sqrt(nfin x nf),    A_vt = 30 mV (a one-fin device: 30 mV)

(architecture, "Stated noise, jitter and mismatch": "sigma = 30 mV / sqrt(nfin x nf)").
The draws are independent normal variates, one a device: a device's variate comes from numpy's
PCG64 seeded with the first 8 bytes of the SHA-256 of "<seed name>/<device key>", so the same
name gives the same draws on every machine and in every run (nothing depends on the commit), and a
device keeps its draw in every deck that names it alike.  The key is the device's path below the
front end: ngspice's flattened name without "n." and without a leading "xafe." (the lane's rx_afe
instance), so xs0.xc1.ni1 is comparator 1 of slice 0 both in the lane (n.xafe.xs0.xc1.ni1) and in
a deck that instantiates the slices itself as xs0..xs3 (n.xs0.xc1.ni1): one seed, one die.

A device's path is ngspice's flattened name: instance Nab inside xs0 inside xafe is
n.xafe.xs0.nab, so its parameter is @n.xafe.xs0.nab[delvtrand].

    python3 benches/mismatch.py SEED_NAME XINST:SUBCKT [...]    prints the alter lines
"""
import hashlib
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
A_VT = 0.030                     # volts x sqrt(fins): 30 mV for one fin
_PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def _logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped (lower case)."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError(f"a continuation with no line before it: {raw!r}")
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return [l.lower() for l in out]


def read_subckts(paths=None):
    """{name: [(kind, instance, target, nfin, nf)]}: kind 'n' (a device: target = its model)
    or 'x' (an instance: target = its subcircuit), in line order."""
    if paths is None:
        folder = os.path.join(ROOT, "analog")
        paths = [os.path.join(folder, f) for f in sorted(os.listdir(folder)) if f.endswith(".sp")]
    subs, cur = {}, None
    for path in paths:
        with open(path) as f:
            for line in _logical_lines(f.read()):
                tok = line.split()
                if tok[0] == ".subckt":
                    cur = tok[1]
                    subs[cur] = []
                elif tok[0] == ".ends":
                    cur = None
                elif cur is None:
                    continue
                elif tok[0].startswith("n"):
                    # Nname d g s b model nfin=.. nf=..
                    params = dict(_PARAM.findall(line))
                    nfin, nf = int(params.get("nfin", 1)), int(params.get("nf", 1))
                    subs[cur].append(("n", tok[0], tok[5], nfin, nf))
                elif tok[0].startswith("x"):
                    words = [t for t in tok[1:] if "=" not in t]
                    subs[cur].append(("x", tok[0], words[-1], 0, 0))
    return subs


def flatten(tops, subs=None):
    """[(path, model, nfin, nf)] of every device under the deck's instances tops = [(xname,
    subckt)], depth first in line order; path is ngspice's flattened device name."""
    subs = read_subckts() if subs is None else subs
    out = []

    def walk(prefix, sub):
        if sub not in subs:
            raise KeyError(f"no subcircuit {sub!r} in analog/")
        for kind, inst, target, nfin, nf in subs[sub]:
            if kind == "n":
                out.append((f"n.{prefix}.{inst}", target, nfin, nf))
            else:
                walk(f"{prefix}.{inst}", target)

    for xname, sub in tops:
        walk(xname.lower(), sub.lower())
    return out


def seed_int(name):
    """The fixed integer of a named seed (SHA-256 of the name, first 8 bytes)."""
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def sigma_v(nfin, nf):
    return A_VT / math.sqrt(nfin * nf)


def device_key(path):
    """The device's name below the front end (see the module's docstring)."""
    key = path[2:] if path.startswith("n.") else path
    return key[5:] if key.startswith("xafe.") else key


def draw(seed_name, devices):
    """{path: delvtrand in volts} for the devices of flatten(), from the named seed."""
    out = {}
    for path, _, nfin, nf in devices:
        rng = np.random.Generator(np.random.PCG64(seed_int(f"{seed_name}/{device_key(path)}")))
        out[path] = float(rng.standard_normal() * sigma_v(nfin, nf))
    return out


def alter_lines(values):
    """The control-block lines that apply the draws (before the first analysis)."""
    return [f"alter @{path}[delvtrand] = {v:.6e}" for path, v in values.items()]


def summary(values, devices):
    """Counts for a log: devices, largest |delvtrand| in sigmas and in mV."""
    sig = {p: sigma_v(nfin, nf) for p, _, nfin, nf in devices}
    zmax = max(abs(v) / sig[p] for p, v in values.items()) if values else 0.0
    vmax = max(abs(v) for v in values.values()) if values else 0.0
    return {"devices": len(values), "max_abs_sigma": zmax, "max_abs_mv": vmax * 1e3}


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    tops = [tuple(a.split(":", 1)) for a in argv[1:]]
    devs = flatten(tops)
    vals = draw(argv[0], devs)
    print("\n".join(alter_lines(vals)))
    s = summary(vals, devs)
    print(f"* {s['devices']} devices, largest {s['max_abs_sigma']:.2f} sigma", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
