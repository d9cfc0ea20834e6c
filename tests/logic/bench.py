"""Self-checking bench of the control logic."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, RisingEdge, Timer

from oscillator import Loop, TuningTable

REF_PERIOD_FS = 4166666
CYCLE_FS = 2 * REF_PERIOD_FS
CLOCK_HZ = 1e15 / CYCLE_FS
SPI_HALF_FS = 25_000_000
SPI_SETUP_FS = 5_000_000
TARGET_COUNT = 240

OUTPUTS = [
    "sdo", "bias_en", "ldo_en", "vco_en", "cp_en", "vctrl_hold", "mode_even", "band",
    "div_sel_8", "icp_even", "out_en_a", "out_en_b", "locked", "cal_fail",
]
RESET_VALUES = {name: 0 for name in OUTPUTS} | {"band": 4}

CTRL, COMMAND, STATUS, COUNT_LOW, COUNT_HIGH, SCRATCH = range(6)
CTRL_RESET = 0x39
AUTO_RECAL = 0x08
MODE_SELECT = 0x02


def now_fs():
    return int(get_sim_time("fs"))


def us(time_fs):
    return time_fs / 1e9


def cycles(time_fs):
    return time_fs / CYCLE_FS


class Bench:
    def __init__(self, dut, case, corner="tt"):
        self.dut = dut
        self.case = case
        self.loop = Loop(TuningTable.corner_table(corner), CLOCK_HZ)
        self.oscillator_alive = True
        self.events = []
        self.worst_locked_error = 0.0
        self.temperatures = []
        self.last_path = None
        self.results = os.environ.get("LOGIC_RESULTS")
        dut._log.info(f"case {case} starts on the {corner} tuning table")

    # Record one check
    def check(self, passed, text):
        passed = bool(passed)
        self.dut._log.info(f"{'PASS' if passed else 'FAIL'} {self.case}: {text}")
        if self.results:
            with open(self.results, "a") as handle:
                handle.write(json.dumps({"case": self.case, "check": text, "passed": passed}) + "\n")

    def done(self):
        self.check(True, "case ran to the end")

    # Start clocks, models and monitors, then release reset
    async def start(self, mode=0, enable=1):
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.mode.value = mode
        dut.fb_cal.value = 0
        dut.sclk.value = 0
        dut.csb.value = 1
        dut.sdi.value = 0
        Clock(dut.ref_clk, REF_PERIOD_FS, unit="fs").start()
        cocotb.start_soon(self.drive_feedback())
        cocotb.start_soon(self.watch_frequency())
        for name in OUTPUTS:
            cocotb.start_soon(self.watch(name))
        cocotb.start_soon(self.watch("window", dut.u_sequencer.window))
        cocotb.start_soon(self.watch("searching", dut.u_sequencer.searching))
        await Timer(50, "ns")
        dut.rst_n.value = 1
        await Timer(50, "ns")
        if enable:
            await self.enable()

    async def enable(self):
        self.enable_time = now_fs()
        self.dut.en.value = 1

    def state(self):
        dut = self.dut
        mode = "even" if int(dut.mode_even.value) else "odd"
        closed = int(dut.cp_en.value) == 1 and int(dut.vctrl_hold.value) == 0
        return mode, int(dut.band.value), closed

    # Run the oscillator, dividers and loop
    async def drive_feedback(self):
        dut = self.dut
        edge = float(now_fs())
        while True:
            if str(dut.vco_en.value) != "1" or not self.oscillator_alive:
                dut.fb_cal.value = 0
                self.loop.step(10e-9, "odd", 0, False)
                await Timer(10, "ns")
                edge = float(now_fs())
                continue
            mode, code, closed = self.state()
            period = 1.0 / self.loop.fb_hz(mode, code)
            self.loop.step(period, mode, code, closed)
            for level in (1, 0):
                dut.fb_cal.value = level
                edge += period * 0.5e15
                await Timer(max(1, round(edge) - now_fs()), "fs")

    # Log every change of an output
    async def watch(self, name, signal=None):
        signal = getattr(self.dut, name) if signal is None else signal
        while True:
            await signal.value_change
            self.events.append((now_fs(), name, str(signal.value)))

    # Track the frequency error while locked
    async def watch_frequency(self):
        dut = self.dut
        while True:
            await Timer(100, "ns")
            if str(dut.locked.value) == "1" and int(dut.vco_en.value):
                mode, code, _ = self.state()
                error = abs(self.loop.fb_hz(mode, code) / CLOCK_HZ - 1.0)
                if error > self.worst_locked_error:
                    self.worst_locked_error = error

    def changes(self, name, after=0, before=None):
        return [(time, value) for time, signal, value in self.events
                if signal == name and time >= after and (before is None or time <= before)]

    def level_at(self, name, time):
        level = str(RESET_VALUES[name])
        for _, value in self.changes(name, before=time):
            level = value
        return level

    def first(self, name, value, after=0):
        for time, level in self.changes(name, after):
            if level == str(value):
                return time
        return None

    async def wait_for(self, name, value, timeout_us):
        signal = getattr(self.dut, name)
        deadline = now_fs() + int(timeout_us * 1e9)
        while str(signal.value) != str(value):
            remaining = deadline - now_fs()
            if remaining <= 0:
                return None
            await First(signal.value_change, Timer(remaining, "fs"))
        return now_fs()

    async def hold(self, time_us):
        await Timer(int(time_us * 1e9), "fs")

    # Act as SPI master, mode 0 at 20 MHz
    async def transfer(self, bits, length=16, phase_fs=None):
        dut = self.dut
        if phase_fs is not None:
            await RisingEdge(dut.ref_clk)
            if phase_fs:
                await Timer(phase_fs, "fs")
        dut.csb.value = 0
        received = 0
        stable = True
        for index in range(length - 1, -1, -1):
            dut.sdi.value = (bits >> index) & 1
            await Timer(SPI_HALF_FS - SPI_SETUP_FS, "fs")
            early = str(dut.sdo.value)
            await Timer(SPI_SETUP_FS, "fs")
            late = str(dut.sdo.value)
            stable = stable and early == late
            dut.sclk.value = 1
            received = (received << 1) | (1 if late == "1" else 0)
            await Timer(SPI_HALF_FS, "fs")
            dut.sclk.value = 0
        await Timer(SPI_HALF_FS, "fs")
        dut.csb.value = 1
        dut.sdi.value = 0
        await Timer(2 * SPI_HALF_FS, "fs")
        return received & 0xFF, stable

    async def write(self, address, data, phase_fs=None):
        await self.transfer((address << 8) | (data & 0xFF), phase_fs=phase_fs)

    async def read(self, address, phase_fs=None):
        return await self.transfer(0x8000 | (address << 8), phase_fs=phase_fs)

    # Check a search and the lock after it
    def expected_paths(self, mode):
        """Every search path that the model's counts allow, with quantisation of one count."""
        def count(code):
            return self.loop.window_count(mode, code, CLOCK_HZ)

        def choices(value):
            if abs(value - TARGET_COUNT) < 1.5:
                return (True, False)
            return (value > TARGET_COUNT,)

        paths = set()
        for keep4 in choices(count(4)):
            code2 = (4 if keep4 else 0) | 2
            for keep2 in choices(count(code2)):
                code3 = (code2 if keep2 else code2 & ~2) | 1
                for keep1 in choices(count(code3)):
                    decided = code3 if keep1 else code3 & ~1
                    partner = decided if not keep1 else (6 if code3 == 7 else code3 + 1)
                    for final in {code3, partner}:
                        paths.add((4, code2, code3, partner, final))
        return paths

    def band_at(self, time):
        value = 4
        for stamp, level in self.changes("band"):
            if stamp > time:
                break
            value = int(level, 2)
        return value

    def search_steps(self, start, end):
        """Band changes of one search, from its first trial at code 4."""
        steps = [(None, self.band_at(start))] + [(time, int(level, 2)) for time, level in self.changes("band", start + 1, end)]
        while steps and steps[0][1] != 4:
            steps.pop(0)
        return steps

    def search_path(self, start, end):
        """Trial codes of the four windows and the code kept."""
        values = [code for _, code in self.search_steps(start, end)]
        if len(values) < 4:
            return tuple(values)
        return tuple(values[:4]) + (values[4] if len(values) > 4 else values[3],)

    async def search_start(self, start, timeout_us):
        """The rise of cp_en when start powers the sequencer up, else the rise of vctrl_hold."""
        name = "cp_en" if self.level_at("cp_en", start) == "0" else "vctrl_hold"
        return self.first(name, 1, start) or await self.wait_for(name, 1, timeout_us)

    async def check_lock(self, mode, start, label, timeout_us=30):
        """Wait for the search after start to end in lock and check it against the model."""
        search_start = await self.search_start(start, timeout_us)
        hold_fall = await self.wait_for("vctrl_hold", 0, timeout_us)
        self.check(hold_fall is not None, f"{label}: search ends")
        if hold_fall is None:
            return None
        steps = self.search_steps(search_start, hold_fall)
        marks = [time for time, _ in steps[1:4]] + [hold_fall]
        spans = [round(cycles(later - earlier)) for earlier, later in zip(marks, marks[1:])]
        self.check(len(spans) == 3 and all(270 <= span <= 282 for span in spans),
                   f"{label}: windows 2 to 4 take {spans} cycles, 30 to settle, 240 to count and the drain")
        # Time the internal count window against the band steps
        openings = [time for time, level in self.changes("window", search_start, hold_fall) if level == "1"]
        closings = [time for time, level in self.changes("window", search_start, hold_fall) if level == "0"]
        widths = [round(cycles(close - open_), 3) for open_, close in zip(openings, closings)]
        settles = [round(cycles(open_ - time), 3) for (time, _), open_ in zip(steps[1:4], openings[1:4])]
        self.check(len(widths) == 4 and all(width == 240 for width in widths),
                   f"{label}: count windows last {widths} cycles")
        self.check(len(settles) == 3 and all(settle == 30 for settle in settles),
                   f"{label}: windows open {settles} cycles after the band steps")

        path = self.search_path(search_start, hold_fall)
        self.last_path = path
        allowed = self.expected_paths(mode)
        self.check(path in allowed, f"{label}: search path {path} against the model's {sorted(allowed)}")
        band = int(self.dut.band.value)
        nearest = self.loop.nearest_codes(mode, CLOCK_HZ)
        self.check(band in nearest, f"{label}: band {band} is a nearest code {nearest}")
        self.check(str(self.dut.cal_fail.value) == "0", f"{label}: cal_fail stays low")
        locked = await self.wait_for("locked", 1, 6)
        self.check(locked is not None, f"{label}: locked rises after the search")
        if locked is None:
            return None
        delay = cycles(locked - hold_fall)
        self.check(240 <= delay <= 480, f"{label}: locked rises {delay:.0f} cycles after vctrl_hold falls")
        error = abs(self.loop.fb_hz(mode, band) / CLOCK_HZ - 1.0)
        self.check(error < 1e-3, f"{label}: fb_cal is {error * 100:.4f} % off target at lock")
        return locked

    async def read_status(self):
        value, stable = await self.read(STATUS)
        return {"locked": value & 1, "cal_fail": (value >> 1) & 1, "searching": (value >> 2) & 1,
                "lost": (value >> 3) & 1, "band": (value >> 4) & 7, "stable": stable}


