"""Self-checking cases of the calibration logic, with the loop model closed around it."""

import argparse
import math
import sys
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np

from alsring import cosim, model, record, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOCK_LIMIT_US = 40.0
SEARCH_TIMEOUT = 875
FREF = 25e6
TRIM_CYCLES = sum(model.DUTY_WINDOWS)

# The first in-phase level driven in a cycle reaches the lock detector through its two-flop
# synchroniser three edges later, and the run of 128 ends 127 cycles after that.
LOCK_LATENCY = 3 + 127


# band tables

def corner_params(corner, n):
    params = model.Params.load(model.corner_params_path(corner))
    bands = model.read_bands(CASES / f"bands-{corner}.log")
    return params.replace(n=n, bands=bands.tolist())


def ladder(top_middle, ratio=1.085, span=0.17):
    """16 bands, band 0 fastest, each a fixed ratio below the one before."""
    middles = top_middle / ratio ** np.arange(model.BANDS)
    return np.column_stack([middles * (1 - span), middles, middles * (1 + span)]).tolist()


def ladder_through(band, middle, ratio=1.085):
    return ladder(middle * ratio ** band, ratio)


def counts_above(n, counts):
    """Band middle (MHz) whose 32-cycle count is 32 + counts on average."""
    return (32 + counts) / 32 * n * FREF / 1e6


def synthetic(n, bands):
    return model.Params.load(CASES / "loop_nominal.toml").replace(n=n, bands=bands)


def gap_804():
    """Band 2 runs no lower than 804 MHz and band 3 no higher than 790, so nothing holds
    800 MHz, and band 2 is the nearer over 64 cycles."""
    upper = [[1000.0, 1150.0, 1300.0], [880.0, 960.0, 1050.0], [804.0, 850.0, 900.0]]
    lower = np.array([600.0, 700.0, 790.0]) / 1.085 ** np.arange(13)[:, None]
    return upper + lower.tolist()


def nearest_band(bands, n):
    middles = np.array(bands)[:, 1]
    return int(np.argmin(np.abs(64 * middles * 1e6 / (n * FREF) - 64)))


# scenarios, run inside the simulator

async def reset_test(dut):
    bench = cosim.Bench(dut, model.Params.load(CASES / "loop_nominal.toml").replace(
        bands=model.read_bands(CASES / "bands-tt.log").tolist()))
    for port in ("refclk", "fb", "inphase", "cmp", "reg_write", "reg_addr", "reg_wdata"):
        bench.drive(port, 0)
    bench.drive("rst_n", 1)
    await cosim.Timer(cosim.READ_DELAY_PS, "ps")
    bench.drive("rst_n", 0)
    await cosim.Timer(cosim.PERIOD_PS - cosim.READ_DELAY_PS, "ps")
    bench.next_start = bench.now_ps

    # every register with rst_n low, then right after release
    during = set()
    for address in range(8):
        await bench.read(address)
    during |= bench.unknown
    bench.drive("rst_n", 1)
    for address in range(8):
        await bench.read(address)
    after = bench.unknown - during
    bench.dump(cosim.case_folder() / "records.json")
    names = sorted(f"{name}[{bit}]" for name, bit in bench.unknown)
    return {"passed": not bench.unknown, "x_outputs": len(bench.unknown),
            "figures": {"unknown bits in reset": len(during), "after release": len(after)},
            "note": ", ".join(names[:12])}


async def cold_start(dut, params, n, seed=1, clamps=None, expect_band=None):
    """Cold start from reset at n; judged on lock, lock time, cal_fail and (if given) band."""
    params = model.Params(**params)
    bench = cosim.Bench(dut, params, seed=seed, clamps=clamps)
    try:
        await bench.power_up()
        begin = await bench.cold_start(n)
        records = bench.records
        lock = cosim.lock_time(records, bench.release_us, begin)
        summary = cosim.start_summary(records, begin, bench.release_us, params.bands, n, lock)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    band = summary["band"]
    passed = (lock is not None and lock <= LOCK_LIMIT_US and not summary["cal_fail"]
              and (expect_band is None or band == expect_band))
    figures = {"lock_us": lock, "band": band, "model band": summary.get("model_band"),
               "final_ps": summary["final_ps"], "duty": summary["duty"]}
    if expect_band is not None:
        figures["expected band"] = expect_band
    misread = first_misread(summary.get("steps"), n, params.bands)
    if misread is not None:
        figures["misread"] = misread
    return {"passed": passed, "figures": figures, "search": search_check(summary)}


