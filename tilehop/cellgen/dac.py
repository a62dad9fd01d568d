"""Write cells/dac.sp, the two-point current DAC, from the sizes below.

    python3 -m tilehop.gen_dac

Every device is written flat with its reason on the line above; every local net gets its wire capacitor.
Matched currents are built of unit instances: a weight of k is k separate unit devices (each with its own source
resistor), a diode is several unit devices, never one wide device and never m=. The specification's mismatch is
15 mV sigma of threshold per device whatever its fins, so a unit's current spreads by 15 mV / (Id/gm + I*Rs) and a
weight of k units by 1/sqrt(k) of that.
"""
from pathlib import Path

from tilehop.cellgen.units import Cell, write

OUT = Path(__file__).resolve().parents[2] / "cells" / "dac.sp"

# ---------------------------------------------------------------- sizes
# Reference: the ring's copy of its own current less the DAC's (ir = I_r / 12, 16 to 32 uA over the control window at
# typ) into K_REF PMOS diode units, each with its own resistor R_B from vdd; the gain stage is F_GAIN equal units into
# nb. No band law: the step needed for one channel is a fraction of I_r that depends on the channel's ratio and the
# ring's beta, not on the band (doc/blocks.md).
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
* I_out = code * I_lsb sourced into idac (the ring's DAC diode; half of it reaches the summing node vbp).
* I_lsb = ir * {F_GAIN}/{K_REF} * (32 + t)/{K_NB} * {N_SUB}/{K_PT}, ir the ring's copy of I_r / 12 (I_r: the ring's
* V2I and fixed currents, the ring's own current less the DAC's). So the summing node carries
* I_sum = I_r (1 + code * a(t)), a(t) a fixed fraction, and a hop from code 0 to code 2 moves the ring's frequency by
* (1 + 2 a)^beta whatever I_r is: at any corner, temperature or seed the hop leaves vctrl where it was as far as the
* ring's f is a power beta of I_sum, and the trim takes what is left (beta's spread, the mirrors' ratios). The
* reference is never vbp, which carries the DAC's own current (with code 15 that loop gain nears 1).
* Matching (the specification's mismatch: 15 mV sigma of threshold per device whatever its fins): every matched
* current is a set of separate unit devices, each with its own source resistor, so one unit spreads by about
* 15 mV / (Id/gm + I*Rs) and a weight of k units by 1/sqrt(k) of that. The designed resistors carry no mismatch in
* the specification's model (they spread only together, by rscale); a unit's ratio to its diode does not depend on
* rscale, since diode and units carry the same current per fin and the same drop.
* Chain (currents at typ, the window centre, mid trim):
*   ir diode: {K_REF} PMOS {PMOS_B} self-cascode units of about 2 uA, each with its own {kohm(R_B)} resistor
*   -> filter: ir -> {kohm(R_F)} -> irf, {C_F * 1e12:g} pF from irf to vdd (the gain units' gates)
*   -> gain stage: {F_GAIN} PMOS units, each equal to a diode unit, into nb: an NMOS diode of {K_NB} units under one
*      drain-side slvt device
*   -> trim stage: 32 fixed trim units ({32 // FIX_W} devices of {FIX_W} units), 7 thermometer cells of 8 units
*      (t5..t3) and binary cells of 4/2/1 units (t2..t0), each switched unit {HALF} devices of 1/{HALF} LSB, each
*      cell under a drain-side slvt device of the nb diode's density and its switch, into pt, a PMOS diode of {K_PT}
*      devices (each with a drain-side slvt device)
*   -> code stage: 15 identical output units of {N_SUB} PMOS devices each (1, 2, 4, 8 for c0..c3), each steered
*      between idac and the dump node (a diode-connected NMOS near the summing-node voltage) by its code bit.
*      I_lsb = I_T * {N_SUB} / {K_PT}, I_T the trim stage's current.
* The gain and trim ratios hold their drain voltages equal, so they do not move with I_r. The output ratio is left
* with its drain-voltage difference on purpose: it rises with temperature about as 1 / beta of the ring, which holds
* the hop's gain with band and trim held from one temperature end to the other (bench warmtile).
* Register: 4 static master-slave flip-flops (transmission gates, weak always-on keepers) take c[3:0] on the rising
* edge of ld. The slave node drives the idac switches directly, the slave inverter the dump switches.
* Sizing figures are from doc/tables.md (typ, |Vds| = vdd/2, per fin) unless marked as measured.
"""


def unit(c, name, drain, gate, pol, nfin, r, why, model=None, cascode=0):
    """One degenerated unit device: the device from drain to its source node, the resistor from there to the rail.
    PMOS units are lvt unless model says otherwise; NMOS units (the trim stage and its nb diode) are NMOS_T. With
    cascode, a drain-side slvt device of that many fins on the same gate sits between the unit and its drain."""
    rail = "vdd" if pol == "pmos" else "vss"
    s = f"{name}_s"
    if cascode:
        m = f"{name}_m"
        c.dev(f"drain side of {name}", f"{name}c", drain, gate, m, f"{pol}_slvt", cascode)
        c.net(m)
        drain = m
    c.dev(why, name, drain, gate, s, model or ("pmos_lvt" if pol == "pmos" else NMOS_T), nfin)
    c.res(f"source resistor of {name}: its drop divides the threshold spread's effect on the current", name, s, rail,
          r)
    c.net(s)


def switch(c, name, out, gate, cell, pol, nfin, why, fins=0):
    """A trim cell's switch; with fins, a drain-side slvt device on nb between the cell's units and the switch."""
    if fins:
        top = f"{cell}c"
        c.dev("drain side of the cell's units", f"{name}c", top, "nb", cell, "nmos_slvt", fins * NF_TC)
        c.net(top)
        cell = top
    c.dev(why, name, out, gate, cell, f"{pol}_lvt", nfin)


def gate(c, kind, name, ins, out):
    """Minimum static gates of the thermometer decoder (1-fin lvt: static levels, no speed needed)."""
    n, p = "nmos_lvt", "pmos_lvt"
    why = f"{kind} {out} of the thermometer decoder, 1 fin (static trim level)"
    if kind == "inv":
        c.dev(why, f"{name}n", out, ins[0], "vss", n, 1)
        c.dev(why, f"{name}p", out, ins[0], "vdd", p, 1)
        return
    a, b = ins
    mid = f"{name}_x"
    if kind == "nand2":
        c.dev(why, f"{name}na", out, a, mid, n, 1)
        c.dev(why, f"{name}nb", mid, b, "vss", n, 1)
        c.dev(why, f"{name}pa", out, a, "vdd", p, 1)
        c.dev(why, f"{name}pb", out, b, "vdd", p, 1)
    else:
        c.dev(why, f"{name}na", out, a, "vss", n, 1)
        c.dev(why, f"{name}nb", out, b, "vss", n, 1)
        c.dev(why, f"{name}pa", mid, a, "vdd", p, 1)
        c.dev(why, f"{name}pb", out, b, mid, p, 1)
    c.net(mid)


def flop(c, k):
    """Static master-slave flip-flop of code bit k; gi = s (not c), gd = sb (c)."""
    d, m, mb, s, gd = f"c{k}", f"m{k}", f"mb{k}", f"gi{k}", f"gd{k}"
    big, drv = REG[k]
    load = (1 << k) * NSW
    c.note(f"code bit c{k}: register, {1 << k} output unit(s)")
    c.dev("master TG nmos, ON while ld = 0: 1 fin, c is a static level settled long before ld", f"f{k}t1n", d, "ckb",
          m, "nmos_lvt", 1)
    c.dev("master TG pmos, as its nmos", f"f{k}t1p", d, "ck", m, "pmos_lvt", 1)
    c.dev(f"master inverter: drives the idac switches ({load} fins of gate) through the slave TG when ld rises, "
          f"{big} fins slvt", f"f{k}i1n", mb, m, "vss", "nmos_slvt", big)
    c.dev("master inverter pmos, as its nmos", f"f{k}i1p", mb, m, "vdd", "pmos_slvt", big)
    c.dev("master keeper, always on: 1 fin rvt, weak so that the input TG overrides it", f"f{k}k1n", m, mb, "vss",
          "nmos_rvt", 1)
    c.dev("master keeper pmos, as its nmos", f"f{k}k1p", m, mb, "vdd", "pmos_rvt", 1)
    c.dev(f"slave TG nmos, ON while ld = 1: {big} fins slvt, same as the master inverter", f"f{k}t2n", mb, "ck", s,
          "nmos_slvt", big)
    c.dev("slave TG pmos, as its nmos", f"f{k}t2p", mb, "ckb", s, "pmos_slvt", big)
    c.dev(f"slave inverter, drives the dump switches ({load} fins of gate): {drv} fins slvt, fanout about "
          f"{load / (2 * drv):.0f}", f"f{k}i2n", gd, s, "vss", "nmos_slvt", drv)
    c.dev("slave inverter pmos, as its nmos", f"f{k}i2p", gd, s, "vdd", "pmos_slvt", drv)
    c.dev("slave keeper, always on: 1 fin rvt, overridden by the slave TG", f"f{k}k2n", s, gd, "vss", "nmos_rvt", 1)
    c.dev("slave keeper pmos, as its nmos", f"f{k}k2p", s, gd, "vdd", "pmos_rvt", 1)
    c.net(m, mb, s, gd)
    for u in range(1 << k):
        ounit(c, f"o{k}u{u}", s, gd)


def ounit(c, name, gi, gd):
    m = f"{name}_d"
    for j in range(N_SUB):
        unit(c, f"{name}{'abcdefgh'[j]}", m, "pt", "pmos", NF_O, R_O,
             f"output unit {name}, device {j + 1} of {N_SUB} (separate instances: the unit's spread falls as "
             f"1/sqrt({N_SUB})): {NF_O} fins lvt as a pt diode device, 11 uA at band 8 and mid trim, typ (4-30 uA "
             f"over band, trim and corner), weak inversion so that it saturates at the least |Vds| (about 0.12 V at "
             f"slow) under its resistor drop and the switch's, above v(idac)")
    c.dev(f"steering switch to idac, ON while gi = 0: {NSW} fins slvt, its source only about 0.5 V above its gate; "
          "measured at slow, band 12: 16 fins dropped 33 mV at 34 uA, which the output devices' headroom could not "
          "spare", f"{name}i", "idac",
          gi, m, "pmos_slvt", NSW)
    c.dev("steering switch to dump, ON while gd = 0: same device as the idac switch", f"{name}u", "dump", gd, m,
          "pmos_slvt", NSW)
    c.net(m)


def build():
    c = Cell()
    c.note(f"reference: ir diode of {K_REF} unit devices, each with its own resistor (ir = I_r / 12 from the ring)")
    for k in range(K_REF):
        unit(c, f"r{k}", "ir", "ir", "pmos", NF_B, R_B,
             f"ir diode unit {k + 1} of {K_REF}: {NF_B} fin {PMOS_B}, about 2 uA at typ (1.3 to 3 uA over the window), "
             f"{K_REF} separate units so that the diode side of the gain ratio spreads by 1/sqrt({K_REF}) of a unit",
             model=PMOS_B, cascode=NF_BC)
    c.net("ir")
    c.note("filter of the reference mirror's gate line (ir -> irf, the gain units' gates)")
    c.res(f"filter resistor, {kohm(R_F)}: with Cf a pole at 1/(2 pi Rf Cf) = {1 / (6.2832 * R_F * C_F) / 1e6:.0f} MHz "
          "at typ, above the loop's crossover (about 10 MHz), so the DAC's current follows I_r as the loop moves vctrl; "
          "it takes the copy's noise above the pole. No current flows in it, so it moves no operating point", "f", "ir",
          "irf", R_F)
    c.cap("filter capacitor to vdd, the rail the gain units sit on, so that supply ripple moves their gates and "
          "sources alike", "f", "irf", "vdd", C_F)
    c.net("irf")
    c.note(f"gain stage: {F_GAIN} units into nb, each equal to an ir diode unit")
    for u in range(F_GAIN):
        unit(c, f"gu{u}", "nb", "irf", "pmos", NF_B, R_B,
             f"gain unit {u + 1} of {F_GAIN}, equal to an ir diode unit, with its own resistor: nb = ir * {F_GAIN}/{K_REF}",
             model=PMOS_B, cascode=NF_BC)
    c.note(f"nb diode: {K_NB} NMOS devices, each equal to a trim unit")
    c.dev("drain side of the nb diode's units, as in every trim cell", "ndc", "nb", "nb", "nb_d", "nmos_slvt",
          K_NB * NF_T * NF_TC)
    c.net("nb_d")
    for k in range(K_NB):
        unit(c, f"nd{k}", "nb_d", "nb", "nmos", NF_T, R_T,
             f"nb diode device {k + 1} of {K_NB}: one trim LSB ({NF_T} fins {NMOS_T}, 1.5 uA at band 8, typ); {K_NB} devices so that the trim ratio's "
             f"diode side spreads by 1/sqrt({K_NB}) of a unit")
    c.net("nb")
    c.note("thermometer decoder of t5..t3 (th4 = t5)")
    gate(c, "inv", "dq5", ["t5"], "t5b")
    gate(c, "inv", "dq4", ["t4"], "t4b")
    gate(c, "nor2", "dqa", ["t4", "t3"], "ta")
    gate(c, "nand2", "dqb", ["t4", "t3"], "tb")
    for k, kind, other in ((1, "nand2", "ta"), (2, "nand2", "t4b"), (3, "nand2", "tb"),
                           (5, "nor2", "ta"), (6, "nor2", "t4b"), (7, "nor2", "tb")):
        gate(c, kind, f"dth{k}", ["t5b", other], f"th{k}")
    c.net("t5b", "t4b", "ta", "tb", *[f"th{k}" for k in (1, 2, 3, 5, 6, 7)])
    c.note("trim stage into pt: fixed 32 units, 7 thermometer cells of 8 units, binary 4/2/1 units")
    cell = "tf_d"
    for u in range(32 // FIX_W):
        unit(c, f"tfu{u}", cell, "nb", "nmos", FIX_W * NF_T, R_T / FIX_W,
             f"fixed trim part, device {u + 1} of {32 // FIX_W}: {FIX_W} trim LSBs in one device ({FIX_W * NF_T} fins, "
             f"resistor / {FIX_W}); its spread only moves the overall gain, which calibration trims")
    switch(c, "tfw", "pt", "vdd", cell, "nmos", 32, "switch of the fixed trim part, always on: 1 fin a unit, as "
           "every trim switch, for the same drain voltage", fins=32 * NF_T)
    c.net(cell)
    for k in range(1, 8):
        cell = f"th{k}_d"
        for u in range(8 * HALF):
            unit(c, f"th{k}u{u}", cell, "nb", "nmos", NF_T // HALF, R_T * HALF,
                 f"thermometer trim cell {k} of 7 (ON while t[5:3] >= {k}): device {u + 1} of {8 * HALF}, 1/{HALF} "
                 f"trim LSB ({NF_T // HALF} fin {NMOS_T}, 0.75 uA at band 8, typ; resistor {HALF} x that of an LSB device: "
                 f"the same current per fin and drop); {8 * HALF} separate devices so that the cell's spread is "
                 f"1/sqrt({8 * HALF}) of a device's")
        switch(c, f"th{k}w", "pt", "t5" if k == 4 else f"th{k}", cell, "nmos", 8,
               f"switch of thermometer cell {k}: 8 fins, 1 a unit", fins=8 * NF_T)
        c.net(cell)
    for k, w in ((2, 4), (1, 2), (0, 1)):
        cell = f"t{k}_d"
        for u in range(w * HALF):
            unit(c, f"t{k}u{u}", cell, "nb", "nmos", NF_T // HALF, R_T * HALF,
                 f"binary trim weight {w} (ON while t{k} = 1): device {u + 1} of {w * HALF}, half a trim LSB as in "
                 "the thermometer cells")
        switch(c, f"t{k}w", "pt", f"t{k}", cell, "nmos", w, f"switch of trim weight {w}: {w} fin(s), 1 a unit",
               fins=w * NF_T)
        c.net(cell)
    c.note(f"pt diode: {K_PT} PMOS devices equal to an output unit's devices")
    for k in range(K_PT):
        unit(c, f"pd{k}", f"pd{k}_d", "pt", "pmos", NF_O, R_O,
             f"pt diode device {k + 1} of {K_PT}: equal to an output device; {K_PT} devices set I_lsb = I_T * "
             f"{N_SUB}/{K_PT} and spread the output ratio's diode side by 1/sqrt({K_PT})")
        c.dev(f"drain-side slvt device of pt diode {k + 1}, same fins, gate pt: holds the diode device's |Vds| near "
              "the output devices' (0.1-0.2 V above idac) instead of its |Vgs|, so that their ratio does not lose "
              "the drain-voltage (DIBL) difference (measured, slow, band 12, code 2, mid trim: 68.2 uA without it, "
              "80.1 uA with it, 76.8 uA expected from the trim current)", f"pc{k}", "pt", "pt",
              f"pd{k}_d", "pmos_slvt", NF_PC)
        c.net(f"pd{k}_d")
    c.net("pt")
    c.dev(f"dump diode, {NDUMP} fins lvt: sits near the summing-node voltage at the dumped current (measured)",
          "dump", "dump", "dump", "vss", "nmos_lvt", NDUMP)
    c.net("dump")
    c.note("register clock: ld -> ckb -> ck, slvt (ld-to-current path)")
    tg = 4 + sum(big for big, _ in REG.values())
    c.dev(f"ckb inverter: drives the ck inverter and {tg} fins of TG gate, 9 fins (fanout about 3)", "ckbn", "ckb",
          "ld", "vss", "nmos_slvt", 9)
    c.dev("ckb inverter pmos, as its nmos", "ckbp", "ckb", "ld", "vdd", "pmos_slvt", 9)
    c.dev(f"ck inverter: {tg} fins of TG gate, 7 fins (fanout about 2, the first edge of the ld-to-step path)", "ckn",
          "ck", "ckb", "vss", "nmos_slvt", 7)
    c.dev("ck inverter pmos, as its nmos", "ckp", "ck", "ckb", "vdd", "pmos_slvt", 7)
    c.net("ck", "ckb")
    for k in range(4):
        flop(c, k)
    c.note("wire estimate on every local net")
    c.lines += [f"Cw_{n} {n} vss {{wire}}" for n in c.nets]
    ports = "c0 c1 c2 c3 t0 t1 t2 t3 t4 t5 ld ir idac vdd vss"
    return "\n".join([HEADER, f".subckt dac {ports} params: wire=0.15f", *c.lines, ".ends dac", ""])


def main(argv=None):
    """Write cells/dac.sp (or, with a path argument, a copy of it there for trials)."""
    write(build, OUT, argv)


if __name__ == "__main__":
    main()
