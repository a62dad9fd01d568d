"""Write cells/bias.sp, the bias cell, from the sizes below.

Matched currents are sets of separate unit devices, each with its own source resistor and never m= or one wide
device, because the specification's mismatch of 15 mV is drawn per device whatever its fins.
"""
from pathlib import Path

from tilehop.cellgen.units import Cell, write

OUT = Path(__file__).resolve().parents[2] / "cells" / "bias.sp"

# sizes
DROP = 0.15        # V: source-resistor drop of every mirror unit (design review L8: about 150 mV)
I_PAIR = 1.25e-6   # A: one falling unit plus one rising unit; ib is 16 pairs, ibn 8
I_C = 0.85e-6      # A: a unit of the falling (Vgs over R) core's mirror at typ. The rising share of 0.32 sets ib flat
                   # from -40 to 125 C (19.88 to 20.03 uA at typ, bench bias).
I_P = I_PAIR - I_C  # A: a unit of the rising (constant-gm) core's mirror at typ
K = 16             # units of a core's reference group and of ib's share of each core
# falling core, V(vr) / Rc
K_N1 = 32          # reference units, a mean offset of 2.7 mV against V(vr) of about 0.30 V
K_MP1 = 16         # PMOS units feeding them (I_C each, so a reference unit carries I_C / 2)
K_AMP = 8          # the loop's amplifier, whose offset is divided by the loop gain
C_COMP = 0.1e-12   # F: the loop's dominant pole at d1
VR_TYP = 0.2995    # V: V(vr) at typ, 25 C, sets Rc
# rising core, (Vgs_a - Vgs_b) / Rp
# The density ratio D is made by fins, which costs no matching because a wide device matches no better than a narrow
# one.
K_A = 32           # diode units of branch a, a pair offset of 3.75 mV
K_B = 32           # units of branch b, NF_B fins each
NF_B = 16          # D, n Ut ln 16 = 78 mV at typ, 25 C
DV_TYP = 0.0776    # V: Vgs_a - Vgs_b at typ, 25 C, sets Rp
# outputs: PMOS pairs
K_IB = 16          # ib: 16 falling and 16 rising units = 20 uA
K_IBN = 8          # ibn: 8 + 8 = 10 uA
PMOS_U = ("pmos_slvt", 1)   # slvt keeps the diodes' nodes 60 mV higher, for headroom below them
NMOS_REF = ("nmos_lvt", 1)  # the rising core's pair
N1_REF = ("nmos_rvt", 1)    # rvt for a larger V(vr) and a smaller relative slope
R_START_C = 300e3  # falling core's start-up resistor from the pc diode to vss
R_START = 2e6      # rising core's start-up resistor from vdd into na, fast enough at fast, -40 C


def kohm(r):
    return f"{r / 1e6:.4g}meg" if r >= 1e6 else f"{r / 1e3:.4g}k"


R_C = DROP / I_C
R_P = DROP / I_P
R_CORE_C = VR_TYP / (K * I_C)
R_CORE_P = DV_TYP / (K * I_P)


def units(c, prefix, count, drain, gate, pol, r, why):
    """count degenerated PMOS unit devices, each over its own resistor r to vdd, a diode where gate is drain. Only the
    first unit carries why."""
    if pol != "pmos":
        raise ValueError(f"{prefix}: the cell's mirror units are PMOS")
    rail = "vdd"
    model, nfin = PMOS_U
    for k in range(count):
        s = f"{prefix}s{k}"
        c.dev("" if k else why, f"{prefix}u{k}", drain, gate, s, model, nfin)
        c.res("" if k else f"{DROP * 1e3:.0f} mV at {r and DROP / r * 1e6:.3g} uA", f"{prefix}{k}",
              rail, s, r)
        c.net(s)