def search_check(summary):
    if "model_band" not in summary:
        return None
    return {"logic": summary.get("logic_band"), "model": summary["model_band"],
            "steps": [(s["band"], s["cycles"], s["edges"]) for s in summary["steps"]],
            "phases": summary["phases_in"]}


def first_misread(steps, n, bands):
    """The first 32-cycle count that fell on the other side of 32 from its band's middle."""
    if not steps:
        return None
    for step in steps[:4]:
        expected = 32 * bands[step["band"]][1] * 1e6 / (n * FREF)
        if step["edges"] is not None and (step["edges"] > 32) != (expected > 32):
            return f"band {step['band']} read {step['edges']} for {expected:.2f}"
    return "none"


async def no_lock(dut, params, n, seed=1, clamps=None, icp_zero=False):
    """A start that must not lock: cal_fail after one retry, locked never high."""
    params = model.Params(**params)
    if icp_zero:
        # Params refuses a zero pump current, so it is set after the check
        params.icp = 0.0
    bench = cosim.Bench(dut, params, seed=seed, clamps=clamps)
    try:
        await bench.power_up()
        await bench.write(cosim.CTRL, cosim.ctrl_word(True, cosim.nsel_code(n)))
        begin = len(bench.records) - 1
        failed = await bench.until(lambda r: r.flag("cal_fail"), 3 * SEARCH_TIMEOUT)
        await bench.run(125)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    records = bench.records[begin:]
    searches = len(cosim.rises(records, "pump_en"))
    ever_locked = any(r.flag("locked") for r in records)
    last = records[-1]
    held = last.flag("cal_fail") and last.flag("preset") and not last.flag("pump_en")
    passed = failed is not None and held and not ever_locked and searches == 2
    fail_us = None if failed is None else bench.records[failed].start_us - bench.release_us
    return {"passed": passed,
            "figures": {"cal_fail_us": fail_us, "pull-ins": searches,
                        "locked ever": int(ever_locked), "band": last.outputs["band"],
                        "held with preset": int(held)}}


async def reference_stop(dut, params, n, seed=1, stop_cycles=250):
    """Lock, stop the reference for stop_cycles, then let it run again and relock."""
    params = model.Params(**params)
    bench = cosim.Bench(dut, params, seed=seed)
    try:
        await bench.power_up()
        await bench.cold_start(n, tail=128)
        locked = bench.records[-1].flag("locked")
        stop = len(bench.records)
        stop_us = bench.records[-1].start_us + cosim.PERIOD_PS / 1e6
        await bench.run(stop_cycles, ref_running=False)
        during = bench.records[stop:]
        lost = next((r for r in during if not r.flag("locked") and r.field("lost")
                     and not r.field("locked")), None)
        lost_us = None if lost is None else lost.start_us - stop_us
        quiet = all(not r.flag("pump_en") and r.flag("preset") for r in during[25:])
        back = len(bench.records)
        back_us = bench.records[-1].start_us + cosim.PERIOD_PS / 1e6
        await bench.until(lambda r: r.flag("locked") or r.flag("cal_fail"), 1500)
        relocked = bench.records[-1].flag("locked")
        if relocked:
            await bench.run(256)
        relock = cosim.lock_time(bench.records, back_us, back)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    passed = (locked and lost_us is not None and lost_us <= 1.0 and quiet
              and relock is not None and relock <= LOCK_LIMIT_US
              and not bench.records[-1].flag("cal_fail"))
    return {"passed": passed,
            "figures": {"locked before": int(locked), "lost_us": lost_us,
                        "pump off with preset": int(quiet), "relock_us": relock}}


