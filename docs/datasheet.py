# ------------------------------------------------------------------------------------------
# datasheet.py -- generates docs/datasheet.md from a sign-off run's reports
# ------------------------------------------------------------------------------------------
# docs/datasheet.md is this script's output (make datasheet), never edited by hand:
#   build/venv/bin/python3 docs/datasheet.py [--build build/signoff] [--out docs/datasheet.md]
# A missing, unreadable or garbled input stops it with exit 1 and writes nothing.
import argparse
import csv
import datetime
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
OUT = PROJECT / "docs" / "datasheet.md"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL")
GOAL_FOM = "fom_ps2_mw"        # jitter^2 x power; FOM = 10 log10(it) - 240 dB
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted", "configured": "none (logic)"}
CONFIGS = ("pll", "sspd_cp")
PLOTS = ("tuning_curves.png", "lock_transient.png")
MADE_PLOTS = ("phase_noise.png", "sspd_cp_layout.png")


class InputError(Exception):
    """A missing, unreadable or garbled input: no datasheet is written."""


# ---- inputs -----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise InputError("%s: cannot be read (%s)" % (path, e)) from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as e:
        raise InputError("%s: %s" % (path, e)) from None


def number(text, where):
    """A finite float, or InputError naming where it stood."""
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise InputError("%s: %r is not a number" % (where, text)) from None
    if not math.isfinite(v):
        raise InputError("%s: %r is not a finite number" % (where, text))
    return v


def read_values(path, corners):
    """values.csv of a run: one dict a line (row, where, corner, cond, value, unit, netlist);
    corner is the first word of where, cond the rest (an `at` point, a statistic)."""
    lines = list(csv.reader(read_text(path).splitlines()))
    if not lines or [f.strip() for f in lines[0]] != VALUES_HEADER:
        raise InputError("%s: the first line is not %s" % (path, ",".join(VALUES_HEADER)))
    out = []
    for n, f in enumerate(lines[1:], 2):
        if not f:
            continue
        if len(f) != len(VALUES_HEADER):
            raise InputError("%s:%d: %d fields, expected %d"
                             % (path, n, len(f), len(VALUES_HEADER)))
        row, where, value, unit, netlist = (x.strip() for x in f)
        if not row or not where or not netlist:
            raise InputError("%s:%d: an empty row, where or netlist field" % (path, n))
        corner, _, cond = where.partition(" ")
        if corner not in corners:
            raise InputError("%s:%d: %r is not a corner of the limits file" % (path, n, corner))
        out.append({"row": row, "where": where, "corner": corner, "cond": cond.strip(),
                    "value": number(value, "%s:%d" % (path, n)), "unit": unit,
                    "netlist": netlist})
    if not out:
        raise InputError("%s: no values" % path)
    return out


def read_report(path):
    """report.json of a run, its shape checked where the datasheet reads it."""
    try:
        r = json.loads(read_text(path))
    except json.JSONDecodeError as e:
        raise InputError("%s: %s" % (path, e)) from None
    if not isinstance(r, dict) or r.get("verdict") not in VERDICTS:
        raise InputError("%s: no verdict" % path)
    if not isinstance(r.get("figures"), dict) or not isinstance(r.get("checks"), dict):
        raise InputError("%s: no figures or checks" % path)
    items = r["checks"].get("spec", {}).get("items")
    if not isinstance(items, list) or not all(
            isinstance(i, dict) and "name" in i and "status" in i for i in items):
        raise InputError("%s: no spec items" % path)
    return r


