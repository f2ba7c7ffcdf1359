"""Command bench `supply`: DC supply sensitivity of a single code, whole sensor on transistors.

At one corner and the row's temperature (signoff sets SIGNOFF_TEMP from the row's `at`): trim at 30 C and 1.20 V
(run A, TRIM = 1), then single codes at the row's temperature with the trimmed tap loaded through M_IN at 1.14 V and
at 1.26 V (runs B and C, TRIM = 0). Prints shift_lsb = |N(1.26 V) - N(1.14 V)| and the codes.
The core is simulated as signoff supplies it: its schematic with estimated wire loads until it is drawn, then its
extracted netlist; the README's results table says which.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sertel_meas as sm      # noqa: E402
import sertel_run as sr       # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    trim = sr.Run("trim30", 30.0, 1.20, trim=True)
    a = sr.finish(trim, folder / trim.name, sr.simulate(trim, folder / trim.name))
    if not 1 <= a.m <= 24:
        raise sm.MeasureError(f"the trim chose M = {a.m}, outside 1..24")
    runs = [sr.Run("low", temp, 1.14, trim=False, m_in=a.m), sr.Run("high", temp, 1.26, trim=False, m_in=a.m)]
    started = [(run, sr.simulate(run, folder / run.name)) for run in runs]
    low, high = (sr.finish(run, folder / run.name, process) for run, process in started)
    print(f"m_trim = {a.m}")
    print(f"code_low = {low.code}")
    print(f"code_high = {high.code}")
    print(f"shift_lsb = {abs(high.code - low.code)}")


if __name__ == "__main__":
    try:
        main()
    except sm.MeasureError as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        sys.exit(1)