# the duty search's trials

def trials_of(records, locked):
    """(code, cycles) of each trial, and the index of the record where duty_done rises. The
    search reads the locked flop, so it starts in the cycle after the record locked where lock
    is declared. A trial ends where the duty output changes or duty_done rises."""
    trials, start = [], locked + 1
    for index in range(locked + 2, len(records)):
        record = records[index]
        done = bool(record.field("duty_done"))
        if done or record.outputs["duty"] != records[index - 1].outputs["duty"]:
            trials.append((records[start].outputs["duty"], index - start))
            start = index
        if done:
            return trials, index
    return trials, None


def expected_trim(params, freq):
    """The code the search must find against the model's comparator at freq."""
    code = 0
    for step in (16, 8, 4, 2, 1):
        duty = params.duty0 + ((code | step) - 16) * params.trim_lsb * freq
        if not duty - 0.5 > params.cmp_offset:
            code |= step
    return code


def trials_met(trials):
    return (len(trials) == len(model.DUTY_WINDOWS) and trials[0][0] == 16
            and tuple(cycles for _, cycles in trials) == model.DUTY_WINDOWS)


def show_trials(trials):
    return " ".join(f"{code}x{cycles}" for code, cycles in trials)


async def duty_search(dut, params, n, seed=1):
    """Cold start, then each trial's code and length, and the final code against the model's
    duty at every code."""
    params = model.Params(**params)
    bench = cosim.Bench(dut, params, seed=seed)
    try:
        await bench.power_up()
        begin = await bench.cold_start(n, tail=0)
        done = await bench.until(lambda r: bool(r.field("duty_done")), 200)
        await bench.run(4)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    records = bench.records
    locked = cosim.first(records, lambda r: r.flag("locked"), begin)
    held = locked is not None and all(r.outputs["duty"] == 16 for r in records[begin:locked])
    trials, _ = ([], None) if locked is None else trials_of(records, locked)
    last = records[-1]
    code = last.outputs["duty"]
    status_code = last.field("duty")
    freq = bench.loop.frequency(last.outputs["band"], bench.loop.vtune)
    step = params.trim_lsb * freq
    duty = {c: params.duty0 + (c - 16) * step for c in range(32)}
    nearest = min(duty, key=lambda c: abs(duty[c] - 0.5))
    expected = expected_trim(params, freq)
    side = code < 16 if params.duty0 > 0.5 else code > 16
    passed = (done is not None and last.flag("locked") and code == status_code
              and abs(duty[code] - 0.5) <= step and side and held and trials_met(trials)
              and code == expected)
    return {"passed": passed,
            "figures": {"duty0_pct": 100 * params.duty0, "code": code,
                        "expected code": expected, "duty_pct": 100 * duty[code],
                        "nearest code": nearest, "step_pct": 100 * step,
                        "16 held to lock": int(held), "trials": show_trials(trials)}}


