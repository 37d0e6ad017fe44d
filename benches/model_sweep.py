"""model-sweep: the behavioural loop of model/settle_bhv.sp from several starting states (case 3 of
the second review: whether the FLL can come to rest where its pump is silent but INDZ is low
depends on the starting phase and frequency error, so one starting state does not show it).

Runs copies of the deck, each in its own folder under build/model/sweep, with the crystal's phase
at t = 0 (which sets where the divider's first edge falls against REF) at 0, 90, 180 and 270 deg
and the oscillator at VPRE 22 MHz slow, on target and 22 MHz fast (half a band step at tt, the
most that the band search leaves). Prints lock_us for each and the largest; a case with no lock
is printed as such and makes the run fail. Run by `make model-sweep` (JOBS runs at a time,
one thread each).
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pllmeas
import spicerun

ROOT = spicerun.ROOT
PHASES = [0, 90, 180, 270]                 # deg of the crystal at t = 0
FOFFS = [-22e6, 0.0, 22e6]                 # Hz, the oscillator's error at VPRE


def run_case(xph, foff):
    name = "ph%03d_f%+03d" % (xph, round(foff / 1e6))
    d = os.path.join(ROOT, "build", "model", "sweep", name)
    os.makedirs(d, exist_ok=True)
    deck = open(os.path.join(ROOT, "model", "settle_bhv.sp")).read()
    deck = deck.replace(".param xph=30 foff=20e6", ".param xph=%g foff=%g" % (xph, foff))
    deck = deck.replace("../../model/blocks_bhv.spice", os.path.join(ROOT, "model", "blocks_bhv.spice"))
    deck = deck.replace("pre_osdi vco_ph.osdi", "pre_osdi " + os.path.join(ROOT, "build", "model", "vco_ph.osdi"))
    deck = deck.replace('sim_args=["handover.vvp"]',
                        'sim_args=["%s"]' % os.path.join(ROOT, "build", "model", "handover.vvp"))
    with open(os.path.join(d, "settle_bhv.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(d, "settle_bhv.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", "settle_bhv.sp"], cwd=d, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    if rc != 0:
        return name, None, "ngspice exit %d" % rc
    raw = spicerun.read_raw(os.path.join(d, "settle_bhv.raw"))
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(ref)"], 0.9)
    ref = ref[ref > 2e-9]               # an edge in the first ns has no oscillator crossing before it
    ck = spicerun.crossings(t, raw["v(ckdiv)"], 0.9)
    ss = spicerun.crossings(t, raw["v(ssen)"], 0.9)
    if len(ss) == 0:
        return name, None, "the sampling loop was never enabled within %.2f us" % (t[-1] * 1e6)
    err = pllmeas.timing_errors(t, raw["v(vcop)"] - raw["v(vcon)"], ref)
    tl = pllmeas.lock_time(ref, err, ck, t_from=ss[0])
    if tl is None:
        return name, None, "no lock within %.2f us" % (t[-1] * 1e6)
    return name, tl * 1e6, "handover at %.3f us" % (ss[0] * 1e6)


def main():
    jobs = int(os.environ.get("JOBS", "3"))
    cases = [(p, f) for f in FOFFS for p in PHASES]
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        results = list(ex.map(lambda c: run_case(*c), cases))
    worst = 0.0
    failed = 0
    for name, lock_us, note in results:
        if lock_us is None:
            failed += 1
            print("%s: %s" % (name, note))
        else:
            worst = max(worst, lock_us)
            print("%s: lock_us = %.3f (%s)" % (name, lock_us, note))
    print("cases = %d" % len(results))
    print("no_lock_cases = %d" % failed)
    print("lock_us_max = %.3f" % worst)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