def mode_name(mode):
    return "even" if mode else "odd"


# Normal search at each corner in both modes
@cocotb.test()
@cocotb.parametrize(corner=["tt", "slow", "fast"], mode=[0, 1])
async def search(dut, corner, mode):
    bench = Bench(dut, f"search_{mode_name(mode)}_{corner}", corner)
    await bench.start(mode=mode)
    start = bench.enable_time
    locked = await bench.check_lock(mode_name(mode), start, "first lock")

    # Check the sequencer timing
    bias = bench.first("bias_en", 1, start)
    delays = {name: bench.first(name, 1, start) for name in ("ldo_en", "vco_en", "cp_en", "vctrl_hold")}
    bench.check(bias is not None and cycles(bias - start) <= 4, "bias_en rises within 4 cycles of en")
    for name, expected in (("ldo_en", 120), ("vco_en", 420), ("cp_en", 480), ("vctrl_hold", 0)):
        value = None if delays[name] is None or bias is None else cycles(delays[name] - bias)
        bench.check(value is not None and abs(value - expected) < 0.01,
                    f"{name} rises {value if value is None else round(value, 2)} cycles after bias_en, expected {expected}")
    for name in ("mode_even", "div_sel_8", "icp_even"):
        bench.check(int(getattr(dut, name).value) == mode, f"{name} follows mode {mode}")
    bench.check(int(dut.out_en_a.value) == 1 and int(dut.out_en_b.value) == 1, "both outputs enabled")
    if locked is not None:
        lock_time = us(locked - start)
        bench.check(lock_time <= 20, f"lock {lock_time:.2f} us after en (20 us allowed)")

    # Check that vctrl_hold stays high from bias_en to the end of the first search
    end = None if delays["cp_en"] is None else bench.first("searching", 0, delays["cp_en"])
    holds = [] if bias is None or end is None else [change for change in bench.changes("vctrl_hold", bias) if change[0] < end]
    span = None if bias is None or end is None else round(cycles(end - bias))
    falls = sum(1 for _, level in holds if level != "1")
    bench.check(holds == [(bias, "1")],
                f"vctrl_hold rises with bias_en and falls {falls} times before the search ends {span} cycles later")

    # Read the status and the last count
    await bench.hold(3)
    status = await bench.read_status()
    bench.check(status["locked"] == 1 and status["band"] == int(dut.band.value) and status["stable"],
                f"status register reads locked with band {status['band']}")
    low, _ = await bench.read(COUNT_LOW)
    high, _ = await bench.read(COUNT_HIGH)
    count = (high << 8) | low
    if bench.last_path is None or len(bench.last_path) < 4:
        bench.check(False, f"last count {count}: no whole search to compare it with")
    else:
        partner = bench.last_path[3]
        expected = bench.loop.window_count(mode_name(mode), partner, CLOCK_HZ)
        bench.check(abs(count - expected) < 1.5, f"last count {count} against the model's {expected:.2f} at code {partner}")
    bench.check(bench.worst_locked_error < 1e-3,
                f"largest error while locked {bench.worst_locked_error * 100:.4f} %")
    bench.done()


