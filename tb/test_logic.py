"""MDLL logic closed around the sampled loop model."""

import dataclasses
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.sampled import LoopParams, SampledLoop

ROOT = Path(os.environ.get("LOGIC_ROOT", Path(__file__).resolve().parents[1]))
CASES = ROOT / "tests" / "cases"

N_MULT = 8
COUNT_PERIODS = 64
TRIM_MIN, TRIM_MAX = -16, 15
VC_MIN_V, VC_MAX_V = 0.5, 1.2

# Register addresses
REG_CTRL = 0x0
REG_STATUS = 0x5
REG_STATE = 0x6
REG_BAND = 0x7
REG_TRIM = 0x8
REG_ICP = 0x9
REG_COUNT_LOW = 0xB
REG_COUNT_HIGH = 0xC
REG_LOCK_COUNT = 0xD
REG_SCRATCH = 0xF

STATE_FAIL = 7


def params(corner, dut=None):
    path = CASES / f"model_{corner}.json"
    if dut is not None:
        dut._log.info(f"model parameters from {path.name}")
    return LoopParams.from_json(path)


def signed5(value):
    return value - 32 if value >= 16 else value


def ps(t_s):
    return int(round(t_s * 1e12))


class Harness:
    """REF, CKD and the loop flags, driven period by period from the model."""

    def __init__(self, dut, loop_params, fref_hz, vc_v=0.85):
        self.dut = dut
        self.p = loop_params
        self.loop = SampledLoop(loop_params, fref_hz=fref_hz, vc_v=vc_v)
        self.origin_ps = get_sim_time("ps") + 1000
        self.events = []
        self.wide = 0
        self.slip = 0
        self.last = None
        self.history = []

    def now_model(self):
        return (get_sim_time("ps") - self.origin_ps) * 1e-12

    async def wait_model(self, t_s):
        delay = ps(t_s) + self.origin_ps - get_sim_time("ps")
        if delay > 0:
            await Timer(delay, unit="ps")

    def controls(self):
        d = self.dut
        return dict(band=int(d.band_o.value), icp=int(d.icp_o.value),
                    trim=signed5(int(d.trim_o.value)), hlev=int(d.hlev_o.value),
                    hold=bool(int(d.hold_o.value)), inj=bool(int(d.inj_o.value)),
                    align=bool(int(d.align_o.value)))

    def schedule_ckd(self, rises_s):
        if not int(self.dut.en_o.value):
            return
        half = 0.5 * N_MULT / self.loop.ring_hz(int(self.dut.band_o.value), self.loop.vc)
        for t in rises_s:
            self.events.append((t, "ckd", 1))
            self.events.append((t + half, "ckd", 0))

    async def flush(self, until_s):
        # Apply the pending edges that fall before until_s, in time order
        self.events.sort(key=lambda e: e[0])
        while self.events and self.events[0][0] < until_s:
            t, name, value = self.events.pop(0)
            await self.wait_model(t)
            if name == "ckd":
                self.dut.clk_ckd_i.value = value
            elif name == "ref":
                self.dut.clk_ref_i.value = value
            elif name == "flags":
                self.dut.early_i.value, self.dut.wide_i.value, self.dut.slip_i.value = value

    async def period(self):
        t_ref = self.loop.next_ref
        await self.flush(t_ref)
        await self.wait_model(t_ref)
        self.dut.clk_ref_i.value = 1
        await Timer(20, unit="ps")
        ctl = self.controls()
        per = self.loop.period(**ctl)
        self.last = per
        self.history.append((ctl, per))
        if len(self.history) > 256:
            self.history.pop(0)
        if per.wide_toggled:
            self.wide ^= 1
        if per.slip_toggled:
            self.slip ^= 1
        self.events.append((t_ref + 0.5e-9, "flags", (per.early, self.wide, self.slip)))
        self.events.append((t_ref + 0.5 / self.loop.fref_hz, "ref", 0))
        self.schedule_ckd([t_ref + t for t in per.ckd_times_s if t >= 0])
        return per

    async def periods(self, count):
        for _ in range(count):
            await self.period()

    async def run_until(self, condition, limit):
        for k in range(limit):
            await self.period()
            if condition():
                return k + 1
        return None

    async def stop_ref(self, duration_s, chunk_s=10e-9, watch=None):
        """REF held low for duration_s; the ring follows the logic's controls chunk by chunk."""
        await self.flush(self.loop.next_ref)
        end = self.loop.t + duration_s
        while self.loop.t < end - 1e-15:
            step = min(chunk_s, end - self.loop.t)
            start = self.loop.t
            await self.wait_model(start)
            if watch is not None:
                watch(start - (end - duration_s))
            rises = self.loop.idle(step, **self.controls())
            self.schedule_ckd([start + t for t in rises])
            await self.flush(start + step)
        await self.wait_model(self.loop.t)

    def ring_error(self, count=32):
        """Largest ring frequency error against N x fref over the last periods."""
        target = N_MULT * self.loop.fref_hz
        return max(abs(per.ring_hz / target - 1) for _, per in self.history[-count:])

    def contained(self, band):
        target = N_MULT * self.loop.fref_hz
        return (self.loop.ring_hz(band, float(self.p.hold_v[0])) <= target
                <= self.loop.ring_hz(band, float(self.p.hold_v[2])))


