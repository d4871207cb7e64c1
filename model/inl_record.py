#!/usr/bin/env python3
# ==============================================================================
# inl_record.py
# INL and gain of the model's linearity record
# ==============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "measure"))
from inl import SweepError, fit  # noqa: E402


def read_record(path):
    """{(r_s kOhm, C_dl pF): [(input nA, swing V)]} of a record."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    electrodes = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            r_s, c_dl, current, swing = map(float, words)
        except ValueError:
            raise SweepError(f"line {number} is not four numbers") from None
        if not all(map(math.isfinite, (r_s, c_dl, current, swing))):
            raise SweepError(f"line {number} is not finite")
        electrodes.setdefault((r_s, c_dl), []).append((current, swing))
    if not electrodes:
        raise SweepError(f"{path} holds no points")
    for (r_s, c_dl), points in electrodes.items():
        if len(points) < 3:
            raise SweepError(f"{r_s:g} kOhm, {c_dl:g} pF has {len(points)} points, a line fit needs at least 3")
    return electrodes


def main(argv):
    if len(argv) != 2:
        raise SweepError("usage: inl_record.py RECORD")
    worst_inl = 0.0
    gains = []
    for (r_s, c_dl), points in read_record(argv[1]).items():
        gain, offset, inl = fit(points)
        name = f"rs{r_s:g}k_cdl{c_dl:g}p"
        print(f"{name}_inl_pct_fs = {inl:.6g}")
        print(f"{name}_gain_mv_per_na = {gain * 1e3:.6g}")
        worst_inl = max(worst_inl, inl)
        gains.append(gain * 1e3)
    print(f"inl_pct_fs = {worst_inl:.6g}")
    print(f"gain_min_mv_per_na = {min(gains):.6g}")
    print(f"gain_max_mv_per_na = {max(gains):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except SweepError as error:
        print(f"inl_record.py: {error}", file=sys.stderr)
        sys.exit(1)