# Bands that can't be reached, and the half-step rule at the extreme codes
def extreme_scale(loop, mode, top, miss):
    """Frequency scale that leaves the extreme code a given fraction of a step beyond the target."""
    if top:
        c6, c7 = (loop.window_count(mode, code, CLOCK_HZ) for code in (6, 7))
        return TARGET_COUNT / (c7 - miss * (c6 - c7))
    c0, c1 = (loop.window_count(mode, code, CLOCK_HZ) for code in (0, 1))
    return TARGET_COUNT / (c0 + miss * (c0 - c1))


@cocotb.test()
@cocotb.parametrize(variant=["fast_odd", "slow_even", "dead", "top_edge", "bottom_edge"])
async def calibration_fail(dut, variant):
    bench = Bench(dut, f"cal_fail_{variant}")
    mode = 1 if variant in ("slow_even", "top_edge", "bottom_edge") else 0
    loop = bench.loop
    if variant == "fast_odd":
        loop.scale = extreme_scale(loop, "odd", True, 1.5)
        expect_fail, expect_band = True, 7
    elif variant == "slow_even":
        loop.scale = extreme_scale(loop, "even", False, 1.5)
        expect_fail, expect_band = True, 0
    elif variant == "dead":
        bench.oscillator_alive = False
        expect_fail, expect_band = True, None
    elif variant == "top_edge":
        loop.scale = extreme_scale(loop, "even", True, 0.9)
        expect_fail, expect_band = True, 7
    else:
        loop.scale = extreme_scale(loop, "even", False, 0.25)
        expect_fail, expect_band = False, 0
    dut._log.info(f"frequency scale {loop.scale:.4f}")

    await bench.start(mode=mode)
    start = bench.enable_time
    if expect_fail:
        failed = await bench.wait_for("cal_fail", 1, 25)
        bench.check(failed is not None, "cal_fail rises")
        if expect_band is None:
            bench.check(int(dut.band.value) in (0, 1), f"band stops at code {int(dut.band.value)} of the last pair")
        else:
            bench.check(int(dut.band.value) == expect_band, f"band stops at extreme code {int(dut.band.value)}")
        await bench.hold(10)
        bench.check(bench.first("locked", 1, start) is None, "locked never rises")
        bench.check(int(dut.vctrl_hold.value) == 1, "vctrl_hold stays high")
        status = await bench.read_status()
        bench.check(status["cal_fail"] == 1 and status["locked"] == 0, "status register reads cal_fail")

        # Recover with a working oscillator and a recalibration request
        if variant in ("fast_odd", "dead"):
            loop.scale = 1.0
            bench.oscillator_alive = True
            request = now_fs()
            await bench.write(COMMAND, 0x01)
            cleared = await bench.wait_for("cal_fail", 0, 1)
            bench.check(cleared is not None, "cal_fail clears on a recalibration request")
            await bench.check_lock(mode_name(mode), request, "lock after recovery")
    else:
        await bench.check_lock(mode_name(mode), start, "lock at the extreme code")
        bench.check(int(dut.band.value) == expect_band, f"band {int(dut.band.value)} is the extreme code")
    bench.done()