def read_table(path):
    """spec/table.md of a run: {about: status}, signoff's words for each row."""
    lines = [l for l in read_text(path).splitlines() if l.startswith("|")]
    if len(lines) < 2 or [c.strip() for c in lines[0].strip("|").split("|")] != TABLE_HEADER:
        raise InputError("%s: not signoff's row table" % path)
    out = {}
    for l in lines[2:]:
        cells = [c.strip() for c in l.strip().strip("|").split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise InputError("%s: a line of %d cells: %s" % (path, len(cells), l[:60]))
        out[cells[0]] = cells[-1]
    return out


PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed(path, name):
    """The last `name = number` line of a bench's log, or None where the log has no such
    line; a line of that name whose value is not a number fails."""
    value = None
    for n, line in enumerate(read_text(path).splitlines(), 1):
        m = PRINTED.match(line)
        if m and m.group(1) == name:
            value = number(m.group(2), "%s:%d" % (path, n))
    return value


def read_pending(path):
    """signoff/pending: [(key, reason)], one row a line, the key then its reason."""
    out = []
    for n, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise InputError("%s:%d: a row without a reason" % (path, n))
        out.append((key, reason.strip()))
    return out


def span(values):
    """(least, greatest) of a figure's values across corners and conditions."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    least = greatest = values[0]
    for v in values[1:]:
        least, greatest = min(least, v), max(greatest, v)
    return least, greatest


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def git(root, *args):
    try:
        p = subprocess.run(["git", "-C", str(root)] + list(args), capture_output=True,
                           text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as e:
        raise InputError("git %s in %s: %s" % (" ".join(args), root,
                                               getattr(e, "stderr", "") or e)) from None
    return p.stdout.strip()


def run_identity(build):
    """The checkout a run was made in (build/signoff's grandparent), its commit, and the run's
    inputs that differ from that commit; every input must equal the checkout's file."""
    build = Path(build).resolve()
    root = build.parent.parent
    if not (root / "signoff" / "pll.toml").is_file():
        raise InputError("%s: not a build/signoff folder of a checkout (no signoff/pll.toml two "
                         "levels up)" % build)
    inputs = set()
    for name in CONFIGS:
        report = build / name / "report.json"
        got = read_report(report).get("inputs", {})
        if not isinstance(got, dict):
            raise InputError("%s: no inputs" % report)
        changed = [p for p, h in sorted(got.items())
                   if not (root / p).is_file() or sha256(root / p) != h]
        if changed:
            raise InputError("%s: the run read other files than the checkout holds now: %s"
                             % (report, ", ".join(changed[:6])))
        inputs |= set(got)
    dirty = git(root, "status", "--porcelain", "--untracked-files=no", "--", *sorted(inputs))
    return {"root": root, "build": build, "commit": git(root, "rev-parse", "--short", "HEAD"),
            "uncommitted": [l[3:] for l in dirty.splitlines()]}


def corners_of(limits):
    names = [c.get("name") for c in limits.get("corner", [])]
    if not names or not all(names):
        raise InputError("the limits file names no corners")
    return names


# ---- words and numbers ------------------------------------------------------------------

def fmt(v):
    if v == int(v) and abs(v) < 1e6:
        return "%d" % v
    return "%.5g" % v


def limit_text(spec):
    unit = (" " + spec["unit"]) if spec.get("unit") else ""
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        text = "%s to %s%s" % (fmt(lo), fmt(hi), unit)
    elif hi is not None:
        text = "≤ %s%s" % (fmt(hi), unit)
    elif lo is not None:
        text = "≥ %s%s" % (fmt(lo), unit)
    else:
        raise InputError("row %s has no limit" % spec.get("name"))
    if spec.get("statistic"):
        text = "%s, %s of %d samples" % (text, spec["statistic"], spec.get("samples", 0))
    return text


SHORT = 90                               # characters of a one-word reason's continuation

# rows whose figure holds only under its bench's conditions: the words after the state, and
# the section whose note gives them in full
BOUNDS = {
    "relock": "with the doubler's release after a peak stop (section 7.3)",
    "bandwidth": "on the kd fit's phase subsets (section 7.6)",
    "peaking": "on the kd fit's phase subsets (section 7.6)",
    "detector_gain": "on the kd fit's phase subsets (section 7.6)",
}


def short_reason(text):
    """A pending row's reason up to its first colon, semicolon or bracket; a reason whose head
    is one word ("missed", "open") runs on to its first semicolon or bracket, cut at a word
    within SHORT characters."""
    text = text.strip()
    head = re.split(r"[:;(]", text, maxsplit=1)[0].strip()
    if len(head.split()) != 1 or len(head) == len(text):
        return head or text
    more = re.split(r"[;(]", text, maxsplit=1)[0].strip()
    if len(more) > SHORT:
        more = more[:SHORT].rsplit(" ", 1)[0].rstrip(",:") + " …"
    return more


def row_state(spec, items, table):
    """The row's state in signoff's words: met, open with the pending reason's short form,
    or the failure as signoff gave it; a stretch row as table.md gives it."""
    if spec.get("stretch"):
        if spec["about"] not in table:
            raise InputError("table.md has no line for the stretch row %s" % spec["name"])
        return table[spec["about"]]
    item = items.get(spec["name"])
    if item is None:
        raise InputError("report.json has no spec item for the row %s" % spec["name"])
    if item["status"] == "pass":
        return "met"
    if item.get("pending"):
        state = "open — " + short_reason(item["pending"])
        if item["status"] == "error":
            state += " (signoff: %s)" % short_reason(item.get("text", "no value"))
        return state
    return "%s: %s" % (item["status"], item.get("text", ""))


def bounded_state(spec, items, table):
    """row_state() with the conditions its figure holds under, for the rows of BOUNDS."""
    state = row_state(spec, items, table)
    bound = BOUNDS.get(spec["name"])
    return "%s, %s" % (state, bound) if bound else state


def value_range(cfg, row, cond=None):
    """A row's least to greatest value in the run, with its unit, as text."""
    vs = [v["value"] for v in cfg.values if v["row"] == row and
          (cond is None or v["cond"] == cond)]
    if not vs:
        return "no value in this run"
    least, greatest = span(vs)
    unit = next(v["unit"] for v in cfg.values if v["row"] == row)
    if least == greatest:
        return "%s %s" % (fmt(least), unit)
    return "%s to %s %s" % (fmt(least), fmt(greatest), unit)


def cells_of(spec, values, corners, logdir):
    """[(condition, {corner: text})] of a row; a row with no value in values.csv takes what
    its command bench printed in the run's logs, marked (log)."""
    own = [v for v in values if v["row"] == spec["name"]]
    judged = judged_corners(spec, corners)
    out = []
    if own:
        for cond in dict.fromkeys(v["cond"] for v in own):
            cells = {}
            for c in corners:
                vs = [fmt(v["value"]) for v in own if v["corner"] == c and v["cond"] == cond]
                cells[c] = " / ".join(vs) if vs else ("no value" if c in judged else "–")
            out.append((cond, cells))
        return out
    bench, _, name = spec["figure"].partition(".")
    cells = {}
    for c in corners:
        log = Path(logdir) / bench / c / "command.log"
        v = printed(log, name) if log.is_file() else None
        cells[c] = ("%s (log)" % fmt(v) if v is not None else
                    "no value" if c in judged else "–")
    return [("", cells)]


def judged_corners(spec, corners):
    """The corners a row is judged at: its own list, the typical corner alone for a row of
    mismatch samples, else every corner of the limits file."""
    if spec.get("corners"):
        return spec["corners"]
    if spec.get("samples"):
        return corners[:1]
    return corners


def netlists_of(spec, values):
    kinds = dict.fromkeys(v["netlist"] for v in values if v["row"] == spec["name"])
    return ", ".join(NETLIST_WORDS.get(k, k) for k in kinds) or "–"


def table(header, rows):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c).replace("|", "/") for c in r) + " |" for r in rows]
    return out


# ---- the run ----------------------------------------------------------------------------

class Config:
    """One configuration's run: its rows, values, report and table."""

    def __init__(self, name, build, root):
        self.name = name
        self.config = read_toml(root / "signoff" / (name + ".toml"))
        include = self.config.get("include")
        if not include:
            raise InputError("signoff/%s.toml includes no limits file" % name)
        self.limits = read_toml(root / include)
        self.limits_file = include
        self.corners = corners_of(self.limits)
        self.rows = self.limits.get("spec", [])
        self.own_rows = self.config.get("spec", [])
        d = Path(build) / name
        self.logdir = d / "spec"
        self.values = read_values(d / "spec" / "values.csv", self.corners)
        self.report = read_report(d / "report.json")
        self.table = read_table(d / "spec" / "table.md")
        self.items = {i["name"]: i for i in self.report["checks"]["spec"]["items"]}
        when = datetime.datetime.fromtimestamp((d / "report.json").stat().st_mtime,
                                               datetime.timezone.utc)
        self.written = when.strftime("%Y-%m-%d %H:%M UTC")
        known = {s["name"] for s in self.rows + self.own_rows}
        stray = sorted({v["row"] for v in self.values} - known)
        if stray:
            raise InputError("%s: values of rows that signoff/%s.toml does not have: %s"
                             % (d / "spec" / "values.csv", name, ", ".join(stray)))

    def layout_key(self):
        lib = self.config.get("library", {})
        keys = [lib["layout"]] if "layout" in lib else []
        keys += [c["layout"] for c in self.config.get("cell", []) if "layout" in c]
        return keys

    def values_of(self, row, corner=None):
        return [v["value"] for v in self.values
                if v["row"] == row and (corner is None or v["corner"] == corner)]

    def checks_line(self):
        parts = []
        for name, c in self.report["checks"].items():
            items = c.get("items", [])
            done = sum(1 for i in items if i.get("status") == "pass")
            parts.append("%s %s%s" % (name, c.get("status", "?"),
                                      " (%d of %d items passed)" % (done, len(items))
                                      if items else ""))
        return "; ".join(parts)


def results_rows(cfg, rows):
    out = []
    for spec in rows:
        state = bounded_state(spec, cfg.items, cfg.table)
        cells = cells_of(spec, cfg.values, cfg.corners, cfg.logdir)
        for k, (cond, c) in enumerate(cells):
            first = k == 0
            out.append([("`%s`" % spec["name"]) if first else "", cond or "",
                        limit_text(spec) if first else "",
                        *[c[x] for x in cfg.corners],
                        netlists_of(spec, cfg.values) if first else "",
                        "`%s`" % spec["figure"].split(".")[0] if first else "",
                        state if first else ""])
    return out


def summary_rows(cfg, rows):
    out = []
    for spec in rows:
        vs = cfg.values_of(spec["name"])
        if vs:
            least, greatest = span(vs)
            tt = cfg.values_of(spec["name"], cfg.corners[0])
            typ = ("–" if not tt else fmt(tt[0]) if len(tt) == 1 else
                   "%s to %s" % tuple(fmt(x) for x in span(tt)))
            mn, mx = fmt(least), fmt(greatest)
        else:
            mn = typ = mx = "no value"
        out.append([spec["about"], mn, typ, mx, spec.get("unit", ""), limit_text(spec),
                    bounded_state(spec, cfg.items, cfg.table)])
    return out


