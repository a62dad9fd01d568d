"""Write cells/dac.sp, the two-point current DAC, from the sizes below.

Matched currents are sets of separate unit devices, each with its own source resistor and never m= or one wide
device, because the specification's mismatch of 15 mV is drawn per device whatever its fins.
"""
from pathlib import Path

from tilehop.cellgen.units import Cell, write

OUT = Path(__file__).resolve().parents[2] / "cells" / "dac.sp"

# sizes
# Reference: the ring's copy of its own current less the DAC's (ir = I_r / 12, 16 to 32 uA over the control window at
# typ) into K_REF PMOS diode units, each with its own resistor R_B from vdd; the gain stage is F_GAIN equal units into
# nb. No band law: the step needed for one channel is a fraction of I_r that depends on the channel's ratio and the
# ring's beta, not on the band (block interfaces, the multiplying DAC).
K_REF = 12         # ir diode units, 2 uA each at the window centre, typ
F_GAIN = 16        # gain units: I_nb = ir * F_GAIN / K_REF; 16 puts the calibrated trim of the 4.5/5.0 GHz pair at 28
                   # to 33 over the corners and temperature ends (bench warmtile)
NF_B = 2           # 2 uA on 2 fins: a lower |Vgs| than 1 fin keeps ir near vbp under the drain-side device
PMOS_B = "pmos_slvt"  # reference and gain units: slvt holds ir about 0.36 V above vss at 0.665 V, near vbp, so that
                   # the ring's copy devices see the drain voltage of the units they copy
R_B = 50e3         # 2 uA * 50 k = 0.1 V at typ: a unit spreads about 15 mV / 0.14 V
NF_BC = 8          # drain-side slvt device of every ir diode and gain unit: the gain units' drains sit at nb, 0.1 to
                   # 0.2 V below ir, and without it the ratio fell 2 % per 100 mV of vctrl as the two met
# nb diode and trim units: NMOS_T devices, one trim LSB is NF_T fins with R_T to vss.
K_NB = 16          # nb diode devices, each one trim unit: the trim unit is I_nb / 16
NF_T = 2           # one trim LSB: 1.5 uA on 2 fins at band 8, typ (weak inversion); an nb diode device
R_T = 34e3         # 1.5 uA * 34 k = 0.05 V at band 8, typ (0.09 V at slow: the band units' headroom allows no more)
NMOS_T = "nmos_slvt"  # trim stage and nb diode: slvt holds nb about 60 mV lower than lvt, which the band units
                   # need at slow (measured, slow, band 0, code 2: lvt left the band units 0.08 V of |Vds| and lost
                   # a quarter of the band law's current); the mismatch is the same 15 mV whatever the flavour
HALF = 2           # devices a trim LSB in the switched trim cells: each 1/HALF LSB (NF_T/HALF fins, HALF R_T, the same
                   # current per fin and drop as an LSB device, so the ratio holds), so that a cell's
                   # spread falls by 1/sqrt(2) more (own mismatch runs, 4 seeds: one device an LSB gave trim steps
                   # from -0.5 to +2.9 LSB at the thermometer carries)
NF_TC = 4          # drain-side slvt fins per unit fin, one device over the nb diode's units and one over each trim
                   # cell's: it holds every unit's drain at one voltage, where the switches alone held the trim units
                   # 0.1 to 0.2 V above the diode's and the ratio fell 1.6 % per 100 mV of vctrl. Their gates load
                   # nb, so a trim change settles with a tail of about 0.15 ns (0.15 % of the code-2 current 0.5 ns
                   # after it at typ); 2 fins gave 0.04 % but a wider spread of the trim cells over the seeds
FIX_W = 4          # the fixed 32 trim units as 8 devices of 4 units each (their error only moves the gain)
# pt diode and output units: PMOS lvt devices of NF_O fins with R_O from vdd.
K_PT = 10          # pt diode devices
N_SUB = 3          # devices of one output unit: I_lsb = I_T * N_SUB / K_PT
NF_O = 8           # 11 uA per device at band 8, mid trim, typ: 1.4 uA per fin, pmos_lvt gm/Id about 20 (weak
                   # inversion: it saturates at the least |Vds|)