async def duty_relock(dut, params, n, seed=1, low_cycles=4):
    """Lock and trim, then a lock loss (inphase held low): the duty output returns to 16 within
    a cycle of locked falling, stays there to the relock, and the new search starts at 16 and
    holds each trial for its window."""
    params = model.Params(**params)
    bench = cosim.Bench(dut, params, seed=seed)
    forced = {"low": False}
    bench.inphase_low = lambda probed: forced["low"]
    bench.watch("locked", "duty", "ready")
    try:
        await bench.power_up()
        await bench.cold_start(n, tail=0)
        await bench.until(lambda r: bool(r.field("duty_done")), 200)
        await bench.run(16)
        trimmed = bench.records[-1].outputs["duty"]
        loss_ps = bench.next_start
        forced["low"] = True
        await bench.run(low_cycles)
        forced["low"] = False
        await bench.until(lambda r: not r.flag("locked"), 64)
        back = len(bench.records) - 1
        await bench.until(lambda r: r.flag("locked") or r.flag("cal_fail"), 1500)
        await bench.until(lambda r: bool(r.field("duty_done")), 200)
        await bench.run(4)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    records = bench.records
    changes = {port: cosim.changes_since(bench, port, loss_ps)
               for port in ("locked", "duty", "ready")}
    falls = edges_of(changes["locked"], 0)
    rises = edges_of(changes["locked"], 1)
    duty_moves = changes["duty"][1:]
    first_move = duty_moves[0] if duty_moves else None
    lag = None if not falls or first_move is None else first_move[0] - falls[0]
    quiet = rises and all(not falls[0] < time < rises[0] for time, _ in duty_moves[1:])
    relocked = cosim.first(records, lambda r: r.flag("locked"), back)
    trials, done = ([], None) if relocked is None else trials_of(records, relocked)
    freq = bench.loop.frequency(records[-1].outputs["band"], bench.loop.vtune)
    expected = expected_trim(params, freq)
    final = records[-1].outputs["duty"]
    ready_rises = edges_of(changes["ready"], 1)
    ready_low = (len(ready_rises) == 1 and done is not None
                 and abs(ready_rises[0] - (records[done].start_us - cosim.PERIOD_PS / 2e6) * 1e6)
                 < cosim.PERIOD_PS)
    passed = (trimmed != 16 and len(falls) == 1 and len(rises) == 1 and first_move is not None
              and first_move[1] == 16 and lag is not None and 0 < lag <= cosim.PERIOD_PS
              and bool(quiet) and trials_met(trials) and final == expected and ready_low)
    return {"passed": passed,
            "figures": {"code before": trimmed, "locked falls": len(falls),
                        "duty to 16 after locked fall_ns": None if lag is None else lag / 1e3,
                        "16 held to relock": int(bool(quiet)), "trials": show_trials(trials),
                        "code": final, "expected code": expected,
                        "ready rises": len(ready_rises)}}


# ready against locked and the duty trim

def ready_consistent(records):
    """Records where the ready pin differs from locked and duty_done, or from its status bit."""
    wrong = []
    for index, r in enumerate(records):
        if r.status is None:
            continue
        expected = r.flag("locked") and bool(r.field("duty_done"))
        if r.flag("ready") != expected or r.field("ready") != r.outputs["ready"]:
            wrong.append(index)
    return wrong


def edges_of(changes, value):
    return [time for time, level in changes[1:] if level == value]


def fall_lag_ps(changes):
    """Worst delay (ps) from each fall of locked to the fall of ready that follows it."""
    lags = []
    for falls in edges_of(changes["locked"], 0):
        after = [time for time in edges_of(changes["ready"], 0) if time >= falls]
        lags.append(after[0] - falls if after else math.inf)
    return max(lags) if lags else None


async def ready_cold(dut, params, n, seed=1):
    """Cold start: ready low until the trim ends, then one rise with duty_done."""
    params = model.Params(**params)
    bench = cosim.Bench(dut, params, seed=seed)
    bench.watch("ready")
    try:
        await bench.power_up()
        begin = await bench.cold_start(n, tail=0)
        await bench.until(lambda r: r.flag("ready"), TRIM_CYCLES + 40)
        await bench.run(64)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    records = bench.records[begin:]
    locked = cosim.first(records, lambda r: r.flag("locked"))
    done = cosim.first(records, lambda r: bool(r.field("duty_done")))
    ready = cosim.first(records, lambda r: r.flag("ready"))
    rising = edges_of(bench.changes["ready"], 1)
    wrong = ready_consistent(records)
    passed = (None not in (locked, done, ready) and ready == done
              and ready - locked == TRIM_CYCLES + 1 and len(rising) == 1 and not wrong)
    period_us = cosim.PERIOD_PS / 1e6
    return {"passed": passed,
            "figures": {"locked_us": None if locked is None else
                        cosim.edge_us(records, locked) - bench.release_us,
                        "ready_us": None if ready is None else
                        cosim.edge_us(records, ready) - bench.release_us,
                        "cycles after lock": None if None in (locked, ready) else ready - locked,
                        "ready rises": len(rising), "cycles ready disagrees": len(wrong),
                        "trim end to ready": None if None in (done, ready) else
                        (ready - done) * period_us}}