async def reset(dut, hold_ns=40):
    dut.rst_ni.value = 0
    dut.reg_we_i.value = 0
    dut.reg_addr_i.value = 0
    dut.reg_wdata_i.value = 0
    dut.early_i.value = 0
    dut.wide_i.value = 0
    dut.slip_i.value = 0
    dut.clk_ref_i.value = 0
    dut.clk_ckd_i.value = 0
    await Timer(hold_ns, unit="ns")
    dut.rst_ni.value = 1
    await Timer(1, unit="ns")


async def read_reg(h, addr):
    h.dut.reg_addr_i.value = addr
    await Timer(10, unit="ps")
    return int(h.dut.reg_rdata_o.value)


async def write_reg(h, addr, value):
    # Present the write for exactly one REF edge
    h.dut.reg_addr_i.value = addr
    h.dut.reg_wdata_i.value = value
    h.dut.reg_we_i.value = 1
    await h.period()
    h.dut.reg_we_i.value = 0


def flag(dut, name):
    return int(getattr(dut, name).value)


def log(dut, text):
    dut._log.info(text)


async def lock_and_check(dut, h, limit=4000):
    """Run to CAL_DONE and check the lock the logic reports against the model."""
    fref = h.loop.fref_hz
    n = await h.run_until(lambda: flag(dut, "cal_done_o") and flag(dut, "locked_o")
                          or flag(dut, "cal_fail_o"), limit)
    assert n is not None, f"{fref / 1e6:.0f} MHz: no CAL_DONE within {limit} periods"
    assert not flag(dut, "cal_fail_o"), f"{fref / 1e6:.0f} MHz: CAL_FAIL"
    await h.periods(64)
    assert flag(dut, "locked_o") and not flag(dut, "lol_o"), "lock not held after CAL_DONE"

    band = int(dut.band_o.value)
    trim = signed5(int(dut.trim_o.value))
    icp = int(dut.icp_o.value)
    error = h.ring_error()
    errs = [per.err_s for _, per in h.history[-32:] if per.err_s is not None]
    assert errs, "no comparison in the last 32 periods"
    code_s = abs(h.p.trim_c_per_code) / h.p.charge_slope(0.0, h.loop.vc, icp)
    offset = max(abs(e - h.p.early_flip_s) for e in errs)
    log(dut, f"{fref / 1e6:.0f} MHz: locked in band {band}, ICP {icp}, TRIM {trim}, "
             f"VC {h.loop.vc:.3f} V, ring error {error * 1e6:.0f} ppm, "
             f"offset {offset * 1e12:.2f} ps (one code {code_s * 1e12:.2f} ps), "
             f"{n} periods to CAL_DONE")
    assert h.contained(band), f"band {band} does not contain {N_MULT * fref / 1e6:.0f} MHz"
    assert VC_MIN_V <= h.loop.vc <= VC_MAX_V, f"VC {h.loop.vc:.3f} V outside the pump's range"
    assert error < 1e-3, f"ring {error * 1e6:.0f} ppm off {N_MULT} x fref"
    assert TRIM_MIN < trim < TRIM_MAX, f"TRIM {trim} at an end"
    assert offset < 3 * code_s, f"offset {offset * 1e12:.2f} ps left after trim"
    return n


async def start(dut, corner, fref_hz, **kwargs):
    p = params(corner, dut)
    await reset(dut)
    return Harness(dut, p, fref_hz, **kwargs)


@cocotb.test()
async def lock_80mhz(dut):
    h = await start(dut, "tt", 80e6)
    await lock_and_check(dut, h)


@cocotb.test()
async def lock_90mhz(dut):
    h = await start(dut, "tt", 90e6)
    await lock_and_check(dut, h)


@cocotb.test()
async def lock_100mhz(dut):
    h = await start(dut, "tt", 100e6)
    await lock_and_check(dut, h)

    # Check ICP against the shared rule on the logic's own counts
    low = await read_reg(h, REG_COUNT_LOW)
    high = await read_reg(h, REG_COUNT_HIGH)
    spread = high - low
    expected = sum(1 for t in h.p.icp_thresh if spread < t)
    log(dut, f"counts {low} at VL, {high} at VH: ICP {int(dut.icp_o.value)}, rule {expected}")
    assert int(dut.icp_o.value) == expected, "ICP differs from the model's table"


