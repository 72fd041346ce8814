"""Duty trim step and range: the clkout bench at the ends and the middle of the code."""

import sys

from alsring import pll, record, spice

CODES = (0, 16, 31)
FIN = 800e6


def high_time(duty_pct, fin=FIN):
    """High time in ps of a clock at fin with the given duty cycle."""
    if not 0 < duty_pct < 100:
        raise ValueError(f"duty cycle {duty_pct} % is not a clock")
    return duty_pct / 100 / fin * 1e12


def trim_figures(high):
    """high[code] in ps for codes 0, 16 and 31: mean step and the reach either side of 16."""
    missing = [code for code in CODES if code not in high]
    if missing:
        raise ValueError(f"trim needs codes {CODES}, missing {missing}")
    up = high[31] - high[16]
    down = high[16] - high[0]
    if up <= 0 or down <= 0:
        raise ValueError("a higher duty code must raise the duty cycle")
    return {"lsb_ps": (high[31] - high[0]) / 31, "range_up_ps": up, "range_down_ps": down}


def main(argv=None):
    parser = spice.bench_parser("duty trim step and range at one corner")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, f"trim-{args.corner}")
    body = (spice.ROOT / "benches" / "clkout.sp").read_text()

    with record.log(args.log, args.corner, "schematic"):
        high = {}
        for code in CODES:
            params = {f"d{k}": bit for k, bit in zip(range(4, -1, -1), pll.bits(code, 5))}
            params["fin"] = FIN
            figures, _ = spice.run(body, args.corner, [], workdir / f"code{code}", params,
                                   name=f"code{code}")
            if "duty_pct" not in figures:
                print(f"clkout bench at code {code} gave no duty_pct", file=sys.stderr)
                return 1
            high[code] = high_time(figures["duty_pct"])
            print(f"duty_code{code}_pct = {figures['duty_pct']:.3f}")
        for key, value in trim_figures(high).items():
            print(f"{key} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
