"""The logic bench's harness: tilehop_ctrl in Icarus with its loops closed around the tile model.

Each reference cycle the harness reads the logic's outputs just after the rising reference edge (ReadOnly), calls
Tile.cycle with them, drives fb as a 500 ps pulse at each of the cycle's r.fb_times (ps resolution) and early as a
level 1 ns into the cycle. It records every cycle, and checks two rules on the way (design review S4 and S5):
no change of P or code while `locked` is high unless the bench asked for a hop within the last 80 cycles, and no
change of trim while the DAC code is not 0.

The model is tilehop.model.pll with Params.from_json(tests/cases/model_params_<corner>.json), the parameters that
tilehop/bench/params.py wrote from the block benches of that corner.

Frequency error is read from fb's edges (the model's own times, before any jitter the bench adds): a period of fb
between two edges is N ring cycles, so its error against N * fref is T_ref / T_fb - 1. (r.f_out is the ring's
frequency at the cycle's end, on top of the charge pump's ripple; it serves only the gain estimate of a hop.)
"""
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))           # tilehop, from the checkout the bench runs in
CASES = ROOT / "tests" / "cases"
T_PS = 4000
FB_WIDTH_PS = 500
EARLY_AT_PS = 1000

# start-up states
PD, BIAS, BAND, CLOSE, LOCK, CAL, READY, FAIL = range(8)
ST_LOCKED, ST_CAL_FAIL, ST_BAND_FAIL, ST_LOL, ST_TIMEOUT, ST_REFUSED, ST_BUSY, ST_TRIM_END = (1 << k for k in range(8))


def code_high(p_low):
    """The upper channel's DAC code of the pair whose lower channel is P = p_low (tilehop.bench.model.code_high)."""
    from tilehop.bench.model import code_high as law
    return law(p_low)


def load_model(corner):
    """(Params, Tile, params file) for a corner."""
    import tilehop.model.pll as m
    path = CASES / f"model_params_{corner}.json"
    if not path.is_file():
        raise FileNotFoundError(f"model parameters missing: {path}")
    return m.Params, m.Tile, path


def val(sig):
    """An output's value as an int; fails on X or Z."""
    v = sig.value
    if not v.is_resolvable:
        raise AssertionError(f"{sig._name} is not resolvable: {v}")
    return int(v)


