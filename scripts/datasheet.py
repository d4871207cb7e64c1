# ==============================================================================
# datasheet.py
# Datasheet written from the last sign-off reports
# ==============================================================================
"""usage: datasheet.py BUILD_SIGNOFF OUT_RST

BUILD_SIGNOFF is the folder of the last sign-off runs (build/signoff), holding
horpot/report.json, core/report.json and the runs under horpot/spec. The
datasheet is written to OUT_RST.
"""
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "horpot.toml"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
SEQ_RTL = ROOT / "rtl" / "seq.sv"
TYPICAL = "tt_3v3_27"

# where each bench's figures come from
SOURCE = {
    "frame": "extracted core",
    "sweep": "extracted core",
    "drift": "extracted core",
    "offset": "extracted core",
    "wake": "extracted core",
    "loop": "extracted core",
    "overrange": "extracted core",
    "supply_order": "extracted core",
    "noise": "extracted core, loop schematic",
    "startup": "schematic",
    "seqsupply": "standard cells as transistors",
    "model": "model against extracted core",
    "seq": "RTL with the model",
    "reset": "RTL and synthesised netlist",
    "flow": "routed standard cells",
    "weprot": "schematic",
    "anodic": "extracted core",
    "rules": "layout",
}

# design values for the electrode tables
R_ISO_KOHM = {"bcs": 90.0, "typ": 100.0, "wcs": 110.0}
R_SERIES_KOHM = 1.0
ELECTRODES = [(10.0, 100.0), (20.0, 220.0), (100.0, 400.0), (10.0, 1000.0), (100.0, 1000.0)]
CLOCK_US = 1.0

ITEM = re.compile(
    r"^(?P<value>\S+) (?P<unit>.*?) \((?P<limit>[^)]*)\) at (?P<where>[^;]*)"
    r"(?:; (?P<count>\d+) values from (?P<low>[^,;\s]+) to (?P<high>[^,;\s]+))?"
)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg})") from None


def read_config():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    rows = {}
    for row in limits.get("spec", []) + config.get("spec", []):
        rows[row["name"]] = row
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    return rows, benches


