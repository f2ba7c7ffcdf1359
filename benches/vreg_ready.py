"""Post script of the vreg_start bench: VREG's settling against the controller's earliest search.

Reads the deck's settle_ns (from EN to the end of the last clock period whose mean VREG lies 0.5 mV or more from
its final value) from $SIGNOFF_DIR/run.log, and VREG_HOLD from rtl/sertel_ctrl.sv: the controller sets no trial
before VREG_HOLD clock cycles after VREG_EN rose. Prints hold_ns and vreg_margin_ns = hold_ns - settle_ns (row
vreg_ready: 0 or more, so that no trial and no trim decision reads an unsettled VREG).
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sertel_meas as sm      # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLOCK_NS = 10.0


def margin(log_text, rtl_text):
    hold = sm.vreg_hold_cycles(rtl_text) * CLOCK_NS
    return hold, hold - sm.settle_ns(log_text)


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        hold, spare = margin(log.read_text(errors="replace"), (ROOT / "rtl/sertel_ctrl.sv").read_text())
    except (OSError, sm.MeasureError) as error:
        print(f"vreg_ready: {error}", file=sys.stderr)
        return 1
    print(f"hold_ns = {hold:g}")
    print(f"vreg_margin_ns = {spare:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