async def ready_reference_stop(dut, params, n, seed=1, stop_cycles=250):
    """Ready falls with locked when the watchdog acts on a stopped reference, stays low through
    the stop, and rises once after the relock's trim."""
    params = model.Params(**params)
    bench = cosim.Bench(dut, params, seed=seed)
    bench.watch("locked", "ready")
    try:
        await bench.power_up()
        await bench.cold_start(n, tail=128)
        was_ready = bench.records[-1].flag("ready")
        stop_ps = bench.next_start
        await bench.run(stop_cycles, ref_running=False)
        back_ps = bench.next_start
        back = len(bench.records)
        await bench.until(lambda r: r.flag("ready") or r.flag("cal_fail"), 1500 + TRIM_CYCLES)
        await bench.run(64)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    changes = {port: cosim.changes_since(bench, port, stop_ps) for port in ("locked", "ready")}
    lag = fall_lag_ps(changes)
    stopped_high = [t for t in edges_of(changes["ready"], 1) if t < back_ps]
    rising = edges_of(changes["ready"], 1)
    ready_us = None if not rising else (rising[0] - back_ps) / 1e6
    wrong = ready_consistent(bench.records[back:])
    passed = (was_ready and lag is not None and lag <= cosim.PERIOD_PS and not stopped_high
              and len(rising) == 1 and not wrong and bench.records[-1].flag("ready"))
    return {"passed": passed,
            "figures": {"ready before": int(was_ready),
                        "ready fall after locked fall_ns": None if lag is None else lag / 1e3,
                        "ready rises while stopped": len(stopped_high),
                        "ready rises after": len(rising),
                        "ready_us after restart": ready_us}}


async def ready_n_change(dut, params, n, relock_n, seed=1):
    """N change while ready: one fall with locked, low until the new trim ends, one rise."""
    result = await cosim.start_up(dut, params, n, relock_n, seed=seed)
    relock = result.get("relock")
    changes = result.get("changes")
    if relock is None or changes is None:
        return {"passed": False, "figures": {"lock_us": result["cold"]["lock_us"]},
                "note": "no relock"}
    lag = fall_lag_ps(changes)
    falls = edges_of(changes["ready"], 0)
    rising = edges_of(changes["ready"], 1)
    trim_end = next((b for name, a, b in relock["phases"] if name == "duty trim"), None)
    rise_us = None if not rising else (rising[0] - result["change_ps"]) / 1e6
    passed = (changes["ready"][0][1] == 1 and len(falls) == 1 and len(rising) == 1
              and lag is not None and lag <= cosim.PERIOD_PS and trim_end is not None
              and rise_us is not None and abs(rise_us - trim_end) <= cosim.PERIOD_PS / 1e6
              and relock["lock_us"] is not None)
    return {"passed": passed,
            "figures": {"ready falls": len(falls), "ready rises": len(rising),
                        "ready fall after locked fall_ns": None if lag is None else lag / 1e3,
                        "trim end_us": trim_end, "ready_us": rise_us}}


# timeout at the last budgeted cycle

