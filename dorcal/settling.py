# ------------------------------------------------------------------------------
# settling.py    settling times of integrators 1 and 2
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from dorcal import measure

STEP       = 5            # the packet comes at the fifth PH1D after reset
EDGE_GUARD = 0.5e-9       # the end of a phase kicks the output
RELEASE_S  = 0.405e-6     # reset release of the bench


def first_phase(time, phase, after, level, count=1):
    rises = measure.crossings(time, phase, level, rising=True)
    rises = rises[rises > after][count - 1:]
    if rises.size == 0:
        raise measure.MeasureError("no phase edge after reset")
    falls = measure.crossings(time, phase, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise measure.MeasureError("phase never ends")
    return rises[0], falls[0]


def settling_times(work, level, step=STEP, release=RELEASE_S):
    """Settling time and window (start, stop) of integrators 1 and 2 from the
    two records of a settling deck."""
    # integrator 1 from PH1D
    # The final value is read 0.5 ns before PH1E falls through half supply,
    # before the edge and the sampling switches of integrators 2 and 3 kick x1.
    time, vectors = measure.read_wrdata(Path(work) / "settling1.dat", ["x1", "ph1d", "ph1e"])
    start, _ = first_phase(time, vectors["ph1d"], release, level, step)
    _, stop = first_phase(time, vectors["ph1e"], release, level, step)
    stop -= EDGE_GUARD
    first = (measure.settle_time(time, vectors["x1"], start, stop), stop - start)

    # integrator 2 from the start of phase 2
    time, vectors = measure.read_wrdata(Path(work) / "settling2.dat", ["x2", "ph1d", "ph2", "ph2e"])
    transfer, _ = first_phase(time, vectors["ph1d"], release, level, step)
    start, _ = first_phase(time, vectors["ph2"], transfer, level)
    _, stop = first_phase(time, vectors["ph2e"], transfer, level)
    stop -= EDGE_GUARD
    second = (measure.settle_time(time, vectors["x2"], start, stop), stop - start)
    return first, second


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    level = float(os.environ.get("SIGNOFF_VDDD", "1.2")) / 2
    (int1, _), (int2, _) = settling_times(work, level)
    print(f"settle_ns = {int1 * 1e9:.4g}")
    print(f"int2_settle_ns = {int2 * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