# Mode change while locked, by pin and by register
@cocotb.test()
async def mode_change(dut):
    bench = Bench(dut, "mode_change")
    await bench.start(mode=0)
    await bench.check_lock("odd", bench.enable_time, "odd lock")
    await bench.hold(2)

    change = now_fs()
    dut.mode.value = 1
    fall = await bench.wait_for("locked", 0, 1)
    bench.check(fall is not None and cycles(fall - change) <= 5, "locked falls within 5 cycles of the mode pin")
    await bench.check_lock("even", change, "even lock")
    bench.check(all(int(getattr(dut, name).value) == 1 for name in ("mode_even", "div_sel_8", "icp_even")),
                "mode_even, div_sel_8 and icp_even follow the pin")
    for name in ("bias_en", "ldo_en", "vco_en", "cp_en"):
        bench.check(not bench.changes(name, change), f"{name} stays high through the mode change")

    # Take the mode from the register
    await bench.hold(2)
    change = now_fs()
    await bench.write(CTRL, CTRL_RESET | MODE_SELECT)
    await bench.check_lock("odd", change, "odd lock by register")
    bench.check(int(dut.mode_even.value) == 0 and int(dut.mode.value) == 1, "register mode overrides the pin")
    value, _ = await bench.read(CTRL)
    bench.check(value == CTRL_RESET | MODE_SELECT, f"control register reads {value:#04x}")
    bench.done()


