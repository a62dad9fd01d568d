"""Loop filter of the charge-pump loop, from the loop's budget.

Phase is counted in cycles, Icp is the average current per cycle of phase error, and the filter is R1 in series with
C1, shunted by C2:

    Z(s) = (1 + s R1 C1) / (s Ct (1 + s R1 Cs)),   Ct = C1 + C2,   Cs = C1 C2 / Ct
    G(s) = Icp Kvco Z(s) / (N s)

With the zero at wc / b and the pole at wc b, unity gain at wc gives

    Ct = Icp Kvco b / (N wc^2),   C1 = Ct (b^2 - 1) / b^2,   C2 = Ct / b^2,   R1 = b / (wc C1)
"""
import argparse
import math

from tilehop.sim import spice


class FilterError(RuntimeError):
    """The filter cell's R1, C1 and C2 could not all be read."""


def design(icp, kvco, n, fc, b=4.0):
    """R1, C1, C2 for unity gain at fc with the zero at fc / b and the pole at fc b."""
    wc = 2 * math.pi * fc
    ct = icp * kvco * b / (n * wc ** 2)
    c1 = ct * (b * b - 1) / (b * b)
    return {"r1": b / (wc * c1), "c1": c1, "c2": ct / (b * b)}


def open_loop(f, icp, kvco, n, r1, c1, c2):
    """G(j 2 pi f), complex."""
    s = 2j * math.pi * f
    ct, cs = c1 + c2, c1 * c2 / (c1 + c2)
    z = (1 + s * r1 * c1) / (s * ct * (1 + s * r1 * cs))
    return icp * kvco * z / (n * s)


def crossover(icp, kvco, n, r1, c1, c2):
    """Unity-gain frequency (Hz) and phase margin (degrees), by bisection on |G| in log frequency."""
    lo, hi = 1e3, 1e10
    if not abs(open_loop(lo, icp, kvco, n, r1, c1, c2)) > 1 > abs(open_loop(hi, icp, kvco, n, r1, c1, c2)):
        raise ValueError("no unity-gain crossing between 1 kHz and 10 GHz")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(open_loop(mid, icp, kvco, n, r1, c1, c2)) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    g = open_loop(fc, icp, kvco, n, r1, c1, c2)
    return fc, 180 + math.degrees(math.atan2(g.imag, g.real))


def lf_values(corner, text=None, scale=None):
    """R1, C1 and C2 of the filter cell at the corner's rscale and cscale, or at those of scale where given."""
    text = text if text is not None else (spice.ROOT / "cells" / "lf.sp").read_text()
    scale = {**spice.corners()[corner], **(scale or {})}
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].upper() in ("R1", "C1", "C2") and len(parts) >= 4:
            value = parts[3].strip("{}")
            number, _, factor = value.partition("*")
            found[parts[0].lower()] = spice_number(number) * float(scale[factor.strip()] if factor else 1.0)
    if sorted(found) != ["c1", "c2", "r1"]:
        raise FilterError(f"lf: R1, C1, C2 not all found (found {sorted(found)})")
    return found


def spice_number(text):
    """A SPICE number with its scale suffix (1.9k, 33p, 2.2p)."""
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    t = text.strip().lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if t.endswith(suffix):
            return float(t[:-len(suffix)]) * suffixes[suffix]
    return float(t)


def main():
    parser = argparse.ArgumentParser(description="Size the loop filter for a crossover and a phase margin.")
    parser.add_argument("--icp", type=float, default=60e-6, help="charge-pump current, A")
    parser.add_argument("--kvco", type=float, required=True, help="ring gain at the channel, Hz/V")
    parser.add_argument("--n", type=float, default=24)
    parser.add_argument("--fc", type=float, default=10e6, help="crossover, Hz")
    parser.add_argument("--b", type=float, default=4.0, help="zero at fc/b, pole at fc*b")
    args = parser.parse_args()
    parts = design(args.icp, args.kvco, args.n, args.fc, args.b)
    fc, pm = crossover(args.icp, args.kvco, args.n, **parts)
    print(f"r1 = {parts['r1']:.4g}\nc1 = {parts['c1']:.4g}\nc2 = {parts['c2']:.4g}\nfc_mhz = {fc / 1e6:.4g}\npm_deg = {pm:.4g}")


if __name__ == "__main__":
    main()
