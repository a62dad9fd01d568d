"""Bench divider: the divider's margin over the ring's highest reachable frequency (design review R6), at the
standard wire estimate and in the doubled-wire view, a few minutes a corner."""
import sys

from tilehop.bench.common import WIRE2, command, dac_current, divides, prescaler_divides, ring_f

TRIED = (5,)   # margins tried, %: the row's limit (design review R6)
CHANNELS = tuple(3.0e9 + 0.5e9 * k for k in range(7))   # each divided by the prescaler alone


def margin(c, label=""):
    """The ring's highest frequency, the channels divided and the divider's margin at corner c, the names
    suffixed by label."""
    i_full = dac_current(c, 15, 63, c.vdd - 0.10)
    f_max = ring_f(c, 15, c.vdd - 0.10, i_full)
    channels = c.each(lambda f: prescaler_divides(c, f), CHANNELS)
    ok = c.each(lambda m: divides(c, f_max * (1 + m / 100)), TRIED)
    passed = [m for m, good in zip(TRIED, ok) if good]
    best = max(passed) if passed and passed[0] == TRIED[0] and all(channels) else -100.0
    return {f"f_ring_max{label}_ghz": f_max / 1e9, f"div_channels{label}": float(sum(channels)),
            f"div_margin{label}_pct": best}


def figures(c):
    """Both views, side by side, each view in its own run folder."""
    wire2 = c.in_view(WIRE2, c.folder / "wire2")
    jobs = [(c, ""), (wire2, "_wire2")]
    out = {}
    for found in c.each(lambda job: margin(*job), jobs):
        out.update(found)
    c.log.extend(wire2.log)
    return out


def main():
    return command(__doc__, "divider", figures)


if __name__ == "__main__":
    sys.exit(main())
