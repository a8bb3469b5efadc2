# ============================================================================
# test_pll_ctrl.py : closed-loop scenarios of pll_ctrl around the plant
# ============================================================================

import heapq
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.lock import bias_cycles
from model.params import RATIOS, load, pump_codes
from plant import PHASES, TRIM_STEP, VCTL_HEADROOM, Controls, Plant, Turn

ROOT = Path(__file__).resolve().parents[2]
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"

PERIOD_PS      = 4000
LOCK_LIMIT_S   = 3e-6
LOCK_LIMIT     = round(LOCK_LIMIT_S / (PERIOD_PS * 1e-12))
LOSS_LIMIT     = 12
SLIP_LIMIT     = 4
WOBBLE_CYCLES  = 2000
TRIM_LIMIT     = 30000
SETTLED_CYCLES = 100
BIAS_CYCLES    = bias_cycles()

ADDR_CTRL   = 0x00
ADDR_STATUS = 0x04
ADDR_PUMP   = 0x08

FAIL_SEARCH = 1 << 8
FAIL_LOCK   = 1 << 9
FAIL_TRIM   = 1 << 10
S_ACQUIRE   = 5
RETRY_SHIFT = 11
RETRY_MASK  = 3

LOCK_TIMEOUT = 1024
RETRY_LIMIT  = 3
SEARCH_LIMIT = 250


def retries(status):
    return (status >> RETRY_SHIFT) & RETRY_MASK


def record_figure(name, value):
    """One figure for run.py, which names the file in LOGIC_FIGURES."""
    with open(os.environ["LOGIC_FIGURES"], "a") as figures:
        figures.write(f"{name} {value:.6g}\n")


