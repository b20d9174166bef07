#!/usr/bin/env python3
"""Cold start by input duty (model): the logic's Python mirror around the model's plant.

For each corner's parameter file (tests/cases/params_<corner>.json), input frequency (2 and 4 GHz)
and input duty (40, 45, 50, 55, 60 %), runs model/kniq/logic.py's KniqCtrl from reset release
around kniq.plant.AnalogPlant (duty_in, the pump bound to its window as in bench logic; RATE
written at the first edge) until done or cal_fail, at most 20000 cycles, and prints one markdown
row a case: the band that the search found, its edge flag, VCTRL when lock was declared, the end
(done, or cal_fail with the largest duty codes seen during the corrections), and the model time
from reset release to that end.

    python3 scripts/duty_startup_table.py

It runs on trees whose mirror takes the falling PFD's EARLY (KniqCtrl.step's early_n) and on
earlier ones whose band search read the rising PFD's alone, so that one script gives the table
before and after.
"""

import inspect
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from kniq.dll import BlockParams  # noqa: E402
from kniq.logic import SEQ_CORR, SEQ_LOCK, SEQ_NAMES, KniqCtrl, from_sign_mag  # noqa: E402
from kniq.plant import AnalogPlant  # noqa: E402

CORNERS = ("tt_0.70V_25C", "ss_0.665V_100C", "ff_0.735V_0C")
RATE_OF = {2e9: 0, 4e9: 3}
DUTIES = (0.40, 0.45, 0.50, 0.55, 0.60)
MAX_CYCLES = 20000
BOTH_PFDS = "early_n" in inspect.signature(KniqCtrl.step).parameters


def run(params, f_hz, duty):
    plant = AnalogPlant(params, f_hz, duty_in=duty, pump_window_bound=True)
    ctrl = KniqCtrl()
    band = edge = v_lock = None
    top = [0, 0]
    for cycle in range(MAX_CYCLES):
        o = ctrl.outputs()
        if o.done or o.cal_fail:
            break
        if ctrl.state == SEQ_LOCK and band is None:
            band, edge = ctrl.bs.band, ctrl.bs.fail
        if ctrl.state == SEQ_CORR:
            if v_lock is None:
                v_lock = plant.vctrl_v
            top = [max(top[0], abs(o.codes[0])), max(top[1], abs(o.codes[1]))]
        early, det = plant.ckl_cycle(o.band, o.icp, o.preset, o.en, o.sel, o.codes + (o.q,))
        write = (ctrl.p.AddrRate, RATE_OF[f_hz]) if cycle == 0 else None
        if BOTH_PFDS:
            ctrl.step(early, det, write, early_n=plant.early_n)
        else:
            ctrl.step(early, det, write)
    else:
        raise RuntimeError(f"neither done nor cal_fail after {MAX_CYCLES} cycles")
    o = ctrl.outputs()
    end = "done" if o.done else f"cal_fail (|A|, |B| up to {top[0]}, {top[1]})"
    return dict(band=band, edge=edge, v_lock=v_lock, end=end, t_us=cycle * 8 / f_hz * 1e6)


def main():
    print(f"band search on {'both PFDs' if BOTH_PFDS else 'the rising PFD'}")
    print("| Corner | Input | Duty | Band (edge) | VCTRL at lock (V) | End | Time (us) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        params = BlockParams.load(ROOT / "tests" / "cases" / f"params_{corner}.json")
        for f in (2e9, 4e9):
            for d in DUTIES:
                r = run(params, f, d)
                v = "-" if r["v_lock"] is None else f"{r['v_lock']:.3f}"
                print(f"| {corner} | {f / 1e9:.0f} GHz | {d * 100:.0f} % | {r['band']}"
                      f"{' (edge)' if r['edge'] else ''} | {v} | {r['end']} | {r['t_us']:.3f} |")


if __name__ == "__main__":
    main()