def plot_source(path):
    """The run a generated plot names in its PNG text (docs/plots/bench_plots.py)."""
    from PIL import Image
    try:
        with Image.open(path) as im:
            return im.info.get("Source")
    except OSError as e:
        raise InputError("%s: %s" % (path, e)) from None


def committed(root, rel):
    """The last commit of a file, and whether the working copy differs from it."""
    if not (root / rel).is_file():
        raise InputError("%s: missing" % (root / rel))
    last = git(root, "log", "-1", "--format=%h %cs", "--", rel)
    changed = bool(git(root, "status", "--porcelain", "--", rel))
    return last, changed


def flow_power(build):
    """The logic's power as the flow bench prints it (power_mw), its log, or (None, reason)."""
    d = Path(build) / "pll" / "spec" / "flow"
    logs = sorted(d.glob("*/command.log"))
    if not logs:
        return None, "this run has no output of the bench `flow` (no pll/spec/flow/*/command.log)"
    if len(logs) > 1:
        raise InputError("%s: more than one log of the bench flow: %s" % (d, ", ".join(
            str(p) for p in logs)))
    v = printed(logs[0], "power_mw")
    if v is None:
        return None, "the bench `flow` printed no power_mw in this run"
    return v, logs[0]


# ---- the document -----------------------------------------------------------------------

def write(build, out, run="CI run"):
    ident = run_identity(build)
    root, build = ident["root"], ident["build"]
    pll = Config("pll", build, root)
    cell = Config("sspd_cp", build, root)
    rel_build = build.relative_to(root)
    run_words = "%s of commit %s" % (run, ident["commit"])
    if ident["uncommitted"]:
        run_words += " with uncommitted changes to %s" % ", ".join(ident["uncommitted"])
    plots = {}
    for name in PLOTS:
        p = PROJECT / "docs" / "plots" / name
        if not p.is_file():
            raise InputError("%s: missing; docs/plots/bench_plots.py makes it" % p)
        src = plot_source(p)
        want = "%s of commit %s" % (rel_build, ident["commit"])
        if src != want:
            raise InputError("%s: made from %r, not from this run (%s); run "
                             "docs/plots/bench_plots.py first" % (p, src, want))
        plots[name] = src
    made = {name: committed(PROJECT, "docs/plots/" + name) for name in MADE_PLOTS}

    L = []
    L += ["<!-- Generated by docs/datasheet.py (make datasheet) from %s, %s; edit the "
          "generator, not this file. -->" % (rel_build, run_words), ""]
    L += ["# nepheline-clock: 3.2 GHz sub-sampling PLL, SKY130, 1.8 V", ""]
    L += ["Datasheet, generated by `docs/datasheet.py` (`make datasheet`) from the sign-off "
          "reports in `%s` of the %s (reports written %s and %s). Every figure in sections 7 "
          "and 8 is that run's unless the line names another run." % (
              rel_build, run_words, pll.written, cell.written), ""]
    L += [netlist_words(pll, cell), ""]
    L += section_description()
    L += section_diagram()
    L += section_pins()
    L += section_conditions(pll)
    L += section_registers()
    L += section_modes(pll)
    L += section_results(pll, cell, ident, rel_build, run_words)
    L += section_power(pll, build, run_words, rel_build)
    L += section_plots(plots, made, run_words)
    L += section_changes(pll, run_words)
    L += section_sources(pll, cell, ident, rel_build, run_words, made)
    text = "\n".join(L).rstrip() + "\n"
    Path(out).write_text(text)
    return text


def netlist_words(pll, cell):
    """Which netlists the run's values were taken on, in one sentence."""
    def on(cfg):
        kinds = dict.fromkeys(v["netlist"] for v in cfg.values if v["netlist"] != "configured")
        return " and ".join({"layout": "extractions"}.get(k, k + "s") for k in kinds) or "none"
    return ("In this run the rows of `signoff/pll.toml` were judged on the blocks' %s (the "
            "drawn detector and pump included), and the drawn cell's own row, in "
            "`signoff/sspd_cp.toml`, on its %s; section 7.1 gives the detail." % (
                on(pll), "extraction" if on(cell) == "extractions" else on(cell)))


def section_description():
    return [
        "## 1. Description", "",
        "nepheline-clock is the clock IP of the PHY of a wide stacked-memory interface: a "
        "3.2 GHz sub-sampling PLL with a complementary LC oscillator, on SKY130 at 1.8 V ±5 %, "
        "−40 to 105 °C. A 50 MHz crystal feeds it through a dual-edge reference doubler with a "
        "duty-cycle correction loop (after the dual-edge doubling thesis, \"Feasibility Study of "
        "Frequency Doubling using a Dual-Edge Method\", chapters 3 and 4), which gives the "
        "100 MHz reference. A differential sub-sampling detector samples the oscillator at "
        "100 MHz and drives a pulsed transconductance pump into a passive filter of polysilicon "
        "resistors and MIM capacitors; the oscillator has a 4-bit MIM bank and MOS varactors, "
        "and its coil (pi model, Q of 10) lies outside the drawn cells. A frequency-locked "
        "helper (TSPC divide-by-32, phase-frequency detector, dead-zone pump) keeps the loop off "
        "harmonics, a clocked window comparator flags phase lock, and a CML-to-CMOS buffer with "
        "a glitch-free gate drives the outputs. The sequencer, the loss-of-reference detector "
        "and the registers are SystemVerilog (`rtl/pll_ctrl.sv`).", "",
        "- Output 3.2 GHz = 32 × 100 MHz, differential CMOS (CLKOUTP, CLKOUTN), gated glitch-free.",
        "- Reference 50 MHz crystal, doubled on both edges with duty-cycle correction.",
        "- 16 bands of the oscillator, chosen by a counter-based band search; loop gain trimmed "
        "from the counted K_vco.",
        "- Loss of reference detected, codes and corrector frozen, relock from the kept codes.",
        "- Analog blocks hand-written SPICE on the kit's devices; the detector and pump drawn "
        "as one cell, `sspd_cp`.", ""]


DIAGRAM = r"""            ┌──────┐ CLK_XTAL                                    ┌────────────┐
 XTAL ───┬─►│ xbuf ├────────────────────────────────────────────►│ logic      │◄── CKDIV, INDZ, PHOK, MISS
 50 MHz  │  └──────┘                                             │ (pll_ctrl) │──► B, G, PRESET, PSEL, enables,
 sine    │  ┌─────────┐ REF 100 MHz  ┌─────────┐         ┌─────┐ └────────────┘    DCC_HOLD, DCC_REBASE, GATE, LOCK, LOL
         └─►│ doubler ├─────┬───────►│ sspd_cp ├────────►│ lpf ├── VCTRL ──►┌──────────┐ VCOP/N  ┌────────┐
            └─────────┘     │        └──▲─┬────┘         └──▲──┘            │ vco+coil ├────┬───►│ outbuf ├─► CLKOUTP/N
                            │           │ └► lockdet ► PHOK │               └──────────┘    │    └────────┘
                            │           └──────── VCOP/N ───┼────────────────────────────────┤
                            │        ┌─────┐  ┌──────┐      │                ┌───────┐      │
                            └───────►│ pfd ├─►│ dzcp ├──────┘                │ div32 │◄─────┘
                                     └──▲──┘  └──────┘                       └───┬───┘
                                        └──────────────────── CKDIV ─────────────┘
 bias ──► IB_*, VHALF, VPRE to every block
 doubler = dbl_slicer ► dbl_toggle ► dbl_integrator ► dbl_corrector ► back to the slicer"""