# ---------------------------------------------------------------------------
# Harness: reference clock, div_clk edges and the plant, cycle by cycle
# ---------------------------------------------------------------------------
class Harness:
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.now = get_sim_time("ps")
        self.start = self.now + 1
        self.events = []
        self.order = 0
        self.cycle = 0
        self.controls = Controls()
        self.last = None
        self.trace = []
        self.monitors = []
        self.codes = pump_codes()
        self.glitches = 0
        self.withheld = 0
        self.altered = None
        self.bias = BiasMonitor()

    def push(self, time, priority, name, value):
        self.order += 1
        heapq.heappush(self.events, (time, priority, self.order, name, value))

    def read(self, cycle):
        dut = self.dut
        trim_bits = int(dut.trim.value)
        self.controls = Controls(
            en=int(dut.en.value),
            bias_fast=int(dut.bias_fast.value),
            vctl_hold=int(dut.vctl_hold.value),
            hold_sel=int(dut.hold_sel.value),
            band=int(dut.band.value),
            icp=int(dut.icp.value),
            msel=int(dut.msel.value),
            trim=[(trim_bits >> (5 * phase)) & 31 for phase in range(PHASES)],
            dsel=int(dut.dsel.value),
            chop=int(dut.chop.value),
        )
        dut.dout.value = self.plant.detector(self.controls)
        dut.win.value = cycle.win
        sample = {
            "cycle": self.cycle,
            "lock": int(dut.lock.value),
            "ready": int(dut.ready.value),
            "cal_fail": int(dut.cal_fail.value),
            "controls": self.controls,
            "win": cycle.win,
            "error_s": cycle.up_s - cycle.dn_s,
            "vctl": self.plant.v2,
            "bias": self.plant.bias,
            "counting": int(dut.counting.value),
            "acquiring": int(dut.state.value) == S_ACQUIRE,
        }
        self.last = sample
        self.trace.append(sample)
        for monitor in self.monitors:
            monitor(sample)

    async def run(self, cycles, ref_present=True, until=None):
        """Run whole reference cycles; returns the cycle where until() held first."""
        for _ in range(cycles):
            start = self.start
            cycle = self.plant.step(self.controls, ref_present)
            if ref_present:
                self.push(start, 0, "ref_clk", 1)
                self.push(start + PERIOD_PS // 2, 1, "ref_clk", 0)
            self.push(start + PERIOD_PS // 2, 2, "read", cycle)
            if cycle.div_edges:
                high = max(1, round(0.4e12 / cycle.divided))
            for edge in cycle.div_edges:
                if self.withheld:
                    self.withheld -= 1
                    self.altered = self.cycle
                    continue
                rise = start + round(edge * 1e12)
                self.push(rise, 3, "div_clk", 1)
                self.push(rise + high, 4, "div_clk", 0)

            # Extra and withheld div_clk pulses reach the counter only, not
            # the detector. Extra ones sit after the fall of a locked div_clk
            # pulse (40% high).
            for index in range(self.glitches):
                rise = start + PERIOD_PS // 2 + 200 * (index + 1)
                self.push(rise, 3, "div_clk", 1)
                self.push(rise + 80, 4, "div_clk", 0)
                self.altered = self.cycle
            self.glitches = 0

            end = start + PERIOD_PS
            while self.events and self.events[0][0] < end:
                time, _, _, name, value = heapq.heappop(self.events)
                if time > self.now:
                    await Timer(time - self.now, unit="ps")
                    self.now = time
                if name == "read":
                    self.read(value)
                else:
                    getattr(self.dut, name).value = value
            # Stop 1 ps short of the next reference edge, so inputs set between
            # calls (APB) meet that edge with setup time
            if end - 1 > self.now:
                await Timer(end - 1 - self.now, unit="ps")
                self.now = end - 1
            self.start = end
            self.cycle += 1
            if until is not None and until(self.last):
                return self.cycle
        return None

    async def reset(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "win", "dout", "div_clk", "ref_clk"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        self.now = get_sim_time("ps")
        self.start = self.now + 1
        await self.run(4)
        dut.rst_n.value = 1
        self.cycle = 0

    async def apb(self, address, data=None):
        dut = self.dut
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data if data is not None else 0
        await self.run(1)
        dut.penable.value = 1
        while True:
            ready = int(dut.pready.value)
            await self.run(1)
            if ready:
                break
        value = int(dut.prdata.value)
        error = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def write(self, address, data):
        _, error = await self.apb(address, data)
        return error

    async def read_register(self, address):
        value, _ = await self.apb(address)
        return value

    async def set_ratio(self, ratio):
        return await self.write(ADDR_CTRL, RATIOS.index(ratio))

    async def set_pump_code(self, ratio, code):
        """Override one ratio's pump code through the register; True when it reads back."""
        codes = {**self.codes, ratio: code}
        table = sum(codes[each] << (4 * index) for index, each in enumerate(RATIOS))
        error = await self.write(ADDR_PUMP, table)
        if error or await self.read_register(ADDR_PUMP) != table:
            return False
        self.codes = codes
        return True


# ---------------------------------------------------------------------------
# Checks gathered per scenario
# ---------------------------------------------------------------------------
class Checks:
    def __init__(self, dut, name):
        self.log = dut._log
        self.name = name
        self.misses = []

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)
            self.log.error("%s: %s", self.name, message)
        return condition

    def finish(self):
        assert not self.misses, "; ".join(self.misses)


class BiasMonitor:
    """Cycles with bias_fast high, and the plant's bias when the first count window opens."""

    def __init__(self):
        self.enabled_at = None
        self.fast_at = None
        self.fast_cycles = 0
        self.rises = 0
        self.fast_in_window = 0
        self.bias_at_count = None
        self.previous = 0

    def __call__(self, sample):
        controls = sample["controls"]
        if controls.en and self.enabled_at is None:
            self.enabled_at = sample["cycle"]
        if controls.bias_fast:
            if self.fast_at is None:
                self.fast_at = sample["cycle"]
            self.rises += not self.previous
            self.fast_cycles += 1
            self.fast_in_window += sample["counting"]
        if sample["counting"] and self.bias_at_count is None:
            self.bias_at_count = sample["bias"]
        self.previous = controls.bias_fast


class RegainMonitor:
    """Most div_clk cycles regained in acquisition, as the runaway rule counts them."""

    def __init__(self, dut):
        self.dut = dut
        self.most = 0

    def __call__(self, sample):
        if sample["acquiring"]:
            self.most = max(self.most, int(self.dut.regain_next.value))


def expect_bias_wait(harness, checks, exact):
    """bias_fast high from enable for the bias count, low in every count window.

    A ratio write restarts the count, so the pulse is exact only without one."""
    monitor = harness.bias
    checks.expect(all(not sample["controls"].bias_fast for sample in harness.trace if not sample["controls"].en),
                  "bias_fast high while en was low")
    checks.expect(monitor.enabled_at is not None and monitor.fast_at == monitor.enabled_at,
                  f"bias_fast rose in cycle {monitor.fast_at}, en in cycle {monitor.enabled_at}")
    length = monitor.fast_cycles == BIAS_CYCLES if exact else monitor.fast_cycles >= BIAS_CYCLES
    checks.expect(monitor.rises == 1 and length,
                  f"bias_fast high for {monitor.fast_cycles} cycles in {monitor.rises} pulses, "
                  f"expected one pulse of {'' if exact else 'at least '}{BIAS_CYCLES}")
    checks.expect(monitor.fast_in_window == 0, f"bias_fast high in {monitor.fast_in_window} counting cycles")
    checks.expect(monitor.bias_at_count is not None and monitor.bias_at_count > 0.999,
                  f"bias at {monitor.bias_at_count} of its settled level when the search counted")


def parameters():
    return load(PARAMS)


def lock_band(params, ratio):
    return params["lock"][ratio]["band"]


def is_locked(sample):
    return sample["lock"] == 1


async def start(dut, name, ratio=18, code=None, **plant_options):
    params = parameters()
    harness = Harness(dut, Plant(params, **plant_options))
    checks = Checks(dut, name)
    await harness.reset()
    harness.monitors.append(harness.bias)
    if code is not None:
        checks.expect(await harness.set_pump_code(ratio, code), f"pump code {code} for N = {ratio} not taken")
    if ratio != 18:
        checks.expect(await harness.set_ratio(ratio) == 0, "ratio write answered with pslverr")
    return params, harness, checks


async def expect_lock(harness, checks, params, ratio, label, begin=None):
    """Lock within the lock-time limit at the table's band, then hold it."""
    begin = harness.cycle if begin is None else begin
    locked = await harness.run(LOCK_LIMIT - (harness.cycle - begin), until=is_locked)
    if not checks.expect(locked is not None, f"{label}: no lock within {LOCK_LIMIT_S * 1e6:.1f} us"):
        return None
    lock_time = (locked - begin) * PERIOD_PS * 1e-12
    harness.dut._log.info("%s: lock after %.2f us at band %d", label, lock_time * 1e6, harness.last["controls"].band)
    controls = harness.last["controls"]
    checks.expect(controls.band == lock_band(params, ratio),
                  f"{label}: band {controls.band}, expected {lock_band(params, ratio)}")
    checks.expect(controls.msel == RATIOS.index(ratio), f"{label}: msel {controls.msel} for N = {ratio}")
    checks.expect(controls.icp == harness.codes[ratio], f"{label}: pump code {controls.icp}, expected {harness.codes[ratio]}")
    checks.expect(controls.vctl_hold == 0, f"{label}: vctl still held in lock")

    settled = len(harness.trace)
    await harness.run(SETTLED_CYCLES)
    after = harness.trace[settled:]
    checks.expect(all(sample["lock"] for sample in after), f"{label}: lock dropped within {SETTLED_CYCLES} cycles")
    worst = max(abs(sample["error_s"]) for sample in after[-20:])
    checks.expect(worst < params["lock_window_s"], f"{label}: phase error {worst * 1e12:.0f} ps in lock")
    checks.expect(harness.last["cal_fail"] == 0, f"{label}: cal_fail set")
    return lock_time


# ---------------------------------------------------------------------------
# Cold start at each ratio
# ---------------------------------------------------------------------------
async def cold_start(dut, ratio, code=None):
    name = f"cold start N = {ratio}" + ("" if code is None else f" at pump code {code}")
    params, harness, checks = await start(dut, name, ratio, code)
    seen_pump = []
    harness.monitors.append(lambda sample: seen_pump.append(sample["controls"].icp)
                            if sample["controls"].vctl_hold else None)
    regained = RegainMonitor(dut)
    harness.monitors.append(regained)
    lock_time = await expect_lock(harness, checks, params, ratio, f"N = {ratio}", begin=0)
    checks.expect(not any(seen_pump), "pump on while vctl was held")
    expect_bias_wait(harness, checks, exact=ratio == 18)
    if lock_time is not None:
        checks.expect(lock_time < LOCK_LIMIT_S, f"lock time {lock_time * 1e6:.2f} us")
    status = await harness.read_register(ADDR_STATUS)
    checks.expect(retries(status) == 0, f"status {status:#x} counts a search again")
    dut._log.info("%s: at most %d cycles regained in acquisition", name, regained.most)
    record_figure(f"regain_n{ratio}" + ("" if code is None else f"_code{code}"), regained.most)
    checks.finish()


@cocotb.test()
async def cold_start_n12(dut):
    await cold_start(dut, 12)


@cocotb.test()
async def cold_start_n14(dut):
    await cold_start(dut, 14)


@cocotb.test()
async def cold_start_n16(dut):
    await cold_start(dut, 16)


@cocotb.test()
async def cold_start_n18(dut):
    await cold_start(dut, 18)


# Code 11 is the refit candidate for N = 18, so it is set through the pump
# register and the code table stays as it is
@cocotb.test()
async def cold_start_n18_code11(dut):
    await cold_start(dut, 18, 11)


# ---------------------------------------------------------------------------
# Bias lines still settling when the search counts
# ---------------------------------------------------------------------------
# The plant's ring runs slow until its bias has settled, so a search that
# counts early keeps a band too fast for the settled ring. Both runs must
# show it, or the bias checks of the cold starts prove nothing.
async def early_search(dut, name, **plant_options):
    params, harness, checks = await start(dut, name, 18, **plant_options)
    bias = harness.bias
    ended = await harness.run(LOCK_LIMIT, until=lambda sample: sample["cal_fail"] or not sample["controls"].vctl_hold)
    checks.expect(ended is not None, "the band search never ended")
    table = lock_band(params, 18)
    band = harness.last["controls"].band
    failed = harness.last["cal_fail"] == 1
    if not checks.expect(bias.bias_at_count is not None, "the search never counted"):
        checks.finish()
    dut._log.info("%s: bias at %.3f when counting began, search ended at band %d%s (settled ring: band %d)",
                  name, bias.bias_at_count, band, " with cal_fail" if failed else "", table)
    checks.expect(bias.fast_cycles == BIAS_CYCLES, f"bias_fast high for {bias.fast_cycles} cycles")
    checks.expect(bias.bias_at_count < 0.99, f"bias at {bias.bias_at_count:.4f} when counting began, so not early")
    checks.expect(failed or band < table, f"search kept band {band}, not one faster than band {table}")
    checks.finish()


@cocotb.test()
async def early_search_no_bypass(dut):
    await early_search(dut, "bias filters without bypass", bypass=False)


@cocotb.test()
async def early_search_slow_bias(dut):
    await early_search(dut, "bias slower than its count", bias_settle_s=2 * BIAS_CYCLES * PERIOD_PS * 1e-12)


# ---------------------------------------------------------------------------
# Ratio write during lock
# ---------------------------------------------------------------------------
@cocotb.test()
async def ratio_write_in_lock(dut):
    params, harness, checks = await start(dut, "ratio write")
    await expect_lock(harness, checks, params, 18, "N = 18")

    mark = len(harness.trace)
    checks.expect(await harness.set_ratio(12) == 0, "ratio write answered with pslverr")
    await harness.run(2)
    checks.expect(not any(sample["lock"] for sample in harness.trace[mark + 2:]), "lock held after the ratio write")
    await expect_lock(harness, checks, params, 12, "N = 12 after the write")
    checks.expect(not any(sample["controls"].bias_fast for sample in harness.trace[mark:]),
                  "bias_fast rose again on the ratio write")
    status = await harness.read_register(ADDR_STATUS)
    checks.expect(status & 0x7 == 0x1, f"status {status:#x} after relock")
    checks.finish()


# ---------------------------------------------------------------------------
# Reference loss and return
# ---------------------------------------------------------------------------
@cocotb.test()
async def reference_loss(dut):
    params, harness, checks = await start(dut, "reference loss", 16)
    await expect_lock(harness, checks, params, 16, "N = 16")
    await wait_ready(harness, checks, "first trim")

    outage = 60
    mark = stopped = len(harness.trace)
    await harness.run(outage, ref_present=False)
    during = harness.trace[mark:]
    cleared = next((index for index, sample in enumerate(during) if not sample["lock"]), None)
    checks.expect(cleared is not None and cleared <= LOSS_LIMIT,
                  f"lock cleared {cleared} cycles after the reference stopped")
    dut._log.info("reference loss: lock cleared in reference period %s of the outage", cleared)
    fallen = next((index for index, sample in enumerate(during) if not sample["ready"]), None)
    checks.expect(fallen is not None and fallen == cleared, f"ready fell in period {fallen}, lock in {cleared}")
    if cleared is not None:
        safe = during[cleared:]
        checks.expect(all(sample["controls"].icp == 0 for sample in safe), "pump on without reference")
        checks.expect(all(sample["controls"].vctl_hold and sample["controls"].hold_sel == 0 for sample in safe),
                      "vctl not held at vmid without reference")
    checks.expect(abs(harness.plant.v2 - params["vmid_v"]) < 1e-3, f"vctl {harness.plant.v2:.3f} V after the outage")

    mark = len(harness.trace)
    trims = TrimMonitor()
    harness.monitors.append(trims)
    await expect_lock(harness, checks, params, 16, "after the reference returned")
    after = harness.trace[mark:]
    searched = any(sample["controls"].vctl_hold and sample["controls"].band == 4 for sample in after)
    checks.expect(searched, "no band search after the reference returned")
    checks.expect(not any(sample["ready"] for sample in during[cleared or 0:] + after),
                  "ready high before the relock after the outage")
    await wait_ready(harness, checks, "after the reference returned")
    checks.expect(trims.ready_passes == [2] * PHASES, f"passes per phase when ready rose again: {trims.ready_passes}")
    checks.expect(not any(sample["controls"].bias_fast for sample in harness.trace[stopped:]),
                  "bias_fast rose again after the reference loss")
    checks.finish()


# ---------------------------------------------------------------------------
# Loss of lock from a phase step and a frequency step
# ---------------------------------------------------------------------------
@cocotb.test()
async def loss_of_lock(dut):
    params, harness, checks = await start(dut, "loss of lock", 14)
    await expect_lock(harness, checks, params, 14, "N = 14")
    await wait_ready(harness, checks, "first trim")
    codes = list(harness.last["controls"].trim)

    async def relock_same_band(label):
        mark = len(harness.trace)
        trims = TrimMonitor()
        harness.monitors.append(trims)
        lost = await harness.run(LOSS_LIMIT, until=lambda sample: not sample["lock"])
        checks.expect(lost is not None, f"lock held through {label}")
        checks.expect(harness.last["ready"] == 0, f"ready high with lock lost after {label}")
        await expect_lock(harness, checks, params, 14, f"after {label}")
        after = harness.trace[mark:]
        locked = next(index for index, sample in enumerate(after) if index and sample["lock"] and not after[index - 1]["lock"])
        rose = next((index for index, sample in enumerate(after) if index > locked and sample["ready"]), None)
        checks.expect(rose is not None and rose - locked <= 2, f"ready rose {rose} cycles after lock ({locked}) after {label}")
        if rose is not None:
            dut._log.info("loss of lock: ready rose %d cycles after the relock after %s", rose - locked, label)
        checks.expect(trims.passes == [0] * PHASES and harness.last["controls"].trim == codes,
                      f"trim ran again after {label} in the same band")
        harness.monitors.remove(trims)

    harness.plant.shift_phase(0.5)
    await relock_same_band("a half-cycle phase step")
    harness.plant.tuning_scale *= 1.04
    await relock_same_band("a 4% frequency step")
    status = await harness.read_register(ADDR_STATUS)
    checks.expect(retries(status) == 0, f"status {status:#x} counts a search again")
    checks.finish()


# ---------------------------------------------------------------------------
# Runaway past the turn of the tuning curve
# ---------------------------------------------------------------------------
# At ff every band turns back at 0.528 to 0.5565 V and rises again towards the
# pump's limit, by 1.0% in band 0 and 2.6% in band 7 (failures note 1.69).
# The search keeps a band whose lock point lies below vmid, far from the turn,
# so the ring is first sped up in lock until its lock point lies just below
# the turn. The target is then inside the rise, and vctl carried past the
# turn meets a ring that is fast and runs to the pump's limit.
TURN_VCTL_V    = 0.528
RUNAWAY_RATIO  = 16
LOCK_BELOW_V   = 0.001
DRIFT_CYCLES   = 40000
KICK_VCTL_V    = 0.60
RELOCK_LIMIT_S = 3e-6


def is_ready(sample):
    return sample["ready"] == 1


async def wait_ready(harness, checks, label):
    ready = await harness.run(TRIM_LIMIT, until=is_ready)
    checks.expect(ready is not None, f"{label}: ready not raised within {TRIM_LIMIT} cycles")
    return ready


async def runaway(dut, name, rise, tag):
    params, harness, checks = await start(dut, name, RUNAWAY_RATIO, turn=Turn(TURN_VCTL_V, rise))
    plant = harness.plant
    target = RUNAWAY_RATIO * params["fref_hz"]
    await expect_lock(harness, checks, params, RUNAWAY_RATIO, f"N = {RUNAWAY_RATIO}")
    if await wait_ready(harness, checks, "first trim") is None:
        checks.finish()
    band = harness.last["controls"].band

    # Ring sped up in lock until the lock point is LOCK_BELOW_V under the turn
    scale = target / plant.frequency(band, TURN_VCTL_V - LOCK_BELOW_V) * plant.tuning_scale
    mark = len(harness.trace)
    for step in range(DRIFT_CYCLES):
        plant.tuning_scale = 1.0 + (scale - 1.0) * (step + 1) / DRIFT_CYCLES
        await harness.run(1)
    await harness.run(500)
    checks.expect(all(sample["lock"] and sample["ready"] for sample in harness.trace[mark:]),
                  "lock or ready fell while the ring sped up")
    limit = plant.vdd - VCTL_HEADROOM
    fast = plant.frequency(band, limit) / target - 1.0
    dut._log.info("%s: ring sped up %.1f%%, lock at %.4f V, %.2f%% fast at the pump's limit",
                  name, (scale - 1.0) * 100, plant.v2, fast * 100)
    checks.expect(TURN_VCTL_V - 3 * LOCK_BELOW_V < plant.v2 < TURN_VCTL_V,
                  f"lock at {plant.v2:.4f} V, not just below the turn")
    checks.expect(fast > 0.0, "the target is not inside the rise past the turn")

    # Charge step past the turn
    codes = list(harness.last["controls"].trim)
    searches = SearchMonitor()
    harness.monitors.append(searches)
    kick = harness.cycle
    mark = len(harness.trace)
    plant.carry_vctl(KICK_VCTL_V)
    relocked = await harness.run(LOCK_TIMEOUT + 2 * SEARCH_LIMIT + LOCK_LIMIT,
                                 until=lambda sample: sample["lock"] and sample["cycle"] > kick + LOSS_LIMIT)
    after = harness.trace[mark:]
    lost = next((sample["cycle"] - kick for sample in after if not sample["lock"]), None)
    fallen = next((sample["cycle"] - kick for sample in after if not sample["ready"]), None)
    checks.expect(lost is not None and lost <= LOSS_LIMIT, f"lock cleared {lost} cycles after the step")
    checks.expect(fallen is not None and fallen == lost, f"ready fell {fallen} cycles after the step, lock {lost}")
    highest = max(sample["vctl"] for sample in after)
    checks.expect(highest > limit - 0.005, f"vctl reached only {highest:.3f} V, so the loop did not run away")
    checks.expect(searches.starts == 1, f"{searches.starts} searches after the step, expected one")
    if searches.starts_at:
        started = searches.starts_at[0] - kick
        dut._log.info("%s: lock cleared after %s cycles, search again after %d cycles", name, lost, started)
        checks.expect(started < LOCK_TIMEOUT, "the search waited for the time-out")
    if not checks.expect(relocked is not None, "no relock after the step"):
        checks.finish()
    relock_s = (relocked - kick) * PERIOD_PS * 1e-12
    new_band = harness.last["controls"].band
    dut._log.info("%s: relock %.2f us after the step, band %d to %d", name, relock_s * 1e6, band, new_band)
    checks.expect(relock_s <= RELOCK_LIMIT_S, f"relock {relock_s * 1e6:.2f} us after the step")
    record_figure(f"relock_{tag}_us", relock_s * 1e6)
    checks.expect(not any(sample["ready"] for sample in harness.trace[mark:][fallen:]),
                  "ready high between the loss and the relock")

    # Another band is trimmed again before ready rises
    trims = TrimMonitor()
    harness.monitors.append(trims)
    await wait_ready(harness, checks, "after the relock")
    if new_band != band:
        checks.expect(trims.ready_passes == [2] * PHASES,
                      f"passes per phase when ready rose again: {trims.ready_passes}")
    else:
        checks.expect(trims.passes == [0] * PHASES and harness.last["controls"].trim == codes,
                      "trim ran again after a relock in the same band")
    status = await harness.read_register(ADDR_STATUS)
    checks.expect(retries(status) == 1 and not status & 0x4, f"status {status:#x} after the relock")
    checks.finish()


@cocotb.test()
async def runaway_rise_1pct(dut):
    await runaway(dut, "runaway, 1.0% rise (band 0)", 0.010, "rise_1pct")


@cocotb.test()
async def runaway_rise_2p6pct(dut):
    await runaway(dut, "runaway, 2.6% rise (band 7)", 0.026, "rise_2p6pct")


# ---------------------------------------------------------------------------
# Duty trim
# ---------------------------------------------------------------------------
class TrimMonitor:
    """Counts finished passes per phase and notes when ready rises.

    The trim runs one pass with chop low and one with chop high on each
    phase, so chop rises at the end of the first pass and falls at the end of
    the second.
    """

    def __init__(self):
        self.passes = [0] * PHASES
        self.previous = None
        self.ready_at = None
        self.ready_passes = None
        self.ready_dropped = False

    def __call__(self, sample):
        controls = sample["controls"]
        if self.previous is not None and self.previous.chop != controls.chop:
            self.passes[self.previous.dsel] += 1
        if sample["ready"] and self.ready_at is None:
            self.ready_at = sample["cycle"]
            self.ready_passes = list(self.passes)
        if self.ready_at is not None and not sample["ready"]:
            self.ready_dropped = True
        self.previous = controls


async def trim_run(dut, name, offsets):
    params, harness, checks = await start(dut, name, duty_offsets=offsets)
    monitor = TrimMonitor()
    harness.monitors.append(monitor)
    await expect_lock(harness, checks, params, 18, "N = 18")
    await harness.run(TRIM_LIMIT, until=lambda sample: sample["ready"] == 1)
    checks.expect(monitor.ready_at is not None, f"ready not raised within {TRIM_LIMIT} cycles of lock")
    await harness.run(20)
    checks.expect(not monitor.ready_dropped, "ready fell after it rose")
    if monitor.ready_at is not None:
        checks.expect(monitor.ready_passes == [2] * PHASES,
                      f"passes per phase when ready rose: {monitor.ready_passes}")
    return params, harness, checks, monitor


@cocotb.test()
async def duty_trim(dut):
    offsets = [0.041, -0.033, 0.011, -0.007, 0.060, -0.052, 0.002, -0.025]
    params, harness, checks, monitor = await trim_run(dut, "duty trim", offsets)
    codes = harness.last["controls"].trim
    for phase in range(PHASES):
        duty = harness.plant.duty(phase, codes[phase])
        checks.expect(abs(duty - 0.5) <= TRIM_STEP,
                      f"phase {phase} ends at {duty * 100:.2f}% (code {codes[phase]})")
    dut._log.info("trim codes %s", codes)
    checks.expect(harness.last["cal_fail"] == 0, "cal_fail set by the trim")
    checks.expect(harness.last["lock"] == 1, "lock lost during the trim")
    checks.finish()


@cocotb.test()
async def trim_range_end(dut):
    offsets = [0.010, -0.020, 0.120, 0.0, -0.010, 0.020, 0.005, -0.005]
    params, harness, checks, monitor = await trim_run(dut, "trim at range end", offsets)
    codes = harness.last["controls"].trim
    checks.expect(codes[2] == 0, f"phase 2 code {codes[2]}, expected the range end 0")
    checks.expect(harness.last["cal_fail"] == 1, "cal_fail not set by a trim at its range end")
    status = await harness.read_register(ADDR_STATUS)
    checks.expect(status & FAIL_TRIM, f"status {status:#x} has no trim failure")
    checks.expect(harness.last["lock"] == 1, "lock dropped with the trim failure")
    checks.finish()


# ---------------------------------------------------------------------------
# Calibrations that cannot succeed
# ---------------------------------------------------------------------------
async def unreachable(dut, name, ratio, scale, band):
    params, harness, checks = await start(dut, name, ratio, tuning_scale=scale)
    failed = await harness.run(LOCK_LIMIT, until=lambda sample: sample["cal_fail"] == 1)
    checks.expect(failed is not None, "cal_fail not set within the lock-time limit")
    await harness.run(500)
    checks.expect(not any(sample["lock"] for sample in harness.trace), "lock declared")
    checks.expect(harness.last["cal_fail"] == 1, "cal_fail cleared")
    controls = harness.last["controls"]
    checks.expect(controls.band == band, f"band {controls.band}, expected the end band {band}")
    checks.expect(controls.icp == 0 and controls.vctl_hold == 1 and controls.hold_sel == 0,
                  "pump not off and vctl not held at vmid after the failure")
    status = await harness.read_register(ADDR_STATUS)
    checks.expect(status & FAIL_SEARCH, f"status {status:#x} has no band search failure")
    checks.finish()


@cocotb.test()
async def unreachable_slow(dut):
    await unreachable(dut, "every band too slow", 18, 0.55, 0)


@cocotb.test()
async def unreachable_fast(dut):
    await unreachable(dut, "every band too fast", 12, 2.2, 7)


# ---------------------------------------------------------------------------
# Pump off: the loop slips and must never read as locked
# ---------------------------------------------------------------------------
@cocotb.test()
async def pump_off_never_locks(dut):
    params, harness, checks = await start(dut, "pump off")
    codes = pump_codes()
    table = sum(codes[ratio] << (4 * index) for index, ratio in enumerate(RATIOS)) & 0x0FFF
    checks.expect(await harness.write(ADDR_PUMP, table) == 0, "pump table write answered with pslverr")
    checks.expect(await harness.read_register(ADDR_PUMP) == table, "pump table read back differs")
    await harness.set_ratio(18)
    mark = len(harness.trace)
    searches = SearchMonitor()
    harness.monitors.append(searches)
    limit = (RETRY_LIMIT + 1) * (LOCK_TIMEOUT + SEARCH_LIMIT)
    failed = await harness.run(limit, until=lambda sample: sample["cal_fail"] == 1)
    checks.expect(failed is not None, f"no lock time-out within {limit} cycles")
    checks.expect(not any(sample["lock"] for sample in harness.trace[mark:]), "lock declared with the pump off")
    status = await harness.read_register(ADDR_STATUS)
    checks.expect(status & FAIL_LOCK, f"status {status:#x} has no lock time-out")
    checks.expect(retries(status) == RETRY_LIMIT, f"status {status:#x} counts {retries(status)} searches again")
    # Each time-out holds vctl again, a time-out after the release: the
    # last for the failure, the others for a search again
    gaps = [start - release for release, start in zip(searches.releases, searches.starts_at)]
    checks.expect(searches.starts == RETRY_LIMIT + 1 and len(searches.releases) == RETRY_LIMIT + 1,
                  f"vctl held {searches.starts} times after {len(searches.releases)} releases")
    checks.expect(all(gap == LOCK_TIMEOUT for gap in gaps), f"cycles from release to the next search: {gaps}")
    checks.finish()


class SearchMonitor:
    """Cycles where vctl is held again after the pump ran (a search again) and where it is released."""

    def __init__(self):
        self.starts = 0
        self.starts_at = []
        self.releases = []
        self.previous = None

    def __call__(self, sample):
        controls = sample["controls"]
        held = controls.vctl_hold == 1
        if self.previous is not None:
            if held and not self.previous.vctl_hold:
                self.starts += 1
                self.starts_at.append(sample["cycle"])
            if not held and self.previous.vctl_hold:
                self.releases.append(sample["cycle"])
        self.previous = controls


# ---------------------------------------------------------------------------
# Slip rule: count wobble at the sampling edge, then real double counts
# ---------------------------------------------------------------------------
async def wobble(harness, checks):
    """Locked cycles with the count straddling the sampling edge; lock must hold."""
    counts = []
    harness.monitors.append(lambda sample: counts.append(int(harness.dut.cycle_count.value))
                            if sample["lock"] else None)
    mark = len(harness.trace)
    await harness.run(WOBBLE_CYCLES)
    harness.monitors.pop()
    uneven = sum(count != 1 for count in counts)
    harness.dut._log.info("%s: %d of %d locked cycles sampled a count other than 1", checks.name, uneven, len(counts))
    checks.expect(uneven > 0, "the count never straddled the sampling edge, so the rule was not exercised")
    checks.expect(all(sample["lock"] for sample in harness.trace[mark:]), "lock dropped on count wobble alone")


async def double_count(harness, checks, extra):
    """Two div_clk counts added or withheld; lock must clear within SLIP_LIMIT cycles.

    The limit counts from the cycle that holds the last changed count: that
    cycle, the two crossing flops and the sequencer's flop.
    """
    kind = "extra" if extra else "withheld"
    mark = len(harness.trace)
    harness.altered = None
    if extra:
        harness.glitches = 2
    else:
        harness.withheld = 2
    lost = await harness.run(SLIP_LIMIT + 2, until=lambda sample: not sample["lock"])
    harness.withheld = 0
    if not checks.expect(harness.altered is not None, f"the {kind} div_clk counts were never applied"):
        return
    delay = None if lost is None else lost - harness.altered
    if checks.expect(delay is not None and delay <= SLIP_LIMIT,
                     f"two {kind} div_clk counts were not called a slip within {SLIP_LIMIT} cycles (took {delay})"):
        harness.dut._log.info("%s: lock cleared in cycle %d after two %s counts", checks.name, delay, kind)
    checks.expect(all(sample["win"] for sample in harness.trace[mark:]),
                  f"win fell after the {kind} counts, so the slip rule was not what dropped lock")


async def slip_rule(dut, code):
    label = f"slip rule at pump code {code}"
    params, harness, checks = await start(dut, label, 18, code, ring_jitter=1e-12)
    await expect_lock(harness, checks, params, 18, "N = 18 with 1 ps ring jitter")
    await wobble(harness, checks)
    await double_count(harness, checks, extra=True)
    await expect_lock(harness, checks, params, 18, "after the extra counts")
    await wobble(harness, checks)
    await double_count(harness, checks, extra=False)
    await expect_lock(harness, checks, params, 18, "after the withheld counts")
    checks.finish()


@cocotb.test()
async def slip_rule_code11(dut):
    await slip_rule(dut, 11)


@cocotb.test()
async def slip_rule_code12(dut):
    await slip_rule(dut, 12)
