"""Command bench `ripple`: a 40 mV peak-to-peak square ripple at 12.5 MHz on the shared supply, typical corner.

Run A trims at the corner's temperature with a clean supply (TRIM = 1) and goes on to three back-to-back single codes
with the trimmed tap. Run B loads that tap (TRIM = 0) and takes three codes with the ripple at the supply source,
behind the rail's 0.5 Ohm. The dither steps every four codes, so the codes pair one to one. Prints shift_lsb, the
largest |N_ripple - N_clean| over the pairs, and the codes.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sertel_meas as sm      # noqa: E402
import sertel_run as sr       # noqa: E402

CODES = 3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    clean = sr.Run("clean", temp, vdd, trim=True, codes=CODES)
    a = sr.finish(clean, folder / clean.name, sr.simulate(clean, folder / clean.name))
    rippled = sr.Run("ripple", temp, vdd, trim=False, m_in=a.m, ripple_mv=40.0, codes=CODES)
    b = sr.finish(rippled, folder / rippled.name, sr.simulate(rippled, folder / rippled.name))
    print(f"m_trim = {a.m}")
    for k, (n_clean, n_ripple) in enumerate(zip(a.codes, b.codes)):
        print(f"code_clean_{k} = {n_clean}")
        print(f"code_ripple_{k} = {n_ripple}")
    print(f"shift_lsb = {sm.worst_abs(r - c for c, r in zip(a.codes, b.codes))}")


if __name__ == "__main__":
    try:
        main()
    except sm.MeasureError as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        sys.exit(1)