def section_diagram():
    return ["## 2. Block diagram", "",
            "The diagram shows the blocks of `top/pll.spice` and the logic; each analog block is "
            "one subcircuit in `blocks/`.", "", "```", DIAGRAM, "```", "",
            "Frequency plan: f_xtal 50 MHz, f_ref 100 MHz, f_out = 32 · f_ref = 3.2 GHz. The "
            "sampling loop has no divider; the divide-by-32 serves the frequency-locked helper, "
            "the loss-of-reference detector and the band search's counter. REF carries timing "
            "on its rising edge only.", ""]


def section_pins():
    pins = [
        ["XTAL", "in", "analog", "50 MHz crystal, 1.0 V peak to peak about half the supply"],
        ["CLKOUTP, CLKOUTN", "out", "CMOS", "3.2 GHz output pair, gated by GATE; 200 fF load each"],
        ["RSTN", "in", "CMOS", "reset, active low (synchronised to CLK_XTAL)"],
        ["ADDR[2:0], WDATA[7:0], WE", "in", "CMOS",
         "register write bus, on CLK_XTAL's rising edge"],
        ["RDATA[7:0]", "out", "CMOS", "register read, combinational from ADDR"],
        ["LOCK", "out", "CMOS", "phase and frequency lock, low during a loss"],
        ["LOL", "out", "CMOS", "loss of lock or of reference, sticky; cleared by writing STATUS"],
        ["LOSS, CAL_FAIL", "out", "CMOS", "reference lost; band search found no band"],
        ["VCTRL, VCOP, VCON", "test", "analog", "control voltage and tank; open in use"],
        ["VDD, VSS", "supply", "", "1.8 V ±5 %"],
    ]
    inner = [
        ["BIAS_EN, PSEL[1:0]", "logic → bias", "bias enable; VPRE = VHALF + {0, −0.15, +0.15} V"],
        ["INT_RST, DCC_HOLD, DCC_REBASE", "logic → doubler",
         "integrator reset; hold of integrator and corrector (OR'd with MISS); DCC_REBASE, "
         "which this cut's integrator does not use (section 6.2)"],
        ["MISS", "doubler → logic",
         "no rising edge of REF for the time of an RC, whatever level REF rests at (section 6.2)"],
        ["B[3:0], G[1:0]", "logic → vco, sspd_cp",
         "band (code 0 the highest), pump gain ×{0.75, 1, 1.25, 1.5}"],
        ["PRESET", "logic → lpf", "ties VCTRL to VPRE"],
        ["FLL_EN, SS_EN", "logic → dzcp, sspd_cp",
         "frequency-locked helper and sampling loop enables"],
        ["CKDIV, INDZ, PHOK", "loop → logic",
         "divided clock; FLL in its dead zone; phase inside the lock window"],
        ["GATE", "logic → outbuf", "output gate, retimed in the buffer"],
    ]
    return (["## 3. Pins", "",
             "The IP's pins are those of `pll` in `top/pll.spice` that leave it, with the logic's "
             "register bus and flags:", ""]
            + table(["pin", "direction", "kind", "function"], pins)
            + ["", "The logic and the analog part meet at these internal nets:", ""]
            + table(["net", "between", "function"], inner) + [""])


def section_conditions(pll):
    rows = []
    for c in pll.limits["corner"]:
        rows.append([c["name"], c["process"], "%g V" % c["vdd"], "%g °C" % c["temp"],
                     "%s, %s" % (c.get("res", "nominal"), c.get("cap", "nominal"))])
    return (["## 4. Operating conditions", "",
             "Supply 1.8 V ±5 %%, temperature −40 to 105 °C. The figures of section 7 are "
             "judged at the corners of `%s`:" % pll.limits_file, ""]
            + table(["corner", "process", "VDD", "temperature", "poly R, MIM C"], rows)
            + ["",
               "Crystal: 50 MHz sine of 1.0 V peak to peak at XTAL, its mean off half the supply "
               "by the amount that gives the stated duty cycle (45 to 55 %), driven through "
               "200 Ω into 2 pF of pad and wiring; phase noise −140 dBc/Hz at 10 kHz, −150 dBc/Hz "
               "at 100 kHz, −155 dBc/Hz floor. Output load 200 fF on each of CLKOUTP and CLKOUTN.",
               "",
               "Reference loss: the doubler's loss bench (`dblloss`) stops the crystal for "
               "0.2 µs in three ways, frozen at a positive peak (duty 0.55), frozen at its "
               "trough (duty 0.45), and its swing dying to its mean over 50 ns (duty 0.45), "
               "which leaves the slicer at its threshold and REF high; the return and release "
               "follow the logic's counts (rows dcc_loss_release, dcc_loss_release_trough, "
               "dcc_loss_release_dying, miss_ref_held_high). The model's relock returns REF on "
               "the crystal's grid carrying the doubler's pairs, during the hold and from "
               "DCC_HOLD's fall, measured at the corner after a peak stop (rows relock and "
               "relock_doubler_release).",
               ""])


def section_registers():
    regs = [
        ["0", "CTRL", "[0] EN, [1] MAN_BAND, [2] MAN_GATE, [3] GATE_ON", "0x01",
         "as written; [7:4] read 0"],
        ["1", "BAND", "[3:0] B (read: the output)", "8 (search start)",
         "sets B; above 15 clamped to 15"],
        ["2", "TRIM", "[1:0] G (read: the output)", "1", "sets G; above 3 clamped to 3"],
        ["3", "STATUS", "[3:0] state, [4] CAL_FAIL, [5] LOCK, [6] LOL, [7] LOSS", "–",
         "1 to [6] clears LOL"],
        ["4", "WIN_DCC", "DCC wait, units of 16 crystal cycles", "32", "1-255 (0 reads back 1)"],
        ["5", "WIN_BAND", "band count window, units of 16 crystal cycles (the trim counts 4 "
         "windows)", "20", "4-255 (below 4 reads 4)"],
        ["6", "WIN_LOCK", "lock window, crystal cycles (its count is 2 × WIN_LOCK ± 1)", "40",
         "8-255 (below 8 reads 8)"],
        ["7", "–", "reads 0", "–", "ignored"],
    ]
    states = ("0 off, 1 bias, 2 DCC loop, 3 band search, 4 trim, 5 handover (FLL), 6 lock "
              "windows, 7 lock, 8 loss, 9 return, 10 calibration failed")
    return (["## 5. Registers", "",
             "The register block of `rtl/pll_ctrl.sv` is written on CLK_XTAL while WE is high "
             "and read combinationally on RDATA:", ""]
            + table(["ADDR", "name", "bits", "reset", "write"], regs)
            + ["", "STATUS's state field: %s. MAN_BAND skips the band search and trim (B and G "
               "as written); MAN_GATE drives GATE from GATE_ON, and a loss still forces GATE low."
               % states, ""])


