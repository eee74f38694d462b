"""Calibration bench: the co-simulated search, the conversions at the code it keeps, and the cross-temperature case."""

import argparse
import concurrent.futures
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import conversions, measure
from .decks import (BASE_CLOCK, MAX_STEP, METHOD, RELTOL, ROOT, WORKERS, BenchError, common, control, convert, converted_apart,
                    gather, header_at, levels_at, mismatched, printed, setting_from_environment, simulate, trim_buffers)

RESET_CYCLES = 2
SEARCH_CYCLES = 40
TEMPERATURE_ENDS = (-40.0, 85.0)
# A code's sixteen conversions at one temperature go in one run: a second run costs its own operating point
# and lead cycle
CONVERSIONS_PER_RUN = 16

# Simulations side by side, whatever BENCH_WORKERS says. Each case is a chain of up to six runs (two searches,
# then the conversions of each code at each temperature end), and the mismatch samples start last in a
# sign-off run and set its end. The machine's slots for runs with the second stage bound them all together.
SIDE_BY_SIDE = 4

SEARCH_SAVED = "v(done) v(flag) v(trim3) v(trim2) v(trim1) v(trim0) v(cal) v(rst_n) v(p1)"


def reset_cycles(setting):
    """Cycles with rst_n low: two, or for the start-up review the 1 us ramp and the hold after it, plus one."""
    if not setting.hold_us:
        return RESET_CYCLES
    return int(np.ceil((1e-6 + setting.hold_us * 1e-6) / setting.clock.period)) + 1


def far_end(temp):
    """The end of the temperature range farther from the corner's temperature."""
    return max(TEMPERATURE_ENDS, key=lambda end: abs(end - temp))


def searched(setting, temp, inputs, name, levels=None, early=True):
    """Deck of a run whose logic searches from reset; the input follows inputs cycle by cycle.
    An early run ends a cycle after done rises."""
    clock = setting.clock
    positive, negative = conversions.input_pwl(inputs, clock)
    release = (reset_cycles(setting) - 0.5) * clock.period
    stop = clock.stop(len(inputs))
    ending = search_control(stop, name, setting) if early else control(stop, name)
    return f"""* navmdac calibration: search at {temp} C
{common(setting, temp, levels)}
vsource_p source_p 0 pwl({conversions.pwl_text(positive)})
vsource_n source_n 0 pwl({conversions.pwl_text(negative)})
vreset rst_n 0 pwl(0 0 {release:.4e} 0 {release + 0.3e-9:.4e} {{vdd}})
{logic_text(setting.folder)}
xcal p1 rst_n cmp_cal trim3 trim2 trim1 trim0 cal cal_test done flag shared 0 navmdac_cal_logic
{ending}"""


def logic_text(folder):
    """The d_cosim subcircuit, its compiled logic linked into the run folder: ngspice lowers the case of sim_args."""
    compiled = ROOT / "build/rtl/navmdac_cal_cosim.vvp"
    if not compiled.is_file():
        raise BenchError(f"{compiled} is missing: run make rtl")
    link = folder / "navmdac_cal_cosim.vvp"
    if not link.is_symlink():
        link.symlink_to(compiled)
    text = (ROOT / "bench/cal_logic.inc").read_text()
    text, count = re.subn(r'sim_args=\["\$ROOT/build/rtl/navmdac_cal_cosim.vvp"\]', 'sim_args=["./navmdac_cal_cosim.vvp"]', text)
    if count != 1:
        raise BenchError("bench/cal_logic.inc does not name build/rtl/navmdac_cal_cosim.vvp in its sim_args")
    return text


