#!/usr/bin/env python3
# ==============================================================================
# record.py
# Linearity record of the fitted model alone
# ==============================================================================

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from fit import FitError, write_defparams  # noqa: E402

PARAMETERS = ["r_iso_kohm", "we_offset_mv", "c_eff_pf", "leak_pa", "clamp_delay_fc", "vclamp_v",
              "clamp_step_mv", "cds_loss_pct", "sample_step_mv", "feedthrough_pct",
              "follower_gain", "follower_offset_mv"]

# corners of the stated electrode range, each with its settle code
ELECTRODES = [
    (10.0, 100.0, 0),
    (100.0, 100.0, 1),
    (10.0, 1000.0, 3),
    (100.0, 1000.0, 3),
]

STEP_NS = 20.0


def fitted(log_path):
    """The model bench's fitted parameters, from its log."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {log_path}: {error.strerror}") from None
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        if name in PARAMETERS:
            found[name] = float(value)
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise FitError(f"{log_path} lacks {', '.join(missing)}")
    return found


def corner_levels(corner):
    limits = tomllib.loads((ROOT / "signoff" / "horpot.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return entry["vdd"], entry["params"]["vref"]
    raise FitError(f"unknown corner {corner}")


def main(argv):
    if len(argv) != 4:
        raise FitError("usage: record.py MODEL_LOG CORNER RECORD")
    parameters = fitted(argv[1])
    vdd, vref = corner_levels(argv[2])
    record = Path(argv[3])
    folder = record.parent / (record.stem + ".run")
    folder.mkdir(parents=True, exist_ok=True)

    lines = [f"# model alone at {argv[2]}: r_s_kohm c_dl_pf iin_na swing_v"]
    for r_s, c_dl, code in ELECTRODES:
        values = dict(parameters, r_s_kohm=r_s, c_dl_pf=c_dl, step_ns=STEP_NS)
        write_defparams(folder / "fitted.sv", "horpot_record_tb.dut.u_channel", values)
        image = folder / "record.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "horpot_record_tb",
                        "-s", "fitted_parameters", f"-Phorpot_record_tb.vdd_v={vdd!r}",
                        f"-Phorpot_record_tb.vref_v={vref!r}", f"-Phorpot_record_tb.settle_code={code}",
                        str(ROOT / "rtl" / "seq.sv"), str(ROOT / "model" / "channel_model.sv"),
                        str(ROOT / "model" / "horpot_model.sv"), str(ROOT / "tb" / "horpot_record_tb.sv"),
                        str(folder / "fitted.sv")], check=True)
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
        points = re.findall(r"^point \d+ (\S+) (\S+)$", done.stdout, re.MULTILINE)
        if len(points) != 101:
            raise FitError(f"{len(points)} points at {r_s:g} kOhm, {c_dl:g} pF, not 101")
        lines += [f"{r_s:g} {c_dl:g} {iin} {swing}" for iin, swing in points]
    record.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (FitError, subprocess.CalledProcessError) as error:
        print(f"record.py: {error}", file=sys.stderr)
        sys.exit(1)
