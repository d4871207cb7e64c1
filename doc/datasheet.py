# ==============================================================================
# datasheet.py
# Datasheet written from the last sign-off reports
# ==============================================================================
"""usage: datasheet.py BUILD_SIGNOFF OUT_RST

BUILD_SIGNOFF is the folder of the last sign-off runs (build/signoff), holding
horpot/report.json, the report of every drawn leaf and the runs under
horpot/spec. The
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
    "frame": "extracted channel",
    "sweep": "extracted channel",
    "drift": "extracted channel",
    "offset": "extracted channel",
    "wake": "extracted channel",
    "loop": "extracted channel",
    "overrange": "extracted channel",
    "supply_order": "extracted channel",
    "noise": "extracted channel, loop schematic",
    "startup": "schematic",
    "seqsupply": "standard cells as transistors",
    "model": "model against extracted channel",
    "seq": "RTL with the model",
    "reset": "RTL and synthesised netlist",
    "flow": "routed standard cells",
    "weprot": "extracted protection",
    "anodic": "extracted channel",
    "rules": "layout",
}

# the condition that a row's figure holds under, printed with its source
CONDITION = {
    "drift": "VOUT slope from 15 to 104 us of a channel running from its operating point",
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
        source = SOURCE.get(bench, "unknown")
        if item["name"] in CONDITION:
            source += "; " + CONDITION[item["name"]]
        out.append([item["name"], limit, figure, unit, worst, source, bench, status_word(item, row)])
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


LEAVES = ["core", "bias", "lshv", "guard", "weprot"]
LEAF_COUNT = {"core": 1, "bias": 1, "lshv": 6, "guard": 1, "weprot": 1}
LEAF_NAMES = {
    "core": "potentiostat, integrator and CDS",
    "bias": "beta-multiplier reference",
    "lshv": "level shifter",
    "guard": "supply guard",
    "weprot": "protection of WE",
}


class Run:
    """The inputs that every section reads: the reports of one sign-off run,
    the configuration, the pending list, the README and the sequencer's RTL."""

    def __init__(self, build):
        self.build = build
        self.horpot = read_json(build / "horpot" / "report.json")
        self.leaves = {leaf: read_json(build / leaf / "report.json") for leaf in LEAVES}
        self.spec = build / "horpot" / "spec"
        self.rows, self.benches = read_config()
        self.pending = read_pending()
        self.readme = README.read_text()
        self.settle, self.frame = seq_counts()

    def corners(self, bench):
        folder = self.spec / bench
        if not folder.is_dir():
            raise DatasheetError(f"the {bench} bench has no run")
        return sorted(path.name for path in folder.iterdir() if path.is_dir())

    def figures(self, bench):
        runs = [run_figures(self.spec, bench, corner) for corner in self.corners(bench)]
        if not runs:
            raise DatasheetError(f"the {bench} bench has no run")
        return runs


# ==============================================================================
# Sections
# ==============================================================================

def title(run):
    verdicts = ", ".join(f"{run.leaves[leaf]['verdict']} for {leaf}" for leaf in LEAVES)
    return [
        "=" * 28,
        "horpot datasheet",
        "=" * 28,
        "",
        ".. This file is generated by doc/datasheet.py (make datasheet) from the",
        "   last sign-off reports in build/signoff. Edit the generator, not this file.",
        "",
        f"Sign-off verdict of the run: {run.horpot['verdict']} for horpot, {verdicts}.",
        "Only SIGNOFF PASS is signed off.",
        "",
    ]


def description(run):
    lines = heading("1. Description", "=")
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
    diagram = block(run.readme, "## 1. Block diagram", "## ")
    lines += ["    " + line for line in diagram if not line.startswith("```") and line.strip()]
    return lines + [""]


def pins(run):
    lines = heading("2. Pins", "=")
    lines += ["The macro's pins are listed in the table below.", ""]
    return lines + markdown_table(block(run.readme, "## 3. Pins", "## ")) + [""]


def electrical(run):
    lines = heading("3. Electrical characteristics", "=")
    goals = run.horpot["checks"].get("goals", {}).get("items", [])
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
        "source of the figure, with the condition it holds under where the row's",
        "name does not give it, and the bench that made it. Rows power_active and",
        "power_down are the channel's share of the goals above.",
        "",
    ]
    lines += table(["row", "limit", "figure", "unit", "worst", "source", "bench", "status"],
                   characteristics(run.horpot, run.rows)) + [""]
    lines += [
        "The frame bench's operating point is found as the table below gives, read",
        "from each corner's ngspice log. The sequencer's outputs are unknown before",
        "its first event, so the bench lifts the lines that are high in power-down",
        "for the first 0.5 us.",
        "",
    ]
    lines += table(["corner", "operating point of the frame bench"],
                   [[corner, operating_point(run.spec / "frame" / corner / "run.log")]
                    for corner in run.corners("frame")]) + [""]
    return lines


