# ------------------------------------------------------------------------------------------
# flow.py -- the logic's flow bench: slacks, routed DRC count, power
# ------------------------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLATFORM, DESIGN, VARIANT = "sky130hd", "pll_ctrl", "base"
# slacks: the least over all of the flow's corners, so a corner that binds unexpectedly is not
# missed; stderr names the corner
CORNERS = ("slow", "typ", "fast")   # flow/config.mk
# tt, 1.8 V, 25 C, at OpenSTA's default activity: inputs 0.1 toggles a clock period, propagated
POWER_CORNER = "typ"

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SLACK = re.compile(r"^(\w+) (setup|hold): worst slack (max|min) (%s)$" % _NUM)


def corner_slacks(text):
    """{(corner, 'setup'|'hold'): slack in ns} from flow/corner_slack.tcl's report."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        m = _SLACK.match(line)
        if not m:
            raise ValueError("corner slack: unparsed line %r" % line)
        corner, check, side, value = m.groups()
        if (check == "setup") != (side == "max"):
            raise ValueError("corner slack: %s with a %s slack" % (check, side))
        if abs(float(value)) >= 1e6:
            raise ValueError("corner slack: %s %s has no constrained path" % (corner, check))
        if (corner, check) in found:
            raise ValueError("corner slack: %s %s twice" % (corner, check))
        found[(corner, check)] = float(value)
    if not found:
        raise ValueError("corner slack: empty report")
    return found


def worst(slacks, check, corners):
    """Least slack of one check over the given corners, and the corner that has it."""
    missing = [c for c in corners if (c, check) not in slacks]
    if missing:
        raise ValueError("no %s slack for corner %s" % (check, ", ".join(missing)))
    corner = min(corners, key=lambda c: (slacks[(c, check)], c))
    return slacks[(corner, check)], corner


def total_power_w(text, corner):
    """Total power (W) of one corner from the final report's report_power section."""
    lines = text.splitlines()
    try:
        start = next(i for i, l in enumerate(lines) if l.strip() == "finish report_power")
    except StopIteration:
        raise ValueError("power: no 'finish report_power' section")
    here = None
    for line in lines[start + 1:]:
        s = line.strip()
        if s.startswith("Corner:"):
            here = s.split(":", 1)[1].strip()
        elif s.startswith("=" * 10) and here is not None:
            break
        elif here == corner and s.startswith("Total"):
            parts = s.split()
            if len(parts) != 6 or not parts[5].endswith("%"):
                raise ValueError("power: unparsed line %r" % s)
            value = float(parts[4])
            if value <= 0:
                raise ValueError("power: total %g W is not positive" % value)
            return value
    raise ValueError("power: no total for corner %s" % corner)


def drc_count(metrics):
    """The detailed router's violation count from the route stage's metrics (JSON text)."""
    data = json.loads(metrics)
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise ValueError("drc: no %s in the route metrics" % key)
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError("drc: %s = %r is no count" % (key, value))
    return value


def read(path):
    with open(path) as f:
        return f.read()


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    env = dict(os.environ, SIGNOFF_DIR=work)
    rc = subprocess.call([os.path.join(ROOT, "flow", "run.sh")], env=env, cwd=ROOT)
    if rc != 0:
        print("flow: flow/run.sh exited %d (log: %s)" % (rc, os.path.join(work, "flow.log")),
              file=sys.stderr)
        return 1
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, VARIANT)
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, VARIANT)
    try:
        slacks = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))
        setup, setup_at = worst(slacks, "setup", CORNERS)
        hold, hold_at = worst(slacks, "hold", CORNERS)
        drc = drc_count(read(os.path.join(logs, "5_2_route.json")))
        power = total_power_w(read(os.path.join(reports, "6_finish.rpt")), POWER_CORNER)
    except (OSError, ValueError) as e:
        print("flow: %s" % e, file=sys.stderr)
        return 1
    print("flow: worst setup at %s, worst hold at %s; power at %s" % (setup_at, hold_at,
          POWER_CORNER), file=sys.stderr)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    print("drc_violations = %d" % drc)
    print("power_mw = %.4f" % (power * 1e3))
    return 0


if __name__ == "__main__":
    sys.exit(main())