# Loss of lock and automatic recalibration
@cocotb.test()
async def loss_and_recal(dut):
    bench = Bench(dut, "loss_recal")
    await bench.start(mode=0)
    await bench.check_lock("odd", bench.enable_time, "first lock")
    first_band = int(dut.band.value)
    await bench.hold(2)

    # Step the oscillator down by three percent, beyond the window
    step = now_fs()
    bench.loop.scale = 0.97
    fall = await bench.wait_for("locked", 0, 20)
    bench.check(fall is not None, f"locked falls {us(fall - step) if fall else 0:.2f} us after the step")
    restart = await bench.wait_for("vctrl_hold", 1, 1)
    bench.check(restart is not None and cycles(restart - fall) <= 2, "recalibration starts on the loss")
    await bench.check_lock("odd", step, "lock after recalibration")
    bench.check(int(dut.band.value) < first_band, f"band moves from {first_band} to {int(dut.band.value)}")
    bench.worst_locked_error = 0.0
    await bench.hold(10)
    bench.check(bench.worst_locked_error < 1e-3,
                f"largest error while locked {bench.worst_locked_error * 100:.4f} %")
    bench.done()


# Sustained slip of 0.1 % with automatic recalibration off
@cocotb.test()
async def slip_recal_off(dut):
    bench = Bench(dut, "slip_recal_off")
    await bench.start(mode=0)
    await bench.check_lock("odd", bench.enable_time, "first lock")
    await bench.write(CTRL, CTRL_RESET & ~AUTO_RECAL)
    value, _ = await bench.read(CTRL)
    bench.check(value == CTRL_RESET & ~AUTO_RECAL, f"control register reads {value:#04x}")
    band = int(dut.band.value)
    await bench.hold(1)

    slip = now_fs()
    bench.loop.slip = 1e-3
    fall = await bench.wait_for("locked", 0, 30)
    bench.check(fall is not None and us(fall - slip) <= 17.0,
                f"locked falls {us(fall - slip) if fall else 0:.2f} us into the slip (17 us allowed)")
    await bench.hold(150)
    rises = [time for time, value in bench.changes("locked", slip) if value == "1"]
    bench.check(not rises, f"locked stays low for 150 us of slip, {len(rises)} rises")
    bench.check(not bench.changes("vctrl_hold", slip), "no recalibration starts")
    bench.check(int(dut.band.value) == band, "band holds")
    status = await bench.read_status()
    bench.check(status["lost"] == 1 and status["locked"] == 0, "status register reads lost")

    # End the slip and recalibrate by request
    bench.loop.slip = 0.0
    await bench.hold(20)
    bench.check(int(dut.locked.value) == 0, "locked stays low after the slip ends")
    request = now_fs()
    await bench.write(COMMAND, 0x01)
    await bench.check_lock("odd", request, "lock after the request")
    status = await bench.read_status()
    bench.check(status["lost"] == 0 and status["locked"] == 1, "status register clears lost")
    bench.done()