@cocotb.test()
async def no_band_contains(dut):
    p = params("outside", dut)
    await reset(dut)
    h = Harness(dut, p, 90e6)
    n = await h.run_until(lambda: flag(dut, "cal_fail_o"), 1500)
    assert n is not None, "no CAL_FAIL with no band containing the target"
    await h.periods(200)
    state = await read_reg(h, REG_STATE)
    log(dut, f"CAL_FAIL after {n} periods, state {state}, INJ {flag(dut, 'inj_o')}")
    assert state == STATE_FAIL, f"state {state}, not the fail state"
    assert not flag(dut, "inj_o") and flag(dut, "hold_o"), "loop released after CAL_FAIL"
    assert not flag(dut, "locked_o") and not flag(dut, "cal_done_o"), "lock reported"


@cocotb.test()
async def trim_at_range_end(dut):
    # Move the arbiter's flip 100 ps early, past any offset TRIM can reach
    p = dataclasses.replace(params("tt", dut), early_flip_s=-100e-12)
    await reset(dut)
    h = Harness(dut, p, 100e6)
    n = await h.run_until(lambda: flag(dut, "cal_fail_o"), 4000)
    assert n is not None, "no CAL_FAIL with the offset out of TRIM's range"
    trim = signed5(int(dut.trim_o.value))
    log(dut, f"CAL_FAIL after {n} periods at TRIM {trim}, LOCKED {flag(dut, 'locked_o')}")
    assert trim == TRIM_MAX, f"TRIM {trim}, not at the end the arbiter asks for"
    assert not flag(dut, "cal_done_o"), "CAL_DONE with the trim failed"
    await h.periods(64)
    assert flag(dut, "cal_fail_o") and trim == signed5(int(dut.trim_o.value)), "trim moved on"


@cocotb.test()
async def lock_cannot_come(dut):
    # A pump offset that leaves every comparison wide even with TRIM at its end, so the lock
    # count never fills: the trim's 16 codes plus twice the WIDE threshold in codes. A fixed 40
    # codes (46 ps at tt) was wide against the 50 ps design value of the threshold but not
    # against the 90 ps the model bench measures (run model, tt), so that loop locked.
    p = params("tt", dut)
    code_s = abs(p.trim_c_per_code) / p.charge_slope(0.0, 0.85, 3)
    codes = TRIM_MAX + 1 + math.ceil(2 * p.wide_s / code_s)
    p = dataclasses.replace(p, pump_q0_c=p.pump_q0_c + codes * p.trim_c_per_code)
    await reset(dut)
    h = Harness(dut, p, 100e6)
    n = await h.run_until(lambda: flag(dut, "cal_fail_o"), 3000)
    assert n is not None, "no CAL_FAIL when lock cannot come"
    state = await read_reg(h, REG_STATE)
    log(dut, f"CAL_FAIL after {n} periods, state {state}")
    assert state == STATE_FAIL, f"state {state}, not the fail state"
    assert not flag(dut, "inj_o") and flag(dut, "hold_o"), "loop released after CAL_FAIL"
    assert not flag(dut, "locked_o"), "LOCKED with every comparison wide"


@cocotb.test()
async def ref_stopped_and_restored(dut):
    h = await start(dut, "tt", 100e6)
    await lock_and_check(dut, h)
    band = int(dut.band_o.value)
    seen = {}

    def watch(t_s):
        forced = (not flag(dut, "inj_o") and flag(dut, "hold_o") and not flag(dut, "locked_o")
                  and flag(dut, "lol_o"))
        if forced and "forced_s" not in seen:
            seen["forced_s"] = t_s
        if t_s < 300e-9:
            return
        for name in ("inj_o", "hold_o", "locked_o", "lol_o", "align_o"):
            seen.setdefault(name, set()).add(flag(dut, name))

    # Stop REF for 2 us
    await h.stop_ref(2e-6, watch=watch)
    forced = seen.pop("forced_s", None)
    when = "never" if forced is None else f"{forced * 1e9:.0f} ns after the next REF edge was due"
    log(dut, f"REF stopped 2 us: outputs forced {when}, levels seen after 300 ns {seen}")
    assert seen["inj_o"] == {0}, "INJ not forced low without REF"
    assert seen["hold_o"] == {1}, "HOLD not forced on without REF"
    assert seen["locked_o"] == {0}, "LOCKED not dropped without REF"
    assert seen["lol_o"] == {1}, "LOL not raised without REF"
    assert seen["align_o"] == {0}, "ALIGN high without REF"

    # Restore REF, expecting a restart from ALIGN in the same band
    aligned = searched = False
    for _ in range(400):
        await h.period()
        aligned |= bool(flag(dut, "align_o"))
        searched |= int(dut.band_o.value) != band
        if flag(dut, "locked_o") and aligned:
            break
    assert aligned, "no ALIGN after REF returned"
    assert not searched, "band search run again after REF returned"
    assert flag(dut, "locked_o"), "no lock within 400 periods of REF returning"
    await h.periods(64)
    error = h.ring_error()
    log(dut, f"relocked, ring error {error * 1e6:.0f} ppm, LOL {flag(dut, 'lol_o')}")
    assert not flag(dut, "lol_o"), "LOL still high after relock"
    assert flag(dut, "cal_done_o"), "CAL_DONE lost"
    assert error < 1e-3, "ring not at N x fref after relock"