async def timeout_edge(dut, params, n, lock_at, seed=1):
    """Lock held off until cycle lock_at after the preset step, by keeping the model's inphase
    low for the first attempt; a lock declared in cycle SEARCH_TIMEOUT - 1 must stand, and one
    cycle later the search must be retried and lock on the retry."""
    params = model.Params(**params)
    bench = cosim.Bench(dut, params, seed=seed, probes=True)
    attempts = []

    def held(probed):
        if probed["state"] == cosim.STATES.index("preset") and probed["elapsed"] == 0:
            attempts.append(len(bench.records))
        return len(attempts) == 1 and probed["elapsed"] < lock_at - LOCK_LATENCY

    bench.inphase_low = held
    try:
        await bench.power_up()
        await bench.cold_start(n, limit=3 * SEARCH_TIMEOUT)
    finally:
        bench.dump(cosim.case_folder() / "records.json")
    records = bench.records
    starts = sorted(set(attempts))
    locked = next(iter(cosim.rises(records, "locked")), None)
    lock_cycle = None if locked is None else records[locked - 1].probes["elapsed"]
    retry_cycle = None if len(starts) < 2 else records[starts[1] - 1].probes["elapsed"]
    last = records[-1]
    settled = last.flag("locked") and not last.flag("cal_fail")
    if lock_at < SEARCH_TIMEOUT:
        passed = settled and len(starts) == 1 and lock_cycle == lock_at
    else:
        passed = (settled and len(starts) == 2 and retry_cycle == SEARCH_TIMEOUT - 1
                  and locked > starts[1])
    return {"passed": passed,
            "figures": {"lock cycle": lock_cycle, "preset steps": len(starts),
                        "retried after cycle": retry_cycle,
                        "locked_us": None if locked is None else
                        cosim.edge_us(records, locked) - bench.release_us}}


async def n_change(dut, params, n, relock_n, seed=1):
    result = await cosim.start_up(dut, params, n, relock_n, seed=seed)
    relock = result.get("relock")
    passed = (result["cold"]["lock_us"] is not None and relock is not None
              and relock["lock_us"] is not None and relock["lock_us"] <= LOCK_LIMIT_US
              and not relock["cal_fail"])
    figures = {"lock_us": result["cold"]["lock_us"]}
    if relock:
        figures.update({"relock_us": relock["lock_us"], "band": relock["band"],
                        "model band": relock.get("model_band")})
    return {"passed": passed, "figures": figures, "search": search_check(relock or {})}


# the case list, run from the command line

def cases():
    """(name, scenario, arguments, what it covers)."""
    listed = [("reset", "reset_test", {}, "no X or Z on any output in and after reset")]
    for corner in ("tt", "ss", "ff"):
        for n in (16, 32):
            listed.append((f"cold_{corner}_n{n}", "cold_start",
                           {"params": params_of(corner_params(corner, n)), "n": n},
                           f"cold start at N {n} on the {corner} bands"))
    for n, band in ((16, 9), (32, 1)):
        for sign, label in ((1, "above"), (-1, "below")):
            bands = ladder_through(band, counts_above(n, 0.4 * sign))
            listed.append((f"r2_{label}_n{n}", "cold_start",
                           {"params": params_of(synthetic(n, bands)), "n": n,
                            "expect_band": nearest_band(bands, n)},
                           f"band {band} middle 0.4 count {label} the target"))
    for bit, band in ((3, 8), (2, 12), (1, 2)):
        bands = ladder_through(band, counts_above(32, 0.4))
        listed.append((f"r20_bit{bit}", "cold_start",
                       {"params": params_of(synthetic(32, bands)), "n": 32,
                        "expect_band": nearest_band(bands, 32)},
                       f"band {band}, tried at bit {bit}, 0.4 count above the target"))
    short = ladder(0.98 * 800 / 1.17)
    listed.append(("fastest_band_short", "no_lock",
                   {"params": params_of(synthetic(32, short)), "n": 32,
                    "clamps": {0: [None, 0.98 * 800e6]}},
                   "fastest band tops out 2% short of 800 MHz"))
    listed.append(("band_floor_804", "no_lock",
                   {"params": params_of(synthetic(32, gap_804())), "n": 32,
                    "clamps": {2: [804e6, None], 3: [None, 790e6]}},
                   "nearest band runs no lower than 804 MHz at N 32"))
    listed.append(("pump_zero", "no_lock",
                   {"params": params_of(corner_params("tt", 28)), "n": 28, "icp_zero": True},
                   "pump current zero at N 28"))
    listed.append(nominal("reference_stop", 32, "reference stopped 10 us while locked"))
    for label, duty0 in (("above", 0.536), ("below", 0.464)):
        params = corner_params("tt", 32).replace(duty0=duty0)
        listed.append((f"duty_{label}", "duty_search", {"params": params_of(params), "n": 32},
                       f"duty search from {100 * duty0:.1f}%"))
    listed.append(nominal("duty_relock", 32, "duty code back to 16 after a lock loss, next search from 16"))
    listed.append(nominal("n_change", 16, "N from 16 to 32 while locked", relock_n=32))
    listed.append(nominal("ready_cold", 32, "ready after the duty trim on a cold start"))
    listed.append(nominal("ready_reference_stop", 32, "ready with the reference stopped 10 us"))
    listed.append(nominal("ready_n_change", 16, "ready across the relock from N 16 to 32", relock_n=32))
    for lock_at in (SEARCH_TIMEOUT - 1, SEARCH_TIMEOUT):
        listed.append((f"timeout_lock_{lock_at}", "timeout_edge",
                       {"params": params_of(corner_params("tt", 32)), "n": 32, "lock_at": lock_at},
                       f"lock held off to cycle {lock_at} after the preset step"))
    return listed


