"""speed.py: machine speed probe and CPU budgets in reference seconds."""
import os
import resource
import subprocess
import tempfile

import spice

# ---- Probe ---------------------------------------------------------------------------------
# A fixed 51-stage ring oscillator of kit devices at tt, 3000 steps of 1 ps: the BSIM-CMG
# evaluation that dominates every bench, independent of the design's own netlists.
STAGES = 51
PROBE_STOP = "3n"

# The reference machine is the slower of two measured earlier, where the lane at tt cost 1.67
# CPU s a simulated UI.  One run on a95e427's cells measured both on one machine: the lane's check
# stream at tt cost 2.314 CPU s a UI, and this probe 7.85 and 6.34 CPU s before and after it
# (mean 7.1), so the probe takes 7.1 x 1.67 / 2.314 = 5.1 CPU s on the reference machine.
REFERENCE_PROBE_S = 5.1


def probe_deck():
    lines = ["* speed probe",
             f".include {spice.PDK}/asap7/models/ngspice/7nm_TT.pm",
             ".temp 25",
             "Vdd vdd 0 0.7"]
    for i in range(STAGES):
        a, b = f"n{i}", f"n{(i + 1) % STAGES}"
        lines += [f"Nn{i} {b} {a} 0 0 nmos_rvt nfin=2",
                  f"Np{i} {b} {a} vdd vdd pmos_rvt nfin=3",
                  f"C{i} {b} 0 0.5f"]
    lines += [".ic v(n0)=0", ".options klu", ".control", f"tran 1p {PROBE_STOP} uic",
              "echo DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_samples = []


def run_probe():
    """CPU seconds of one probe run on this machine, in an ngspice slot."""
    folder = tempfile.mkdtemp(prefix="tv_speed_")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(f"set num_threads=1\nosdi {spice.OSDI}\n")
    with open(os.path.join(folder, "probe.sp"), "w") as f:
        f.write(probe_deck())
    slot = spice.take_slot()
    try:
        with open(os.path.join(folder, "probe.log"), "w") as log:
            p = subprocess.Popen(["ngspice", "-b", "probe.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
            _, status, ru = os.wait4(p.pid, 0)
    finally:
        slot.close()
    text = open(os.path.join(folder, "probe.log"), errors="replace").read()
    if os.waitstatus_to_exitcode(status) or "DONE" not in text.split():
        raise RuntimeError(f"the speed probe failed in {folder}")
    return ru.ru_utime + ru.ru_stime


def sample():
    """One more probe run; a bench takes one as it starts and one as it reports."""
    _samples.append(run_probe())


def probe_cpu_s():
    """Mean CPU seconds of this process's probe runs (one is run if there is none yet)."""
    if not _samples:
        sample()
    return sum(_samples) / len(_samples)


# ---- Budgets -------------------------------------------------------------------------------
def reference_seconds(cpu_s):
    """CPU seconds of this machine as seconds of the reference machine."""
    return cpu_s * REFERENCE_PROBE_S / probe_cpu_s()


def report(name, cpu_s, budget_s):
    """Print a bench's CPU against its budget (reference seconds); True when within it.  The
    machine's load changes the probe's cost by up to 1.7x, so the probe is run again here and
    averaged with the run at the bench's start."""
    if len(_samples) < 2:
        sample()
    ref = reference_seconds(cpu_s)
    print(f"{name}_cpu_s = {cpu_s:.1f}")
    print(f"{name}_cpu_reference_s = {ref:.1f}")
    print(f"{name}_cpu_budget_s = {budget_s:.0f}")
    return ref <= budget_s


def own_cpu_s():
    """CPU seconds of this process and its finished children."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    me = resource.getrusage(resource.RUSAGE_SELF)
    return ru.ru_utime + ru.ru_stime + me.ru_utime + me.ru_stime


def main():
    print(f"speed_probe_cpu_s = {probe_cpu_s():.2f}")
    print(f"speed_reference_factor = {REFERENCE_PROBE_S / probe_cpu_s():.3f}")


if __name__ == "__main__":
    main()
