"""Calibration bench: the co-simulated search, the conversions at the code it keeps, and the cross-temperature case."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import conversions, measure

ROOT = Path(__file__).resolve().parent.parent
RESET_CYCLES = 2
SEARCH_CYCLES = 40
TEMPERATURE_ENDS = (-40.0, 85.0)
BASE_CLOCK = 10e6

# At 0.5 ns the residues of a fixed-code run moved by 40 uV at most from those at 0.2 ns (tt and
# slow_cold), for a fifth less CPU time, and at 1 ns the short stage bench's figure matched the one at
# 0.5 ns to 0.1 uV at tt, for a tenth less (design notes, CI time). Every deck asks for KLU, which
# ngspice does not take by default here: a third less CPU on the stage, same residues to the microvolt.
MAX_STEP = 1e-9

# Fixed-code runs start with the common-mode loop settled (cmfb_start), and one cycle at zero comes ahead
# of the first full-scale step. At slow_cold a conversion with only its step ahead of it in the run read
# 2.2 mV off the same conversion later in a run, on an earlier version of the stage. With one cycle
# ahead, the stage bench's 22 errors at slow_cold now match those with two to 10 uV (design notes).
# Two runs hold the 16 conversions of a code, side by side: each ngspice run of the stage takes about
# 0.8 GB, and signoff already runs eight benches at once, so four runs a code (an earlier netlist)
# ran 24 GB out of memory in CI. Four workers let the runs of a code found late at slow_cold start at once,
# where two made them wait for the runs of the code found earlier at the other temperature end.
LEAD_CYCLES = 1
CONVERSIONS_PER_RUN = 8
WORKERS = int(os.environ.get("CALIBRATION_WORKERS", "4"))

# The stage bench holds trim 15 and spreads its 22 conversions over two runs.
STAGE_CODE = 15
STAGE_RUNS = 2

SEARCH_SAVED = "v(done) v(flag) v(trim3) v(trim2) v(trim1) v(trim0) v(cal) v(rst_n) v(p1)"
SAVED = ("v(vinp) v(vinn) v(voutp) v(voutn) v(d2) v(d1) v(d0) v(vrefp) v(vrefn) v(vdd) v(p1) v(rst_n) v(done) v(flag) "
         "v(trim3) v(trim2) v(trim1) v(trim0) v(cal) i(vprobe) i(vrefp_source) i(vrefn_source)")
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|unable to open", re.I | re.M)


class BenchError(Exception):
    """A simulation of this bench failed or gave nothing to judge."""


@dataclass
class Setting:
    folder: Path
    header: str
    netlist: Path
    temp: float
    vdd: float
    clock: conversions.Clock
    offset_mv: float = 0.0
    hold_us: float = 0.0


def setting_from_environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"the bench runs under signoff, which sets {missing}") from None
    frequency = float(os.environ.get("SIGNOFF_FCLK", BASE_CLOCK))

    # review runs only, outside CI: see review() below
    offset_mv = float(os.environ.get("SIGNOFF_OFFSET_MV", "0"))
    hold_us = float(os.environ.get("SIGNOFF_HOLD_US", "0"))
    return Setting(folder, header, netlist, temp, vdd, conversions.Clock(1 / frequency), offset_mv, hold_us)


def reset_cycles(setting):
    """Cycles with rst_n low: two, or for the start-up review the 1 us ramp and the hold after it, plus one."""
    if not setting.hold_us:
        return RESET_CYCLES
    return int(np.ceil((1e-6 + setting.hold_us * 1e-6) / setting.clock.period)) + 1


def far_end(temp):
    """The end of the temperature range farther from the corner's temperature."""
    return max(TEMPERATURE_ENDS, key=lambda end: abs(end - temp))


def header_at(header, temp):
    lines = [line for line in header.splitlines() if not line.lower().startswith(".temp")]
    return "\n".join(lines + [f".temp {temp}"])