# Temperature ramps after lock
def residual_scale(loop, mode, falling):
    """Scale that leaves code 3 calibrated almost half a step away, on the side the drift worsens."""
    c2, c3, c4 = (loop.window_count(mode, code, CLOCK_HZ) for code in (2, 3, 4))
    if falling:
        return TARGET_COUNT / (c3 + 0.45 * (c2 - c3))
    return TARGET_COUNT / (c3 - 0.45 * (c3 - c4))


async def ramp(bench, start_c, end_c, duration_us, steps=400):
    for index in range(1, steps + 1):
        await bench.hold(duration_us / steps)
        bench.loop.temperature = start_c + (end_c - start_c) * index / steps
        bench.temperatures.append((now_fs(), bench.loop.temperature))


@cocotb.test()
@cocotb.parametrize(variant=["stress_up", "stress_down", "stress_recal_off", "measured_slow", "measured_fast"])
async def temperature_ramp(dut, variant):
    mode = "odd"
    corner = variant.split("_")[1] if variant.startswith("measured") else "tt"
    bench = Bench(dut, f"ramp_{variant}", corner)
    loop = bench.loop
    if not variant.startswith("measured"):
        # Drift of 300 ppm/K moves odd mode by about 4.1 of today's bank steps over the range
        loop.drift_override = -300.0
    drift = loop.drift_override if loop.drift_override is not None else loop.table.drift[mode]
    rising = variant != "stress_down"
    start_c, end_c = (-40.0, 125.0) if rising else (125.0, -40.0)
    falling_frequency = (drift < 0) == rising
    loop.temperature = start_c
    loop.scale = residual_scale(loop, mode, falling_frequency)
    dut._log.info(f"drift {drift:.1f} ppm/K, scale {loop.scale:.4f}, ramp {start_c:g} to {end_c:g} C")

    await bench.start(mode=0)
    await bench.check_lock(mode, bench.enable_time, f"lock at {start_c:g} C")
    first_band = int(dut.band.value)
    if variant == "stress_recal_off":
        await bench.write(CTRL, CTRL_RESET & ~AUTO_RECAL)
    begin = now_fs()
    await ramp(bench, start_c, end_c, 800, steps=800)
    await bench.hold(20)

    bench.check(bench.worst_locked_error < 2e-3,
                f"largest error while locked {bench.worst_locked_error * 100:.4f} % (0.2 % allowed)")
    band = int(dut.band.value)
    falls = [time for time, value in bench.changes("locked", begin) if value == "0"]
    goal = loop.lock_voltage(mode, first_band)
    leaves = goal <= loop.table.low + 1e-6 or goal >= loop.table.high - 1e-6
    if variant == "stress_recal_off":
        bench.check(falls and int(dut.locked.value) == 0, "locked falls and stays low")
        bench.check(band == first_band, "band holds with recalibration off")
    else:
        searches = sum(1 for _, value in bench.changes("vctrl_hold", begin) if value == "1")
        bench.check(band != first_band or not leaves,
                    f"band moves from {first_band} to {band} in {searches} searches, and the first band's"
                    f" lock voltage ends at {goal:.3f} V")

        # Accept cal_fail only where the last search found the target over half a step past the extreme code
        if int(dut.cal_fail.value) == 1:
            extreme, neighbour = (0, 1) if falling_frequency else (7, 6)
            failed = max((time for time, value in bench.changes("cal_fail", begin) if value == "1"), default=begin)
            loop.temperature = next((celsius for time, celsius in reversed(bench.temperatures) if time <= failed),
                                    start_c)
            edge, inner = (loop.window_count(mode, code, CLOCK_HZ) for code in (extreme, neighbour))
            beyond = (TARGET_COUNT - edge) * (1 if falling_frequency else -1)
            step = abs(inner - edge)
            bench.check(band == extreme and beyond > 0.5 * step - 1.0,
                        f"cal_fail at code {band}, the search at {loop.temperature:.1f} C finding the target"
                        f" {beyond:.2f} counts past code {extreme}, whose step is {step:.2f} counts")
            loop.temperature = end_c
        else:
            bench.check(int(dut.locked.value) == 1, f"locked at {end_c:g} C")
            goal = loop.lock_voltage(mode, band)
            bench.check(loop.table.low < goal < loop.table.high,
                        f"lock voltage {goal:.3f} V at the end lies inside the window")
    bench.done()