@cocotb.test()
async def reset_while_locked(dut):
    h = await start(dut, "tt", 90e6)
    await lock_and_check(dut, h)

    # Assert reset with both clocks running
    dut.rst_ni.value = 0
    await h.periods(4)
    expected = dict(inj_o=0, hold_o=1, align_o=0, en_o=0, locked_o=0, lol_o=0,
                    cal_done_o=0, cal_fail_o=0, band_o=0, trim_o=0)
    got = {name: flag(dut, name) for name in expected}
    log(dut, f"in reset: {got}")
    assert got == expected, f"outputs in reset {got}, expected {expected}"
    dut.rst_ni.value = 1
    await lock_and_check(dut, h)


@cocotb.test()
async def reference_change(dut):
    h = await start(dut, "tt", 100e6)
    await lock_and_check(dut, h)
    band = int(dut.band_o.value)

    # A 5 % move stays inside the band's hold range: the loop follows in the same band
    h.loop.fref_hz = 95e6
    log(dut, "reference moved from 100 to 95 MHz")
    n = await h.run_until(lambda: not flag(dut, "locked_o"), 100)
    log(dut, f"lock dropped after {n} periods, LOL {flag(dut, 'lol_o')}" if n else "lock held")
    if n is not None:
        assert flag(dut, "lol_o"), "LOL not raised on the loss of lock"
    await lock_and_check(dut, h, limit=3000)
    assert int(dut.band_o.value) == band, "band changed for a 5 % move"


@cocotb.test()
async def phase_step(dut):
    h = await start(dut, "tt", 100e6)
    await lock_and_check(dut, h)
    h.loop.step_phase(0.25 / h.loop.fref_hz)
    dropped = await h.run_until(lambda: not flag(dut, "locked_o"), 100)
    log(dut, f"lock dropped {dropped} periods after the step" if dropped else "lock held")
    await h.periods(200)
    log(dut, f"quarter-period step: LOCKED {flag(dut, 'locked_o')}, "
             f"ring error {h.ring_error() * 1e6:.0f} ppm")
    assert flag(dut, "locked_o"), "no lock 200 periods after a quarter-period step"
    assert h.ring_error() < 1e-3, "ring not at N x fref after the step"


@cocotb.test()
async def registers(dut):
    h = await start(dut, "tt", 100e6)
    await h.periods(4)
    assert await read_reg(h, REG_LOCK_COUNT) == 32, "lock count not 32 after reset"
    await write_reg(h, REG_SCRATCH, 0xA5)
    assert await read_reg(h, REG_SCRATCH) == 0xA5, "scratch register lost its value"
    await write_reg(h, REG_LOCK_COUNT, 48)
    await lock_and_check(dut, h)
    status = await read_reg(h, REG_STATUS)
    band = await read_reg(h, REG_BAND)
    trim = signed5(await read_reg(h, REG_TRIM))
    icp = await read_reg(h, REG_ICP)
    log(dut, f"status {status:#04x}, band {band}, TRIM {trim}, ICP {icp}")
    assert status & 0x0F == 0b0101, f"status {status:#04x}: LOCKED and CAL_DONE expected"
    assert band == int(dut.band_o.value) and icp == int(dut.icp_o.value)
    assert trim == signed5(int(dut.trim_o.value))

    # Restart from the control register, so the search runs again
    await write_reg(h, REG_CTRL, 0b111)
    n = await h.run_until(lambda: not flag(dut, "locked_o"), 8)
    assert n is not None, "restart did not drop lock"
    await lock_and_check(dut, h)


@cocotb.test()
async def lock_corners(dut):
    # The logic's ICP table is the typical one, and the other corners must still lock with it
    for corner in ("ss", "ff"):
        p = params(corner, dut)
        await reset(dut)
        h = Harness(dut, p, 90e6)
        log(dut, f"corner {corner}, 90 MHz")
        await lock_and_check(dut, h)