def stage_file(setting):
    """The stage netlist, or for the offset review a copy with a source in series at the top comparator's residue input."""
    stage = ROOT / "netlist/navmdac_stage.spice"
    if not setting.offset_mv:
        return stage
    text = stage.read_text()
    original = "xflash vinp vinn voutp voutn "
    if text.count(original) != 1:
        raise BenchError("the offset review cannot find the flash instance in navmdac_stage.spice")
    text = text.replace(original, "xflash vinp vinn seen_p voutn ")
    text = text.replace(".ends navmdac_stage", f"voffset_review voutp seen_p {setting.offset_mv / 1000:.4f}\n.ends navmdac_stage")
    copy = setting.folder / "navmdac_stage_offset.spice"
    copy.write_text(text)
    return copy


def supply_text(setting):
    """A steady supply, or for the start-up review a ramp from zero in 1 us."""
    if not setting.hold_us:
        return "vsupply supply 0 {vdd}"
    return "vsupply supply 0 pwl(0 0 1u {vdd})"


def cmfb_start(levels):
    """Initial conditions that start the common-mode loop settled: its sense and refresh caps hold the ladder
    midpoint less cmref. From a cold start the loop closes by a third a cycle and needs about 15 cycles, while
    the chip holds rst_n for 50."""
    if levels is None:
        return ""
    cmref, middle = levels
    return f""".ic v(xstage.xcore.cmc)={cmref:.5f} v(xstage.xcore.refreshcp)={cmref:.5f} v(xstage.xcore.refreshcn)={cmref:.5f}
+ v(xstage.xcore.refreshop)={middle:.5f} v(xstage.xcore.refreshon)={middle:.5f} v(voutp)={middle:.5f} v(voutn)={middle:.5f}"""


def common(setting, temp, levels=None):
    clock = setting.clock
    return f"""{header_at(setting.header, temp)}
.include {setting.netlist}
.include {stage_file(setting)}
.include {ROOT}/netlist/navmdac_flash.spice
.include {ROOT}/bench/harness.inc
.include {ROOT}/bench/logic_sink.inc

* shared supply, logic sink, probe at the stage's own pin
{supply_text(setting)}
rsupply supply shared 1
xlogic shared 0 navmdac_logic_sink
vprobe shared vdd 0

* references and input
vrefp_source refp_source 0 {{vrefp}}
rrefp refp_source vrefp 20
vrefn_source refn_source 0 {{vrefn}}
rrefn refn_source vrefn 20
rinp source_p vinp 200
rinn source_n vinn 200

* phases
xphases p1 p1e p2 p2e cal_strobe sample sample_b top top_b navmdac_phases level={{vdd}}
+ period={clock.period:.4e} phase={clock.phase:.4e} strobe_at={clock.strobe_rise:.4e}

xstage vinp vinn voutp voutn vrefp vrefn p1 p1e p2 p2e cal_strobe cal cal_test trim3 trim2 trim1 trim0 cmp_cal d2 d1 d0 vdd 0
+ navmdac_stage

* next stage
vnext_cm next_cm 0 {{(vrefp + vrefn) / 2}}
xnext voutp voutn next_cm sample sample_b top top_b shared 0 navmdac_next_stage
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

{cmfb_start(levels)}
"""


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


def fixed(setting, temp, inputs, code, name, levels=None, ending=None):
    """Deck of a run at a fixed trim code with calibration off."""
    clock = setting.clock
    positive, negative = conversions.input_pwl(inputs, clock)
    buffers = "\n".join(f"xtrim{bit} {'shared' if code >> bit & 1 else '0'} 0 0 shared shared trim{bit} sky130_fd_sc_hd__buf_2"
                        for bit in range(4))
    return f"""* navmdac calibration: conversions at code {code}, {temp} C
{common(setting, temp, levels)}
vsource_p source_p 0 pwl({conversions.pwl_text(positive)})
vsource_n source_n 0 pwl({conversions.pwl_text(negative)})
{buffers}
xcal 0 0 0 shared shared cal sky130_fd_sc_hd__buf_2
xcal_test 0 0 0 shared shared cal_test sky130_fd_sc_hd__buf_2
vreset rst_n 0 0
rdone done 0 1meg
rflag flag 0 1meg
{ending or control(clock.stop(len(inputs)), name)}"""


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


def control(stop, name):
    return f""".option method=gear klu
.tran 0.1n {stop:.4e} 0 {MAX_STEP:.1e}
.control
set num_threads=1
save {SAVED}
run
write {name}.raw {SAVED}
.endc
.end
"""