def params_of(params):
    return asdict(params)


def nominal(name, n, about, relock_n=None):
    """A case of the scenario of the same name on the typical model at N = n."""
    args = {"params": params_of(corner_params("tt", n)), "n": n}
    if relock_n is not None:
        args["relock_n"] = relock_n
    return name, name, args, about


def show(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{round(value, 2) + 0:.2f}" if math.isfinite(value) else str(value)
    return str(value)


def run(workdir, rtl=None, only=None):
    simulator = cosim.Simulator(workdir, rtl)
    results = []
    x_outputs = None
    searches = []
    for name, scenario, args, about in cases():
        if only and name not in only:
            continue
        result = simulator.run(name, f"alsring.rtl:{scenario}", **args)
        if "x_outputs" in result:
            x_outputs = result["x_outputs"]
        if result.get("search"):
            searches.append((name, result["search"]))
        figures = ", ".join(f"{key} {show(value)}" for key, value in result["figures"].items())
        note = f" ({result['note']})" if result.get("note") else ""
        results.append((name, result["passed"], f"{about}: {figures}{note}"))

    # the logic's search against the model's on the same bands and start phases
    if searches:
        agree = [name for name, found in searches if found["logic"] == found["model"]]
        differ = [f"{name} logic {show(found['logic'])} model {found['model']}"
                  for name, found in searches if found["logic"] != found["model"]]
        detail = f"{len(agree)} of {len(searches)} searches agree"
        if differ:
            detail += " (" + "; ".join(differ) + ")"
        results.append(("search_matches_model", not differ,
                        f"band the logic kept against model.search: {detail}"))
    return results, x_outputs


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic's cases, the loop model around it")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--log", default=None, help="record the run in this new log")
    parser.add_argument("--rtl", default=None, help="folder of the logic's sources (default rtl)")
    parser.add_argument("--case", action="append", default=None, help="run this case only")
    args = parser.parse_args(argv)
    workdir = spice.bench_folder(args.dir, "rtl")
    began = time.monotonic()
    with record.log(args.log, "none", "logic in Icarus, loop model around it"):
        try:
            results, x_outputs = run(workdir, args.rtl, args.case)
        except cosim.CosimError as error:
            print(error, file=sys.stderr)
            return 1
        for name, passed, detail in results:
            print(f"{name:22s} {'pass' if passed else 'miss'}  {detail}")
        print(f"cases = {len(results)}")
        print(f"failures = {sum(1 for _, passed, _ in results if not passed)}")
        if x_outputs is not None:
            print(f"x_outputs = {x_outputs}")
        record.print_times(began)
    return 0


if __name__ == "__main__":
    sys.exit(main())