def search_control(stop, name, setting):
    """The run halts where done rises, goes on for one more cycle, and is written. Without done it runs to stop."""
    period = setting.clock.period
    return f""".option method={METHOD} reltol={RELTOL} klu
.tran 0.1n {stop:.4e} 0 {MAX_STEP:.1e}
.control
set num_threads=1
* An A device makes ngspice cut trtol from 7 to 1 for the whole circuit, which nearly doubled the time
* points of every search run. xtrtol gives back the default that every fixed-code run uses.
set xtrtol=7
save {SEARCH_SAVED}
stop when v(done) > {setting.vdd / 2:.4f}
run
let last = time[length(time) - 1]
if last < {stop - period / 2:.4e}
  let finish = last + {period:.4e}
  delete all
  stop when time > $&finish
  resume
end
write {name}.raw {SEARCH_SAVED}
.endc
.end
"""


@dataclass
class Search:
    cycles: float
    flag: int
    code: int


def read_search(raw, setting):
    """Cycles from reset release to done, the flag, and the code the logic keeps."""
    clock, supply = setting.clock, setting.vdd
    time = np.real(raw.time)
    done = np.real(raw["v(done)"])
    release = (reset_cycles(setting) - 0.5) * clock.period
    rising = np.nonzero((done[1:] > supply / 2) & (done[:-1] <= supply / 2))[0]
    moments = time[rising + 1]
    moments = moments[moments > release]
    end = release + SEARCH_CYCLES * clock.period + clock.period / 2
    if len(moments) == 0 or moments[0] > end:
        cycles = float("nan")
        settled = release + (SEARCH_CYCLES + 0.5) * clock.period
    else:
        cycles = float(np.ceil((moments[0] - release) / clock.period - 0.5))
        settled = moments[0] + clock.period / 2
    flag = int(measure.sample(raw, "v(flag)", settled)[0] > supply / 2)
    code = measure.code_from_bits(*(measure.sample(raw, f"v(trim{bit})", settled)[0] for bit in (3, 2, 1, 0)),
                                  threshold=supply / 2)
    return Search(cycles, flag, code)


def bias_current_ua(setting, temp, code):
    """Amplifier bias current at the code, from the bias block alone after a supply ramp, into the core's diode level."""
    buffers = trim_buffers(code, "vdd")
    deck = f"""* navmdac bias current at code {code}
{header_at(setting.header, temp)}
.include {setting.netlist}
vsupply vdd 0 pwl(0 0 1u {{vdd}})
{buffers}
xbias trim3 trim2 trim1 trim0 ibn ibp icomp vdd 0 navmdac_bias
vload_n ibn 0 0.6
vload_p vdd ibp 0.6
.option klu
.tran 10n 4u
.control
set num_threads=1
save i(vload_n) i(vload_p)
run
meas tran bias_n avg i(vload_n) from=3.5u to=4u
meas tran bias_p avg i(vload_p) from=3.5u to=4u
.endc
.end
"""
    found = printed(setting.folder, "bias", deck, ("bias_n",))
    return float(found["bias_n"][-1]) * 1e6


def search(setting, temp, name):
    """The co-simulated search from reset at the temperature. A search that does not end fails the bench."""
    inputs = [-conversions.FULL_SCALE] * (reset_cycles(setting) + SEARCH_CYCLES + 1)
    levels = levels_at(setting, temp, 0, f"{name}_levels")
    found = read_search(simulate(setting.folder, name, searched(setting, temp, inputs, name, levels), heavy=True), setting)
    if np.isnan(found.cycles):
        raise BenchError(f"{name}: done did not rise within {SEARCH_CYCLES} cycles of the reset release "
                         f"(trim {found.code} and flag {found.flag} at the end)")
    return found