def read_pending():
    pending = {}
    for number, line in enumerate(PENDING.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{PENDING}:{number}: entry without a reason")
        pending[parts[0]] = parts[1]
    return pending


def printed_figures(path):
    """The 'name = number' lines of a run's log or post-processing log."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_figures(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"missing run folder {folder}")
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        if (folder / name).is_file():
            figures.update(printed_figures(folder / name))
    if not figures:
        raise DatasheetError(f"{folder}: no figure printed")
    return figures


def operating_point(log):
    """How ngspice reached the operating point of one run, from its notes."""
    text = Path(log).read_text(errors="replace")
    if "Transient op finished successfully" in text:
        return "transient fallback"
    if "Source stepping completed" in text:
        return "source stepping"
    if "Dynamic gmin stepping completed" in text or "gmin stepping completed" in text:
        return "gmin stepping"
    if "Initial Transient Solution" in text:
        return "direct"
    raise DatasheetError(f"{log}: no operating point found")


def block(text, start, stop):
    """Lines of README from the heading start up to the heading stop."""
    lines = text.splitlines()
    try:
        first = lines.index(start)
    except ValueError:
        raise DatasheetError(f"README has no heading {start!r}") from None
    rest = lines[first + 1:]
    end = next((k for k, line in enumerate(rest) if line.startswith(stop)), len(rest))
    return rest[:end]


def seq_counts():
    text = SEQ_RTL.read_text()
    settle = [int(value) + 1 for value in re.findall(r"settle_last = 11'd(\d+);", text)]
    params = dict(re.findall(r"localparam int (\w+)\s*=\s*(\d+);", text))
    if len(settle) != 4 or not params:
        raise DatasheetError("rtl/seq.sv: settle counts or frame constants not found")
    return settle, {key: int(value) for key, value in params.items()}


# ==============================================================================
# Writing
# ==============================================================================

def table(header, rows):
    """A reStructuredText simple table."""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in cells[1:]:
        out.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    out.append(rule)
    return out


def markdown_table(lines):
    rows = [line.strip().strip("|").split("|") for line in lines if line.startswith("|")]
    rows = [[cell.strip() for cell in row] for row in rows if not set("".join(row)) <= set("-: ")]
    if len(rows) < 2:
        raise DatasheetError("README pin table not found")
    return table(rows[0], rows[1:])


def heading(text, mark):
    return [text, mark * len(text), ""]


def status_word(item, row):
    status = item["status"]
    if status == "pass":
        word = "met"
    elif "pending" in item:
        word = "open"
    else:
        word = "missed"
    if row.get("stretch"):
        word += " (stretch)"
    return word


def characteristics(report, rows):
    out = []
    items = report["checks"]["spec"]["items"]
    for item in items:
        row = rows.get(item["name"])
        if row is None:
            raise DatasheetError(f"report row {item['name']} is not in the configuration")
        bench = row["figure"].split(".")[0]
        match = ITEM.match(item["text"])
        if match:
            figure = match["value"] if not match["count"] else f"{match['low']} to {match['high']}"
            worst = f"{match['value']} at {match['where']}"
            limit, unit = match["limit"], match["unit"]
        else:
            figure, worst, limit, unit = "none", item["text"], "", row.get("unit", "")
        out.append([item["name"], limit, figure, unit, worst, SOURCE.get(bench, "unknown"),
                    bench, status_word(item, row)])
    return out


def electrode_rows():
    out = []
    for r_s, c_dl in ELECTRODES:
        tau = [(R_ISO_KOHM[key] + r_s) * 1e3 * c_dl * 1e-12 * 1e6 for key in ("bcs", "typ", "wcs")]
        out.append([f"{r_s:g} kOhm", f"{c_dl:g} pF", f"{tau[1]:.1f}", f"{tau[0]:.1f} to {tau[2]:.1f}",
                    f"{math.ceil(6 * tau[1] / CLOCK_US)}"])
    return out


def span(values, form):
    """The range of values as text, one figure where both ends print alike."""
    low, high = format(min(values), form), format(max(values), form)
    return low if low == high else f"{low} to {high}"


def we_error_rows():
    out = []
    for current in (1.0, 10.0, 50.0):
        drops = [current * 1e-9 * (R_ISO_KOHM[key] + R_SERIES_KOHM) * 1e3 * 1e3 for key in ("bcs", "typ", "wcs")]
        out.append([f"{current:g}", f"{drops[1]:.2f}", f"{drops[0]:.2f} to {drops[2]:.2f}"])
    return out


def write(build, out_path):
    horpot = read_json(build / "horpot" / "report.json")
    core = read_json(build / "core" / "report.json")
    spec = build / "horpot" / "spec"
    rows, benches = read_config()
    pending = read_pending()
    readme = README.read_text()
    settle, frame = seq_counts()

    lines = [
        "=" * 28,
        "horpot datasheet",
        "=" * 28,
        "",
        ".. This file is generated by scripts/datasheet.py (make datasheet) from the",
        "   last sign-off reports in build/signoff. Edit the generator, not this file.",
        "",
        f"Sign-off verdict of the run: {horpot['verdict']} for horpot, {core['verdict']} for the core.",
        "Only SIGNOFF PASS is signed off.",
        "",
    ]

    # 1. Description
    lines += heading("1. Description", "=")
    lines += [
        "horpot is an amperometric readout hard macro for IHP SG13G2. A potentiostat",
        "holds the working electrode at VREF and passes its current into a 4 pF",
        "integrator, which correlated double sampling reads out as a voltage at VOUT.",
        "A beta-multiplier reference biases the channel, and a 1.2 V frame sequencer",
        "drives it through sg13_hv level shifters. The block diagram is shown below.",
        "",
        "::",
        "",
    ]
    diagram = block(readme, "## 1. Block diagram", "## ")
    lines += ["    " + line for line in diagram if not line.startswith("```") and line.strip()]
    lines += [""]

    # 2. Pins
    lines += heading("2. Pins", "=")
    lines += ["The macro's pins are listed in the table below.", ""]
    lines += markdown_table(block(readme, "## 3. Pins", "## ")) + [""]

    # 3. Electrical characteristics
    lines += heading("3. Electrical characteristics", "=")
    goals = horpot["checks"].get("goals", {}).get("items", [])
    if not goals:
        raise DatasheetError("horpot report has no power goals")
    lines += [
        "The specification's power figures hold both supplies with the sequencer.",
        "They are the goals below. Each adds the sequencer's own 1.2 V figure (rows",
        "seq_power_active and seq_power_down, standard cells at transistor level) to",
        "the channel's share (rows power_active and power_down, frame bench, where",
        "the sequencer runs as its RTL and draws nothing).",
        "",
    ]
    lines += table(["goal", "result", "status"],
                   [[item["name"], item["text"], item["status"]] for item in goals]) + [""]
    lines += [
        "The table below gives every row of the sign-off run with its limit, the range",
        "of its figure over the corners, the worst value and where it occurred, the",
        "source of the figure and the bench that made it. Rows power_active and",
        "power_down are the channel's share of the goals above.",
        "",
    ]
    lines += table(["row", "limit", "figure", "unit", "worst", "source", "bench", "status"],
                   characteristics(horpot, rows)) + [""]
    lines += [
        "The frame bench's operating point is found as the table below gives, read",
        "from each corner's ngspice log. The sequencer's outputs are unknown before",
        "its first event, so the bench lifts the lines that are high in power-down",
        "for the first 0.5 us.",
        "",
    ]
    lines += table(["corner", "operating point of the frame bench"],
                   [[corner, operating_point(spec / "frame" / corner / "run.log")]
                    for corner in sorted(path.name for path in (spec / "frame").iterdir() if path.is_dir())]) + [""]

    # 4. Timing
    lines += heading("4. Frame and power-down timing", "=")
    lines += [
        "Every edge comes from CLK (1 MHz). Clamp and smp are released on falling edges,",
        "so the clamp opens half a clock after the reset and the sample closes half a",
        "clock before the next reset. The counts below are read from the sequencer's RTL.",
        "",
    ]
    lines += table(["event", "cycles"], [
        ["wake, hold on, from EN synchronised", frame["WAKE_CYCLES"]],
        ["sample window, clamp release to sample", frame["SAMPLE_PHASE"]],
        ["reset closes after frame start", frame["RESET_PHASE"]],
        ["re-clamp after frame start", frame["CLAMP_PHASE"]],
        ["frame period", frame["FRAME_CYCLES"]],
    ]) + [""]
    lines += [
        "Power-down entry sets hold first and drops en_a one cycle later. RST_N low",
        "gives the power-down code at once, and after RST_N is released hold stays on",
        "for one settle count before the first wake.",
        "",
        "EN passes a latch open while CLK is high and a flop before it reaches the",
        "state machine, so its latency depends on the phase of CLK at its edge. The",
        "table below counts rising edges of CLK after the edge of EN or of RST_N, as",
        "the sequencer's testbench checks them.",
        "",
    ]
    lines += table(["event", "CLK high at the edge", "CLK low at the edge"], [
        ["EN rises", "en_a at the 2nd", "en_a at the 3rd"],
        ["EN falls (power-down entry)", "hold at the 2nd, en_a at the 3rd", "hold at the 3rd, en_a at the 4th"],
        ["RST_N released, EN high", "en_a at the 3rd", "en_a at the 4th"],
    ]) + [""]

    # 5. Electrode
    lines += heading("5. Electrode range and SETTLE", "=")
    lines += [
        "The electrode is R_s into C_dl, with the faradaic current drawn from the C_dl",
        "node. The stated range is R_s of 10 to 100 kOhm and C_dl of 100 pF to 1 nF.",
        "The loop holds SN, so the electrode relaxes with tau_e = (R_iso + R_s) C_dl,",
        "and the first frame lands within 0.05% FS about 6 tau_e after a change. The",
        "table below gives tau_e from R_iso's design value (100 kOhm, 90 to 110 kOhm",
        "over the resistor corners) and the cycles that 6 tau_e takes at typical.",
        "",
    ]
    lines += table(["R_s", "C_dl", "tau_e typ (us)", "tau_e range (us)", "cycles for 6 tau_e"],
                   electrode_rows()) + [""]
    lines += ["SETTLE chooses the settle count before the first frame, as below.", ""]
    lines += table(["SETTLE", "cycles"], [[code, count] for code, count in enumerate(settle)]) + [""]
    lines += [
        "Choose the smallest code whose count covers about 6 tau_e of the electrode.",
        "The nominal electrode (20 kOhm, 220 pF) takes code 1, and an electrode of",
        "10 kOhm with 1 nF takes code 3.",
        "",
    ]

    # 6. Working electrode
    lines += heading("6. Working electrode", "=")
    lines += heading("6.1 Potential error", "-")
    lines += [
        "WE sits below VREF by the drop of the input current across R_iso and the",
        "protection's 1 kOhm, plus the OTA's offset (row we_offset). The drop is listed",
        "below from R_iso's design value. An electrode whose potential must be held",
        "closer than this drop needs VREF raised by I_in x R_iso.",
        "",
    ]
    lines += table(["I_in (nA)", "drop typ (mV)", "drop range (mV)"], we_error_rows()) + [""]

    protection = [run_figures(spec, "weprot", folder.name)
                  for folder in sorted((spec / "weprot").iterdir()) if folder.is_dir()]
    if not protection:
        raise DatasheetError("the weprot bench has no run")
    leak = [run["leak_pa"] for run in protection]
    cap = [run["c_pad_ff"] for run in protection]
    lines += heading("6.2 Protection and bond pad", "-")
    lines += [
        "WE carries its own ESD protection: diode pairs from the pad to a shield that",
        "100 kOhm of rppd holds at VREF, diodes from the shield to both rails, and",
        "1 kOhm in series to the core. Its diodes see only the drop across R_iso, so",
        f"it leaks {span(leak, '.3g')} pA into WE at 85 C over the corners and both",
        f"VREF ends, and it puts {span(cap, '.0f')} fF on the electrode's node (weprot",
        "bench, schematic). It has no bias or control input, so the same holds in",
        "power-down and with VDD_DIG absent.",
        "",
        "The kit's analog pad cell (sg13g2_IOPadAnalog) does not meet this. Run through",
        "the same bench it gave -491 to +2635 pA at 85 C (protection document, 4.2),",
        "so it must not stand on WE. The bond pad of WE and its wiring to the",
        "macro's pin are the integrator's, and any leakage there adds to the input",
        "current: at most 90 pA at 85 C keeps the drift row's 100 pA with the core's",
        "own few pA, and 5 pA leaves room for a range of 5 nA full scale. The loop",
        "benches carry 31 fF for an 80 um pad of TopMetal2, from the kit's typical",
        "capacitance table.",
        "",
    ]

    lines += heading("6.3 Net anodic current", "-")
    if "anodic" in benches:
        anodic = [run_figures(spec, "anodic", folder.name)
                  for folder in sorted((spec / "anodic").iterdir()) if folder.is_dir()]
        if not anodic:
            raise DatasheetError("the anodic bench has no run")
        excursion = max(run["excursion_mv"] for run in anodic)
        rate = max(run["rate_mv_s"] for run in anodic)
        lines += [
            "Mn can only source current into WE. A sink that the loop turns on when Mn",
            "is starved takes a net current into the electrode (anodic, as at a",
            "zero-oxygen calibration point) from SN to VSS. With 100 pA into the",
            f"electrode at 85 C, WE stays within {excursion:.3g} mV of its level and moves",
            f"{rate:.3g} mV/s over the last ten of 20 frames (anodic bench, extracted core).",
            "The sink holds up to about 0.25 nA at every corner. While the net current",
            "is anodic the channel reads about zero. Beyond the sink's limit WE rises at",
            "the excess current over C_dl, 0.45 V/s for 100 pA on 220 pF, until the",
            "current falls back within the limit.",
            "",
        ]
    else:
        lines += ["The anodic bench is not built yet.", ""]

    lines += heading("6.4 VREF in power-down", "-")
    lines += [
        "In power-down hold ties SN to VREF, so the VREF source supplies the",
        "electrode's whole current through hold, R_iso and the protection's 1 kOhm.",
        "Into a shorted WE that is VREF over about 101 kOhm, 2.7 to 6.6 uA over the",
        "VREF range and the resistor corners. VREF also supplies the protection's",
        "rail diodes through its 100 kOhm, about 0.5 nA at 85 C, and the anodic",
        "sink's replica, below 0.5 nA while the channel is active.",
        "",
    ]

    # 7. Noise
    noise = run_figures(spec, "noise", TYPICAL)
    lines += heading("7. Noise", "=")
    lines += [
        f"The noise bench estimates the output noise at {TYPICAL} from .noise plus kT/C,",
        "because ngspice has no periodic noise analysis. The terms are listed below.",
        "",
    ]
    terms = [("electrode_uv", "R_iso and R_s on C_dl", "schematic of the potentiostat"),
             ("ota_uv", "OTA", "schematic of the potentiostat"),
             ("tg_uv", "sample switch kT/C", "extracted core"),
             ("clamp_uv", "clamp kT/C", "extracted core"),
             ("vclamp_uv", "clamp level", "schematic of the bias"),
             ("follower_uv", "follower", "extracted core"),
             ("out_uv", "total", "")]
    missing = [name for name, _, _ in terms if name not in noise]
    if missing:
        raise DatasheetError(f"noise run lacks {', '.join(missing)}")
    lines += table(["term", "uV rms", "source"],
                   [[label, f"{noise[name]:.0f}", source] for name, label, source in terms]) + [""]

    # 8. Model
    lines += heading("8. Real-number model", "=")
    if "model" in benches:
        lines += ["The model's parameters are fitted at each corner by the model bench, as",
                  "listed below with its agreement with the transistors at 50 nA.", ""]
        model_rows = []
        corners = sorted(path.name for path in (spec / "model").iterdir() if path.is_dir())
        if not corners:
            raise DatasheetError("the model bench has no run")
        per_corner = {corner: run_figures(spec, "model", corner) for corner in corners}
        names = sorted(set().union(*per_corner.values()))
        for name in names:
            model_rows.append([name] + [f"{per_corner[c][name]:.5g}" if name in per_corner[c] else "none"
                                        for c in corners])
        lines += table(["figure"] + corners, model_rows) + [""]
        records = sorted((build.parent / "model").glob("inl-*.txt"))
        if records:
            lines += ["The model's linearity records (``make model-check``, 0 to 50 nA in 0.5 nA",
                      "steps, first frame after the wake and the settle count) are listed below.", ""]
            record_rows = []
            for path in records:
                corner = path.stem.removeprefix("inl-")
                figures = printed_figures(path)
                for name, value in sorted(figures.items()):
                    record_rows.append([corner, name, f"{value:.5g}"])
            lines += table(["corner", "figure", "value"], record_rows) + [""]
        else:
            lines += ["No linearity record of the model was found beside this run, so",
                      "``make model-check`` was not run for this datasheet.", ""]
    else:
        lines += ["The real-number model is not built yet, so this section is empty.", ""]

    # 9. Sequencer
    lines += heading("9. Sequencer", "=")
    if "flow" in benches:
        flow = run_figures(spec, "flow", TYPICAL)
        lines += ["The sequencer is placed and routed by the stock OpenROAD flow on",
                  "sg13g2_stdcell. Its printed figures are listed below.", ""]
        lines += table(["figure", "value"], [[name, f"{value:.6g}"] for name, value in sorted(flow.items())]) + [""]
    else:
        lines += ["The sequencer's flow is not built yet.", ""]

    # 10. Layout
    figures = core.get("figures", {})
    area, wiring = figures.get("core.area_um2"), figures.get("core.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError("core report lacks core.area_um2 or core.wiring_fF")
    lines += heading("10. Layout", "=")
    lines += [
        f"The drawn core (potentiostat, integrator and CDS) covers {area:.0f} um2 and carries",
        f"{wiring:.0f} fF of extracted wiring capacitance. Its DRC, LVS and extraction are judged",
        "by the core's own sign-off configuration. The bias reference, the level",
        "shifters, the guard and the protection of WE are schematics.",
        "",
        ".. image:: core_layout.png",
        "",
    ]

    # 11. Plots
    lines += heading("11. Curves", "=")
    lines += ["The curves below are drawn by scripts/plots.py from the same sign-off run.", ""]
    for name in ("transfer", "frame", "loop", "wake"):
        lines += [f".. image:: {name}.png", ""]

    # 12. Open items
    lines += heading("12. Unmet and pending items", "=")
    lines += ["Every item below stands open in the sign-off run, with its reason.", ""]
    for key, reason in pending.items():
        lines += [f"``{key}``", f"  {reason}", ""]

    Path(out_path).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {out_path}")


def main(argv):
    if len(argv) != 3:
        raise DatasheetError("usage: datasheet.py BUILD_SIGNOFF OUT_RST")
    write(Path(argv[1]), argv[2])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