def search_control(stop, name, setting):
    """The run halts where done rises, goes on for one more cycle, and is written. Without done it runs to stop."""
    period = setting.clock.period
    return f""".option method=gear klu
.tran 0.1n {stop:.4e} 0 {MAX_STEP:.1e}
.control
set num_threads=1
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


def levels_at(setting, temp, code, name):
    """(cmref, ladder midpoint) at the code, from an operating point with calibration off. The search decks
    can't take it themselves: the co-simulated logic runs once a process, and an op would use it up."""
    ending = f""".option klu
.control
set num_threads=1
op
let cmfb_level = v(xstage.xcore.cmref)
let middle_level = v(xstage.t8)
print cmfb_level middle_level
.endc
.end
"""
    found = printed(setting.folder, name, fixed(setting, temp, [0.0], code, name, ending=ending),
                    ("cmfb_level", "middle_level"))
    return found["cmfb_level"][-1], found["middle_level"][-1]


def printed(folder, name, deck, names):
    """Run a deck whose figures are printed, keeping its log, and return the named vectors.
    A failed run or a missing name raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERROR.search(done.stdout):
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    try:
        found = measure.read_printed(done.stdout)
        return {one: found[one] for one in names}
    except (measure.MeasureError, KeyError) as error:
        raise BenchError(f"{name}: nothing was printed as {error}; see {name}.log") from None


def simulate(folder, name, deck):
    """Run ngspice on the deck in the folder and return its raw file. Any failure raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {found[0] if found else 'see the log'}; see {log}")
    try:
        return measure.read_raw(folder / f"{name}.raw")
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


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


