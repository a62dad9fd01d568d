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

from harness import (FAIL, READY, ST_BAND_FAIL, ST_CAL_FAIL, ST_LOCKED, ST_LOL, ST_REFUSED, Bench,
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


async def check_locked(b, st):
    status = await b.read(2)
    assert st == READY, f"start-up ended in state {st}, status {status:#04x}"
    assert status & ST_LOCKED and b.log[-1]["locked"] == 1, f"not locked, status {status:#04x}"
    assert not status & (ST_CAL_FAIL | ST_BAND_FAIL), f"status {status:#04x}"
    await b.cycles(64)
    ppm = mean_ppm(b)
    assert abs(ppm) <= LOCK_PPM, f"frequency error at lock {ppm:.1f} ppm"
    lo, hi = b.window()
    v = b.log[-1]["vctrl"]
    assert lo <= v <= hi, f"vctrl {v:.3f} V at lock, outside the window {lo:.2f} .. {hi:.2f} V"
    gain = b.gain_error_static(b.log[-1])
    assert abs(gain) <= GAIN_MAX, f"gain error {gain * 100:+.2f} % at the calibrated trim {b.log[-1]['trim']}"
    # S4: calibration hopped before locked rose, and never while it was high
    k_lock = next(c["k"] for c in b.log if c["locked"])
    assert any(c["code"] == 2 for c in b.log[:k_lock]), "no calibration hop before locked rose"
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