def timing(run):
    frame = run.frame
    lines = heading("4. Frame and power-down timing", "=")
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
    return lines


def electrode(run):
    lines = heading("5. Electrode range and SETTLE", "=")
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
    lines += table(["SETTLE", "cycles"], [[code, count] for code, count in enumerate(run.settle)]) + [""]
    lines += [
        "Choose the smallest code whose count covers about 6 tau_e of the electrode.",
        "The nominal electrode (20 kOhm, 220 pF) takes code 1, and an electrode of",
        "10 kOhm with 1 nF takes code 3.",
        "",
    ]
    return lines


def potential_error(run):
    lines = heading("6.1 Potential error", "-")
    lines += [
        "WE sits below VREF by the drop of the input current across R_iso and the",
        "protection's 1 kOhm, plus the OTA's offset (row we_offset). The drop is listed",
        "below from R_iso's design value. An electrode whose potential must be held",
        "closer than this drop needs VREF raised by I_in x R_iso.",
        "",
    ]
    return lines + table(["I_in (nA)", "drop typ (mV)", "drop range (mV)"], we_error_rows()) + [""]


def protection(run):
    runs = run.figures("weprot")
    leak = [figures["leak_pa"] for figures in runs]
    cap = [figures["c_pad_ff"] for figures in runs]
    lines = heading("6.2 Protection and bond pad", "-")
    lines += [
        "WE carries its own ESD protection: diode pairs from the pad to a shield that",
        "100 kOhm of rppd holds at VREF, the kit's ESD diodes from the shield to both",
        "rails, and 1 kOhm in series to the core. Its diodes on the pad see only the",
        f"drop across R_iso, so it leaks {span(leak, '.3g')} pA into WE at 85 C over the",
        f"corners and both VREF ends, and it puts {span(cap, '.0f')} fF on the electrode's",
        "node (weprot bench, extracted protection). It has no bias or control input, so",
        "the same holds in power-down and with VDD_DIG absent.",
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
    lines += [
        "A discharge of the human-body model (2 kV, 100 pF through 1.5 kOhm) from WE",
        "reaches the rails through one diode of each pair and the rail clamp. It",
        "relies on a clamp between VDD and VSS that the chip must provide: an",
        "RC-triggered clamp of thick-oxide NMOS as in the kit's sg13g2_IOPadIOVdd cell,",
        "or one at least as strong. The macro holds no rail clamp of its own. With that",
        "clamp, SN reaches 10.1 V against VSS in a positive zap, which the gates on SN",
        "do not withstand, so the protection is not yet rated for 2 kV (protection",
        "document, section 8, discharge bench with the kit's ESD diode models, outside",
        "CI).",
        "",
    ]
    return lines


def anodic(run):
    lines = heading("6.3 Net anodic current", "-")
    if "anodic" not in run.benches:
        return lines + ["The anodic bench is not built yet.", ""]
    runs = run.figures("anodic")
    excursion = max(figures["excursion_mv"] for figures in runs)
    rate = max(figures["rate_mv_s"] for figures in runs)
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
    return lines


def vref_power_down(run):
    lines = heading("6.4 VREF in power-down", "-")
    lines += [
        "In power-down hold ties SN to VREF, so the VREF source supplies the",
        "electrode's whole current through hold, R_iso and the protection's 1 kOhm.",
        "Into a shorted WE that is VREF over about 101 kOhm, 2.7 to 6.6 uA over the",
        "VREF range and the resistor corners. VREF also supplies the protection's",
        "rail diodes through its 100 kOhm, about 0.5 nA at 85 C, and the anodic",
        "sink's replica, below 0.5 nA while the channel is active.",
        "",
    ]
    return lines


def working_electrode(run):
    return (heading("6. Working electrode", "=") + potential_error(run) + protection(run)
            + anodic(run) + vref_power_down(run))


def noise(run):
    figures = run_figures(run.spec, "noise", TYPICAL)
    lines = heading("7. Noise", "=")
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
    missing = [name for name, _, _ in terms if name not in figures]
    if missing:
        raise DatasheetError(f"noise run lacks {', '.join(missing)}")
    return lines + table(["term", "uV rms", "source"],
                         [[label, f"{figures[name]:.0f}", source] for name, label, source in terms]) + [""]


def model(run):
    lines = heading("8. Real-number model", "=")
    if "model" not in run.benches:
        return lines + ["The real-number model is not built yet, so this section is empty.", ""]
    lines += ["The model's parameters are fitted at each corner by the model bench, as",
              "listed below with its agreement with the transistors at 50 nA.", ""]
    corners = run.corners("model")
    if not corners:
        raise DatasheetError("the model bench has no run")
    per_corner = {corner: run_figures(run.spec, "model", corner) for corner in corners}
    rows = []
    for name in sorted(set().union(*per_corner.values())):
        rows.append([name] + [f"{per_corner[c][name]:.5g}" if name in per_corner[c] else "none"
                              for c in corners])
    lines += table(["figure"] + corners, rows) + [""]
    records = sorted((run.build.parent / "model").glob("inl-*.txt"))
    if not records:
        return lines + ["No linearity record of the model was found beside this run, so",
                        "``make model-check`` was not run for this datasheet.", ""]
    lines += ["The model's linearity records (``make model-check``, 0 to 50 nA in 0.5 nA",
              "steps, first frame after the wake and the settle count) are listed below.", ""]
    rows = []
    for path in records:
        corner = path.stem.removeprefix("inl-")
        for name, value in sorted(printed_figures(path).items()):
            rows.append([corner, name, f"{value:.5g}"])
    return lines + table(["corner", "figure", "value"], rows) + [""]


def sequencer(run):
    lines = heading("9. Sequencer", "=")
    if "flow" not in run.benches:
        return lines + ["The sequencer's flow is not built yet.", ""]
    flow = run_figures(run.spec, "flow", TYPICAL)
    lines += ["The sequencer is placed and routed by the stock OpenROAD flow on",
              "sg13g2_stdcell. Its printed figures are listed below.", ""]
    return lines + table(["figure", "value"], [[name, f"{value:.6g}"] for name, value in sorted(flow.items())]) + [""]


def leaf_figures(run, leaf):
    figures = run.leaves[leaf].get("figures", {})
    area, wiring = figures.get(f"{leaf}.area_um2"), figures.get(f"{leaf}.wiring_fF")
    if area is None or wiring is None:
        raise DatasheetError(f"{leaf} report lacks {leaf}.area_um2 or {leaf}.wiring_fF")
    return area, wiring


def layout(run):
    lines = heading("10. Layout", "=")
    rows, total = [], 0.0
    for leaf in LEAVES:
        area, wiring = leaf_figures(run, leaf)
        count = LEAF_COUNT[leaf]
        total += count * area
        rows.append([leaf, LEAF_NAMES[leaf], f"{area:.0f}", f"{wiring:.0f}", count])
    lines += [
        "Every analog block is drawn, and each is judged for DRC, LVS and extraction",
        "by its own sign-off configuration. Every bench of the channel simulates the",
        "five extracted leaves. The table below gives each block's area and extracted",
        "wiring capacitance from its own sign-off run.",
        "",
    ]
    lines += table(["block", "function", "area (um2)", "wiring (fF)", "in the channel"], rows) + [""]
    lines += [
        f"The channel's analog blocks cover {total:.0f} um2 in all, counting the six level",
        "shifters, before the assembly of the macro. The pictures below are drawn from",
        "each block's GDS by layout/png.py.",
        "",
    ]
    for leaf in LEAVES:
        lines += [f".. image:: {leaf}_layout.png", ""]
    return lines


def curves(run):
    lines = heading("11. Curves", "=")
    lines += ["The curves below are drawn by doc/plots.py from the same sign-off run.", ""]
    for name in ("transfer", "frame", "loop", "wake"):
        lines += [f".. image:: {name}.png", ""]
    return lines


def open_items(run):
    lines = heading("12. Unmet and pending items", "=")
    lines += ["Every item below stands open in the sign-off run, with its reason.", ""]
    for key, reason in run.pending.items():
        lines += [f"``{key}``", f"  {reason}", ""]
    return lines


SECTIONS = [title, description, pins, electrical, timing, electrode, working_electrode,
            noise, model, sequencer, layout, curves, open_items]


def write(build, out_path):
    run = Run(build)
    lines = []
    for section in SECTIONS:
        lines += section(run)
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