# Register reads with the sclk phase swept against the reference
@cocotb.test()
async def spi_phase_sweep(dut):
    bench = Bench(dut, "spi_phase")
    await bench.start(mode=0)
    start = bench.enable_time
    locked = await bench.check_lock("odd", start, "lock")
    bench.check(str(dut.sdo.value) == "0", "sdo low while csb is high")
    low, _ = await bench.read(COUNT_LOW)
    high, _ = await bench.read(COUNT_HIGH)
    count = (high << 8) | low

    steps = 12
    for step in range(steps):
        phase = step * CYCLE_FS // steps
        pattern = (0xA5 + 37 * step) & 0xFF
        await bench.write(SCRATCH, pattern, phase_fs=phase)
        status = 0x01 | (int(dut.band.value) << 4)
        expected = {CTRL: CTRL_RESET, COMMAND: 0, STATUS: status, COUNT_LOW: count & 0xFF,
                    COUNT_HIGH: count >> 8, SCRATCH: pattern}
        for address, value in expected.items():
            read, stable = await bench.read(address, phase_fs=phase)
            bench.check(read == value and stable,
                        f"phase {phase / 1e6:.3f} ns: register {address} reads {read:#04x}, expected {value:#04x}"
                        f"{'' if stable else ', sdo moved inside the setup time'}")
    bench.check(locked is not None and not bench.changes("locked", locked + 1), "lock holds through the sweep")
    bench.done()