def section_modes(pll):
    tt = pll.corners[0]
    spec = next(s for s in pll.rows if s["name"] == "cold_start")
    vs = pll.values_of("cold_start", tt)
    bench, _, name = spec["figure"].partition(".")
    log = pll.logdir / bench / tt / "command.log"
    if vs:
        cold = "at %s µs" % fmt(vs[0])
    elif log.is_file() and printed(log, name) is not None:
        cold = ("at %s µs (printed in the model bench's log; signoff took no value for this "
                "stretch row)" % fmt(printed(log, name)))
    else:
        cold = "(no figure in this run)"
    return [
        "## 6. Operating modes and sequences", "",
        "### 6.1 Start-up", "",
        "The sequencer runs on CLK_XTAL from reset (EN set). In the run of section 7 the "
        "phase-domain model with the logic, at %s, reaches LOCK from reset %s, most of it in "
        "the bias, duty-cycle and band-search steps:" % (tt, cold), "",
        "1. Bias: BIAS_EN, VCTRL parked at VPRE; 256 crystal cycles.",
        "2. Duty-cycle loop: INT_RST for 4 cycles clears the integrator's plates, enables and "
        "replay latches, holds its watchdog clear until T's first edge after the reset, and "
        "closes the corrector's reset switch, so that VC follows the corrector's output, VHALF "
        "plus its offset with the plates cleared; on one crystal edge INT_RST "
        "falls and DCC_RUN (RSTN) rises, the loop runs for WIN_DCC × 16 cycles (512 by default) "
        "and DCC_HOLD holds the corrector. From a discharged hold capacitor (VC at 0 V) VC − "
        "VHALF reads %s 5 ns after the release (row dcc_start_vc), and T1 − T2 over "
        "2.8-3.0 µs %s (row adjacent_period_start)."
        % (value_range(pll, "dcc_start_vc"), value_range(pll, "adjacent_period_start")),
        "3. Band search: PRESET with VPRE = VHALF; a binary search over B[3:0] counting CKDIV "
        "edges over WIN_BAND × 16 crystal cycles against twice that, then the neighbouring "
        "band, keeping the nearer. Trim: counts at VPRE = VHALF − 0.15 V and + 0.15 V give "
        "K_vco, which sets G[1:0] (00 from 87.5 MHz/V, 01 from 70.8, 10 from 58.3, 11 below). "
        "A band that cannot reach 3.2 GHz within VCTRL 0.4-1.4 V stops the sequence with "
        "CAL_FAIL.",
        "4. Handover: PRESET off, FLL_EN until INDZ has held for 128 REF cycles, then SS_EN. "
        "No INDZ within 20 µs: back to step 3.",
        "5. Lock: two back-to-back windows of WIN_LOCK crystal cycles whose CKDIV count is "
        "2 × WIN_LOCK ± 1 with PHOK high in every REF cycle give LOCK; FLL_EN falls, "
        "DCC_REBASE is high for 32 crystal cycles, then DCC_HOLD falls and GATE "
        "opens. Two windows with the right count while INDZ holds and PHOK fell turn FLL_EN "
        "off (the dead-zone pump holding the phase off its lock point); a count off by more "
        "than one turns it on again.", "",
        "### 6.2 Loss of reference and relock", "",
        "The loss detector runs on CKDIV: a crystal-domain toggle, synchronised by two CKDIV "
        "flip-flops, restarts a counter on each change; 8 CKDIV cycles without a change, or MISS "
        "from the doubler, set LOSS. MISS rises when REF has had no rising edge for the time "
        "of an RC (150 kOhm into 200 fF), whatever level REF rests at: %s after the last edge "
        "with REF held high, over the five corners in this run (row miss_ref_held_high). "
        "LOSS forces "
        "GATE, SS_EN, FLL_EN and "
        "LOCK low and DCC_HOLD high at the outputs, without a clock, and sets LOL. B, G and VCTRL "
        "are kept: nothing pumps the filter. The sequence on the reference's return:"
        % value_range(pll, "miss_ref_held_high"), "",
        "1. Hold: the integrator's watchdog fires after the last edge of T (about 18 ns at tt by "
        "its RC, before MISS) and runs "
        "the bridge the other way for as long again, through its own drive and timed by the same "
        "watchdog, so the plates come back to where that edge left them; then the bridge parks in "
        "its dump, and the first edge after the park resumes the bridge. The corrector transfers "
        "only in the first 6 ns of T low, so the overrun never reaches VC, which stays on its "
        "10 pF hold capacitor. A stop short enough for T's edges to come back during the replay "
        "(18-36 ns at tt, by the watchdog's RC) fails: those edges restart the watchdog, so its "
        "second fire and the park never come, T and TB stay exchanged in the bridge after the "
        "release, the duty-cycle loop runs away with its sign inverted, REF loses its doubling, "
        "and the PLL does not relock until the sequencer is restarted (pending "
        "integrator-replay-short-stop).",
        "2. Return: once MISS has been low for 8 crystal cycles and the crystal toggles again, "
        "the sequencer releases LOSS's force on SS_EN (the sampling loop alone, from the kept "
        "codes: the divider's phase against REF is arbitrary, so the FLL stays off) and raises "
        "DCC_REBASE for 32 crystal cycles with DCC_HOLD still high.",
        "3. Release: DCC_HOLD falls one crystal cycle after DCC_REBASE; the integrator resumes "
        "at the edge of T that begins the half after the one its park ended, and the corrector "
        "about 100 ns (five pairs) later, once its amplifier follows the ramp again; VC held "
        "meanwhile.",
        "4. Relock: LOCK after two good windows as in step 5 of the start-up, then GATE; no LOCK "
        "within 4 µs of the return falls back to the handover (step 4).", "",
        "DCC_REBASE is driven but this cut's integrator does not act on it: the replay keeps its "
        "state. The swing dying to its mean is the other case the replay does not cover: the bridge "
        "integrates the decaying crystal's last half-periods, shortened as the input nears the "
        "threshold, before the watchdog sees the stop (row dcc_loss_release_dying).", "",
        "### 6.3 Loss of lock", "",
        "In lock the windows keep running: two failing windows in a row drop LOCK and GATE, set "
        "LOL and relock from the kept codes as after a return.", ""]


