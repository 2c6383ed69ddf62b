import argparse
import sys
from pathlib import Path

from sprit.characterise.spice import SimError, locked_corners
from sprit.sizing import compare, run_figures

STAGES = 7                 # one start stage and six stages in the ring
CODES = range(5)
RING_TOL = 35.0            # %; the stage bench's 3 fF a node stands in for the routed ring's wiring
BIAS_TOL = 10.0            # %; the bias cell's two branches against one stage's pull-down at VDD/2


def ring_hand(stage, code):
    """f = 1 / (2 N t_stage): six stages and the start stage of the stage bench, each with its mean delay."""
    period = 6 * (stage[f"rise_code{code}_ps"] + stage[f"fall_code{code}_ps"]) \
        + stage[f"start_rise_code{code}_ps"] + stage[f"start_fall_code{code}_ps"]
    if period <= 0:
        raise SimError(f"code {code}: the stage delays add up to {period:g} ps")
    return 1e3 / period


def comparisons(stage, bias, dco, corner):
    """Rows of compare(): the ring frequency from the stage delays against the dco bench, and the bias
    bench's pull-down current against half the bias cell's supply current in the stage bench. dco may be
    None when the dco bench was not run."""
    rows = []
    if dco is not None:
        for code in CODES:
            rows.append(compare("ring", corner, f"code {code}", ring_hand(stage, code), dco[f"f_code{code}_ghz"],
                                RING_TOL))
    for code in CODES:
        rows.append(compare("bias", corner, f"code {code}", bias[f"pd_ua_code{code}"],
                            stage[f"bias_ua_code{code}"] / 2, BIAS_TOL))
    return rows


STAGE_NAMES = [f"{k}_code{c}_ps" for c in CODES for k in ("rise", "fall", "start_rise", "start_fall")] \
    + [f"bias_ua_code{c}" for c in CODES]
BIAS_NAMES = [f"pd_ua_code{c}" for c in CODES]
DCO_NAMES = [f"f_code{c}_ghz" for c in CODES]


def figures(folder, bench, names, corner):
    return run_figures(Path(folder) / "spec" / bench / corner / "run.log", names)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m sprit.dco_second",
                                 description="Compare the DCO benches' figures with a second calculation.")
    ap.add_argument("--stage", required=True, help="signoff sim output folder of the stage bench")
    ap.add_argument("--bias", required=True, help="signoff sim output folder of the bias bench")
    ap.add_argument("--dco", nargs="*", default=None,
                    help="folders holding dco run.logs as spec/dco/CORNER/run.log (one or more)")
    args = ap.parse_args(argv)
    rows = []
    for corner in locked_corners():
        stage = figures(args.stage, "stage", STAGE_NAMES, corner)
        bias = figures(args.bias, "bias", BIAS_NAMES, corner)
        dco = None
        if args.dco is not None:
            found = [Path(f) / "spec" / "dco" / corner / "run.log" for f in args.dco]
            found = [p for p in found if p.is_file()]
            if len(found) != 1:
                raise SimError(f"{corner}: {len(found)} dco run.logs among {args.dco}")
            dco = run_figures(found[0], DCO_NAMES)
        rows += comparisons(stage, bias, dco, corner)
    for r in rows:
        print(f"{r['check']:5} {r['corner']:16} {r['figure']:7} {r['first']:9.4g} {r['second']:9.4g}"
              f" {r['diff_pct']:+7.2f} % (tolerance {r['tol_pct']:g} %) {'ok' if r['ok'] else 'FAIL'}")
    return 0 if all(r["ok"] for r in rows) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as e:
        sys.exit(f"python -m sprit.dco_second: {e}")