NF_PC = 11         # drain-side slvt device of a pt diode device. It sets how far the output ratio rises with
                   # temperature, which must follow 1 / beta of the ring: in trial runs of bench warmtile 8 fins let
                   # it rise too far (held gain +2.5 and -3.7 % at typ), 12 too little at fast (+3.2 %)
R_O = 3.0e3        # 11 uA * 3.0 k = 0.033 V at typ: what the output's headroom (vdd - v(idac), 0.20 V at slow) allows
NSW = 24           # steering switch of an output unit, slvt: 16 fins dropped 33 mV at 34 uA (measured, slow), too much
                   # of the output's headroom
NDUMP = 28         # dump diode
# Filter on the reference mirror's gate line (ir -> irf: the gain units' gates): a pole near 80 MHz, well above the
# loop's crossover (about 10 MHz), so that the DAC's current follows I_r as the loop moves vctrl (a pole inside the
# loop's bandwidth would lag the DAC's share of Kvco and leave a slow tail in the step response)
R_F = 20e3
C_F = 0.1e-12
# register sizes per code bit: (master inverter and slave TG, slave inverter that drives gd)
REG = {0: (3, 3), 1: (3, 4), 2: (6, 8), 3: (9, 12)}


def kohm(r):
    return f"{r / 1e3:g}k"


HEADER = f"""\
* dac: multiplying two-point current DAC of tilehop. Generated by `python3 -m tilehop.cellgen.dac`, do not edit by hand.
* idac takes code * I_lsb, I_lsb = ir * {F_GAIN}/{K_REF} * (32 + t)/{K_NB} * {N_SUB}/{K_PT}, where ir is the ring's copy of
* a twelfth of its own current less the DAC's. A hop therefore steps the ring's current by a fixed fraction at any
* corner, temperature or seed, and the trim takes what is left.
* Every matched current is a set of separate unit devices, each with its own source resistor.
"""


def unit(c, name, drain, gate, pol, nfin, r, why, model=None, cascode=0, first=None, why_r=None, why_c=None):
    """One degenerated unit device: the device from drain to its source node, the resistor from there to the rail.
    PMOS units are lvt unless model says otherwise; NMOS units (the trim stage and its nb diode) are NMOS_T. With
    cascode, a drain-side slvt device of that many fins on the same gate sits between the unit and its drain. A unit
    after the first of its set (first, its name) carries no comment of its own."""
    rail = "vdd" if pol == "pmos" else "vss"
    s = f"{name}_s"
    if cascode:
        m = f"{name}_m"
        c.dev("" if first else why_c, f"{name}c", drain, gate, m, f"{pol}_slvt", cascode)
        c.net(m)
        drain = m
    c.dev("" if first else why, name, drain, gate, s, model or ("pmos_lvt" if pol == "pmos" else NMOS_T),
          nfin)
    c.res(None if first else why_r, name, s, rail, r)
    c.net(s)


def switch(c, name, out, gate, cell, pol, nfin, why, fins=0):
    """A trim cell's switch; with fins, a drain-side slvt device on nb between the cell's units and the switch."""
    if fins:
        top = f"{cell}c"
        c.dev("drain side at the nb diode's density", f"{name}c", top, "nb", cell, "nmos_slvt", fins * NF_TC)
        c.net(top)
        cell = top
    c.dev(why, name, out, gate, cell, f"{pol}_lvt", nfin)


