"""The logic bench's cases: tilehop_ctrl around the tile model (see harness.py). Every case asserts.

Bounds used below (reference cycles of 4 ns):
  START_LIMIT  cold start to READY or FAIL: 40 000 (160 us); the sequencer's own bounds sum to less
  SETTLE_CYC   a hop settles within 200 ppm in 50 cycles (200 ns, the hop_settle row): every fb period ending in
               cycles 50..89 after the hop's first cycle
  LOCK_PPM     at READY the output is within 20 ppm of its channel (mean of the fb periods of the last 32 cycles)
  GAIN_MAX     at READY the gain error at the calibrated trim (model parameters) is within 3 %

Cases run in the order written. A case marked "takes over" goes on with the tile and logic that the case before it
left, when those are in READY with no rule broken, so that one cold start serves several cases; otherwise it starts
cold itself and checks that start as cold_start does.
"""
import cocotb

from harness import (FAIL, READY, ST_BAND_FAIL, ST_CAL_FAIL, ST_LOCKED, ST_LOL, ST_REFUSED, ST_TRIM_END, Bench,
                     assert_clean)

START_LIMIT = 40000
SETTLE_CYC = 50
LOCK_PPM = 20.0
GAIN_MAX = 0.03          # the gain_error row: two-point path gain error after trim
CH_LO = 3                # the default pair: 4.5 / 5.0 GHz, N 18 <-> 20


async def cold_start(dut, corner, seed=1, before=None):
    b = Bench(dut, corner, seed)
    if before:
        before(b)
    await b.start()
    st = await b.wait_settled_state(START_LIMIT)
    return b, st


def mean_ppm(b, n=32):
    errs = b.fb_ppm(b.k - n, b.k)
    assert len(errs) >= n - 2, f"only {len(errs)} fb periods in the last {n} cycles"
    return sum(errs) / len(errs)


async def locked_state_holds(b, when):
    """64 cycles on, the locked tile's frequency error, vctrl and gain error at its trim are within their bounds.
    Returns (ppm, vctrl, gain error) for the case's log line."""
    await b.cycles(64)
    ppm = mean_ppm(b)
    assert abs(ppm) <= LOCK_PPM, f"frequency error {when} {ppm:.1f} ppm"
    lo, hi = b.window()
    v = b.log[-1]["vctrl"]
    assert lo <= v <= hi, f"vctrl {v:.3f} V {when}, outside the window {lo:.2f} .. {hi:.2f} V"
    gain = b.gain_error_static(b.log[-1])
    assert abs(gain) <= GAIN_MAX, f"gain error {gain * 100:+.2f} % {when} at trim {b.log[-1]['trim']}"
    return ppm, v, gain


async def check_locked(b, st):
    status = await b.read(2)
    assert st == READY, f"start-up ended in state {st}, status {status:#04x}"
    assert status & ST_LOCKED and b.log[-1]["locked"] == 1, f"not locked, status {status:#04x}"
    assert not status & (ST_CAL_FAIL | ST_BAND_FAIL), f"status {status:#04x}"
    ppm, v, gain = await locked_state_holds(b, "at lock")
    # S4: calibration hopped before locked rose, and never while it was high
    k_lock = next(c["k"] for c in b.log if c["locked"])
    assert any(c["code"] != 0 for c in b.log[:k_lock]), "no calibration hop before locked rose"
    assert all(c["code"] == 0 for c in b.log[k_lock:]), "a hop while locked was high and no hop was asked"
    assert_clean(b)
    await b.rest()
    b.dut._log.info(f"{b.corner}: locked at cycle {k_lock}, band {b.log[-1]['band']}, trim {b.log[-1]['trim']} "
                    f"(gain error {gain * 100:+.2f} %), {ppm:+.2f} ppm, vctrl {v:.3f} V")


SHARED = {}


async def cold(dut, corner, **kw):
    b, st = await cold_start(dut, corner, **kw)
    SHARED[corner] = b
    await check_locked(b, st)
    return b


async def locked_bench(dut, corner):
    """The bench left locked by the case before (resumed), or a new cold start."""
    b = SHARED.get(corner)
    why = "no bench left"
    if b is not None:
        why = "the bench left is not locked or broke a rule"
        if b.log and b.log[-1]["locked"] == 1 and not b.violations:
            why = "the case before ended off the clock's grid"
            if await b.resume():
                st = await b.state()
                if st == READY:
                    dut._log.info(f"{corner}: taking over at cycle {b.k}")
                    return b
                why = f"state {st} after resuming"
                b.halt()
    dut._log.info(f"{corner}: cold start ({why})")
    return await cold(dut, corner)


async def hop_and_settle(b, ch):
    k0 = b.k
    await b.hop(ch)
    await b.cycles(100)
    i = b.hop_record(k0)
    assert i is not None, f"hop to channel {ch}: the code never changed"
    errs = b.fb_ppm(i + SETTLE_CYC, i + 90)
    assert len(errs) >= 35, f"hop to channel {ch}: only {len(errs)} fb periods"
    worst = max(abs(e) for e in errs)
    assert worst <= 200.0, f"hop to channel {ch}: {worst:.0f} ppm after {SETTLE_CYC} cycles"
    lo, hi = b.window()
    v = b.log[i + 90]["vctrl"]
    assert lo <= v <= hi, f"hop to channel {ch}: vctrl {v:.3f} V, outside the window {lo:.2f} .. {hi:.2f} V"
    return i, worst


async def hops(dut, corner):
    b = await locked_bench(dut, corner)
    worst = []
    for _ in range(3):
        for ch in (CH_LO + 1, CH_LO):
            i, w = await hop_and_settle(b, ch)
            worst.append((ch, w, b.gain_error_static(b.log[i])))
    # a request outside the pair is refused and changes nothing
    k0 = b.k
    await b.hop(CH_LO + 2)
    await b.cycles(20)
    status = await b.read(2)
    assert status & ST_REFUSED, f"hop outside the pair not refused, status {status:#04x}"
    assert all(c["code"] == 0 and c["p"] == 6 + CH_LO for c in b.log[k0:]), "a refused hop moved P or code"
    assert status & ST_LOCKED
    assert_clean(b)
    await b.rest()
    dut._log.info(f"{corner} hops (channel, worst ppm after 200 ns, gain error): "
                  + ", ".join(f"({c}, {w:.0f}, {g * 100:+.2f} %)" for c, w, g in worst))