def section_results(pll, cell, ident, rel_build, run_words):
    root = ident["root"]
    L = ["## 7. Characteristics", "", "### 7.1 The run", ""]
    L += ["The figures of this section are those of the %s: `signoff run signoff/pll.toml` and "
          "`signoff run signoff/sspd_cp.toml`, whose reports are `%s/pll/report.json` (verdict "
          "SIGNOFF %s, written %s) and `%s/sspd_cp/report.json` (SIGNOFF %s, written %s). The "
          "commit is the HEAD of the checkout that holds the run's build folder, whose files "
          "equal those the reports record as the run's inputs." % (
              run_words, rel_build, pll.report["verdict"], pll.written, rel_build,
              cell.report["verdict"], cell.written), ""]
    if ident["uncommitted"]:
        L += ["The run read files that differ from that commit: %s." % ", ".join(
            ident["uncommitted"]), ""]
    L += ["Checks of signoff/pll.toml: %s." % pll.checks_line(), "",
          "Checks of signoff/sspd_cp.toml: %s." % cell.checks_line(), ""]
    # what was simulated on what
    keys = pll.layout_key()
    counts = {}
    for v in pll.values:
        counts[v["netlist"]] = counts.get(v["netlist"], 0) + 1
    words = ", ".join("%d %s" % (n, NETLIST_WORDS.get(k, k)) for k, n in counts.items())
    if keys:
        L += ["`signoff/pll.toml` gives a layout (%s): its benches simulate the extraction of "
              "each cell that has one, the rest from their schematics." % ", ".join(
                  "`%s`" % k for k in keys)]
    else:
        loads = re.search(r"\$\s*\*\s*wire load", read_text(root / "blocks" / "sspd_cp.spice"))
        L += ["`signoff/pll.toml` gives no layout: every block in its benches, the drawn "
              "detector and pump `sspd_cp` included, is simulated from its schematic; the blocks "
              "not drawn carry estimated wire loads, and sspd_cp's schematic %s." % (
                  "carries its own estimates too" if loads else
                  "carries none (its extraction would give them)")]
    L += ["In this run its values were taken on: %s." % words]
    ckeys = cell.layout_key()
    ccounts = {}
    for v in cell.values:
        ccounts[v["netlist"]] = ccounts.get(v["netlist"], 0) + 1
    L += ["`signoff/sspd_cp.toml` %s; in this run its values were taken on: %s." % (
        ("gives the cell's layout (%s), so its row is judged on the extraction" % ", ".join(
            "`%s`" % k for k in ckeys)) if ckeys else "gives no layout",
        ", ".join("%d %s" % (n, NETLIST_WORDS.get(k, k)) for k, n in ccounts.items())), ""]

    L += ["### 7.2 Summary", "",
          "The table gives each row of the limits files `%s` and `%s` over all its corners and "
          "conditions (least, typical, greatest), with the row's state in the run:"
          % (pll.limits_file, cell.limits_file), ""]
    L += table(["parameter", "min", "typ (tt)", "max", "unit", "limit", "state"],
               summary_rows(pll, pll.rows) + summary_rows(cell, cell.rows))
    L += ["", "A state \"open\" is a row on `signoff/pending`, given with its reason's short "
          "form after the dash; the reasons in full are in that file and in each report.", ""]

    head = ["row", "condition", "limit", *pll.corners, "netlist", "bench", "state"]
    L += ["### 7.3 Rows of the specification at every corner", "",
          "Each row of `%s` at each corner, with the bench of `signoff/pll.toml` that made it "
          "(\"–\": the row is not judged at that corner; \"(log)\": printed in the bench's log of "
          "this run, where signoff took no value for the row, whose state gives the reason):"
          % pll.limits_file, ""]
    L += table(head, results_rows(pll, pll.rows))
    L += ["", "One row holds only under its bench's conditions:", "",
          "- `relock`: the model's returning reference carries the doubler's hold and release "
          "after a peak stop at the corner (row `dcc_loss_release`, %s in this run); the "
          "trough and dying stops' releases (rows `dcc_loss_release_trough`, %s, and "
          "`dcc_loss_release_dying`, %s) are not carried into it."
          % (value_range(pll, "dcc_loss_release"), value_range(pll, "dcc_loss_release_trough"),
             value_range(pll, "dcc_loss_release_dying"))]
    L += ["", "### 7.4 Rows the project adds", "",
          "`signoff/pll.toml` adds these rows, which judge the same specification (the cases of "
          "the design review, the loop bench's count and correction sign, the lock flag):", ""]
    L += table(head, results_rows(pll, pll.own_rows))
    other = [(k, r) for k, r in read_pending(ident["root"] / "signoff" / "pending")
             if ":spec:" not in k]
    if other:
        L += ["", "### 7.5 Other open items", "",
              "`signoff/pending` of the run's commit also lists these items, which are no row of "
              "a limits file (their reasons in full are in that file):", ""]
        L += table(["item", "state"], [["`%s`" % k, short_reason(r)] for k, r in other])
    L += ["", "### 7.6 The drawn cell", "",
          "The detector and pump cell `sspd_cp` has its own configuration; its row, from "
          "`%s`, is judged on the cell's extraction with the bench `kd`:" % cell.limits_file, ""]
    L += table(head, results_rows(cell, cell.rows))
    L += ["", "The figures depend on the fit of `kd()` in `model/fit.py`, which takes each G "
          "code's slope on a different subset of the fine run's phases; at fs_cold the subsets "
          "differ by up to 43 % at one code (pending `kd-fit-phase-subsets`). The model bench's "
          "bandwidth and peaking use the same fit at every corner."]
    checks = cell.report["checks"]
    fig = cell.report["figures"]
    drawn = []
    for name in ("drc", "lvs", "pex"):
        for i in checks.get(name, {}).get("items", []):
            drawn.append("%s %s: %s" % (name.upper(), i["status"], i.get("text", "")))
    L += ["", "Its layout checks in the same run: %s; area %s µm² (figure sspd_cp.area_um2)." % (
        "; ".join(drawn) or "none reported",
        fmt(round(fig["sspd_cp.area_um2"], 1)) if "sspd_cp.area_um2" in fig else
        "not reported"), ""]
    return L


def section_power(pll, build, run_words, rel_build):
    loop = pll.values_of("power", "tt")
    if len(loop) != 1:
        loop_text, loop_v = "no value in this run (row power: %s)" % row_state(
            next(s for s in pll.rows if s["name"] == "power"), pll.items, pll.table), None
    else:
        loop_v = loop[0]
        loop_text = "%s mW" % fmt(loop_v)
    logic_v, src = flow_power(build)
    if logic_v is None:
        logic_text = "not given: %s" % src
    else:
        logic_text = "%s mW (`%s`)" % (fmt(logic_v), Path(src).relative_to(build.parent.parent))
    total = ("%s mW, the sum of the two lines above" % fmt(round(loop_v + logic_v, 3))
             if loop_v is not None and logic_v is not None else
             "not given: the logic's power is absent from this run" if loop_v is not None else
             "not given")
    rows = [["transistor blocks in lock, tt (row power, loop bench)", loop_text],
            ["logic, its flow's estimate (bench flow, power_mw)", logic_text],
            ["whole IP at tt", total],
            ["specification", "≤ 36 mW at typical, in lock"]]
    L = ["## 8. Power and figure of merit", "",
         "Power at the typical corner, in lock, from the %s:" % run_words, ""]
    L += table(["part", "power"], rows)
    goals = [g for g in pll.config.get("goal", []) if g.get("figure") == GOAL_FOM]
    figs = pll.report["figures"]
    keys = [k for k in figs if k == GOAL_FOM or k.endswith("." + GOAL_FOM)]
    L += [""]
    if not goals:
        L += ["Figure of merit FOM = 10 log10(jitter² × power / 1 mW), jitter in s and power in "
              "mW: `signoff/pll.toml` has no [[goal]] %s, so no run gives it." % GOAL_FOM]
    elif not keys:
        gc = pll.report["checks"].get("goals", {})
        why = "; ".join([i.get("text", "") for i in gc.get("items", [])] + gc.get("notes", []))
        L += ["Figure of merit FOM = 10 log10(jitter² × power / 1 mW), jitter in s and power in "
              "mW, the [[goal]] %s of `signoff/pll.toml` (`%s`): not in this run's report "
              "(goals check %s%s)." % (GOAL_FOM, goals[0].get("value", goals[0].get("figure")),
                                       gc.get("status", "absent"), (": " + why) if why else "")]
    else:
        v = figs[keys[0]]
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise InputError("report.json: the figure %s is not a positive number" % keys[0])
        L += ["Figure of merit FOM = 10 log10(jitter² × power / 1 mW), jitter in s and power in "
              "mW: **%s dB**, from the [[goal]] %s of `signoff/pll.toml` (`%s` = %s ps² mW in "
              "the run's report; signoff's formulas have no logarithm, so the goal records "
              "the argument and FOM = 10 log10(%s) − 240 dB)."
              % (fmt(round(fom_db(v), 2)), GOAL_FOM, goals[0].get("value", ""), fmt(round(v, 4)),
                 GOAL_FOM)]
    L += [""]
    return L