def power_mw(raw, start, stop):
    """The stage's own supply and reference power, averaged over whole cycles."""
    time = np.real(raw.time)
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise BenchError("the power window holds too few points")

    def current_into(name):
        return -np.real(raw[name]) if name != "i(vprobe)" else np.real(raw[name])

    total = (np.real(raw["v(vdd)"]) * current_into("i(vprobe)")
             + np.real(raw["v(vrefp)"]) * current_into("i(vrefp_source)")
             + np.real(raw["v(vrefn)"]) * current_into("i(vrefn_source)"))
    return float(np.trapezoid(total[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3)


def bias_current_ua(setting, temp, code):
    """Amplifier bias current at the code, from the bias block alone after a supply ramp, into the core's diode level."""
    buffers = "\n".join(f"xtrim{bit} {'vdd' if code >> bit & 1 else '0'} 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_2"
                        for bit in range(4))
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
    found = read_search(simulate(setting.folder, name, searched(setting, temp, inputs, name, levels)), setting)
    if np.isnan(found.cycles):
        raise BenchError(f"{name}: done did not rise within {SEARCH_CYCLES} cycles of the reset release "
                         f"(trim {found.code} and flag {found.flag} at the end)")
    return found


def convert(setting, code, levels, points, name):
    """A fixed-code run at the corner's temperature: (conversions, power in mW, length of the power window)."""
    clock = setting.clock
    inputs, measured = conversions.schedule(points, lead=LEAD_CYCLES)
    raw = simulate(setting.folder, name, fixed(setting, setting.temp, inputs, code, name, levels))
    start, stop = LEAD_CYCLES * clock.period, len(inputs) * clock.period
    return conversions.read_conversions(raw, measured, clock), power_mw(raw, start, stop), stop - start


def gather(runs):
    """Conversions of the runs in order, and their power averaged over all of their windows."""
    results, energy, length = [], 0.0, 0.0
    for future in runs:
        found, power, window = future.result()
        results += found
        energy += power * window
        length += window
    return results, energy / length


def converted_apart(setting, code, points, per_run, name):
    """The conversions of the points at a fixed code, in runs of per_run conversions side by side."""
    levels = levels_at(setting, setting.temp, code, f"{name}_levels")
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results, _ = gather([pool.submit(convert, setting, code, levels, points[index:index + per_run], f"{name}_{number}")
                             for number, index in enumerate(range(0, len(points), per_run))])
    return results


def run(setting):
    points = conversions.calibration_points()
    cross_temp = far_end(setting.temp)
    if setting.offset_mv:
        offset_review(setting, points)
        return
    if setting.hold_us:
        lead = reset_cycles(setting) + SEARCH_CYCLES
        converted, measured = conversions.schedule(points, lead=0)
        review(setting, [-conversions.FULL_SCALE] * lead + converted, [lead + cycle for cycle in measured])
        return

    # Both searches run side by side. As each ends, the conversions at its code follow in runs of a few
    # conversions, each run on its own; a code found at both temperatures is converted once. The case
    # calibrated at the far temperature end is the 10 MS/s one only, so other clocks skip its search.
    groups = [points[index:index + CONVERSIONS_PER_RUN] for index in range(0, len(points), CONVERSIONS_PER_RUN)]
    crossed = abs(setting.clock.period - 1 / BASE_CLOCK) < 1e-12
    pool = concurrent.futures.ThreadPoolExecutor(WORKERS)
    try:
        searches = {pool.submit(search, setting, setting.temp, "search"): "own"}
        if crossed:
            searches[pool.submit(search, setting, cross_temp, "cross_search")] = "cross"
        found, runs = {}, {}
        for future in concurrent.futures.as_completed(searches):
            result = found[searches[future]] = future.result()
            if result.code not in runs:
                levels = levels_at(setting, setting.temp, result.code, f"code{result.code}_levels")
                runs[result.code] = [pool.submit(convert, setting, result.code, levels, group, f"code{result.code}_{index}")
                                     for index, group in enumerate(groups)]
        bias = pool.submit(bias_current_ua, setting, setting.temp, found["own"].code)
        results, power = gather(runs[found["own"].code])
        results_cross = gather(runs[found["cross"].code])[0] if crossed else None
        bias = bias.result()
    finally:
        pool.shutdown(cancel_futures=True)

    error_mv, errors = conversions.judge(results)
    print(f"conversions at the corner with its own code {found['own'].code}")
    conversions.report(results, errors)
    if crossed:
        error_cross_mv, errors_cross = conversions.judge(results_cross)
        print(f"conversions at the corner with the code {found['cross'].code} found at {cross_temp:g} C")
        conversions.report(results_cross, errors_cross)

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


def offset_review(setting, points):
    """Design review D1, outside CI: the corner's own search with an offset forced at the top comparator's
    residue input, then the conversions at the code it keeps, as in the bench."""
    found = search(setting, setting.temp, "search")
    results = converted_apart(setting, found.code, points, CONVERSIONS_PER_RUN, f"code{found.code}")
    review_report(f"offset {setting.offset_mv:g} mV at the top comparator", found, results)


def review(setting, inputs, measured):
    """Second review, case 3, outside CI: the search and conversions at the corner alone, in one run from a
    supply ramp with rst_n held."""
    raw = simulate(setting.folder, "search", searched(setting, setting.temp, inputs, "search", None, early=False))
    found = read_search(raw, setting)
    results = conversions.read_conversions(raw, measured, setting.clock)
    review_report(f"reset held {setting.hold_us:g} us after the ramp", found, results)


def review_report(what, found, results):
    error_mv, errors = conversions.judge(results)
    print(f"review run: {what}")
    conversions.report(results, errors)
    print(f"cycles = {found.cycles}")
    print(f"flag = {found.flag}")
    print(f"code = {found.code}")
    print(f"residue_error_mv = {error_mv:.4f}")


def stage(setting):
    """The stage bench: the 22 conversions at trim 15, each after a full-scale step, in a few runs side by side."""
    points = conversions.stage_points()
    results = converted_apart(setting, STAGE_CODE, points, -(-len(points) // STAGE_RUNS), "stage")
    error_mv, errors = conversions.judge(results)
    conversions.report(results, errors)
    print(f"residue_error_mv = {error_mv:.4f}")


def main():
    parser = argparse.ArgumentParser(description="calibration and stage benches, run by signoff")
    parser.add_argument("bench", nargs="?", choices=["calibration", "stage"], default="calibration")
    arguments = parser.parse_args()
    try:
        (stage if arguments.bench == "stage" else run)(setting_from_environment())
    except (BenchError, measure.MeasureError) as error:
        print(f"{arguments.bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
