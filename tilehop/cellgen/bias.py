"""Write cells/bias.sp, the bias cell, from the sizes below.

    python3 -m tilehop.gen_bias [PATH]

Every device is written flat with its reason on the line above; every local net gets its wire capacitor. Matched
currents are sets of separate unit devices, each with its own source resistor (never m=, never one wide device):
the specification's mismatch is 15 mV sigma of threshold per device whatever its fins, so a unit spreads by about
15 mV / (Id/gm + I*Rs) and a group of k units by 1/sqrt(k) of that (design review L8).
"""
from pathlib import Path

from tilehop.cellgen.units import Cell, write

OUT = Path(__file__).resolve().parents[2] / "cells" / "bias.sp"

# ---------------------------------------------------------------- sizes
DROP = 0.15        # V: source-resistor drop of every mirror unit (design review L8: about 150 mV)
I_PAIR = 1.25e-6   # A: one falling unit plus one rising unit; ib is 16 pairs, ibn 8
I_C = 0.85e-6      # A: a unit of the falling (Vgs over R) core's mirror at typ: the rising share, I_P / I_PAIR = 0.32,
                   # sets ib flat from -40 to 125 C (ib 19.88 to 20.03 uA at typ, bench bias)
I_P = I_PAIR - I_C  # A: a unit of the rising (constant-gm) core's mirror at typ
K = 16             # units of a core's reference group and of ib's share of each core
# falling core: the current is V(vr)/Rc, V(vr) the Vgs of K_N1 separate nmos_rvt units fed by K_MP1 PMOS units
K_N1 = 32          # reference units: their mean offset, 15 mV / sqrt(32) = 2.7 mV, against V(vr) about 0.30 V: 0.9 %
K_MP1 = 16         # PMOS units feeding them (I_C each, so a reference unit carries I_C / 2)
K_AMP = 8          # the loop's amplifier: its offset is divided by the loop gain and does not reach the current
C_COMP = 0.1e-12   # F: the loop's dominant pole at d1
VR_TYP = 0.2995    # V: V(vr) at typ, 25 C (.op with the loads of benches/bias.sp), sets Rc
# rising core: beta multiplier, density ratio D from fins (a wide device matches no better than a narrow one, so the
# ratio costs no matching); current (Vgs_a - Vgs_b) / Rp, in weak inversion n Ut ln D
K_A = 32           # diode units of branch a, 1 fin each: the pair's offset 15 mV x sqrt(2/32) = 3.75 mV
K_B = 32           # units of branch b, NF_B fins each
NF_B = 16          # D = 16: n Ut ln 16, 78 mV at typ, 25 C
DV_TYP = 0.0776    # V: Vgs_a - Vgs_b at typ, 25 C (.op as above), sets Rp
# outputs: PMOS pairs
K_IB = 16          # ib: 16 falling and 16 rising units = 20 uA
K_IBN = 8          # ibn: 8 + 8 = 10 uA
PMOS_U = ("pmos_slvt", 1)   # mirror units, PMOS: slvt keeps the diodes' nodes 60 mV higher (headroom below them)
NMOS_REF = ("nmos_lvt", 1)  # the rising core's pair
N1_REF = ("nmos_rvt", 1)    # the falling core's reference devices: rvt, for a larger V(vr) and a smaller relative slope
R_START_C = 300e3  # falling core's start-up resistor from the pc diode to vss
R_START = 2e6      # rising core's start-up resistor from vdd into na: fast enough at fast, -40 C after pd


def kohm(r):
    return f"{r / 1e6:.4g}meg" if r >= 1e6 else f"{r / 1e3:.4g}k"


R_C = DROP / I_C
R_P = DROP / I_P
R_CORE_C = VR_TYP / (K * I_C)
R_CORE_P = DV_TYP / (K * I_P)