def gate(c, kind, name, ins, out):
    """Minimum static gates of the thermometer decoder (1-fin lvt: static levels, no speed needed)."""
    n, p = "nmos_lvt", "pmos_lvt"
    if kind == "inv":
        c.dev(f"{out} = not {ins[0]}", f"{name}n", out, ins[0], "vss", n, 1)
        c.dev(f"pmos of {out}", f"{name}p", out, ins[0], "vdd", p, 1)
        return
    a, b = ins
    mid = f"{name}_x"
    formula = f"{out} = {kind[:-1]}({a}, {b})"
    if kind == "nand2":
        c.dev(formula, f"{name}na", out, a, mid, n, 1)
        c.dev(f"nmos b of {out}", f"{name}nb", mid, b, "vss", n, 1)
        c.dev(f"pmos a of {out}", f"{name}pa", out, a, "vdd", p, 1)
        c.dev(f"pmos b of {out}", f"{name}pb", out, b, "vdd", p, 1)
    else:
        c.dev(formula, f"{name}na", out, a, "vss", n, 1)
        c.dev(f"nmos b of {out}", f"{name}nb", out, b, "vss", n, 1)
        c.dev(f"pmos a of {out}", f"{name}pa", mid, a, "vdd", p, 1)
        c.dev(f"pmos b of {out}", f"{name}pb", out, b, mid, p, 1)
    c.net(mid)


def flop(c, k):
    """Static master-slave flip-flop of code bit k; gi = s (not c), gd = sb (c)."""
    d, m, mb, s, gd = f"c{k}", f"m{k}", f"mb{k}", f"gi{k}", f"gd{k}"
    big, drv = REG[k]
    load = (1 << k) * NSW
    c.note(f"register of c{k}")
    c.dev("master gate, 1 fin for a level that settles long before ld" if k == 0 else "master gate", f"f{k}t1n", d,
          "ckb", m, "nmos_lvt", 1)
    c.dev("master gate pmos", f"f{k}t1p", d, "ck", m, "pmos_lvt", 1)
    c.dev(f"master inverter, drives {load} fins of idac switch gate through the slave gate", f"f{k}i1n", mb, m, "vss",
          "nmos_slvt", big)
    c.dev("master inverter pmos", f"f{k}i1p", mb, m, "vdd", "pmos_slvt", big)
    c.dev("master keeper, 1 fin rvt so that the input gate overrides it" if k == 0 else "master keeper", f"f{k}k1n", m,
          mb, "vss", "nmos_rvt", 1)
    c.dev("master keeper pmos", f"f{k}k1p", m, mb, "vdd", "pmos_rvt", 1)
    c.dev("slave gate, as the master inverter", f"f{k}t2n", mb, "ck", s, "nmos_slvt", big)
    c.dev("slave gate pmos", f"f{k}t2p", mb, "ckb", s, "pmos_slvt", big)
    c.dev(f"slave inverter, fanout about {load / (2 * drv):.0f} into the dump switches", f"f{k}i2n", gd, s, "vss",
          "nmos_slvt", drv)
    c.dev("slave inverter pmos", f"f{k}i2p", gd, s, "vdd", "pmos_slvt", drv)
    c.dev("slave keeper, 1 fin rvt so that the slave gate overrides it" if k == 0 else "slave keeper", f"f{k}k2n", s,
          gd, "vss", "nmos_rvt", 1)
    c.dev("slave keeper pmos", f"f{k}k2p", s, gd, "vdd", "pmos_rvt", 1)
    c.net(m, mb, s, gd)
    c.note(f"output units of c{k}")
    for u in range(1 << k):
        ounit(c, f"o{k}u{u}", s, gd)


def ounit(c, name, gi, gd):
    m = f"{name}_d"
    first = None if name == "o0u0" else "o0u0"
    for j in range(N_SUB):
        sub = "abcdefgh"[j]
        unit(c, f"{name}{sub}", m, "pt", "pmos", NF_O, R_O,
             f"{NF_O} fins lvt in weak inversion (11 uA at band 8, typ), so it saturates at the least |Vds|, about "
             "0.12 V at slow", first=f"o0u0a" if first or j else None,
             why_r=f"{11e-6 * R_O:.3f} V at typ, as much as the output's headroom (0.20 V at slow) allows")
    c.dev("" if first else f"{NSW} fins, because 16 fins dropped 33 mV at 34 uA at slow, too much of the "
          "output's headroom", f"{name}i", "idac", gi, m, "pmos_slvt", NSW)
    c.dev("" if first else "dump switch, as the idac switch", f"{name}u", "dump", gd, m, "pmos_slvt", NSW)
    c.net(m)