async def cal_out_of_range(dut, scale):
    b, st = await cold_start(dut, "typ", before=lambda b: b.drift(scale))
    status = await b.read(2)
    assert st == FAIL, f"state {st}, status {status:#04x}"
    assert status & ST_CAL_FAIL, f"cal_fail not raised, status {status:#04x}"
    assert not status & ST_LOCKED and all(c["locked"] == 0 for c in b.log), "locked rose"
    trim = await b.read(5)
    assert trim in (0, 63), f"trim {trim} not at an end of its range"
    assert_clean(b)
    await b.rest()
    dut._log.info(f"DAC gain x{scale}: cal_fail, trim {trim}, status {status:#04x}")


# ---------------------------------------------------------------- the cases, in the order they run
@cocotb.test()
async def cold_start_typ(dut):
    """Cold start to locked at the typical corner's parameters."""
    await cold(dut, "typ")


@cocotb.test()
async def hops_typ(dut):
    """Takes over. Hops up and down the pair at typical: each settles within 200 ppm in 200 ns; a hop outside is refused."""
    await hops(dut, "typ")


@cocotb.test()
async def drift_long_hops(dut):
    """Takes over. Locked at typical, 60 hops 150 cycles apart while the DAC gain drifts up by 6 % in steps of 0.5 %:
    the background trim keeps the gain error at every hop's trim (model parameters times the drift) within 3 %."""
    b = await locked_bench(dut, "typ")
    trim0 = b.log[-1]["trim"]
    errs, est = [], []
    for n in range(60):
        if n % 5 == 4:
            b.drift(1.005)
        k0 = b.k
        await b.hop(CH_LO + 1 if n % 2 == 0 else CH_LO)
        await b.cycles(150)
        i = b.hop_record(k0)
        assert i is not None, f"hop {n}: the code never changed"
        errs.append(b.gain_error_static(b.log[i]))
        est.append(b.gain_error(i))
    worst = max(abs(e) for e in errs)
    trim1 = b.log[-1]["trim"]
    dut._log.info(f"gain error at each hop's trim (model parameters x drift {b.kdac:.4f}): first "
                  f"{errs[0] * 100:+.2f} %, last {errs[-1] * 100:+.2f} %, worst {worst * 100:.2f} %; trim {trim0} -> "
                  f"{trim1}; from the output's step over the hop (estimate, not judged): "
                  f"{min(est) * 100:+.2f} .. {max(est) * 100:+.2f} %")
    assert worst <= 0.03, f"gain error reached {worst * 100:.2f} %"
    assert b.log[-1]["locked"] == 1
    assert_clean(b)
    await b.rest()


@cocotb.test()
async def loss_of_lock_and_relock(dut):
    """Takes over. Locked at typical, the ring kicked 50 % fast (beyond what vctrl can pull back): loss of lock flagged within
    2000 cycles; the disturbance is then taken away, and the logic goes back through start-up and locks again."""
    b = await locked_bench(dut, "typ")
    f0 = b.log[-1]["f_out"]
    k0 = b.k
    b.tile.kick(0.5 * f0)
    lost = await b.wait_for(lambda c: c["locked"] == 0, 2000)
    b.tile.kick(-0.5 * f0)
    assert lost is not None, "loss of lock not flagged within 2000 cycles"
    status = await b.read(2)
    assert status & ST_LOL, f"lol not flagged, status {status:#04x}"
    assert any(c["pre"] == 1 for c in b.log[k0:]), "did not go back to preset and band search"
    st = await b.wait_settled_state(START_LIMIT)
    assert st == READY, f"no relock: state {st}"
    await b.cycles(64)
    ppm = mean_ppm(b)
    assert abs(ppm) <= LOCK_PPM, f"after relock {ppm:.1f} ppm"
    assert_clean(b)
    await b.rest()
    dut._log.info(f"lock lost {lost} cycles after the kick; relocked in band {b.log[-1]['band']}, {ppm:+.2f} ppm")


@cocotb.test()
async def jitter_at_lock(dut):
    """fb edges delayed one reference cycle and jittered (sigma 60 ps, clipped at 3 sigma) so that they fall on
    both sides of the reference edges: lock declared, then 3000 cycles with no flicker of locked and no lol."""
    def jitter(b):
        b.fb_delay_ps = 4000
        b.fb_jitter_ps = 60.0
    b = await cold(dut, "typ", before=jitter)
    k0 = b.k
    await b.cycles(3000)
    assert all(c["locked"] == 1 for c in b.log[k0:]), "locked flickered"
    status = await b.read(2)
    assert not status & ST_LOL, f"lol flagged, status {status:#04x}"
    # the edges did fall on both sides of the reference edges
    late = b.fb_offsets[-3000:]
    before = sum(1 for x in late if x < 0) / len(late)
    assert 0.1 < before < 0.9, f"{before * 100:.0f} % of fb edges before their reference edge"
    dut._log.info(f"jittered fb: {before * 100:.0f} % of the edges before their reference edge, "
                  f"{min(late)} .. {max(late)} ps")
    assert_clean(b)
    await b.rest()


@cocotb.test()
async def slow_slip_flagged(dut):
    """Takes over (from jitter_at_lock). Locked at typical, then fb 0.3 % slow (the bench drives fb itself at 1.003 reference periods): loss of
    lock within 2 / 0.003 + 120 cycles."""
    b = await locked_bench(dut, "typ")
    period = 4000 * 1.003
    state = {"t": None}

    def slow_fb(t0, r):
        if state["t"] is None:
            state["t"] = t0 + b.fb_delay_ps + (r.fb_times[0] * 1e12 if r.fb_times else 0.0)
        edges = []
        while state["t"] < t0 + 4000:
            edges.append(int(round(state["t"])))
            state["t"] += period
        return edges

    b.fb_override = slow_fb
    bound = int(2 / 0.003) + 120
    lost = await b.wait_for(lambda c: c["locked"] == 0, bound)
    assert lost is not None, f"0.3 % slip not flagged within {bound} cycles"
    status = await b.read(2)
    assert status & ST_LOL
    dut._log.info(f"0.3 % slow slip flagged after {lost} cycles (bound {bound})")