def units(c, prefix, count, drain, gate, pol, r, why):
    """count degenerated PMOS unit devices: each a device from drain to its own source node and a resistor r from there
    to vdd. gate == drain makes a diode."""
    if pol != "pmos":
        raise ValueError(f"{prefix}: the cell's mirror units are PMOS")
    rail = "vdd"
    model, nfin = PMOS_U
    for k in range(count):
        s = f"{prefix}s{k}"
        c.dev(f"{why}, unit {k + 1} of {count}", f"{prefix}u{k}", drain, gate, s, model, nfin)
        c.res(f"its source resistor: {DROP * 1e3:.0f} mV at {r and DROP / r * 1e6:.3g} uA", f"{prefix}{k}", rail, s, r)
        c.net(s)


def build():
    c = Cell(value_text=kohm)
    c.note("pd inverter (pdb = not pd); it drives only switch gates")
    c.dev("1 fin: drives a few switch gates, speed irrelevant", "pdn", "pdb", "pd", "vss", "nmos_lvt", 1)
    c.dev("1 fin: as above", "pdp", "pdb", "pd", "vdd", "pmos_lvt", 1)
    c.net("pdb")

    c.note(f"falling core: I = V(vr) / Rc, V(vr) the Vgs of {K_N1} nmos_lvt units at "
           f"{K_MP1 * I_C / K_N1 * 1e6:.3g} uA each")
    for k in range(K_N1):
        c.dev(f"reference unit {k + 1} of {K_N1}: gate vr, no source resistor (its Vgs is the reference voltage; "
              f"a drop here would take vr above what the mirror's headroom at 0.665 V allows)", f"n1u{k}", "d1", "vr",
              "vss", *N1_REF)
    units(c, "mp1", K_MP1, "d1", "pc", "pmos", R_C, "feeds the reference units, gate pc")
    units(c, "mpx", K, "vr", "pc", "pmos", R_C, "drives Rc: the core's current, which the outputs copy")
    c.res(f"designed resistor: V(vr) / Rc = {K * I_C * 1e6:.3g} uA at typ", "c", "vr", "vss", R_CORE_C)
    for k in range(K_AMP):
        c.dev(f"loop amplifier unit {k + 1} of {K_AMP}: gate d1, sinks the pc diode's current; its offset is "
              "divided by the loop gain", f"n3u{k}", "pc", "d1", "vss", "nmos_lvt", 1)
    units(c, "mp2", K_AMP, "pc", "pc", "pmos", R_C, "pc diode: carries the amplifier's current")
    c.cap("dominant pole of the loop (vr -> d1 -> pc -> vr, gain about gm1 Rc gm3 r(d1))", "comp", "d1", "vss",
          C_COMP)
    c.net("d1", "vr", "pc")

    c.note(f"rising core: beta multiplier, branch a {K_A} diode units of 1 fin, branch b {K_B} units of {NF_B} fins "
           f"over Rp")
    for k in range(K_A):
        c.dev(f"branch a diode unit {k + 1} of {K_A}, 1 fin: {NF_B} times branch b's current density", f"nau{k}",
              "na", "na", "vss", NMOS_REF[0], 1)
    for k in range(K_B):
        c.dev(f"branch b unit {k + 1} of {K_B}, {NF_B} fins (density ratio by fins costs no matching)", f"nbu{k}",
              "pb", "na", "nr", NMOS_REF[0], NF_B)
    c.res(f"designed resistor: (Vgs_a - Vgs_b) / Rp = {K * I_P * 1e6:.3g} uA at typ", "p", "nr", "vss", R_CORE_P)
    units(c, "mpa", K, "na", "pb", "pmos", R_P, "branch a's PMOS, gate pb")
    units(c, "mpb", K, "pb", "pb", "pmos", R_P, "branch b's PMOS diode pb: the core's current, which the outputs copy")
    c.net("na", "pb", "nr")

    c.note("start-up of the falling core: a resistor pulls current from the pc diode (gated off in power-down). With "
           "no current in the core it turns the PMOS units on, whose current lifts d1 and turns the amplifier on; once "
           "the core runs it only moves the amplifier's share of the pc diode's current (the loop sets pc), so it "
           "costs the core's current nothing")
    c.res(f"start-up resistor, about {0.35 / R_START_C * 1e6:.1f} uA at typ, under the pc diode's "
          f"{K_AMP * I_C * 1e6:.2g} uA", "suc", "pc", "suc", R_START_C)
    c.dev("its power-down switch, 1 fin lvt, gate pdb", "suc", "suc", "pdb", "vss", "nmos_lvt", 1)
    c.net("suc")
    c.note("start-up of the rising core: a small current from vdd into na. With no current in the core it lifts na, "
           "which turns branch b on, pulls pb down and starts the core regeneratively; no detector and no kick (a "
           "kick network switched by a detector left ngspice's operating point unfound at ss, -40 C, 0.655 V)")
    c.res(f"start-up current into na, about {(0.7 - 0.23) / R_START * 1e9:.0f} nA at typ: "
          f"{(0.7 - 0.23) / R_START / (K * I_P) * 100:.1f} % more current in branch a moves the core's current by "
          f"about 0.4 % (n Ut times that ratio over Vgs_a - Vgs_b)", "sup", "vdd", "na", R_START)

    c.note("power-down: PMOS gates to vdd, NMOS gates to vss")
    for node in ("pc", "pb"):
        c.dev("1 fin: holds a gate node against leakage", f"off{node}", node, "pdb", "vdd", "pmos_lvt", 1)
    for node in ("d1", "na"):
        c.dev("1 fin: holds a gate node against leakage", f"off{node}", node, "pd", "vss", "nmos_lvt", 1)

    c.note(f"outputs: each PMOS output is falling units (gate pc, {I_C * 1e6:.3g} uA) and rising units (gate pb, "
           f"{I_P * 1e6:.3g} uA) in pairs")
    units(c, "ibc", K_IB, "ib", "pc", "pmos", R_C, "ib, falling share")
    units(c, "ibr", K_IB, "ib", "pb", "pmos", R_P, "ib, rising share")
    units(c, "inc", K_IBN, "ibn", "pc", "pmos", R_C, "ibn, falling share")
    units(c, "inp", K_IBN, "ibn", "pb", "pmos", R_P, "ibn, rising share")

    c.note("vpre = vdd/2: divider of two equal resistors, switched off in power-down")
    c.dev("top switch slvt 48 fins: a few hundred ohm, small beside 1.8 k", "vt", "vt", "pd", "vdd", "pmos_slvt", 48)
    c.res("designed divider resistor (top)", "vt", "vt", "vpre", 1.8e3)
    c.res("designed divider resistor (bottom)", "vb", "vpre", "vb", 1.8e3)
    c.dev("bottom switch slvt 32 fins: matches the top switch; vpre within a few mV of vdd/2", "vb", "vb", "pdb",
          "vss", "nmos_slvt", 32)
    c.net("vt", "vb")
    c.note("wire estimate on every local net")
    c.lines += [f"Cw_{n} {n} vss {{wire}}" for n in c.nets]
    return "\n".join([HEADER, ".subckt bias pd ibn ib vpre vdd vss params: wire=0.15f", *c.lines, ".ends bias",
                      ""])


