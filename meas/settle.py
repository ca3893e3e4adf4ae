# ------------------------------------------------------------------------------
# settle.py   settled test of a locked record, one value a cycle
# ------------------------------------------------------------------------------
import numpy as np

# The phase may move at most the lock judgement's 2 ps spread over its 16 cycles in
# each reference cycle, and vdll may move the SSDLL's edge by at most a tenth of the
# specification's 5 ps over the window.
GAP_STEP  = 2e-12 / 16
EDGE_MOVE = 0.5e-12


def _cycle_values(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{name} needs one value a reference cycle, two at least")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def settled(gap, vdll, slope, gap_step=GAP_STEP, edge_move=EDGE_MOVE):
    """Whether a record has settled, from its phase gap and vdll at each reference edge.

    gap is the sampled phase error (seconds) and vdll the SSDLL's control (volts), one
    value a reference cycle over the window, and slope the SSDLL delay's change with vdll
    (seconds a volt). The record has settled when no cycle moves the gap by more than
    gap_step and vdll's span over the window moves the edge by at most edge_move.
    """
    gap = _cycle_values(gap, "the gap")
    vdll = _cycle_values(vdll, "vdll")
    if gap.size != vdll.size:
        raise ValueError("the gap and vdll cover different cycles")
    if not (np.isfinite(slope) and slope != 0):
        raise ValueError("the SSDLL slope is not finite and nonzero")
    step = float(np.max(np.abs(np.diff(gap))))
    span = float(np.ptp(vdll))
    edge = span * abs(slope)
    return {
        "settled": int(step <= gap_step and edge <= edge_move),
        "gap_step": step,
        "vdll_span": span,
        "edge_move": edge,
        "cycles": int(gap.size - 1),
    }