def run(setting):
    points = conversions.calibration_points()
    cross_temp = far_end(setting.temp)
    codes = os.environ.get("CALIBRATION_CODES")
    if codes:
        sweep(setting, points, codes)
        return
    if setting.offset_mv:
        offset_review(setting, points)
        return
    if setting.hold_us:
        lead = reset_cycles(setting) + SEARCH_CYCLES
        converted, measured = conversions.schedule(points, lead=0)
        review(setting, [-conversions.FULL_SCALE] * lead + converted, [lead + cycle for cycle in measured])
        return

    # The two searches go first. As each ends, the conversions at its code follow in one run at the corner's
    # temperature, and in one at the far end where that is the hotter end (slow_cold), since a code found cold
    # meets a slower amplifier there. Where the far end is the colder one, both codes are already converted at
    # the corner's own, slower temperature, and CI has no time for the far end's runs; CALIBRATION_FAR_COLD=1
    # runs them too (make far-cold). A code found at both temperatures is converted once at each. The case
    # calibrated at the far temperature end is the 10 MS/s one only, so other clocks skip its search. In a
    # mismatch sample CI runs the search at the corner's temperature and its code's conversions at both ends;
    # the search at the far end and its code's conversions cost about 45 CPU-minutes a sample, which CI has
    # no time for, and CALIBRATION_CROSS_MISMATCH=1 runs them too (make cross-mismatch).
    groups = [points[index:index + CONVERSIONS_PER_RUN] for index in range(0, len(points), CONVERSIONS_PER_RUN)]
    base = abs(setting.clock.period - 1 / BASE_CLOCK) < 1e-12
    crossed = base and (not mismatched(setting.header) or os.environ.get("CALIBRATION_CROSS_MISMATCH") == "1")
    far = base and (cross_temp > setting.temp or os.environ.get("CALIBRATION_FAR_COLD") == "1")
    temps = (setting.temp, cross_temp) if far else (setting.temp,)
    pool = concurrent.futures.ThreadPoolExecutor(max(WORKERS, SIDE_BY_SIDE))
    try:
        searches = {pool.submit(search, setting, setting.temp, "search"): "own"}
        if crossed:
            searches[pool.submit(search, setting, cross_temp, "cross_search")] = "cross"
        found, runs = {}, {}
        for future in concurrent.futures.as_completed(searches):
            result = found[searches[future]] = future.result()
            for temp in temps:
                if (result.code, temp) in runs:
                    continue
                here = replace(setting, temp=temp)
                name = f"code{result.code}" if temp == setting.temp else f"far_code{result.code}"
                levels = levels_at(here, temp, result.code, f"{name}_levels")
                runs[result.code, temp] = [pool.submit(convert, here, result.code, levels, group, f"{name}_{index}")
                                           for index, group in enumerate(groups)]
        bias = pool.submit(bias_current_ua, setting, setting.temp, found["own"].code)
        results, power = gather(runs[found["own"].code, setting.temp])
        if crossed:
            results_cross = gather(runs[found["cross"].code, setting.temp])[0]
        if far:
            results_far = {which: gather(runs[found[which].code, cross_temp])[0] for which in found}
        bias = bias.result()
    finally:
        pool.shutdown(cancel_futures=True)

    error_mv = judged(f"conversions at the corner with its own code {found['own'].code}", results)
    if crossed:
        error_cross_mv = judged(f"conversions at the corner with the code {found['cross'].code} found at {cross_temp:g} C",
                                results_cross)
    if far:
        error_far_mv = max(judged(f"conversions at {cross_temp:g} C with the code {found[which].code} found at {where:g} C",
                                  results_far[which])
                           for which, where in (("own", setting.temp), ("cross", cross_temp)) if which in found)

    own = found["own"]
    print(f"cycles = {own.cycles}")
    print(f"flag = {own.flag}")
    print(f"code = {own.code}")
    if crossed:
        cross = found["cross"]
        print(f"cross_cycles = {cross.cycles}")
        print(f"cross_flag = {cross.flag}")
        print(f"cross_code = {cross.code}")
    print(f"bias_ua = {bias:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"residue_error_mv = {error_mv:.4f}")
    if crossed:
        print(f"residue_error_cross_mv = {error_cross_mv:.4f}")
    if far:
        print(f"residue_error_far_mv = {error_far_mv:.4f}")


def sweep(setting, points, codes):
    """Record outside CI (make code-sweep): the bench's conversions at each listed code with no search, so that
    the code the search keeps can be set against the lowest code that meets the residue row."""
    try:
        codes = [int(code) for code in codes.split(",")]
    except ValueError:
        raise BenchError(f"CALIBRATION_CODES must list codes with commas, not {codes!r}") from None
    if not codes or any(code not in range(16) for code in codes):
        raise BenchError(f"CALIBRATION_CODES must list codes from 0 to 15, not {codes}")

    def one(code):
        results = converted_apart(setting, code, points, CONVERSIONS_PER_RUN, f"code{code}")
        return conversions.judge(results)[0], bias_current_ua(setting, setting.temp, code)

    with concurrent.futures.ThreadPoolExecutor(len(codes)) as pool:
        found = list(pool.map(one, codes))
    for code, (error_mv, bias) in zip(codes, found):
        print(f"residue_error_code{code}_mv = {error_mv:.4f}")
        print(f"bias_code{code}_ua = {bias:.3f}")


def offset_review(setting, points):
    """Design review D1, outside CI: the corner's own search with an offset forced at the top comparator's
    residue input, then the conversions at the code it keeps, as in the bench."""
    found = search(setting, setting.temp, "search")
    results = converted_apart(setting, found.code, points, CONVERSIONS_PER_RUN, f"code{found.code}")
    review_report(f"offset {setting.offset_mv:g} mV at the top comparator", found, results)


def review(setting, inputs, measured):
    """Second review, case 3, outside CI: the search and conversions at the corner alone, in one run from a
    supply ramp with rst_n held."""
    raw = simulate(setting.folder, "search", searched(setting, setting.temp, inputs, "search", None, early=False), heavy=True)
    found = read_search(raw, setting)
    results = conversions.read_conversions(raw, measured, setting.clock)
    review_report(f"reset held {setting.hold_us:g} us after the ramp", found, results)


def judged(title, results):
    """Print the conversions under the title and return their worst residue error in mV."""
    error_mv, errors = conversions.judge(results)
    print(title)
    conversions.report(results, errors)
    return error_mv


def review_report(what, found, results):
    error_mv = judged(f"review run: {what}", results)
    print(f"cycles = {found.cycles}")
    print(f"flag = {found.flag}")
    print(f"code = {found.code}")
    print(f"residue_error_mv = {error_mv:.4f}")


def sweep_table(folder, codes, corners):
    """The sweep's figures from its runs at each corner; a corner or code without its figures fails."""
    print(f"{'corner':10s} {'code':>4s} {'residue error (mV)':>19s} {'bias (uA)':>10s}")
    for corner in corners.split(","):
        logs = sorted(folder.glob(f"spec/calibration/{corner}_fclk_*/command.log"))
        if len(logs) != 1:
            raise BenchError(f"{folder}: {len(logs)} runs of the sweep at {corner}, not one")
        found = measure.read_printed(logs[0].read_text())
        for code in codes.split(","):
            try:
                error_mv, bias = found[f"residue_error_code{int(code)}_mv"][-1], found[f"bias_code{int(code)}_ua"][-1]
            except (KeyError, ValueError):
                raise BenchError(f"{logs[0]} has no figures for code {code}") from None
            print(f"{corner:10s} {int(code):4d} {error_mv:19.2f} {bias:10.1f}")


def main():
    parser = argparse.ArgumentParser(description="calibration bench, run by signoff")
    parser.add_argument("table", nargs="?", choices=["sweep-table"], help="print a finished code sweep's figures")
    parser.add_argument("--folder", type=Path, help="the sweep's output folder")
    parser.add_argument("--codes", default="")
    parser.add_argument("--corners", default="")
    arguments = parser.parse_args()
    try:
        if arguments.table:
            sweep_table(arguments.folder, arguments.codes, arguments.corners)
        else:
            # The search's test and the residue at the code it keeps both follow the load, so this bench alone
            # loads the stage with a second navmdac_stage. The network of the other benches is lighter.
            run(setting_from_environment(next_stage=True))
    except (BenchError, measure.MeasureError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