class Bench:
    def __init__(self, dut, corner="typ", seed=1):
        self.dut = dut
        self.corner = corner
        Params, Tile, self.params_path = load_model(corner)
        self.params = Params.from_json(str(self.params_path))
        self.tile = Tile(self.params, seed=seed)
        self.fref = float(self.params.fref)
        self.rng = random.Random(seed + 1000)
        self.k = 0                  # cycle index
        self.log = []               # per cycle: dict of controls and results
        self.violations = []
        self.last_req = -10**9
        self.pending = []           # (abs_ps, signal, value) events not yet driven
        self.fb_override = None     # function(cycle_start_ps, r) -> list of abs ps fb edges, or None
        self.fb_jitter_ps = 0.0
        self.fb_delay_ps = 0
        self.fb_offsets = []        # with jitter: each edge's place against its nearest reference edge (ps)
        self.task = None
        self.fb_abs = []            # (time s, cycle) of every fb edge from the model
        self.last_edge_ps = 0
        self.ch_lo = 3              # the hop pair's lower channel (register PAIR; 3 at reset): write() follows it
        self.kdac = 1.0             # the DAC gain scale the bench gave the tile (drift)
        self.band_kdac = {}         # band: the further DAC gain scale the bench gave that band (drift_band)

    # ---------------------------------------------------------------- start, reset, registers
    async def start(self):
        d = self.dut
        await Timer(1, unit="ps")            # out of any ReadOnly phase the case before ended in
        d.rst_n.value = 0
        d.fb.value = 0
        d.early.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        d.we.value = 0
        d.hop_req.value = 0
        d.hop_ch.value = 0
        self.clock = Clock(d.ref_clk, T_PS, unit="ps")
        self.clock.start(start_high=False)
        for _ in range(4):
            await RisingEdge(d.ref_clk)
        await Timer(1000, unit="ps")
        d.rst_n.value = 1
        self.task = cocotb.start_soon(self._run())

    async def resume(self):
        """Go on with this bench in a later case: the clock and the loop again, no reset (a case's tasks end
        with the case). The clock goes on on its old grid: low from the falling edge that follows the last rising
        edge, high 2 ns later; the events not driven yet are driven in order on the way. Returns False when the
        case before ended too far from its last rising edge (rest() ends a case 100 ps after one)."""
        now = int(get_sim_time(unit="ps"))
        fall = self.last_edge_ps + T_PS // 2
        if now > fall - 10:
            return False        # the case before ended off the grid: start cold instead
        await self._drain(fall)
        await Timer(fall - int(get_sim_time(unit="ps")), unit="ps")
        self.clock = Clock(self.dut.ref_clk, T_PS, unit="ps")
        self.clock.start(start_high=False)
        await self._drain(fall + T_PS // 2 - 10)
        self.task = cocotb.start_soon(self._run())
        await self.cycles(2)
        return True

    async def rest(self):
        """End a case so that a later one can take over: 100 ps past an edge that the loop has taken."""
        await RisingEdge(self.dut.ref_clk)
        await Timer(100, unit="ps")

    def halt(self):
        """Stop this bench's clock and loop (before another bench takes the DUT in the same case)."""
        if self.task is not None:
            self.task.cancel()
        self.clock.stop()

    async def write(self, addr, data):
        d = self.dut
        if addr == 1:
            self.ch_lo = min(data & 7, 5)
        await self.edge_write()
        d.addr.value, d.wdata.value, d.we.value = addr, data, 1
        await self.edge_write()
        d.we.value = 0

    async def read(self, addr):
        d = self.dut
        await self.edge_write()
        d.addr.value = addr
        await self.edge_write()
        await self.edge_write()
        await ReadOnly()
        return val(d.rdata)

    async def edge_write(self):
        """Wait to 1.5 ns after the next rising reference edge (inputs change there)."""
        await RisingEdge(self.dut.ref_clk)
        await Timer(1500, unit="ps")

    async def hop(self, ch):
        d = self.dut
        await self.edge_write()
        self.last_req = self.k
        d.hop_ch.value, d.hop_req.value = ch, 1
        await self.edge_write()
        d.hop_req.value = 0

    # ---------------------------------------------------------------- the loop closed around the model
    def controls(self):
        d = self.dut
        return dict(band=val(d.band), code=val(d.code), trim=val(d.trim), p=val(d.p), pre=val(d.pre),
                    hold=val(d.hold), pd=val(d.pd), locked=val(d.locked), status=val(d.status))

    async def _run(self):
        d = self.dut
        prev = None
        while True:
            await RisingEdge(d.ref_clk)
            await ReadOnly()
            t0 = int(get_sim_time(unit="ps"))
            self.last_edge_ps = t0
            c = self.controls()
            r = self.tile.cycle(band=c["band"], code=c["code"], trim=c["trim"], p=c["p"], pre=c["pre"],
                                hold=c["hold"], pd=c["pd"])
            # dac_reg, dac_eff: the model's DAC register (taken at ld) and the code its current follows, at the
            # cycle's end (review L19)
            c.update(k=self.k, f_out=float(r.f_out), vctrl=float(r.vctrl), early=int(r.early),
                     n_fb=len(r.fb_times), dac_reg=int(self.tile.loop.code_reg),
                     dac_eff=int(self.tile.loop.code_eff))
            if prev is not None:
                if (c["code"] != prev["code"] or c["p"] != prev["p"]) and prev["locked"] and c["locked"] \
                        and self.k - self.last_req > 80:
                    self.violations.append(f"cycle {self.k}: P/code changed while locked with no hop asked")
                if c["trim"] != prev["trim"] and (c["code"] != 0 or prev["code"] != 0):
                    self.violations.append(f"cycle {self.k}: trim changed while the DAC code was not 0")
            self.log.append(c)
            prev = c
            for ft in r.fb_times:
                self.fb_abs.append((self.k / self.fref + float(ft), self.k))
            self.k += 1
            if self.fb_override is not None:
                edges = self.fb_override(t0, r)
            else:
                edges = []
                for ft in r.fb_times:
                    t = t0 + self.fb_delay_ps + int(round(ft * 1e12))
                    if self.fb_jitter_ps:
                        t += int(round(max(-3.0, min(3.0, self.rng.gauss(0.0, 1.0))) * self.fb_jitter_ps))
                        # where the edge lands against its nearest reference edge (ps, + after it)
                        self.fb_offsets.append(((t - t0 + T_PS // 2) % T_PS) - T_PS // 2)
                    edges.append(t)
            for t in edges:
                t = max(t, t0 + 1)
                self.pending.append((t, "fb", 1))
                self.pending.append((t + FB_WIDTH_PS, "fb", 0))
            self.pending.append((t0 + EARLY_AT_PS, "early", int(r.early)))
            self.pending.sort(key=lambda e: e[0])
            # drive this cycle's events; what is not driven yet stays in self.pending (a case may end here)
            await self._drain(t0 + T_PS)

    async def _drain(self, until):
        """Drive the pending events before `until` in time order, each at its time or, when that has passed
        (nothing can be driven in the ReadOnly phase of an edge either), 1 ps after the one before, so that no
        two land in one time step and a pulse is never lost."""
        now = int(get_sim_time(unit="ps"))
        while self.pending and self.pending[0][0] < until:
            t, name, v = self.pending[0]
            t = max(t, now + 1)
            await Timer(t - now, unit="ps")
            now = t
            getattr(self.dut, name).value = v
            self.pending.pop(0)

    # ---------------------------------------------------------------- helpers for cases
    async def cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.ref_clk)

    async def wait_for(self, cond, limit):
        """Wait up to `limit` reference cycles for cond(last cycle record); returns the cycles waited or None."""
        for i in range(limit):
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            if self.log and cond(self.log[-1]):
                return i
        return None

    async def wait_settled_state(self, limit):
        """Wait for READY or FAIL; returns the state."""
        st = None
        for _ in range(limit // 16):
            await self.cycles(16)
            st = await self.state()
            if st in (READY, FAIL):
                return st
        return st

    async def state(self):
        await ReadOnly()
        await RisingEdge(self.dut.ref_clk)
        return await self.read(3)

    def window(self):
        """The control window (V): the model's vlo, vhi."""
        return float(self.params.vlo), float(self.params.vhi)

    def fb_ppm(self, k_from, k_to):
        """Frequency errors (ppm) of the fb periods that end in cycles k_from .. k_to - 1."""
        out = []
        for (ta, _), (tb, kb) in zip(self.fb_abs, self.fb_abs[1:]):
            if k_from <= kb < k_to:
                out.append((1.0 / self.fref / (tb - ta) - 1.0) * 1e6)
        return out

    def hop_record(self, k_from):
        """After a hop asked at cycle k_from: the first cycle whose code differs from the one before."""
        for i in range(max(k_from, 1), len(self.log)):
            if self.log[i]["code"] != self.log[i - 1]["code"]:
                return i
        return None

    def drift(self, scale):
        """Scale the tile's DAC gain (Tile.drift), keeping the product for gain_error_static."""
        self.kdac *= scale
        self.tile.drift(scale)

    def drift_band(self, band, scale):
        """Scale the tile's DAC gain in one band (Tile.drift_band), keeping the product for gain_error_static."""
        self.band_kdac[band] = self.band_kdac.get(band, 1.0) * scale
        self.tile.drift_band(band, scale)

    def gain_error_static(self, c):
        """The two-point path's gain error at a cycle record's band and trim: the ring's frequency step for the
        pair's upper DAC code (tilehop.bench.model.code_high, as tilehop_hop_seq sets it; from the model's parameters: Params.ring_f, i_zero, i_lsb, times the drift the bench applied) at the
        record's control voltage (the DAC multiplies the ring's current, which follows it) against the channel step
        2 * fref (and times the band's own scale when the bench gave one)."""
        p, band, trim, v = self.params, c["band"], c["trim"], c["vctrl"]
        i0 = p.i_zero(trim)
        kdac = self.kdac * self.band_kdac.get(band, 1.0)
        code = code_high(6 + self.ch_lo)
        step = p.ring_f(band, v, i0 + code * p.i_lsb(trim, v) * kdac) - p.ring_f(band, v, i0)
        return step / (2 * self.fref) - 1.0

    def gain_error(self, i):
        """The DAC path's gain error read from the hop at cycle i (the first cycle with the new code): the
        output's frequency step from the end of cycle i - 1 to the end of cycle i + 1 (the counter takes the code
        at the first ld in cycle i or, when fb's edge sits just before the reference edge, at the end of cycle i;
        the DAC's step follows after the model's ld-to-frequency delay) against the channel's step (fref a code
        step). f_out is an instantaneous sample and can fall inside a charge-pump pulse: this estimate is
        logged, not judged."""
        a, b = self.log[i - 1], self.log[i + 1]
        want = (2 if b["code"] > a["code"] else -2) * self.fref     # one channel up or down, whatever the code
        return (b["f_out"] - a["f_out"]) / want - 1.0


def assert_clean(bench):
    assert not bench.violations, "; ".join(bench.violations[:5])