@cocotb.test()
async def cold_start_slow(dut):
    """Cold start to locked at the slow corner's parameters."""
    await cold(dut, "slow")


@cocotb.test()
async def hops_slow(dut):
    """Takes over from cold_start_slow. Hops up and down the pair at slow."""
    await hops(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    """Cold start to locked at the fast corner's parameters."""
    await cold(dut, "fast")


@cocotb.test()
async def hops_fast(dut):
    """Takes over from cold_start_fast. Hops up and down the pair at fast."""
    await hops(dut, "fast")


@cocotb.test()
async def cal_fail_gain_low(dut):
    """DAC gain scaled to 0.4: the top trim cannot reach it; cal_fail, never locked."""
    await cal_out_of_range(dut, 0.4)


@cocotb.test()
async def cal_fail_gain_high(dut):
    """DAC gain scaled to 2.5: the bottom trim cannot reach it; cal_fail, never locked."""
    await cal_out_of_range(dut, 2.5)


@cocotb.test()
async def band_none_holds(dut):
    """Pair 3.0/3.5 GHz with the ring kicked 2 GHz fast: no band holds it; band_fail, pre and hold stay high."""
    async def go():
        b = Bench(dut, "typ")
        b.tile.kick(2.0e9)
        await b.start()
        await b.cycles(4)            # the reset synchroniser lets go after two edges
        await b.write(1, 0)          # pair 0, then restart so that the search runs on it
        await b.write(0, 0b011)
        return b, await b.wait_settled_state(START_LIMIT)
    b, st = await go()
    status = await b.read(2)
    assert st == FAIL and status & ST_BAND_FAIL, f"state {st}, status {status:#04x}"
    assert b.log[-1]["pre"] == 1 and b.log[-1]["hold"] == 1 and b.log[-1]["locked"] == 0
    assert_clean(b)
    await b.rest()


# ---------------------------------------------------------------- a tile that warms or cools after start-up
# The end states come from bench warmtile on the first ring (schematic, transistors, corner typ, run 2026-12-21
# 03:40; the current-fed ring's held band cannot hold the pair at the other end, so its bench gives none; band and
# trim fixed at start-up at one end of -40 .. +125 C and held at the other end, and a fresh start-up at each end):
#   cold_hot (started at -40 C: band 12, trim 32; read at +125 C with both held): the DAC's code-2 step 38.3 -> 92.1
#     uA, gain error of the held trim +111 % (up) and +133 % (down): the code's frequency step in the held band
#     x2.3; the held band at the window centre 4.873 -> 6.780 GHz: the ring's frequency at fixed vctrl x1.40. The
#     band a fresh start-up picks at +125 C (band 7) steps 112.8 uA x 5.78 GHz/mA = 652 MHz at mid trim, against
#     38.3 uA x 13.01 GHz/mA = 498 MHz of the cold start's band there: x1.31.
#   hot_cold (started at +125 C: band 7, trim 16, step 505 MHz after calibration; read at -40 C with both held):
#     gain error -44 % (up) and -47 % (down): the held band's step x0.55; the held band's 4.5 GHz sweep (code-0
#     current) runs at 3.10 and 3.75 GHz at vctrl 0.323 and 0.377 V, about 3.43 GHz at the window centre against
#     4.910 GHz at start: x0.70. The band a fresh start-up picks at -40 C (band 12, 13.01 GHz/mA) steps at trim 16
#     about 36.9 uA x (27 - 12) / (27 - 7) x 13.01 GHz/mA = 360 MHz (the held band's current at trim 16 moved to
#     band 12 by the DAC's band share, the block contract's Band and DAC scaling): x0.71 of 505 MHz.
# The model takes them as Tile.warm (the ring at code 0, every band), Tile.drift (the code's step, every band, by
# the fresh start-up's band's figure) and Tile.drift_band (the held band: the rest of its own figure), ramped in
# equal ratios. That every band but the held one moves as the fresh start-up's band is the model's assumption: the
# warm bench measured those two bands only.
WARM_HOT = (2.3, 1.31, 1.40)    # (code step: held band, other bands; ring at fixed vctrl): cold_hot, above
WARM_COLD = (0.55, 0.71, 0.70)  # the same: hot_cold, above
WARM_STEPS = 40               # ramp steps, one hop after each
WARM_GAP = 150                # reference cycles from one hop to the next (600 ns)
WARM_HOLD_HOPS = 120          # hops at the end state, waiting for loss of lock
RELOCK_LIMIT = START_LIMIT    # loss of lock to READY again: the cold start's bound


def settle_worst(b, i):
    """The worst |error| (ppm) of the fb periods ending SETTLE_CYC .. 89 cycles after a hop's first cycle i, or
    None when fewer than 35 were seen (the hop's window was cut short)."""
    errs = b.fb_ppm(i + SETTLE_CYC, i + 90)
    return max(abs(e) for e in errs) if len(errs) >= 35 else None


async def warm_relock(dut, scales, name):
    """Cold start at typical, then the ramp to an end state: WARM_STEPS equal ratios WARM_GAP cycles apart, with a
    hop at each step while locked is high (background trim has hops to act on), then hops at the end state while
    locked is high, up to WARM_HOLD_HOPS. The ramp does not wait for the logic. Checks: locked falls, with lol or
    trim_end (background trim at an end of its range) flagged; start-up back through band search (pre high); READY
    again within RELOCK_LIMIT cycles of the last fall; then the same checks as at a cold start (lock within
    LOCK_PPM, vctrl in the window, gain error at the new trim within GAIN_MAX) and a hop up and down each settling
    within 200 ppm in SETTLE_CYC cycles."""
    b = await cold(dut, "typ")
    held, other, fscale = scales
    c0 = b.log[-1]
    k0, n_hops, up = b.k, 0, True
    made = []                      # (cycle of the hop's first new code, scale reached) of hops made while locked
    for n in range(WARM_STEPS + WARM_HOLD_HOPS):
        if n < WARM_STEPS:
            b.tile.warm(fscale ** (1.0 / WARM_STEPS))
            b.drift(other ** (1.0 / WARM_STEPS))
            b.drift_band(c0["band"], (held / other) ** (1.0 / WARM_STEPS))
        elif any(c["locked"] == 0 for c in b.log[k0:]):
            break                  # at the end state and lock was lost: on to the relock
        k_hop = b.k
        if b.log[-1]["locked"] == 1:
            await b.hop(CH_LO + 1 if up else CH_LO)
            up = not up
            n_hops += 1
        await b.cycles(WARM_GAP - (b.k - k_hop))
        i = b.hop_record(k_hop)
        if i is not None and b.log[i]["locked"] == 1:
            made.append((i, n >= WARM_STEPS))
    k_end = b.k
    seen = b.log[k0:k_end]
    lols = [c["k"] for c, d in zip(seen, seen[1:]) if c["locked"] == 1 and d["locked"] == 0]
    lols = [k + 1 for k in lols]
    trim_end_at = next((c["k"] for c in seen if c["status"] & ST_TRIM_END), None)
    trims = [c["trim"] for c in seen if c["locked"] == 1]
    v_lo, v_hi = min(c["vctrl"] for c in seen), max(c["vctrl"] for c in seen)
    at_end = [(b.log[i]["code"], settle_worst(b, i), b.gain_error_static(b.log[i])) for i, end in made if end]
    dut._log.info(f"{name}: start band {c0['band']}, trim {c0['trim']}, vctrl {c0['vctrl']:.3f} V; ramp to "
                  f"code step x{held} in band {c0['band']} and x{other} in the others, ring x{fscale} over "
                  f"{WARM_STEPS * WARM_GAP} cycles, {n_hops} hops made; trim while locked "
                  f"{trims[0] if trims else None} .. {trims[-1] if trims else None} (range "
                  f"{min(trims, default=None)} .. {max(trims, default=None)}); trim_end at cycle {trim_end_at}; "
                  f"vctrl {v_lo:.3f} .. {v_hi:.3f} V; locked fell at cycles {lols} (ramp began at {k0}); hops at "
                  f"the end state (code, worst ppm after {SETTLE_CYC} cycles, gain error): "
                  + ", ".join(f"({c}, {'cut' if w is None else f'{w:.0f}'}, {g * 100:+.1f} %)"
                              for c, w, g in at_end[-4:]))
    assert lols, (f"{name}: no loss of lock in {k_end - k0} cycles ({n_hops} hops); trim_end at cycle "
                  f"{trim_end_at}, trim {trims[-1]}, gain error {b.gain_error_static(b.log[-1]) * 100:+.1f} %, "
                  f"vctrl {v_lo:.3f} .. {v_hi:.3f} V: start-up stays in READY and never re-runs band search and "
                  f"calibration")
    status = await b.read(2)
    assert status & (ST_LOL | ST_TRIM_END), f"{name}: locked fell with neither lol nor trim_end, status {status:#04x}"
    assert any(c["pre"] == 1 for c in b.log[lols[0]:]), f"{name}: did not go back to preset and band search"
    st = await b.wait_settled_state(RELOCK_LIMIT)
    status = await b.read(2)
    lost = lols[-1]
    k_ready = next((c["k"] for c in b.log[lost:] if c["locked"] == 1), None)
    last = b.log[-1]
    dut._log.info(f"{name}: after the last loss of lock (cycle {lost}): state {st}, status {status:#04x}, band "
                  f"{last['band']}, trim {last['trim']}, locked again at cycle {k_ready} "
                  f"({None if k_ready is None else k_ready - lost} cycles after); gain error at this trim "
                  f"{b.gain_error_static(last) * 100:+.2f} % (model parameters x code-step scale "
                  f"{b.kdac * b.band_kdac.get(last['band'], 1.0):.3f})")
    assert st == READY, f"{name}: no relock: state {st}, status {status:#04x}, band {last['band']}, trim {last['trim']}"
    assert k_ready - lost <= RELOCK_LIMIT
    ppm, v, gain = await locked_state_holds(b, f"{name}: after relock")
    settle = await hop_pair_settles(b)
    dut._log.info(f"{name}: relocked in band {b.log[-1]['band']}, trim {b.log[-1]['trim']}, {ppm:+.2f} ppm, "
                  f"vctrl {v:.3f} V, gain error {gain * 100:+.2f} %, {k_ready - lost} cycles from the loss of lock "
                  f"to READY; hops (channel, worst ppm after {SETTLE_CYC} cycles, gain error): "
                  + ", ".join(f"({c}, {w:.0f}, {g * 100:+.2f} %)" for c, w, g in settle))


async def hop_pair_settles(b):
    """A hop up and down the pair, each settling (hop_and_settle), then the bench checked and rested: [(channel, worst
    ppm, gain error at its trim)]."""
    settle = []
    for ch in (CH_LO + 1, CH_LO):
        i, worst = await hop_and_settle(b, ch)
        settle.append((ch, worst, b.gain_error_static(b.log[i])))
    assert_clean(b)
    await b.rest()
    return settle


@cocotb.test()
async def warm_tile_relock(dut):
    """Cold start at typical, then the tile warms from -40 to +125 C (bench warmtile at typ, cold_hot): the code's
    step x2.3 in the held band (x1.31 in the others) and the ring x1.40 at fixed vctrl over 40 hops; lock is lost,
    start-up re-runs band search and calibration, READY again, and a hop after the relock settles within the hop
    row with the gain within 3 %."""
    await warm_relock(dut, WARM_HOT, "cold_hot")


@cocotb.test()
async def cool_tile_relock(dut):
    """As warm_tile_relock, the other way (bench warmtile at typ, hot_cold): the code's step x0.55 in the held band
    (x0.71 in the others) and the ring x0.70 at fixed vctrl."""
    await warm_relock(dut, WARM_COLD, "hot_cold")


# ---------------------------------------------------------------- a tile that warms or cools: the multiplying DAC
# The end states of bench warmtile at typ on the multiplying DAC and the bias cell of units (schematic, transistors,
# run 2026-12-22 05:03; band and trim fixed at start-up at one end of -40 .. +125 C, held at the other end):
#   cold_hot (started at -40 C: band 9, trim 30; read at +125 C): gain error of the held trim +8.2 % (up) and
#     +8.7 % (down); the held band at the window centre 4.371 -> 5.417 GHz (the ring at fixed vctrl x1.239).
#   hot_cold (started at +125 C: band 6, trim 30; read at -40 C): -5.1 % and -5.3 %; 4.413 -> 3.560 GHz (x0.807).
# The DAC multiplies the ring's own current, so the code's step moves alike in every band: the held band's figure is
# taken for all of them (Tile.drift), with the ring at code 0 scaled in every band (Tile.warm). The model's DAC also
# follows its reference's fit in vctrl (Params.g), and the warmed ring locks lower (0.357 -> 0.272 V in cold_hot), so
# the model's step falls by that fit as well (about 0.75x there): its tile sees a larger gain change than the bench
# measured at the other end, and background trim moves further (29 to 44 in cold_hot, logic bench by hand 2026-12-22).
MULT_HOT = (1.087, 1.239)     # (the code's step, every band; the ring at fixed vctrl): cold_hot, above
MULT_COLD = (0.947, 0.807)    # the same: hot_cold, above


async def hop_in_turn(b, up):
    """While locked, one hop (up or down in turn) and the rest of WARM_GAP cycles; returns the next direction."""
    k_hop = b.k
    if b.log[-1]["locked"] == 1:
        await b.hop(CH_LO + 1 if up else CH_LO)
        up = not up
    await b.cycles(WARM_GAP - (b.k - k_hop))
    return up


async def warm_hold(dut, scales, name):
    """Cold start at typical, then the ramp of warm_relock (WARM_STEPS equal ratios WARM_GAP cycles apart, a hop at
    each step, then hops at the end state) to the measured end state of the multiplying DAC. Checks: lock never
    falls (the drift lies inside the control window and the trim's reach); background trim brings the gain error
    at the end state within GAIN_MAX; the frequency error, vctrl and gain at the end hold as at a cold start; a hop
    up and down at the end settles within 200 ppm in SETTLE_CYC cycles."""
    b = await cold(dut, "typ")
    step, fscale = scales
    c0 = b.log[-1]
    k0, up = b.k, True
    for n in range(WARM_STEPS + WARM_HOLD_HOPS // 4):
        if n < WARM_STEPS:
            b.tile.warm(fscale ** (1.0 / WARM_STEPS))
            b.drift(step ** (1.0 / WARM_STEPS))
        up = await hop_in_turn(b, up)
    seen = b.log[k0:]
    lols = [d["k"] for c, d in zip(seen, seen[1:]) if c["locked"] == 1 and d["locked"] == 0]
    trims = [c["trim"] for c in seen]
    dut._log.info(f"{name}: start band {c0['band']}, trim {c0['trim']}, vctrl {c0['vctrl']:.3f} V; ramp to code step "
                  f"x{step} and ring x{fscale}; trim {trims[0]} .. {trims[-1]} (range {min(trims)} .. {max(trims)}); "
                  f"vctrl {min(c['vctrl'] for c in seen):.3f} .. {max(c['vctrl'] for c in seen):.3f} V; locked fell "
                  f"at cycles {lols}")
    assert not lols, f"{name}: lock fell at cycles {lols}"
    if b.log[-1]["code"] != 0:
        await b.hop(CH_LO)
        await b.cycles(100)
    ppm, v, gain = await locked_state_holds(b, f"{name}: at the end state")
    settle = await hop_pair_settles(b)
    dut._log.info(f"{name}: held lock in band {b.log[-1]['band']}, trim {b.log[-1]['trim']}, {ppm:+.2f} ppm, vctrl "
                  f"{v:.3f} V, gain error {gain * 100:+.2f} %; hops (channel, worst ppm after {SETTLE_CYC} cycles, gain "
                  f"error): " + ", ".join(f"({c}, {w:.0f}, {g * 100:+.2f} %)" for c, w, g in settle))


@cocotb.test()
async def warm_tile_holds(dut):
    """Cold start at typical, then the tile warms from -40 to +125 C with the multiplying DAC's measured drift (bench
    warmtile at typ, cold_hot: the code's step x1.087, the ring x1.239 at fixed vctrl): lock holds, background trim
    brings the gain back within 3 %, and the hops settle."""
    await warm_hold(dut, MULT_HOT, "cold_hot_mult")


@cocotb.test()
async def cool_tile_holds(dut):
    """As warm_tile_holds, the other way (hot_cold: the code's step x0.947, the ring x0.807)."""
    await warm_hold(dut, MULT_COLD, "hot_cold_mult")


# ---------------------------------------------------------------- every channel, up and down (second design review S5)
EVERY_PAIR_ORDER = (0, 1, 2, 3, 4, 5, 4, 3, 2, 1, 0)   # the pair's lower channel: up through the plan, then down
EVERY_PAIR_HOPS = 2                                    # up-and-down hops at each pair


@cocotb.test()
async def every_channel_up_and_down(dut):
    """Cold start at typical, then through every channel of the plan and back (pairs 3.0/3.5 to 5.5/6.0 GHz and down
    again, EVERY_PAIR_ORDER): at each pair a restart with the pair written (start-up: band search and calibration on
    it), READY with lock within LOCK_PPM and the gain error within GAIN_MAX, then EVERY_PAIR_HOPS hops up and down
    with background trim running, each settling within 200 ppm in SETTLE_CYC cycles, and the gain error at every
    hop's trim within GAIN_MAX over the whole sequence."""
    b = await cold(dut, "typ")
    gains, settles, seen = [], [], []
    for ch in EVERY_PAIR_ORDER:
        await b.write(0, 0b011)                    # restart (calibration pairs a trial as at reset: 2)
        await b.write(1, ch)                       # the pair, taken while start-up is in power-down
        st = await b.wait_settled_state(START_LIMIT)
        status = await b.read(2)
        assert st == READY, f"pair {ch}: start-up ended in state {st}, status {status:#04x}, band {b.log[-1]['band']}"
        ppm, v, gain = await locked_state_holds(b, f"pair {ch}: at lock")
        gains.append(gain)
        first = b.log[-1]
        for _ in range(EVERY_PAIR_HOPS):
            for to in (ch + 1, ch):
                i, worst = await hop_and_settle(b, to)
                settles.append((ch, to, worst))
                gains.append(b.gain_error_static(b.log[i]))
        seen.append((ch, first["band"], first["trim"], b.log[-1]["trim"], v))
        assert_clean(b)
    worst_gain = max(abs(g) for g in gains)
    worst_settle = max(settles, key=lambda s: s[2])
    dut._log.info("every pair (lower channel, band, trim at READY -> at the end, vctrl at lock): "
                  + ", ".join(f"({c}, {bd}, {t0} -> {t1}, {v:.3f} V)" for c, bd, t0, t1, v in seen)
                  + f"; worst gain error {worst_gain * 100:.2f} % over {len(gains)} checks; worst hop "
                  f"{worst_settle[2]:.0f} ppm after {SETTLE_CYC} cycles (pair {worst_settle[0]}, to channel "
                  f"{worst_settle[1]})")
    assert worst_gain <= GAIN_MAX, f"gain error reached {worst_gain * 100:.2f} %"
    await b.rest()


# ---------------------------------------------------------------- band search judges the window's reach (review L20)
# and the DAC's register at the close (review L19)
# On a fast die the 3.0/3.5 GHz pair's band is band 0, whose centre can lie well above 3.0 GHz (3.89 GHz at fast,
# 125 C and 0.665 V: a lower-channel count of 82.9) while its window still reaches the channel near its bottom.
# Band search accepts it since it judges the window's reach (the count within 64 - REACH_UP .. 64 + REACH_DOWN, 56 ..
# 92 at the defaults), no longer a margin of 8 about 64.
REACH_DOWN, REACH_UP = 28, 8     # the registers' defaults
OLD_MARGIN = 8                   # the margin band search applied about 64 before (register MARGIN, default 8)


async def restart_on_pair(b, ch):
    """A restart with the pair ch written (as every_channel_up_and_down does): the state start-up ends in."""
    await b.write(0, 0b011)                    # restart (calibration pairs a trial as at reset: 2)
    await b.write(1, ch)                       # the pair, taken while start-up is in power-down
    return await b.wait_settled_state(START_LIMIT)


def closes(b, k_from=0):
    """The cycles at which pre and hold fell (the loop closed after band search), from cycle k_from on."""
    return [d["k"] for c, d in zip(b.log[k_from:], b.log[k_from + 1:]) if c["pre"] == 1 and d["pre"] == 0]


def check_closes(b, ks, ch_lo):
    """Review L19 at each close k: pre and hold fell on one edge, and at that edge (the end of cycle k - 1, the log's
    dac_reg and dac_eff) the DAC's register in the model and the code its current follows are 0, and P and code are
    the lower channel's. Returns, per close, the DAC code of band search's last counted trial."""
    last_codes = []
    for k in ks:
        a, d = b.log[k - 1], b.log[k]
        assert a["hold"] == 1 and d["hold"] == 0, f"cycle {k}: pre fell but hold did not fall with it"
        assert (a["code"], a["p"]) == (0, 6 + ch_lo), f"cycle {k}: code {a['code']}, P {a['p']} before the close"
        assert a["dac_reg"] == 0 and a["dac_eff"] == 0, \
            f"cycle {k}: the DAC's register holds code {a['dac_reg']} (its current code {a['dac_eff']}) as pre and " \
            f"hold fall"
        counted = [c for c in b.log[:k] if c["pre"] == 1 and c["hold"] == 0 and c["code"] != 0]
        last_codes.append(counted[-1]["code"] if counted else 0)
    return last_codes


RING_HIGH_DIE = 1.18


@cocotb.test()
async def reach_low_pair_fast(dut):
    """Review L20. Fast corner, pair 3.0/3.5 GHz (a restart with PAIR 0), the ring x1.18 at fixed vctrl: band 0 then
    runs 3.89 GHz at the window centre, as it does at fast process, 125 C and 0.665 V (count 82.9; 70.4 at the fast
    corner itself): band search takes band 0, whose lower count at the window centre (LASTCNT) lies beyond the old
    margin of 8 and the first REACH_DOWN of 15, but within REACH_DOWN; READY with the cold start's checks (lock within 20 ppm, vctrl in the window, gain error
    within 3 %); two hops up and down, each within 200 ppm 50 cycles after the hop."""
    b = Bench(dut, "fast")
    b.tile.warm(RING_HIGH_DIE)
    await b.start()
    await b.cycles(4)                          # the reset synchroniser lets go after two edges
    st = await restart_on_pair(b, 0)
    SHARED["fast_pair0"] = b
    status = await b.read(2)
    count = await b.read(11)
    assert st == READY, f"start-up ended in state {st}, status {status:#04x}, band {b.log[-1]['band']}, count {count}"
    assert 64 + OLD_MARGIN < count <= 64 + REACH_DOWN, f"lower count {count}: not the case this checks"
    ppm, v, gain = await locked_state_holds(b, "at lock")
    lo, _ = b.window()
    settles = []
    for _ in range(2):
        for ch in (1, 0):
            i, worst = await hop_and_settle(b, ch)
            settles.append((ch, worst, b.gain_error_static(b.log[i])))
    assert max(abs(g) for _, _, g in settles) <= GAIN_MAX
    assert_clean(b)
    await b.rest()
    dut._log.info(f"fast, pair 3.0/3.5 GHz: band {b.log[-1]['band']}, lower count {count} of 64 (old margin "
                  f"{OLD_MARGIN}, REACH_DOWN {REACH_DOWN}), trim {b.log[-1]['trim']}, vctrl at lock {v:.3f} V "
                  f"({(v - lo) * 1e3:.0f} mV above the window's bottom), {ppm:+.2f} ppm, gain error {gain * 100:+.2f} %;"
                  f" hops (channel, worst ppm after {SETTLE_CYC} cycles, gain error): "
                  + ", ".join(f"({c}, {w:.0f}, {g * 100:+.2f} %)" for c, w, g in settles))


@cocotb.test()
async def dac_code_zero_at_close(dut):
    """Review L19. On the bench reach_low_pair_fast left (pair 3.0/3.5 GHz at fast, upper code 3), or where that
    never closed the loop a start on the same pair at typical (band 1 there): band search's last counted trial was an
    upper-channel one (code 3), and when pre and hold fall the DAC's register in the model already holds code 0, as
    does the code its current follows."""
    b = SHARED.get("fast_pair0")
    if b is None or not closes(b):
        b = Bench(dut, "typ")
        await b.start()
        await b.cycles(4)
        await restart_on_pair(b, 0)
        await b.rest()
        b.halt()
    ks = closes(b)
    assert ks, "the loop never closed"
    last_codes = check_closes(b, ks, 0)
    assert last_codes[-1] == 3, f"band search's last counted trial had code {last_codes[-1]}: not the case checked"
    dut._log.info(f"closes at cycles {ks}: DAC register 0 at each; band search's last counted code {last_codes}")


# ---------------------------------------------------------------- relock past the trim's reach (review L16)
# The trim's reach in the model's parameters at typ (tests/cases/model_params_typ.json, "measured"): the code-2 step at
# trim 0 is 0.524 and at trim 63 1.444 of mid trim's (the pending row low-band-trim: 0.52 / 1.44 at every corner).
# A stress beyond it, in three parts, each ramped with the tile locked:
#   * before the start, the DAC's step is scaled in every band (the die's untrimmed gain), so that calibration lands
#     a few codes from an end: x1.5 -> trim 8, x0.75 -> trim 52 (model, pair 4.5/5.0 GHz, band 8);
#   * the held band's step then moves further: x1.7 (up) or x0.6 (down): at the end of the ramp the held band's gain
#     is +23 % at trim 0 and -23 % at trim 63 (model parameters, at the lock voltage there): past both ends;
#   * the ring in every band x1.10 (up) or x0.90 (down) at fixed vctrl, so that the search after trim_end finds the
#     pair in another band (the band below or above the held one), whose step is the die's alone.
# Expected: background trim walks to its end, trim_end, locked falls, band search again, calibration in the new
# band, READY, and hops that settle.
STRESS_UP = (1.5, 1.7, 1.10)      # (the die's step, every band; the held band's further step; the ring)
STRESS_DOWN = (0.75, 0.6, 0.90)
STRESS_STEPS = 10                 # ramp steps, WARM_GAP cycles apart, a hop at each
STRESS_HOLD_HOPS = 60             # hops at the end state, waiting for locked to fall


async def trim_end_relock(dut, stress, name, end):
    """Cold start at typical with the die's step scaled, then the ramp of the held band's step and the ring
    (STRESS_STEPS equal ratios WARM_GAP cycles apart, a hop at each while locked), then hops at the end state until
    locked falls. Checks: the trim reached `end` while locked and trim_end was flagged; locked fell; pre rose (band
    search again) and a band other than the held one was chosen; READY within RELOCK_LIMIT cycles of the fall; the
    cold start's checks there (lock within LOCK_PPM, vctrl in the window, gain error within GAIN_MAX); a hop up and
    down, each within 200 ppm in SETTLE_CYC cycles."""
    die, held, fscale = stress
    b = await cold(dut, "typ", before=lambda b: b.drift(die))
    c0 = b.log[-1]
    k0, up = b.k, True
    for n in range(STRESS_STEPS + STRESS_HOLD_HOPS):
        if n < STRESS_STEPS:
            b.tile.warm(fscale ** (1.0 / STRESS_STEPS))
            b.drift_band(c0["band"], held ** (1.0 / STRESS_STEPS))
        elif any(c["locked"] == 0 for c in b.log[k0:]):
            break
        up = await hop_in_turn(b, up)
    seen = b.log[k0:]
    falls = [d["k"] for c, d in zip(seen, seen[1:]) if c["locked"] == 1 and d["locked"] == 0]
    trims = [c["trim"] for c in seen if c["locked"] == 1]
    end_at = next((c["k"] for c in seen if c["status"] & ST_TRIM_END), None)
    dut._log.info(f"{name}: start band {c0['band']}, trim {c0['trim']} (die's step x{die}); ramp: band {c0['band']}'s "
                  f"step x{held} more, the ring x{fscale}; trim while locked {trims[0]} .. {trims[-1]}; trim_end at "
                  f"cycle {end_at}; locked fell at {falls} (ramp began at {k0})")
    assert falls, f"{name}: locked never fell in {b.k - k0} cycles; trim {trims[-1]}"
    assert end in trims, f"{name}: the trim never reached {end} while locked ({min(trims)} .. {max(trims)})"
    assert end_at is not None and end_at <= falls[0], f"{name}: trim_end not flagged when locked fell"
    assert any(c["pre"] == 1 for c in b.log[falls[0]:]), f"{name}: no band search after locked fell"
    st = await b.wait_settled_state(RELOCK_LIMIT)
    status = await b.read(2)
    last = b.log[-1]
    k_ready = next((c["k"] for c in b.log[falls[-1]:] if c["locked"] == 1), None)
    assert st == READY, f"{name}: no relock: state {st}, status {status:#04x}, band {last['band']}, trim {last['trim']}"
    assert status & ST_TRIM_END, f"{name}: trim_end not sticky, status {status:#04x}"
    assert k_ready - falls[-1] <= RELOCK_LIMIT
    assert last["band"] != c0["band"], f"{name}: the search chose the held band {c0['band']} again"
    ppm, v, gain = await locked_state_holds(b, f"{name}: after relock")
    settle = await hop_pair_settles(b)
    dut._log.info(f"{name}: relocked in band {b.log[-1]['band']}, trim {b.log[-1]['trim']}, {ppm:+.2f} ppm, vctrl "
                  f"{v:.3f} V, gain error {gain * 100:+.2f} %, {k_ready - falls[-1]} cycles from the fall to READY; "
                  f"hops (channel, worst ppm after {SETTLE_CYC} cycles, gain error): "
                  + ", ".join(f"({c}, {w:.0f}, {g * 100:+.2f} %)" for c, w, g in settle))


@cocotb.test()
async def trim_end_relock_up(dut):
    """Review L16: the held band's step grows past what trim 0 can take back (STRESS_UP): trim_end at trim 0, locked
    falls, band search again, READY in another band, hops settle."""
    await trim_end_relock(dut, STRESS_UP, "trim_end_up", 0)


@cocotb.test()
async def trim_end_relock_down(dut):
    """Review L16: the held band's step shrinks past what trim 63 can make up (STRESS_DOWN): trim_end at trim 63,
    locked falls, band search again, READY in another band, hops settle."""
    await trim_end_relock(dut, STRESS_DOWN, "trim_end_down", 63)


# ---------------------------------------------------------------- a die of the mismatch loop through every pair
# The seed whose untrimmed gain error is largest at fast: seed 6 in bench blocks' mismatch loop (signoff sim blocks at
# fast on the cells of commit d60bc6e, 2026-12-24, its per-seed lines), +49.8 % at 4.5/5.0 GHz (trim 8; band 12,
# code-2 step at mid trim 110.7 uA, ring 6.76 GHz/mA between the pair), +84.4 % at 5.5/6.0 GHz (trim 0, cal_fail).
# The model's DAC step is scaled (every band, before the start) so that the model's untrimmed gain of the 4.5/5.0
# GHz pair (code 2 at trim 32, at the lower channel's lock in the band of the model's DAC run) equals the seed's.
# The seed's ring is the model's own: its frequency shift is what band search takes out, and its Hz per ampere at
# the pair is inside the seed's measured gain; how the seed's gain moves from pair to pair is the model's.
SEED = 6
SEED_RAW = {"fast": 0.498}                                # the seed's untrimmed gain error at 4.5/5.0 GHz
SEED_CORNER = "fast"
SEED_PAIRS = (0, 1, 2, 3, 4, 5)                           # the pair's lower channel: 3.0/3.5 .. 5.5/6.0 GHz


def model_gain_untrimmed(p):
    """The model's untrimmed gain of the 4.5/5.0 GHz pair: the ring's step for code 2 at trim 32, at the 4.5 GHz
    lock in the band of the model's DAC run (Params.dac_band), against 2 fref."""
    v = p.v_lock(p.dac_band, 4.5e9, p.i_zero(32))
    step = p.ring_f(p.dac_band, v, p.i_zero(32) + 2 * p.i_lsb(32, v)) - p.ring_f(p.dac_band, v, p.i_zero(32))
    return step / (2 * p.fref)


@cocotb.test()
async def seed_die_every_pair_fast(dut):
    """A die of the mismatch loop (seed 6 at fast, the largest untrimmed gain error, +49.8 %: the model's DAC step
    scaled to it, SEED_RAW) through every pair of the channel plan: at each a restart with the pair written (band
    search and calibration on it), READY with the cold start's checks (lock within 20 ppm, vctrl in the window, gain
    error within 3 %), then a hop up and a hop down, each within 200 ppm 50 cycles after the hop, with the gain
    error at each hop's trim within 3 %."""
    b = Bench(dut, SEED_CORNER)
    scale = (1 + SEED_RAW[SEED_CORNER]) / model_gain_untrimmed(b.params)
    b.drift(scale)
    await b.start()
    await b.cycles(4)
    seen, gains, settles = [], [], []
    for ch in SEED_PAIRS:
        st = await restart_on_pair(b, ch)
        status = await b.read(2)
        assert st == READY, (f"pair {ch}: start-up ended in state {st}, status {status:#04x}, band "
                             f"{b.log[-1]['band']}, trim {b.log[-1]['trim']}")
        ppm, v, gain = await locked_state_holds(b, f"pair {ch}: at lock")
        gains.append(gain)
        first = b.log[-1]
        for to in (ch + 1, ch):
            i, worst = await hop_and_settle(b, to)
            settles.append((ch, to, worst))
            gains.append(b.gain_error_static(b.log[i]))
        seen.append((ch, first["band"], first["trim"], b.log[-1]["trim"], v, gain))
        assert_clean(b)
    worst_gain = max(abs(g) for g in gains)
    worst_settle = max(settles, key=lambda s: s[2])
    dut._log.info(f"seed {SEED} at {SEED_CORNER} (DAC step x{scale:.3f}: untrimmed gain {1 + SEED_RAW[SEED_CORNER]:.3f} at "
                  f"4.5/5.0 GHz): (pair, band, trim at READY -> at the end, vctrl at lock, gain error at lock): "
                  + ", ".join(f"({c}, {bd}, {t0} -> {t1}, {v:.3f} V, {g * 100:+.2f} %)" for c, bd, t0, t1, v, g in seen)
                  + f"; worst gain error {worst_gain * 100:.2f} % over {len(gains)} checks; worst hop "
                  f"{worst_settle[2]:.0f} ppm after {SETTLE_CYC} cycles (pair {worst_settle[0]}, to channel "
                  f"{worst_settle[1]})")
    assert worst_gain <= GAIN_MAX, f"gain error reached {worst_gain * 100:.2f} %"
    await b.rest()