# Writes that must change nothing
@cocotb.test()
async def bad_writes(dut):
    bench = Bench(dut, "bad_writes")
    await bench.start(mode=0)
    await bench.check_lock("odd", bench.enable_time, "lock")
    await bench.write(SCRATCH, 0x3C)
    before = {address: (await bench.read(address))[0] for address in range(6)}
    quiet = now_fs()

    await bench.write(STATUS, 0xFF)
    await bench.write(COUNT_LOW, 0xFF)
    await bench.write(COUNT_HIGH, 0xFF)
    after = {address: (await bench.read(address))[0] for address in range(6)}
    bench.check(after == before, "writes to read-only registers change nothing")

    await bench.write(0x06, 0xFF)
    await bench.write(0x7F, 0x00)
    value, _ = await bench.read(0x7F)
    bench.check(value == 0, "an unused address reads zero")
    after = {address: (await bench.read(address))[0] for address in range(6)}
    bench.check(after == before, "writes to unused addresses change nothing")

    await bench.write(CTRL, CTRL_RESET | 0xC0)
    value, _ = await bench.read(CTRL)
    bench.check(value == CTRL_RESET, f"reserved control bits read back as zero ({value:#04x})")

    # Cut a frame short, then send one too long
    await bench.transfer((SCRATCH << 8) | 0x99, length=12)
    value, _ = await bench.read(SCRATCH)
    bench.check(value == 0x3C, f"a short frame writes nothing ({value:#04x})")
    await bench.transfer((((SCRATCH << 8) | 0x5A) << 8) | 0xFF, length=24)
    value, _ = await bench.read(SCRATCH)
    bench.check(value == 0x5A, f"a long frame writes its first 16 bits only ({value:#04x})")

    await bench.write(COMMAND, 0xFE)
    await bench.hold(1)
    bench.check(not bench.changes("vctrl_hold", quiet), "no write restarts the search")
    bench.check(not bench.changes("locked", quiet), "locked holds through the bad writes")
    bench.done()


# Reset and disable in the middle of the search
@cocotb.test()
async def reset_mid_search(dut):
    bench = Bench(dut, "reset_mid_search")
    await bench.start(mode=1)
    start = bench.enable_time
    await bench.wait_for("cp_en", 1, 5)
    await bench.hold(4)
    bench.check(int(dut.vctrl_hold.value) == 1 and bench.changes("band", start), "reset lands inside the search")

    dut.rst_n.value = 0
    await Timer(1, "ns")
    values = {name: str(getattr(dut, name).value) for name in OUTPUTS}
    wrong = [name for name in OUTPUTS if values[name] != format(RESET_VALUES[name], "03b" if name == "band" else "b")]
    bench.check(not wrong, f"every output takes its reset value at once {wrong}")
    await bench.hold(0.2)
    release = now_fs()
    dut.rst_n.value = 1
    await bench.check_lock("even", release, "lock after reset")
    bias = bench.first("bias_en", 1, release)
    ldo = bench.first("ldo_en", 1, release)
    bench.check(bias is not None and ldo is not None and abs(cycles(ldo - bias) - 120) < 0.01,
                "the sequence starts again from bias_en")

    # Drop en in the search, then enable again
    dut.en.value = 0
    off = await bench.wait_for("bias_en", 0, 1)
    await Timer(1, "ns")
    bench.check(off is not None and all(int(getattr(dut, name).value) == 0
                                        for name in ("ldo_en", "vco_en", "cp_en", "vctrl_hold", "locked")),
                "en low turns every enable off")
    await bench.hold(1)
    again = now_fs()
    dut.en.value = 1
    await bench.check_lock("even", again, "lock after en returns")
    bench.done()
