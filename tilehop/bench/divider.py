"""Bench divider: the divider's margin at both ends of the ring's reach (design review R6 and L35), at the standard
wire estimate and in the doubled-wire view, a few minutes a corner."""
import sys

from tilehop.bench.common import (WIRE2, Corner, command, dac_current, divides, prescaler_divides, ring_f,
                                  window)

TRIED = (5,)   # margins tried, %: the row's limit (design review R6)
CHANNELS = tuple(3.0e9 + 0.5e9 * k for k in range(7))   # each divided by the prescaler alone
LOW_MARGIN = 5   # %, below the ring's lowest frequency (design review L35)

# The prescaler's held nodes leak most at fast process and 125 C, which no sign-off corner holds, so the fast corner
# also runs the low end there at both ends of the supply.
HOT = {"hot_low": {"temp": 125, "vdd": 0.665}, "hot_high": {"temp": 125, "vdd": 0.735}}
HOT_AT = ("fast",)


def margin(c, label=""):
    """The ring's highest frequency, the channels divided and the divider's margin at corner c, with the low end,
    the names suffixed by label."""
    i_full = dac_current(c, 15, 63, c.vdd - 0.10)
    f_max = ring_f(c, 15, c.vdd - 0.10, i_full)
    channels = c.each(lambda f: prescaler_divides(c, f), CHANNELS)
    ok = c.each(lambda m: divides(c, f_max * (1 + m / 100)), TRIED)
    passed = [m for m, good in zip(TRIED, ok) if good]
    best = max(passed) if passed and passed[0] == TRIED[0] and all(channels) else -100.0
    out = {f"f_ring_max{label}_ghz": f_max / 1e9, f"div_channels{label}": float(sum(channels)),
           f"div_margin{label}_pct": best}
    out.update(low_end(c, label))
    return out


def low_end(c, label=""):
    """The ring's lowest frequency (band 0, vctrl at the window's bottom, DAC off, ib from the bias cell) and whether
    the prescaler divides it less LOW_MARGIN and the plan's lowest channel: div_low is LOW_MARGIN, else -100. The
    counter is static CMOS and is not run here."""
    bias, _ = c.run("bias.sp", "bias")
    ib = bias["ib_ua"] * 1e-6
    f_min = ring_f(c, 0, window(c)[0], 0.0, ibias=ib)
    f_low = f_min * (1 - LOW_MARGIN / 100)
    ok = c.each(lambda f: prescaler_divides(c, f), [f_low, CHANNELS[0]])
    return {f"f_ring_min{label}_ghz": f_min / 1e9, f"ib{label}_ua": ib * 1e6,
            f"div_low_min{label}": float(ok[0]), f"div_low_3g0{label}": float(ok[1]),
            f"div_low{label}_pct": float(LOW_MARGIN) if all(ok) else -100.0}


def at(c, where, folder):
    """Corner c at other conditions (a hot case), its runs in folder one at a time, sharing c's runs."""
    return Corner(c.name, folder, 1, where={**c.where, **where}, view=c.view, nice=c.nice, memo=c.memo)


def figures(c):
    """Both views side by side, each view in its own run folder; at HOT_AT the low end at the HOT cases too. The
    low-end rows take the worst of a view's cases."""
    wire2 = c.in_view(WIRE2, c.folder / "wire2")
    views = [(c, ""), (wire2, "_wire2")]
    jobs = [(margin, s, label) for s, label in views]
    if c.name in HOT_AT:
        jobs += [(low_end, at(s, where, s.folder / name), f"_{name}{label}")
                 for name, where in HOT.items() for s, label in views]
    out = {}
    for found in c.each(lambda job: job[0](job[1], job[2]), jobs):
        out.update(found)
    for _, label in views:
        cases = [label] + ([f"_{name}{label}" for name in HOT] if c.name in HOT_AT else [])
        out[f"div_low_margin{label}_pct"] = min(out[f"div_low{case}_pct"] for case in cases)
    for _, s, _ in jobs:
        if s is not c:
            c.log.extend(s.log)
    return out


def main():
    return command(__doc__, "divider", figures)


if __name__ == "__main__":
    sys.exit(main())
