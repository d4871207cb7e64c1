#!/usr/bin/env python3
# ==============================================================================
# fit.py
# Channel model fitted to the core and checked at 50 nA
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FIT_CURRENTS = [0.0, 20e-9, 40e-9]
CHECK_CURRENT = 50e-9

# ideal edges of the core bench, at the middle of each 5 ns ramp (s)
T_RESET_FALL = 5.0025e-6
T_CLAMP_FALL = 5.5025e-6
T_SAMPLE_FALL = 105.5025e-6
T_TOP = 5.7e-6
T_HELD = 108e-6

# window slopes, clear of the clamp and sample steps
T_START = 15e-6
T_END = 104e-6

# after the sample opens, before and after the reset closes
T_SAMPLED = 105.9e-6
T_RESET_DONE = 107.9e-6

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|timestep too small|no such command|"
                   r"^undefined parameter|unable to open input file|"
                   r"^too (few|many) parameters for subcircuit", re.IGNORECASE | re.MULTILINE)


class FitError(Exception):
    pass


# ==============================================================================
# Transistor deck
# ==============================================================================

def node_names(netlist):
    """Probe names of INT, A and H in the core, extracted or schematic."""
    if not re.search(r"^\.subckt\s+core\b", netlist, re.IGNORECASE | re.MULTILINE):
        raise FitError("the netlist holds no subcircuit core")
    if not re.search(r"^\.subckt\s+bias\b", netlist, re.IGNORECASE | re.MULTILINE):
        raise FitError("the netlist holds no subcircuit bias")
    if re.search(r"\bxcds_h\b", netlist):
        return "int", "xcds_a", "xcds_h"
    return "int", "xcds.a", "xcds.h"


def copy_lines(index, current):
    k = index
    return f"""
rvref{k}  vref_src  vref{k}  1k
ren{k}    en_src    en{k}    1k
rhold{k}  hold_src  hold{k}  1k
rrst{k}   rst_src   rstb{k}  1k
rclamp{k} clamp_src clamp{k} 1k
rsmp{k}   smp_src   smp{k}   1k
rsmpb{k}  smpb_src  smpb{k}  1k
xbias{k}  vdd 0 en{k} nbias{k} pbias{k} vclamp{k}  bias
xcore{k}  vdd 0 en{k} hold{k} 0 rstb{k} smp{k} smpb{k} clamp{k} nbias{k} pbias{k} vclamp{k} vref{k} wec{k} vout{k}  core
xprot{k}  vdd 0 vref{k} we{k} wec{k}  weprot
rs{k}     we{k}     cdl{k}   20k
cdl{k}    cdl{k}    0        220p
iin{k}    cdl{k}    0        pwl(0 {current + 10e-15:.6e} 1u {current:.6e})
cout{k}   vout{k}   0        5p
"""


def write_deck(path, corner, header, netlist, names):
    currents = FIT_CURRENTS + [CHECK_CURRENT]
    vectors = []
    for k in range(len(currents)):
        vectors += [f"v(xcore{k}.{name})" for name in names]
        vectors += [f"v(vout{k})", f"v(we{k})"]
    text = f"""* channel model fit at {corner}
.include {header}
.include {netlist}

* A 10 fA seed starts the operating point on Mn's side of the anodic sink's
* handover and is gone before the reset is released. At zero current the loop
* rests on a few pA, against about 1 pA that the default gmin puts across each
* junction. The operating point of the four copies also needs a shunt on every
* node: 1 fS served the schematic leaves at -40 C, and the drawn leaves'
* floating resistor bodies need 0.1 pS at 27 C, which adds 0.05 pA at 0.5 V.
.option method=gear maxord=2 reltol=1e-5 gmin=1e-15 rshunt=1e13
* KLU, because the extracted bias's floating resistor bodies stall the default
* solver.
.option klu

vvdd    vdd       0  {{vdd}}
vvref   vref_src  0  {{vref}}
ven     en_src    0  {{vdd}}
vhold   hold_src  0  0
vrst    rst_src   0  pwl(0 0 5u 0 5.005u {{vdd}} 106u {{vdd}} 106.005u 0)
vclamp  clamp_src 0  pwl(0 {{vdd}} 5.5u {{vdd}} 5.505u 0)
vsmp    smp_src   0  pwl(0 {{vdd}} 105.5u {{vdd}} 105.505u 0)
vsmpb   smpb_src  0  pwl(0 0 105.5u 0 105.505u {{vdd}})
"""
    text += "".join(copy_lines(k, current) for k, current in enumerate(currents))
    text += f"""
.control
save {' '.join(vectors)}
tran 0.1u 108.2u 0 0.5u
wrdata blocks.txt {' '.join(vectors)}
.endc
.end
"""
    path.write_text(text)
    return currents


