"""The loop model closed around the calibration logic, under cocotb and Icarus Verilog."""

import argparse
import heapq
import importlib
import json
import logging
import math
import os
import random
import shutil
import sys
from time import monotonic
from dataclasses import asdict, dataclass
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from alsring import model, record

ROOT = Path(__file__).resolve().parent.parent
TOP = "alsring_logic"
PLAN = "ALSRING_COSIM_PLAN"

PERIOD_PS = 40_000
INPHASE_DELAY_PS = 2_000
READ_DELAY_PS = 1_000
FB_PULSE_PS = 4_000
SETTLED = 50e-12
FINAL_CYCLES = 64

CTRL, BAND, PUMP, DUTY, STATUS = range(5)
OUTPUTS = ("band", "nsel", "icp", "duty", "preset", "pump_en", "resetb", "locked", "cal_fail",
           "ready")
STATUS_FIELDS = {"locked": (0, 1), "lost": (1, 1), "cal_fail": (2, 1), "band_done": (3, 1),
                 "duty_done": (4, 1), "band": (5, 4), "duty": (9, 5), "ready": (14, 1)}

# sequencer state, read inside the logic by the cases that need it
PROBES = {"state": "sequencer.state", "elapsed": "sequencer.elapsed"}
STATES = ("off", "bias", "preset", "settle", "count", "pull-in", "locked", "fail", "hold")


class CosimError(RuntimeError):
    pass


# register words

def ctrl_word(enable=True, nsel=0, restart=False):
    return int(bool(enable)) | int(bool(restart)) << 1 | (nsel & 7) << 2


def override_word(value, override=True):
    return int(bool(override)) | value << 1


def status_fields(word):
    if word is None:
        return None
    return {name: (word >> low) & ((1 << width) - 1) for name, (low, width) in STATUS_FIELDS.items()}


def nsel_code(n):
    if n not in model.GRADES:
        raise CosimError(f"N = {n} is not a speed grade")
    return n // 4 - 4


def divider_ratio(nsel):
    return 4 * (min(nsel, 4) + 4)