def build():
    c = Cell()
    c.note(f"ir diode, {K_REF} units")
    for k in range(K_REF):
        unit(c, f"r{k}", "ir", "ir", "pmos", NF_B, R_B,
             f"{NF_B} fins of {PMOS_B} at 2 uA hold ir about 0.36 V above vss, near vbp, so that the ring's copy sees "
             "the drain voltage of the units it copies",
             model=PMOS_B, cascode=NF_BC, first="r0" if k else None,
             why_r=f"{2e-6 * R_B:g} V at 2 uA, so a unit spreads about 15 mV / 0.14 V",
             why_c="self-cascode, because the gain units' drains sit 0.1 to 0.2 V below ir (the ratio fell 2 % per "
                   "100 mV of vctrl)")
    c.net("ir")

    c.note("gate filter")
    c.res(f"pole near {1 / (6.2832 * R_F * C_F) / 1e6:.0f} MHz, above the loop's crossover (about 10 MHz), so that the "
          "DAC's current follows I_r as vctrl moves", "f", "ir", "irf", R_F)
    c.cap("to vdd, the gain units' rail, so that supply ripple moves their gates and sources alike", "f", "irf", "vdd",
          C_F)
    c.net("irf")

    c.note(f"gain stage, {F_GAIN} units")
    for u in range(F_GAIN):
        unit(c, f"gu{u}", "nb", "irf", "pmos", NF_B, R_B,
             f"equal to an ir unit, {F_GAIN} units put the calibrated trim of the 4.5/5.0 GHz pair at 28 to 33",
             model=PMOS_B, cascode=NF_BC, first="gu0" if u else None, why_c="drain-side slvt device, as the ir diode units'")

    c.note(f"nb diode, {K_NB} units")
    c.dev(f"{NF_TC} fins a unit fin, as over every trim cell, hold every trim unit's drain at one voltage. With the "
          "switches alone the ratio fell 1.6 % per 100 mV of vctrl.", "ndc", "nb", "nb", "nb_d", "nmos_slvt",
          K_NB * NF_T * NF_TC)
    c.net("nb_d")
    for k in range(K_NB):
        unit(c, f"nd{k}", "nb_d", "nb", "nmos", NF_T, R_T,
             f"one trim LSB, 1.5 uA on {NF_T} fins at band 8, typ. slvt holds nb about 60 mV below lvt, which the band "
             "units need at slow.", first="nd0" if k else None,
             why_r="0.05 V at typ and 0.09 V at slow, as much as the band units' headroom allows")
    c.net("nb")

    c.note("thermometer decoder")
    gate(c, "inv", "dq5", ["t5"], "t5b")
    gate(c, "inv", "dq4", ["t4"], "t4b")
    gate(c, "nor2", "dqa", ["t4", "t3"], "ta")
    gate(c, "nand2", "dqb", ["t4", "t3"], "tb")
    for k, kind, other in ((1, "nand2", "ta"), (2, "nand2", "t4b"), (3, "nand2", "tb"),
                           (5, "nor2", "ta"), (6, "nor2", "t4b"), (7, "nor2", "tb")):
        gate(c, kind, f"dth{k}", ["t5b", other], f"th{k}")
    c.net("t5b", "t4b", "ta", "tb", *[f"th{k}" for k in (1, 2, 3, 5, 6, 7)])

    c.note("fixed trim, 32 units")
    cell = "tf_d"
    for u in range(32 // FIX_W):
        unit(c, f"tfu{u}", cell, "nb", "nmos", FIX_W * NF_T, R_T / FIX_W,
             f"{FIX_W} LSBs a device, because its spread only moves the gain, which calibration trims",
             first="tfu0" if u else None)
    switch(c, "tfw", "pt", "vdd", cell, "nmos", 32, "always on, 1 fin a unit as every trim switch, for the same drain "
           "voltage", fins=32 * NF_T)
    c.net(cell)
    for k in range(1, 8):
        c.note(f"thermometer cell {k}")
        cell = f"th{k}_d"
        for u in range(8 * HALF):
            unit(c, f"th{k}u{u}", cell, "nb", "nmos", NF_T // HALF, R_T * HALF,
                 f"half an LSB at twice the resistor, so that a cell spreads 1/sqrt(2) less. One device an LSB gave "
                 "steps of -0.5 to +2.9 LSB at the thermometer carries.", first="th1u0" if (k, u) != (1, 0) else None)
        switch(c, f"th{k}w", "pt", "t5" if k == 4 else f"th{k}", cell, "nmos", 8,
               f"on while t[5:3] >= {k}, 1 fin a unit", fins=8 * NF_T)
        c.net(cell)
    for k, w in ((2, 4), (1, 2), (0, 1)):
        c.note(f"binary trim weight {w}")
        cell = f"t{k}_d"
        for u in range(w * HALF):
            unit(c, f"t{k}u{u}", cell, "nb", "nmos", NF_T // HALF, R_T * HALF, None, first="th1u0")
        switch(c, f"t{k}w", "pt", f"t{k}", cell, "nmos", w, f"on while t{k} = 1, 1 fin a unit", fins=w * NF_T)
        c.net(cell)

    c.note(f"pt diode, {K_PT} devices")
    for k in range(K_PT):
        unit(c, f"pd{k}", f"pd{k}_d", "pt", "pmos", NF_O, R_O,
             f"equal to an output device, {K_PT} devices set I_lsb = I_T * {N_SUB}/{K_PT}", first="pd0" if k else None)
        c.dev("" if k else
              f"holds the diode's |Vds| near the output devices'. {NF_PC} fins set how far the output ratio rises with "
              "temperature, which must follow 1 / beta of the ring (8 fins rose too far, 12 too little at fast).",
              f"pc{k}", "pt", "pt", f"pd{k}_d", "pmos_slvt", NF_PC)
        c.net(f"pd{k}_d")
    c.net("pt")

    c.note("dump diode")
    c.dev(f"{NDUMP} fins sit near the summing-node voltage at the dumped current", "dump", "dump", "dump", "vss",
          "nmos_lvt", NDUMP)
    c.net("dump")

    c.note("register clock")
    tg = 4 + sum(big for big, _ in REG.values())
    c.dev(f"slvt on the ld-to-current path, fanout about 3 into the ck inverter and {tg} fins of gate", "ckbn", "ckb",
          "ld", "vss", "nmos_slvt", 9)
    c.dev("pmos of ckb", "ckbp", "ckb", "ld", "vdd", "pmos_slvt", 9)
    c.dev(f"fanout about 2 into {tg} fins of gate, the first edge of the ld-to-step path", "ckn", "ck", "ckb", "vss",
          "nmos_slvt", 7)
    c.dev("pmos of ck", "ckp", "ck", "ckb", "vdd", "pmos_slvt", 7)
    c.net("ck", "ckb")
    for k in range(4):
        flop(c, k)

    c.note("wire estimate")
    c.lines += [f"Cw_{n} {n} vss {{wire}}" for n in c.nets]
    ports = "c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd vss"
    return "\n".join([HEADER, f".subckt dac {ports} params: wire=0.15f", *c.lines, ".ends dac", ""])


def main(argv=None):
    """Write cells/dac.sp (or, with a path argument, a copy of it there for trials)."""
    write(build, OUT, argv)


if __name__ == "__main__":
    main()