def fom_db(jitter2_power_ps2_mw):
    """10 log10(jitter^2 x power / 1 mW) from jitter^2 x power in ps^2 mW (1 ps^2 = 1e-24 s^2)."""
    return 10 * math.log10(jitter2_power_ps2_mw) - 240


def made_words(made):
    last, changed = made
    if not last:
        return "not yet committed"
    commit, day = last.split()
    return ("in the working copy, changed since commit %s" % commit if changed else
            "as committed in %s (%s)" % (commit, day))


def section_plots(plots, made, run_words):
    def was(name):
        return made_words(made[name])
    return [
        "## 9. Plots", "",
        "### 9.1 Tuning curves", "",
        "Each band's frequency at VCTRL 0.4 V and 1.4 V, the pump's output range, from the "
        "oscillator bench `vco` (benches/vco.py) of the %s: at tt, with a line joining each "
        "band's two measured points, and the range of each band at every corner against the "
        "output range 3.12-3.28 GHz. Generated by `docs/plots/bench_plots.py` (`make "
        "datasheet`)." % run_words,
        "", "![tuning curves](plots/tuning_curves.png)", "",
        "### 9.2 Lock transient", "",
        "The settle bench's lock run at tt (benches/settle.py; transistor blocks with the "
        "oscillator fitted at the corner, the logic through d_cosim), started from the kept codes "
        "1 MHz above lock and 100 ps of phase error, to LOCK; from the %s. Generated by "
        "`docs/plots/bench_plots.py` (`make datasheet`)." % run_words, "",
        "![lock transient](plots/lock_transient.png)", "",
        "### 9.3 Phase noise by source", "",
        "The jitter budget at tt, 10 kHz to 50 MHz, by source, from `make budget` "
        "(model/budget.py), %s. The total in its legend is that run's; the jitter row of "
        "section 7 is the model bench's at tt in the %s." % (was("phase_noise.png"), run_words),
        "",
        "![phase noise by source](plots/phase_noise.png)", "",
        "### 9.4 Layout", "",
        "The drawn detector and pump `sspd_cp` (layout/sspd_cp.py), from `make layout`, %s." %
        was("sspd_cp_layout.png"), "",
        "![sspd_cp layout](plots/sspd_cp_layout.png)", ""]


def doubler_power(pll):
    """The doubler bench's supply power at tt, duty 0.5, from its log in the run."""
    log = pll.logdir / "doubler" / ("%s_duty_0.5" % pll.corners[0]) / "run.log"
    v = printed(log, "power_mw") if log.is_file() else None
    return "%s mW" % fmt(round(v, 3)) if v is not None else "no figure in this run"


def note(stem):
    """A failure note cited by its title line, read from docs/failures/STEM.md."""
    path = PROJECT / "docs" / "failures" / (stem + ".md")
    first = read_text(path).splitlines()[:1]
    if not first or not first[0].startswith("# "):
        raise InputError("%s: no title line" % path)
    return "\"%s\"" % first[0][2:].strip()