def level(value):
    """A port's value as an int, or None when any bit is unknown."""
    text = str(value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else None


def unknown_bits(value):
    text = str(value)
    return [len(text) - 1 - index for index, char in enumerate(text) if char not in "01"]


# per-cycle record and the rules that read it

@dataclass
class Record:
    start_us: float
    ref_us: float | None
    outputs: dict
    status: int | None
    fb_us: list
    phase_error: float | None
    ring_phase: float
    n: int
    reg_read: tuple | None = None
    probes: dict | None = None

    def flag(self, name):
        return bool(self.outputs.get(name))

    def field(self, name):
        fields = status_fields(self.status)
        return None if fields is None else fields[name]

    def state(self):
        if not self.probes or self.probes.get("state") is None:
            return None
        return STATES[self.probes["state"]]


def rises(records, name, begin=0):
    """Indices where an output goes from low to high, from index begin on."""
    found = []
    for index in range(max(begin, 1), len(records)):
        if records[index].flag(name) and not records[index - 1].flag(name):
            found.append(index)
    return found


def final_error(records):
    errors = [r.phase_error for r in records[-FINAL_CYCLES:]]
    if len(errors) < FINAL_CYCLES or any(e is None or not math.isfinite(e) for e in errors):
        return None
    return sum(errors) / len(errors)


def settle_time(records, begin=0, final=None):
    """Reference edge (us) of the last record from begin on whose phase error is more than
    50 ps from its final value; a missing comparison counts as outside."""
    final = final_error(records) if final is None else final
    if final is None:
        return None
    last = None
    for record in records[begin:]:
        error = record.phase_error
        if error is None or not math.isfinite(error) or abs(error - final) > SETTLED:
            last = record.start_us + PERIOD_PS / 2e6
    return last


def lock_time(records, origin_us, begin=0):
    """Lock time (us from origin_us): the later of locked's last rise, with locked held to the
    end of the record, and the last moment the phase error is more than 50 ps from its final
    value. None when the record does not end locked and settled."""
    if not records or not records[-1].flag("locked"):
        return None
    edges = rises(records, "locked", begin)
    if records[begin].flag("locked"):
        edges = [begin] + edges
    if not edges:
        return None
    locked_at = records[edges[-1]].start_us
    final = final_error(records)
    if final is None:
        return None
    settled = settle_time(records, begin, final)
    return max(locked_at, settled if settled is not None else locked_at) - origin_us


# the ring's divider edges as pulses on fb

def fb_pulses(times_ps, ratio_hz):
    """Rise and fall events (ps, level) for fb edges at times_ps, the pulse at most 45% of the
    fb period so that a fast search band never merges two pulses."""
    width = FB_PULSE_PS
    if ratio_hz > 0:
        width = min(width, int(0.45e12 / ratio_hz))
    events = []
    for time in times_ps:
        events.append((time, 1))
        events.append((time + max(width, 1), 0))
    return events


def cycle_events(start_ps, fb_times_ps, fb_hz, ref_running, inphase, cmp):
    """Every port change of one reference cycle, as (time ps, order, port, level)."""
    events = [(time, 1, "fb", value) for time, value in fb_pulses(fb_times_ps, fb_hz)]
    events.append((start_ps + READ_DELAY_PS, 0, "sample", None))
    if ref_running:
        edge = start_ps + PERIOD_PS // 2
        events.append((edge, 2, "refclk", 1))
        events.append((edge + INPHASE_DELAY_PS, 3, "inphase", int(inphase)))
        events.append((edge + INPHASE_DELAY_PS, 3, "cmp", int(cmp)))
    return events


# the bench inside the simulator

class Bench:
    """One loop model driven by the logic's outputs, one reference cycle a call."""

    def __init__(self, dut, params, seed=1, clamps=None, probes=False):
        self.dut = dut
        self.params = params
        self.loop = model.Loop(params)
        self.loop.ring_phase = random.Random(seed).random()
        for band, (floor, ceiling) in (clamps or {}).items():
            self.loop.curves[int(band)] = clamped(self.loop.curves[int(band)], floor, ceiling)
        self.records = []
        self.events = []
        self.next_start = None
        self.released = False
        self.release_us = None
        self.pending = None
        self.unknown = set()
        self.reset_us = None
        self.inphase_low = None
        self.changes = {}
        self.probes = {}
        if probes:
            for name, path in PROBES.items():
                handle = dut
                for part in path.split("."):
                    handle = getattr(handle, part)
                self.probes[name] = handle

    @property
    def now_ps(self):
        return int(get_sim_time("ps"))

    @property
    def now_us(self):
        return self.now_ps / 1e6

    def drive(self, port, value):
        getattr(self.dut, port).value = value

    def watch(self, *ports):
        """Log every change of each port as (ps, level), glitches included, from now on."""
        for port in ports:
            self.changes[port] = [(self.now_ps, level(getattr(self.dut, port).value))]
            cocotb.start_soon(self.follow(port))

    async def follow(self, port):
        signal = getattr(self.dut, port)
        while True:
            await signal.value_change
            self.changes[port].append((self.now_ps, level(signal.value)))

    def outputs(self):
        values = {}
        for name in OUTPUTS:
            raw = getattr(self.dut, name).value
            values[name] = level(raw)
            for bit in unknown_bits(raw):
                self.unknown.add((name, bit))
        return values

    async def power_up(self, reset_cycles=4, after=4):
        """Ports quiet, rst_n pulsed low and held for reset_cycles, then released, and after
        more cycles for the logic's reset synchronisers before any register write."""
        for port in ("refclk", "fb", "inphase", "cmp", "reg_write", "reg_addr", "reg_wdata"):
            self.drive(port, 0)
        self.drive("rst_n", 1)
        await Timer(READ_DELAY_PS, "ps")
        self.drive("rst_n", 0)
        self.reset_us = self.now_us
        await Timer(PERIOD_PS - READ_DELAY_PS, "ps")
        self.next_start = self.now_ps
        await self.run(reset_cycles)
        self.drive("rst_n", 1)
        self.release_us = self.now_us
        await self.run(after)

    async def run(self, cycles, ref_running=True):
        for _ in range(cycles):
            await self.cycle(ref_running)
        return self.records[-1] if self.records else None

    async def until(self, test, limit, ref_running=True):
        """Cycles until test(record) holds, at most limit; the record's index or None."""
        for _ in range(limit):
            record = await self.cycle(ref_running)
            if test(record):
                return len(self.records) - 1
        return None

    async def write(self, address, value):
        self.pending = ("write", address, value)
        await self.cycle()

    async def read(self, address):
        self.pending = ("read", address, 0)
        record = await self.cycle()
        return record.reg_read[1]

    async def cycle(self, ref_running=True):
        dut = self.dut
        if self.now_ps < self.next_start:
            await Timer(self.next_start - self.now_ps, "ps")
        start = self.next_start
        self.next_start = start + PERIOD_PS
        self.drive("refclk", 0)

        # register port for this cycle
        kind, address, value = self.pending or ("status", STATUS, 0)
        self.pending = None
        self.drive("reg_addr", address)
        self.drive("reg_wdata", value if kind == "write" else 0)
        self.drive("reg_write", int(kind == "write"))

        # the logic's outputs since the last reference edge set this cycle's loop
        out = self.outputs()
        probed = {name: level(handle.value) for name, handle in self.probes.items()} or None
        codes = {name: (value or 0) for name, value in out.items()}
        n = divider_ratio(codes["nsel"])
        loop = self.loop
        period = loop.period
        band = codes["band"]
        freq = loop.frequency(band, loop.vtune)

        # resetb rose at the last reference edge, half a period ago
        if codes["resetb"] and not self.released:
            loop.next_fb = loop.ring_phase + n - freq * period / 2
            loop.next_fb = max(loop.next_fb, loop.ring_phase + 1e-9)
        self.released = bool(codes["resetb"])
        upcoming = loop.next_fb if loop.next_fb is not None else float(n)
        ring_phase = (1 - (upcoming - loop.ring_phase - freq * period / 2) / n) % 1.0

        began = loop.time
        state = loop.cycle(band, n, codes["icp"], codes["duty"], bool(codes["preset"]),
                           bool(codes["pump_en"]), ref_running)
        fb_ps = []
        if self.released:
            fb_ps = [start + round((time - began) * 1e12) for time in state.fb_times]
        forced_low = self.inphase_low is not None and self.inphase_low(probed)
        inphase = state.inphase and not forced_low
        for event in cycle_events(start, fb_ps, freq / n, ref_running, inphase, state.cmp):
            heapq.heappush(self.events, event)

        # port changes in time order, pulses running over the cycle's end left queued
        read = None
        while self.events and self.events[0][0] < self.next_start:
            time, _, port, value = heapq.heappop(self.events)
            if time > self.now_ps:
                await Timer(time - self.now_ps, "ps")
            if port == "sample":
                raw = dut.reg_rdata.value
                read = level(raw)
                for bit in unknown_bits(raw):
                    self.unknown.add((f"reg_rdata[{address}]", bit))
            else:
                self.drive(port, value)

        error = state.phase_error if math.isfinite(state.phase_error) else None
        record = Record(
            start_us=start / 1e6,
            ref_us=(start + PERIOD_PS // 2) / 1e6 if ref_running else None,
            outputs=out,
            status=read if address == STATUS else None,
            fb_us=[time / 1e6 for time in fb_ps],
            phase_error=error,
            ring_phase=ring_phase,
            n=n,
            reg_read=(address, read) if kind == "read" else None,
            probes=probed)
        self.records.append(record)
        return record

    # sequences
    async def cold_start(self, n, limit=1500, tail=256):
        """Enable at N from reset, until locked and duty_done, then a tail for the final error.
        The record's index of the enable write is returned."""
        await self.write(CTRL, ctrl_word(True, nsel_code(n)))
        begin = len(self.records) - 1
        await self.until(lambda r: r.flag("locked") or r.flag("cal_fail"), limit)
        if self.records[-1].flag("locked"):
            await self.run(tail)
        return begin

    def dump(self, path):
        Path(path).write_text(json.dumps([asdict(r) for r in self.records]))


def clamped(curve, floor_hz, ceiling_hz):
    """A band whose ring cannot run below floor_hz or above ceiling_hz."""
    def frequency(vtune):
        value = curve(vtune)
        if floor_hz is not None:
            value = max(value, floor_hz)
        if ceiling_hz is not None:
            value = min(value, ceiling_hz)
        return value
    return frequency


# the search as the logic ran it

def search_seen(records, begin):
    """The binary search and neighbour check read from the band outputs from index begin on,
    on the logic's schedule (band set, 4 cycles' wait, then 32 or 64 counted), with the ring's
    phase where each counted window opens. Returns the steps and the 7 start phases for
    model.search, or None when no search is seen."""
    bands_out = [r.outputs.get("band") for r in records]
    first = None
    for index in range(begin + 1, len(records)):
        if bands_out[index] != bands_out[index - 1] and bands_out[index] in (4, 8, 12):
            first = index if bands_out[index] == 8 else index - 36
            break
    if first is None or first < begin:
        return None

    steps = []
    at = first
    for _ in range(4):
        at = nearest_change(bands_out, at)
        steps.append(step_at(records, at, 32))
        at += 36
    at = nearest_change(bands_out, at)
    result = bands_out[at] if at < len(records) else None
    if result is None:
        return None
    steps.append(step_at(records, at, 64))
    for candidate in (result - 1, result + 1):
        if 0 <= candidate < model.BANDS:
            at = nearest_change(bands_out, at + 68)
            steps.append(step_at(records, at, 64))

    phases = [step["phase"] for step in steps[:4]] + [0.0, 0.0, 0.0]
    for slot, candidate in zip((4, 5, 6), (result, result - 1, result + 1)):
        for step in steps[4:]:
            if step["band"] == candidate:
                phases[slot] = step["phase"]
    return steps, phases


def nearest_change(values, at):
    for offset in (0, -1, 1, -2, 2):
        index = at + offset
        if 0 < index < len(values) and values[index] != values[index - 1]:
            return index
    return at


def step_at(records, at, cycles):
    """One count: the band shown from record at (set at the edge before it), and the fb
    edges over the window that the logic counts, with the ring's phase where it opens.

    The logic takes its base four edges after the band is set, but the Gray crossing lags
    the fb count by two refclk edges and its register by one, so the window it counts opens at
    the first edge after the band is set and closes cycles edges later.
    """
    opens = at
    band = records[at].outputs.get("band") if at < len(records) else None
    step = {"band": band, "cycles": cycles, "set": at, "opens": opens, "edges": None,
            "phase": 0.0}
    window = records[opens:opens + cycles + 1]
    if len(window) <= cycles or window[0].ref_us is None:
        return step
    low = window[0].ref_us
    high = low + cycles * PERIOD_PS / 1e6
    step["edges"] = sum(1 for r in window for t in r.fb_us if low < t <= high)
    step["phase"] = window[0].ring_phase
    return step


def edge_us(records, index):
    """The reference edge that set record index's outputs."""
    return records[index].start_us - PERIOD_PS / 2e6


# the cocotb entry and the runner

@cocotb.test()
async def plan(dut):
    """Runs the scenario that the plan file names, and writes its result beside it."""
    spec = json.loads(Path(os.environ[PLAN]).read_text())
    module, name = spec["scenario"].split(":")
    scenario = getattr(importlib.import_module(module), name)
    result = await scenario(dut, **spec["args"])
    Path(spec["result"]).write_text(json.dumps(result, indent=1, default=str))


def require():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise CosimError(f"missing tool: {', '.join(missing)} (Icarus Verilog)")


class Simulator:
    """One Icarus build of the logic in workdir/build, reused by every run."""

    def __init__(self, workdir, rtl=None):
        require()
        from cocotb_tools.runner import get_runner
        logging.getLogger("cocotb").setLevel(logging.WARNING)
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.rtl = Path(rtl or ROOT / "rtl").resolve()
        sources = sorted(self.rtl.glob("*.sv"))
        if not sources:
            raise CosimError(f"no SystemVerilog sources in {self.rtl}")
        self.runner = get_runner("icarus")
        log = self.workdir / "build.log"
        try:
            self.runner.build(sources=sources, hdl_toplevel=TOP, build_dir=self.workdir / "build",
                              timescale=("1ns", "1ps"), always=True, log_file=log)
        except (RuntimeError, SystemExit) as error:
            raise CosimError(f"Icarus build of {self.rtl} failed ({error}); see {log}") from None
        self.runs = 0

    def run(self, name, scenario, **args):
        """Run scenario (module:function) in a fresh simulation; its result dict."""
        folder = self.workdir / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        result = folder / "result.json"
        spec = {"scenario": scenario, "args": args, "result": str(result)}
        plan_file = folder / "plan.json"
        plan_file.write_text(json.dumps(spec, indent=1))
        path = os.pathsep.join([str(ROOT)] + [p for p in [os.environ.get("PYTHONPATH")] if p])
        env = {PLAN: str(plan_file), "PYTHONPATH": path, "COCOTB_LOG_LEVEL": "WARNING"}
        log = folder / "sim.log"
        try:
            self.runner.test(test_module="alsring.cosim", hdl_toplevel=TOP, test_dir=folder,
                             build_dir=self.workdir / "build", extra_env=env, seed=1,
                             log_file=log, results_xml=str(folder / "results.xml"))
        except (RuntimeError, SystemExit) as error:
            raise CosimError(f"{name}: simulation failed ({error}); see {log}") from None
        self.runs += 1
        if not result.exists():
            raise CosimError(f"{name}: the scenario left no result; see {log}")
        return json.loads(result.read_text())


def case_folder():
    return Path(os.environ[PLAN]).parent


# start-up around the logic: cold start, N change, relock

def first(records, test, begin=0):
    return next((i for i in range(begin, len(records)) if test(records[i])), None)


def phases_of(records, begin, origin_us, reset_us=None):
    """Named phases (name, from us, to us) of one start from index begin, read from the logic's
    outputs and its sequencer state, and the search seen. A phase whose end never came is left
    out, and pull-in is marked when lock is not declared."""
    phases = []
    end_us = records[-1].start_us
    seen = search_seen(records, begin)
    dividers = first(records, lambda r: r.flag("resetb"), begin)
    preset = first(records, lambda r: r.state() == "preset", begin)
    pulled = rises(records, "pump_en", begin + 1)
    pump_on = pulled[0] if pulled else None
    locked = None if pump_on is None else first(records, lambda r: r.flag("locked"), pump_on)

    # reset and bias on a cold start, the loss on a relock
    if reset_us is not None:
        if dividers is not None:
            phases.append(("reset", reset_us, edge_us(records, dividers)))
            if preset is not None:
                phases.append(("bias wait", edge_us(records, dividers), edge_us(records, preset)))
    else:
        lost = first(records, lambda r: not r.flag("locked"), begin)
        if lost is not None:
            phases.append(("lock loss", records[begin].start_us, edge_us(records, lost)))

    # search
    if seen:
        steps, _ = seen
        search_from = edge_us(records, steps[0]["set"])
        if preset is not None:
            phases.append(("preset", edge_us(records, preset), search_from))
        if len(steps) > 4:
            check_from = edge_us(records, steps[4]["set"])
            phases.append(("band search", search_from, check_from))
            check_to = edge_us(records, pump_on) if pump_on is not None else end_us
            phases.append(("neighbour check", check_from, check_to))

    # lock, trim and ready
    if pump_on is not None and locked is None:
        phases.append(("pull-in, not locked", edge_us(records, pump_on), end_us))
    elif pump_on is not None:
        run_from = max(pump_on, locked - 128)
        phases.append(("pull-in", edge_us(records, pump_on), edge_us(records, run_from)))
        phases.append(("lock declaration", edge_us(records, run_from), edge_us(records, locked)))
        done = first(records, lambda r: r.field("duty_done"), locked)
        if done is not None:
            phases.append(("duty trim", edge_us(records, locked), edge_us(records, done)))
        ready = first(records, lambda r: r.flag("ready"), locked)
        if ready is not None:
            fall = first(records, lambda r: not r.flag("ready"), ready)
            phases.append(("ready", edge_us(records, ready),
                           end_us if fall is None else edge_us(records, fall)))
    return [(name, a - origin_us, b - origin_us) for name, a, b in phases], seen


def start_summary(records, begin, origin, bands, n, lock, reset_us=None):
    phases, seen = phases_of(records, begin, origin, reset_us)
    last = records[-1]
    final = final_error(records) if last.flag("locked") else None
    settled = settle_time(records, begin, final) if final is not None else None
    ready = next(iter(rises(records, "ready", begin + 1)), None)
    summary = {"phases": phases, "lock_us": lock, "band": last.outputs["band"],
               "locked": last.flag("locked"), "cal_fail": last.flag("cal_fail"),
               "duty": last.outputs["duty"],
               "ready_us": None if ready is None else edge_us(records, ready) - origin,
               "final_ps": None if final is None else final * 1e12,
               "settled_us": None if settled is None else settled - origin}
    if seen and bands is not None:
        steps, start_phases = seen
        summary["steps"] = steps
        summary["phases_in"] = start_phases
        summary["model_band"] = model.search(bands, n, start_phases)
        pulled = rises(records, "pump_en", begin + 1)
        summary["logic_band"] = records[pulled[0]].outputs["band"] if pulled else None
    return summary


def changes_since(bench, port, since_ps):
    """A port's changes from since_ps on, after its level at since_ps."""
    before = [change for change in bench.changes[port] if change[0] < since_ps]
    return [(since_ps, before[-1][1])] + [c for c in bench.changes[port] if c[0] >= since_ps]


async def start_up(dut, params, n, relock_n, seed=1):
    """Cold start at n from reset, then an N change to relock_n while locked, with every change
    of locked and ready logged."""
    params = model.Params(**params)
    bench = Bench(dut, params, seed=seed, probes=True)
    bench.watch("locked", "ready")
    await bench.power_up()
    origin = bench.release_us
    result = {"n": n, "relock_n": relock_n}
    try:
        begin = await bench.cold_start(n)
        lock = lock_time(bench.records, origin, begin)
        result["cold"] = start_summary(bench.records, begin, origin, params.bands, n, lock,
                                       reset_us=bench.reset_us)
        if lock is None:
            return result

        await bench.write(CTRL, ctrl_word(True, nsel_code(relock_n)))
        change = len(bench.records) - 1
        change_us = bench.records[change].start_us
        await bench.until(lambda r: not r.flag("locked"), 64)
        await bench.until(lambda r: r.flag("locked") or r.flag("cal_fail"), 1500)
        if bench.records[-1].flag("locked"):
            await bench.run(256)
        relock = lock_time(bench.records, change_us, change)
        result["relock"] = start_summary(bench.records, change, change_us, params.bands,
                                         relock_n, relock)
        since = round(change_us * 1e6)
        result["changes"] = {port: changes_since(bench, port, since)
                             for port in ("locked", "ready")}
        result["change_ps"] = since
        return result
    finally:
        bench.dump(case_folder() / "records.json")


def print_start(summary, label):
    print(f"{label}:")
    for name, began, ended in summary["phases"]:
        print(f"  {name:30s} {began:7.2f} to {ended:7.2f} us")
    if summary["lock_us"] is None:
        state = "cal_fail high" if summary["cal_fail"] else "not locked"
        print(f"  band {summary['band']}, {state}")
        return
    final = round(summary["final_ps"], 1) + 0
    print(f"  band {summary['band']}, within 50 ps of its final {final:.1f} ps "
          f"from {summary['settled_us']:.2f} us, duty code {summary['duty']}")


def print_figures(summary, lock_name, ready_name):
    lock, ready = summary["lock_us"], summary["ready_us"]
    print(f"{lock_name} = " + ("not locked" if lock is None else f"{lock:.2f}"))
    print(f"{ready_name} = " + ("not locked" if lock is None else
                                "not ready" if ready is None else f"{ready:.2f}"))


def params_dict(params):
    return asdict(params)


def closed_start_up(params, n, relock_n, simulator):
    """start_up in Icarus, printed as the Python sequencer's start-up prints; True when both
    starts lock and reach ready."""
    result = simulator.run(f"start-n{n}-n{relock_n}", "alsring.cosim:start_up",
                           params=params_dict(params.replace(n=n)), n=n, relock_n=relock_n)
    cold = result["cold"]
    print_start(cold, f"cold start at N = {n}, model closed around the logic, "
                      "times from the release of rst_n")
    print_figures(cold, "lock_us", "ready_us")
    relock = result.get("relock")
    if relock is not None:
        print_start(relock, f"relock after N changes from {n} to {relock_n}, "
                            "times from the register write")
        print_figures(relock, "relock_us", "relock_ready_us")
    return (relock is not None and None not in (cold["lock_us"], cold["ready_us"],
                                                relock["lock_us"], relock["ready_us"]))


# the start-up from the command line

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="cold start, N change and relock with the loop model closed around the logic")
    parser.add_argument("--n", type=int, choices=model.GRADES, required=True)
    parser.add_argument("--relock-n", type=int, choices=model.GRADES, default=None)
    parser.add_argument("--params", default=None, help="TOML parameter file (default the corner's)")
    parser.add_argument("--bands", default=None,
                        help="fit log or bands.txt (default tests/cases/bands-CORNER.log)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--log", default=None, help="record the run in this new log")
    parser.add_argument("--dir", default=None, help="run folder (default build/runs/model-nN)")
    parser.add_argument("--rtl", default=None, help="folder of the logic's sources (default rtl)")
    args = parser.parse_args(argv)
    relock_n = args.relock_n or (32 if args.n != 32 else 16)
    began = monotonic()

    # inputs first, so that a bad file leaves no log and no run folder
    try:
        params_path = Path(args.params or model.corner_params_path(args.corner))
        bands_path = Path(args.bands or ROOT / "tests" / "cases" / f"bands-{args.corner}.log")
        params = model.Params.load(params_path)
        params = params.replace(bands=model.read_bands(bands_path).tolist())
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 2

    with record.log(args.log, args.corner, "model closed around the logic"):
        print(f"parameters {shown(params_path)}, bands from {shown(bands_path)}")
        try:
            simulator = Simulator(args.dir or ROOT / "build" / "runs" / f"model-n{args.n}",
                                  args.rtl)
            done = closed_start_up(params, args.n, relock_n, simulator)
        except CosimError as error:
            print(error, file=sys.stderr)
            return 1
        record.print_times(began)
    return 0 if done else 1


if __name__ == "__main__":
    sys.exit(main())