def run_ngspice(folder, deck):
    log = folder / "blocks.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise FitError(f"ngspice failed ({reason}); see {log}")


# ==============================================================================
# Waveforms
# ==============================================================================

def read_waves(path, count):
    """Columns of a wrdata file: [(times, values)] for each of count vectors."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    waves = [([], []) for _ in range(count)]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise FitError(f"{path.name} line {number} has {len(words)} columns, not {2 * count}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path.name} line {number} is not numbers") from None
        if not all(map(math.isfinite, numbers)):
            raise FitError(f"{path.name} line {number} is not finite")
        for column in range(count):
            waves[column][0].append(numbers[2 * column])
            waves[column][1].append(numbers[2 * column + 1])
    if not waves[0][0] or waves[0][0][-1] < T_HELD:
        raise FitError(f"{path.name} ends before {T_HELD * 1e6:g} us")
    return waves


def value_at(wave, time):
    times, values = wave
    if not times[0] <= time <= times[-1]:
        raise FitError(f"{time * 1e6:g} us is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def line_fit(xs, ys):
    """Least-squares (slope, intercept)."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0.0:
        raise FitError("a line fit needs two different abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


# ==============================================================================
# Parameters
# ==============================================================================

def fit(copies, vdd):
    """Model parameters from the fit copies, each {"i": A, "int", "a", "h", "vout", "we": wave}."""
    def at(copy, node, time):
        return value_at(copy[node], time)

    window = T_END - T_START
    currents = [copy["i"] for copy in copies]
    moving = [copy for copy in copies if copy["i"] > 0.0]
    if len(moving) < 1 or len(copies) - len(moving) != 1:
        raise FitError("the fit needs one copy at zero input and at least one above it")
    zero = next(copy for copy in copies if copy["i"] == 0.0)

    # integrator
    int_slopes = [(at(c, "int", T_END) - at(c, "int", T_START)) / window for c in copies]
    slope, _ = line_fit(currents, int_slopes)
    if slope >= 0.0:
        raise FitError("INT does not fall with input current")
    c_eff = -1.0 / slope
    zero_slope = int_slopes[copies.index(zero)]
    leak = -c_eff * zero_slope

    # window line of A, and the charge before it starts
    def a_line(copy, time):
        a_start = at(copy, "a", T_START)
        a_slope = (at(copy, "a", T_END) - a_start) / window
        return a_start + a_slope * (time - T_START), a_slope

    clamp_charges = []
    for copy in copies:
        a_ref, _ = a_line(copy, T_CLAMP_FALL)
        clamp_charges.append(c_eff * (vdd - a_ref) - copy["i"] * (T_CLAMP_FALL - T_RESET_FALL))
    clamp_delay = sum(clamp_charges) / len(clamp_charges)

    # CDS divider and follower over the window
    a_moves = [at(c, "a", T_END) - at(c, "a", T_START) for c in copies]
    h_moves = [at(c, "h", T_END) - at(c, "h", T_START) for c in copies]
    out_moves = [at(c, "vout", T_END) - at(c, "vout", T_START) for c in copies]
    cds_gain, _ = line_fit(a_moves, h_moves)
    follower_gain, _ = line_fit(h_moves, out_moves)

    # levels at the clamp, and H's step as the clamp opens
    t_clamped = T_CLAMP_FALL - 0.1e-6
    vclamp = sum(at(c, "h", t_clamped) for c in copies) / len(copies)
    follower_offset = sum(at(c, "vout", t_clamped) - at(c, "h", t_clamped) for c in copies) / len(copies)
    clamp_steps = []
    for copy in copies:
        a_ref, a_slope = a_line(copy, T_CLAMP_FALL)
        clamp_steps.append(at(copy, "h", T_TOP) - vclamp - cds_gain * a_slope * (T_TOP - T_CLAMP_FALL))
    clamp_step = sum(clamp_steps) / len(clamp_steps)

    # A after the TG opens: its own step, then INT's reset through the overlap
    feedthrough = (sum(at(c, "a", T_RESET_DONE) - at(c, "a", T_SAMPLED) for c in moving)
                   / sum(at(c, "int", T_RESET_DONE) - at(c, "int", T_SAMPLED) for c in moving))
    sample_steps = []
    for copy in moving:
        a_open, _ = a_line(copy, T_SAMPLE_FALL)
        int_start = at(copy, "int", T_START)
        int_open = int_start + (at(copy, "int", T_END) - int_start) / window * (T_SAMPLE_FALL - T_START)
        sample_steps.append(at(copy, "a", T_SAMPLED) - a_open
                            - feedthrough * (at(copy, "int", T_SAMPLED) - int_open))
    sample_step = sum(sample_steps) / len(sample_steps)

    # potentiostat: WE against the input, mid-window
    t_mid = 0.5 * (T_START + T_END)
    we_slope, we_zero = line_fit(currents, [at(c, "we", t_mid) for c in copies])

    return {
        "r_iso_kohm": -we_slope * 1e-3,
        "we_offset_mv": (we_zero - zero["vref"]) * 1e3,
        "c_eff_pf": c_eff * 1e12,
        "leak_pa": leak * 1e12,
        "clamp_delay_fc": clamp_delay * 1e15,
        "vclamp_v": vclamp,
        "clamp_step_mv": clamp_step * 1e3,
        "cds_loss_pct": (1.0 - cds_gain) * 100.0,
        "sample_step_mv": sample_step * 1e3,
        "feedthrough_pct": feedthrough * 100.0,
        "follower_gain": follower_gain,
        "follower_offset_mv": follower_offset * 1e3,
    }


def swing(copy):
    return value_at(copy["vout"], T_TOP) - value_at(copy["vout"], T_HELD)


# ==============================================================================
# Model run
# ==============================================================================

def write_defparams(path, instance, parameters):
    lines = ["// fitted parameters of the channel model", "module fitted_parameters;"]
    lines += [f"  defparam {instance}.{name} = {value!r};" for name, value in parameters.items()]
    lines += ["endmodule", ""]
    Path(path).write_text("\n".join(lines))


def run_model(folder, parameters, vdd, vref):
    write_defparams(folder / "fitted.sv", "channel_core_tb.dut", parameters)
    image = folder / "model.vvp"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", "channel_core_tb", "-s", "fitted_parameters",
         f"-Pchannel_core_tb.vdd_v={vdd!r}", f"-Pchannel_core_tb.vref_v={vref!r}",
         f"-Pchannel_core_tb.iin_na={CHECK_CURRENT * 1e9!r}",
         str(ROOT / "model" / "channel_model.sv"), str(ROOT / "tb" / "channel_core_tb.sv"),
         str(folder / "fitted.sv")], capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise FitError(f"iverilog failed: {compile_log.stderr.strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    found = re.search(r"^swing_v = (\S+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or not found:
        raise FitError(f"the model run printed no swing; see {folder / 'model.log'}")
    try:
        value = float(found[1])
    except ValueError:
        raise FitError(f"the model's swing is not a number ({found[1]!r})") from None
    if not math.isfinite(value):
        raise FitError("the model's swing is not finite")
    return value


# ==============================================================================
# Main
# ==============================================================================

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FitError(f"{name} is not set; run this as signoff's model bench")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        vref = float(environment("SIGNOFF_VREF"))
    except ValueError:
        raise FitError("SIGNOFF_VDD or SIGNOFF_VREF is not a number") from None
    try:
        netlist = Path(netlist_path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {netlist_path}: {error.strerror}") from None

    # transistors: fit copies and the 50 nA check in one run
    names = node_names(netlist)
    deck = folder / "blocks.sp"
    currents = write_deck(deck, corner, header, netlist_path, names)
    run_ngspice(folder, deck)
    labels = list(names) + ["vout", "we"]
    waves = read_waves(folder / "blocks.txt", len(labels) * len(currents))
    copies = []
    for k, current in enumerate(currents):
        copy = {"i": current, "vref": vref}
        for column, label in enumerate(labels):
            copy[["int", "a", "h", "vout", "we"][column]] = waves[k * len(labels) + column]
        copies.append(copy)
    parameters = fit(copies[:len(FIT_CURRENTS)], vdd)

    # model against the transistors at 50 nA
    transistor_swing = swing(copies[-1])
    if transistor_swing <= 0.0:
        raise FitError(f"the transistors' swing at 50 nA is {transistor_swing:.6g} V")
    model_swing = run_model(folder, parameters, vdd, vref)
    error_pct = (model_swing - transistor_swing) / transistor_swing * 100.0

    print(f"err_pct_fs = {error_pct:.6g}")
    print(f"transistor_swing_v = {transistor_swing:.9g}")
    print(f"model_swing_v = {model_swing:.9g}")
    for name, value in parameters.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