def section_changes(pll, run_words):
    def rng(row, cond=None):
        return value_range(pll, row, cond)
    loss_state = row_state(next(s for s in pll.own_rows if s["name"] == "dcc_loss_release"),
                           pll.items, pll.table)
    mm_state = row_state(next(s for s in pll.rows if s["name"] == "adjacent_period_mismatch"),
                         pll.items, pll.table)
    thesis = "the dual-edge doubling thesis"
    rows = [
        ["Supply and crystal swing",
         "65 nm at a 1.2 V core; the crystal's swing at best 0.9 V peak to peak (%s, section "
         "2.3.2)" % thesis,
         "SKY130 at 1.8 V ±5 %; the crystal 1.0 V peak to peak at XTAL, 0.157 V/ns at its "
         "crossings; 10 ps of T1 − T2 is 0.39 mV on VC (ΔT = 4 ΔV / slew rate, the thesis's "
         "chapter 4, eq. 4.9)",
         "The specification's supply and crystal. The headroom goes to cascodes: two a branch in "
         "the integrator (output resistance × 20 µA ≥ 1.6 kV, DC loop gain ≥ 2000) and "
         "low-threshold pfets where a node sits at mid-supply"],
        ["Target after correction",
         "adjacent-period error 140 ps at a 40 MHz output, for −80 dBc after a synthesizer of "
         "about 200 kHz bandwidth (section 3.2.1, Table 3.1)",
         "±10 ps at 45-55 %% crystal duty, every corner: %s in this run (row adjacent_period, "
         "the doubler bench with the bias block)"
         % rng("adjacent_period"),
         "The specification's limit: ahead of the 2-5 MHz sampling loop the 50 MHz spur is "
         "suppressed by about 37 dB (the loop's transfer at 50 MHz, the architecture's spur "
         "budget), against 90 dB at 40 MHz behind the thesis's 200 kHz synthesizer (Fig. 3.6); "
         "this run's 50 MHz "
         "spur: %s (row spur_50mhz, limit −42 dBc)" % rng("spur_50mhz")],
        ["Device speed and thresholds",
         "65 nm devices; the divider (the toggle) taken as ideal, transparent to every edge "
         "(chapter 4, section 4.1, which notes its finite edges in a footnote)",
         "0.15 µm devices: a standard pfet needs 1.0-1.6 V of gate drive at these currents "
         "(1.56 V at 20 µA, W 4 µm, L 2 µm), so analog pfets and mid-supply switches are "
         "low-threshold; the toggle's slave edges are driven by clocked stacks, since a "
         "keeper-driven edge took hundreds of ps",
         "Every device between REF's edge and the integrator's bridge maps its delay mismatch "
         "1:1 into T1 − T2. The first toggle's keeper-driven edges gave 3σ of −67.7/+61.6 ps "
         "(20 samples, tt, 45 %%, `signoff sim signoff/pll.toml doubler`, failure note %s); this "
         "run: %s (row adjacent_period_mismatch, %s)" % (
             note("doubler-mismatch-keeper-edge"), rng("adjacent_period_mismatch"), mm_state)],
        ["Chopper",
         "the crystal and VC swapped at the pair's gates (section 3.3, Fig. 3.8)",
         "the pair's outputs swapped at the second stage's inputs; crystal and VC stay on "
         "their gates",
         "At the gates the swap dumped about 120 fC a crystal period into VC, which stepped "
         "+10/−4 mV at each swap (development deck at tt, 45 %%, failure note %s)"
         % note("doubler-input-chopper-kick")],
        ["Integrator",
         "one current source and one capacitor in a bridge, the capacitor flipped between the "
         "source and a fixed return; its leak R_eq "
         "leaves a steady-state error (section 3.4, Fig. 3.12; section 4.1)",
         "one 20 µA source and a sink steered between the two plates of a floating 8.8 pF "
         "capacitor, both plates moving, two cascodes on each branch",
         "A flipped capacitor with 20 fF of stray leaks as 0.5 MΩ (about 10 V of I·R_eq "
         "against 1.6 kV: a DC loop gain near 50), worked out on paper (failure note %s). The "
         "floating capacitor's balance moves 4.6 ps at tt and 7.7 ps at sf_hot over ±80 mV of "
         "EP − EN (I·R_eq about 0.35 and 0.21 kV at 23.1 µA, the bias block's current at sf_hot; ideal T and TB, "
         "a scratch deck of the session of 2026-12-23; on `signoff/pending` as integrator-leak since commit 44dd63b, after this run): the plate-side "
         "cascodes keep 0.19-0.23 V at 1.71 V and 105 C (failure note %s)"
         % (note("doubler-flipped-capacitor-leak"),
            note("doubler-integrator-plate-cascode-low-supply"))],
        ["Corrector",
         "a switched-capacitor adder of half the supply and the detector's differential output "
         "(section 3.5, Fig. 3.14), 10 pF and 1 pF holds (section 4.2.2)",
         "a differential-difference amplifier VC = VHALF + k (EP − EN), k = 1 from twin pairs "
         "(0.99-1.04 over ±0.1 V), with a T-clocked switch into a 10 pF MIM hold, a "
         "half-size dummy switch, and a reset switch that INT_RST closes from the amplifier "
         "to the hold",
         "With the adder (2 pF flying, 10 pF hold) behind source followers the loop took more "
         "than 4 µs to settle at 45 %%; without them the flying capacitor pumps its strays' "
         "charge into the integrator, 20 aC a period being 1 ps (development deck at tt, "
         "failure note %s). With the amplifier the loop's T1 − T2 decays from reset with 212 ns "
         "at tt and 253 ns at ss_hot, and with about 410 ns (0.39 MHz) near its operating "
         "point (`signoff sim signoff/pll.toml dblstep --corner tt,ss_hot --at duty=0.45`, "
         "review finding R22; failure note %s)" % (
             note("doubler-corrector-speed"), note("doubler-corrector-gain-nonlinear"))],
        ["Freeze on reference loss: hold",
         "not treated: the thesis's crystal never stops",
         "MISS an RC's time after REF's last rising edge, whatever level REF rests at; the "
         "integrator's watchdog (about 18 ns at tt by its RC, after the last edge of T) runs the bridge the other "
         "way for as long again and parks it; the corrector transfers only in the first 6 ns of "
         "T low, VC held on 10 pF",
         "With T stuck the integrator ran on one way for about 36 ns (MISS 16 ns plus its own "
         "wait) instead of a 10 ns half-period, and a REF held high set no MISS (failure notes "
         "%s, %s and %s). VC's droop in a hold: +3.0e-5 mV/ms at ss_hot (`signoff sim "
         "signoff/pll.toml dblhold --corner ss_hot`, session of 2026-12-24, on the kit's models, "
         "which carry no junction area, with the deck's stand-in junctions, review finding R1). MISS %s after the last REF edge with REF "
         "held high in this run (row miss_ref_held_high)" % (
             note("doubler-crystal-stop-release"), note("doubler-miss-ref-held-high"),
             note("doubler-stop-overrun-replay"), rng("miss_ref_held_high"))],
        ["Freeze on reference loss: release",
         "not treated",
         "DCC_REBASE for 32 crystal cycles with DCC_HOLD high (not used by this cut's "
         "integrator), then DCC_HOLD released one crystal cycle later; the integrator resumes at "
         "the half after the one its park ended, the corrector five pairs later",
         "Largest pair within 0.4 µs of the release in this run: %s after a peak stop (row "
         "dcc_loss_release, limit ±10 ps, %s), %s after a trough stop, %s after a swing dying "
         "to its mean (failure note %s); the re-base servo tried before is withdrawn (failure "
         "note %s)" % (
             rng("dcc_loss_release"), loss_state, rng("dcc_loss_release_trough"),
             rng("dcc_loss_release_dying"), note("doubler-stop-overrun-replay"),
             note("doubler-rebase-servo-withdrawn"))],
        ["Power",
         "a budget of about 4 mW for the doubler (section 1.2)",
         "%s at tt, duty 0.5, bias currents included (doubler bench of the %s)" % (
             doubler_power(pll), run_words),
         "The thesis spent its budget on the crystal buffer's noise floor (a 1 mA first stage, "
         "section 5.3, Table 5.1); here the slicer's noise counts in the loop's integrated "
         "jitter (section 9.3), %s in this run at tt against 1.5 ps (row jitter)" % (
             rng("jitter"))],
    ]
    return (["## 10. Changes from the 65 nm, 1.2 V doubler of the thesis", "",
             "The reference doubler follows the dual-edge doubling thesis (R. Oortgiesen, "
             "\"Feasibility Study of Frequency Doubling using a Dual-Edge Method\", University of "
             "Twente, 2010), chapters 3 and 4, carried from 65 nm at 1.2 V to SKY130 at 1.8 V and "
             "put ahead of the sampling loop. The table gives what changed and why; a figure "
             "names its run, and the rows' figures are the %s." % run_words, ""]
            + table(["aspect", "thesis (65 nm, 1.2 V)", "this IP (SKY130, 1.8 V)",
                     "why, with the measured reason"], rows) + [""])


def section_sources(pll, cell, ident, rel_build, run_words, made):
    rows = [["sections 7 and 8, the rows' figures in section 10",
             "%s: `signoff run signoff/pll.toml` and `signoff run signoff/sspd_cp.toml` "
             "(`make check`), reports in `%s`" % (run_words, rel_build)],
            ["section 9.1 and 9.2 plots",
             "the same run's oscillator and settle benches, drawn by `docs/plots/bench_plots.py`"],
            ["section 9.3 plot", "`make budget` (model/budget.py at tt); the file %s"
             % made_words(made["phase_noise.png"])],
            ["section 9.4 plot", "`make layout` (layout/sspd_cp.py); the file %s"
             % made_words(made["sspd_cp_layout.png"])],
            ["section 10, other figures",
             "the runs each line names (failure notes in docs/failures/, "
             "review table docs/review.md)"]]
    return (["## 11. Sources of the figures", "",
             "Each figure of this datasheet comes from one of these runs:", ""]
            + table(["figures", "run"], rows) + [""])


def main(argv=None):
    ap = argparse.ArgumentParser(description="docs/datasheet.md from a sign-off run")
    ap.add_argument("--build", default="build/signoff",
                    help="the run's build/signoff folder (default: build/signoff)")
    ap.add_argument("--out", default=str(OUT), help="the datasheet (default: docs/datasheet.md)")
    ap.add_argument("--run", default="CI run",
                    help="what the datasheet calls the run (default: CI run)")
    args = ap.parse_args(argv)
    try:
        write(args.build, args.out, args.run)
    except (InputError, KeyError, StopIteration) as e:
        print("datasheet: %s" % (e if isinstance(e, InputError) else
                                 "an input lacks %s" % e), file=sys.stderr)
        return 1
    print("datasheet: wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