def build():
    c = Cell(value_text=kohm)
    c.note("power-down inverter")
    c.dev("1 fin, drives only switch gates", "pdn", "pdb", "pd", "vss", "nmos_lvt", 1)
    c.dev("pmos of pdb, 1 fin", "pdp", "pdb", "pd", "vdd", "pmos_lvt", 1)
    c.net("pdb")

    c.note("falling core, Vgs over R")
    for k in range(K_N1):
        c.dev("" if k else
              f"{K_N1} {N1_REF[0]} units set V(vr), about 0.30 V, with a mean offset of 2.7 mV. No source resistor, "
              "because a drop would take vr above the mirror's headroom at 0.665 V.", f"n1u{k}", "d1", "vr", "vss",
              *N1_REF)
    units(c, "mp1", K_MP1, "d1", "pc", "pmos", R_C, f"feeds the reference units. slvt keeps the diodes' nodes 60 mV "
          "higher, for the headroom below them.")
    units(c, "mpx", K, "vr", "pc", "pmos", R_C, "drives Rc, the core's current that the outputs copy")
    c.res(f"V(vr) / Rc = {K * I_C * 1e6:.3g} uA at typ", "c", "vr", "vss", R_CORE_C)
    for k in range(K_AMP):
        c.dev("" if k else "loop amplifier, its offset is divided by the loop gain", f"n3u{k}", "pc", "d1",
              "vss", "nmos_lvt", 1)
    units(c, "mp2", K_AMP, "pc", "pc", "pmos", R_C, "pc diode, carries the amplifier's current")
    c.cap("dominant pole of the loop through d1, pc and vr", "comp", "d1", "vss", C_COMP)
    c.net("d1", "vr", "pc")

    c.note("rising core, constant gm")
    for k in range(K_A):
        c.dev("" if k else f"1 fin against {NF_B} in branch b. A density ratio made by fins costs no "
              "matching.", f"nau{k}", "na", "na", "vss", NMOS_REF[0], 1)
    for k in range(K_B):
        c.dev("" if k else f"{NF_B} fins, n Ut ln {NF_B} is about 78 mV at typ", f"nbu{k}", "pb", "na",
              "nr", NMOS_REF[0], NF_B)
    c.res(f"(Vgs_a - Vgs_b) / Rp = {K * I_P * 1e6:.3g} uA at typ", "p", "nr", "vss", R_CORE_P)
    units(c, "mpa", K, "na", "pb", "pmos", R_P, "branch a's pmos")
    units(c, "mpb", K, "pb", "pb", "pmos", R_P, "branch b's diode pb, the core's current that the outputs copy")
    c.net("na", "pb", "nr")

    c.note("falling core start-up")
    c.res(f"about {0.35 / R_START_C * 1e6:.1f} uA at typ, under the pc diode's {K_AMP * I_C * 1e6:.2g} uA. Once the "
          "loop sets pc it only moves the amplifier's share, so it costs the core's current nothing.", "suc", "pc",
          "suc", R_START_C)
    c.dev("power-down switch, 1 fin", "suc", "suc", "pdb", "vss", "nmos_lvt", 1)
    c.net("suc")

    c.note("rising core start-up")
    c.res(f"about {(0.7 - 0.23) / R_START * 1e9:.0f} nA into na at typ moves the core's current about 0.4 %. There is "
          "no detector and no kick, because a kick network left ngspice's operating point unfound at ss, -40 C, "
          "0.655 V.", "sup", "vdd", "na", R_START)

    c.note("power-down clamps")
    for node in ("pc", "pb"):
        c.dev(f"holds {node} at vdd, 1 fin", f"off{node}", node, "pdb", "vdd", "pmos_lvt", 1)
    for node in ("d1", "na"):
        c.dev(f"holds {node} at vss, 1 fin", f"off{node}", node, "pd", "vss", "nmos_lvt", 1)

    c.note("ib, 16 pairs")
    units(c, "ibc", K_IB, "ib", "pc", "pmos", R_C, "falling share")
    units(c, "ibr", K_IB, "ib", "pb", "pmos", R_P, "rising share, about a third, which sets ib flat over temperature")

    c.note("ibn, 8 pairs")
    units(c, "inc", K_IBN, "ibn", "pc", "pmos", R_C, "falling share")
    units(c, "inp", K_IBN, "ibn", "pb", "pmos", R_P, "rising share")

    c.note("vpre divider")
    c.dev("48 fins, a few hundred ohm beside 1.8 k", "vt", "vt", "pd", "vdd", "pmos_slvt", 48)
    c.res("top of the divider", "vt", "vt", "vpre", 1.8e3)
    c.res("bottom of the divider", "vb", "vpre", "vb", 1.8e3)
    c.dev("matches the top switch, so that vpre sits within a few mV of vdd/2", "vb", "vb", "pdb", "vss", "nmos_slvt",
          32)
    c.net("vt", "vb")

    c.note("wire estimate")
    c.lines += [f"Cw_{n} {n} vss {{wire}}" for n in c.nets]
    return "\n".join([HEADER, ".subckt bias pd ibn ib vpre vdd vss params: wire=0.15f", *c.lines, ".ends bias",
                      ""])


HEADER = f"""\
* bias: tilehop's bias cell. Generated by `python3 -m tilehop.cellgen.bias`, do not edit by hand.
* ibn sources 10 uA to the charge pump and ib 20 uA to the ring, vpre is vdd/2, and pd high powers the cell down.
* Every output sums units of a falling core (Vgs over R) and a rising core (constant gm).
* Every mirror unit is a separate 1-fin slvt device over its own resistor dropping {DROP * 1e3:.0f} mV (8 % sigma a unit).
"""


def main(argv=None):
    """Write cells/bias.sp (or, with a path argument, a copy of it there for trials)."""
    write(build, OUT, argv)


if __name__ == "__main__":
    main()
