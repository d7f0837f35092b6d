"""Static noise margin from a butterfly of two voltage transfer curves."""

import math
import os
import sys

import numpy as np


def read_curve(path):
    """Return (x, y) from a two-column wrdata file with a header line."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) != 2:
        raise ValueError(f"{path}: expected two named columns, found {header}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected at least 10 rows of two columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    return data[:, 0], data[:, 1]


def lobe_squares(forward, backward):
    """Side of the largest square in each lobe of the butterfly, in volts.

    forward is (q, qb) with q forced, backward is (qb, q) with qb forced.
    Both curves are turned by 45 degrees (Seevinck's method), where the
    diagonal of a square is the vertical distance between them. Returns
    (upper_left, lower_right). A lobe that does not open comes out at zero or below.
    """
    q_forward, qb_forward = (np.asarray(a, dtype=float) for a in forward)
    qb_backward, q_backward = (np.asarray(a, dtype=float) for a in backward)

    # rotate into u along the anti-diagonal, v along the diagonal
    u_forward = (q_forward - qb_forward) / math.sqrt(2)
    v_forward = (q_forward + qb_forward) / math.sqrt(2)
    u_backward = (q_backward - qb_backward) / math.sqrt(2)
    v_backward = (q_backward + qb_backward) / math.sqrt(2)

    # each inverter falls monotonically, so u rises along each sweep
    order_forward = np.argsort(u_forward)
    order_backward = np.argsort(u_backward)
    low = max(u_forward.min(), u_backward.min())
    high = min(u_forward.max(), u_backward.max())
    if high <= low:
        raise ValueError("the two curves share no range")
    u = np.linspace(low, high, 4001)
    gap = (np.interp(u, u_forward[order_forward], v_forward[order_forward])
           - np.interp(u, u_backward[order_backward], v_backward[order_backward]))

    # The lobe with q low lies at lower u, where the q-forced curve is above
    # the other. Split the range where the smaller of the two lobes peaks, so
    # that a monostable cell (gap of the wrong sign on each side) gives no lobe.
    before = np.maximum.accumulate(gap)
    after = np.maximum.accumulate(-gap[::-1])[::-1]
    smaller = np.minimum(before, after)
    best = np.flatnonzero(smaller == smaller.max())
    upper_left = before[best[-1]] / math.sqrt(2)
    lower_right = after[best[0]] / math.sqrt(2)
    return upper_left, lower_right


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        forward = read_curve(os.path.join(folder, "butterfly_q.txt"))
        backward = read_curve(os.path.join(folder, "butterfly_qb.txt"))
        upper_left, lower_right = lobe_squares(forward, backward)
    except (OSError, ValueError) as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"lobes: q low {upper_left * 1e3:.2f} mV, q high {lower_right * 1e3:.2f} mV")
    print(f"snm_mv = {min(upper_left, lower_right) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