HEADER = f"""\
* bias: tilehop's bias cell. Generated by `python3 -m tilehop.cellgen.bias`, do not edit by hand.
* Outputs at typ: ibn sources 10 uA (the charge pump's reference), ib sources 20 uA (the ring's fixed current and
* V2I references); vpre = vdd/2 from a gated divider; pd high powers it down. (The DAC's reference is the ring's own
* current, so the cell has no output for it.)
* Two cores, summed at every output (design review L8, L11):
*   falling core, Vgs over R: I = V(vr) / Rc, V(vr) the Vgs of {K_N1} separate nmos_rvt units (about 0.30 V at typ,
*   falling with temperature); a loop (reference units -> d1 -> amplifier -> pc diode -> PMOS units -> Rc) holds
*   V(vr) at that Vgs, Cc at d1 its dominant pole. Its offset is the units' mean, 15 mV / sqrt({K_N1}) against 0.30 V.
*   rising core, constant gm: branch a {K_A} diode units of 1 fin, branch b {K_B} units of {NF_B} fins over Rp:
*   I = (Vgs_a - Vgs_b) / Rp, about n Ut ln {NF_B} = 78 mV at typ, rising with absolute temperature. The density
*   ratio is made by fins, which costs no matching (15 mV per device whatever its fins); the pair's offset is
*   15 mV x sqrt(2/{K_A}).
*   Sum: every PMOS output is pairs of one falling unit (gate pc, {I_C * 1e6:.3g} uA) and one rising unit (gate pb,
*   {I_P * 1e6:.3g} uA): ib {K_IB} pairs, ibn {K_IBN}. The share of the rising core (about a third) sets ib flat over
*   temperature.
* Units: every mirror device (both cores' PMOS mirrors, every output) is a separate 1-fin slvt device
*   with its own source resistor dropping {DROP * 1e3:.0f} mV (never m=, never one wide device), so a unit spreads by
*   about 15 mV / (Id/gm + {DROP * 1e3:.0f} mV), 8 %, and a ratio of k to k units by 8 % x sqrt(2/k). The reference
*   units and the pair carry no resistor: their voltage is the reference itself (and there is no headroom for it at
*   0.665 V); the amplifier's offset is divided by the loop's gain.
* Start-up: the falling core by a resistor from the pc diode to vss (gated off by pd): with the core off it turns the
*   PMOS units on, whose current lifts d1 and the amplifier; once the core runs the loop sets pc, so it costs the
*   current nothing. The rising core by 2 Mohm from vdd into na (about 0.2 uA: 0.4 % of its current). No detector and
*   no kick: two kick networks switched by detectors left ngspice's operating point unfound at ss, -40 C, 0.655 V.
* pd high: PMOS gates to vdd, d1 and na to vss, the start-up resistor of pc and the divider switched off.
* Measured (schematic: transistors, 0.15 fF of wire a net; the cell of commit c2032cc, 2026-12-22):
*   `python3 -m tilehop.biasbench --corner C` (bench bias: the loads of benches/bias.sp, each run a start-up from a
*   1 ns supply ramp), typ / slow / fast:
*     nominal ibn 10.01 / 8.84 / 11.56 uA, ib 20.02 / 17.69 / 23.13 uA (the falling core follows 1/R: rscale 1.15
*     at slow, 0.85 at fast);
*     sigma over seeds 1..8 (15 mV on every device) ibn 2.4 / 2.2 / 2.5 %, ib 3.0 / 2.7 / 3.1 %; worst seed 4.9 /
*     4.6 / 5.1 % from the nominal run; no dead seed;
*     ib from -40 to 125 C (six points) 0.76 / 1.00 / 0.69 % (max - min over mean);
*     ib's supply sensitivity 15.9 / 29.0 / 14.4 %/V.
*   The figures below were measured on the cell of commit 87abfef, which had an ibp output (an NMOS line of 32 units
*   on a 64-unit summing diode fed by 16 pairs) besides ibn and ib; the cores and the ibn and ib units are the same.
*   The same bench at the crossings (by hand, tilehop.biasbench.figures with the crossing's conditions): ss, -40 C,
*     0.665 V: sigma 2.8 %, worst 4.5 %, ib over temperature 1.0 %, 15.6 %/V; ff, 125 C, 0.665 V: 2.8 %, 4.6 %, 0.5 %,
*     25.2 %/V. Outputs against the core currents they copy (.op, loads of benches/bias.sp): within 1.2 %, output
*     devices' |Vds| 0.12 V or more.
*   benches/bias.sp (tilehop.spice.run by hand, with the crossings' conditions): starts at typ, slow, fast and
*     both crossings, from the ramp (1 to 2 ns) and after pd's release (10 ns): ibn above half its design at 1.6 to
*     1.9 ns of the run (11.2 ns at ss, -40 C, 0.665 V), 1.1 to 10.3 ns after the release; every output within 2 %
*     of its final value 5.5 to 12 ns after the ramp's start (bench bias, every seed and temperature, corners and
*     crossings); vpre within 2.5 mV of vdd/2; in power-down the outputs
*     carry 0.05 uA at typ, 0.8 uA at slow and 1.3 uA at ff, 125 C, 0.665 V (the slvt units' leakage).
"""


def main(argv=None):
    """Write cells/bias.sp (or, with a path argument, a copy of it there for trials)."""
    write(build, OUT, argv)


if __name__ == "__main__":
    main()
