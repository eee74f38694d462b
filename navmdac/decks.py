"""Stage decks shared by the stage, swing, calibration and model benches, and the runs that simulate them."""

import concurrent.futures
import contextlib
import fcntl
import os
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import conversions, measure

ROOT = Path(__file__).resolve().parent.parent
BASE_CLOCK = 10e6

# At 0.5 ns the residues of a fixed-code run moved by 40 uV at most from those at 0.2 ns (tt and
# slow_cold), for a fifth less CPU time, and at 1 ns the short stage bench's figure matched the one at
# 0.5 ns to 0.1 uV at tt, for a tenth less (design notes, CI time). Every deck asks for KLU, which
# ngspice does not take by default here: a third less CPU on the stage, same residues to the microvolt.
MAX_STEP = 1e-9

# Trapezoidal integration: against fine-step references (reltol 1e-4, 0.2 ns), eight conversions at
# 20 MS/s read within 59 uV by trap, where gear's damping read them 242 uV more settled than they are.
# Trap also takes a quarter fewer Newton iterations (design notes, CI time).
METHOD = "trap"

# A relative tolerance of 2e-3 against ngspice's 1e-3: sixteen calibration conversions at slow_cold moved by
# 44 uV at most, with every decision of the flash unchanged and the residue error 2 uV higher, for about a
# quarter fewer Newton iterations, which the calibration bench needs to fit in CI. At 5e-3 a decision near
# a threshold flipped (design notes, CI time).
RELTOL = 2e-3

# Fixed-code runs start with the common-mode loop settled (cmfb_start), and one cycle at zero comes ahead
# of the first full-scale step. At slow_cold a conversion with only its step ahead of it in the run read
# 2.2 mV off the same conversion later in a run, on an earlier version of the stage. With one cycle
# ahead, the stage bench's 22 errors at slow_cold now match those with two to 10 uV (design notes).
LEAD_CYCLES = 1

# Simulations that one command bench runs side by side. signoff's own -j counts a command bench as one
# job, so the Makefile sets this to keep the number of ngspice runs at or under the cores (design notes,
# CI runs of 2026-12-24). Each stage run with the extracted core holds about 0.8 GB, and a calibration run with
# its second stage about 1.7 GB.
WORKERS = int(os.environ.get("BENCH_WORKERS", "2"))

# trim of the second stage that loads the calibration bench
NEXT_TRIM = 10

# Runs with the second stage each hold about 1.7 GB, and signoff runs several cases of the calibration bench
# at once, each with several runs side by side. So every such run first takes one of these slots on the
# machine (lock files under build/): eight use about 14 GB of the 24 that a CI machine has, and a smaller
# machine gets one more than its cores.
HEAVY_SLOTS = min(8, (os.cpu_count() or 1) + 1)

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
    next_stage: bool = False


@dataclass(frozen=True)
class Levels:
    """Common-mode loop levels of a run's start: cmref and the ladder midpoint, and the next stage's when it is a
    second navmdac_stage."""

    cmref: float
    middle: float
    next_cmref: float = None
    next_middle: float = None
    nodeset: Path = None


def setting_from_environment(next_stage=False):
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
    return Setting(folder, header, netlist, temp, vdd, conversions.Clock(1 / frequency), offset_mv, hold_us, next_stage)


def mismatched(header):
    """Whether the run's header draws the kit's mismatch (a sample)."""
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header, re.I | re.M) is not None


def header_at(header, temp):
    lines = [line for line in header.splitlines() if not line.lower().startswith(".temp")]
    return "\n".join(lines + [f".temp {temp}"])


def stage_file(setting, shift=None):
    """The stage netlist, or a copy with sources in series: at the top comparator's residue input for the
    offset review, or at the flash's signal inputs for the swing bench (shift: the flash's input offset,
    cycle by cycle, in volts)."""
    stage = ROOT / "netlist/navmdac_stage.spice"
    if not setting.offset_mv and shift is None:
        return stage
    text = stage.read_text()
    original = "xflash vinp vinn voutp voutn "
    if text.count(original) != 1:
        raise BenchError("cannot find the flash instance in navmdac_stage.spice")
    if shift is None:
        text = text.replace(original, "xflash vinp vinn seen_p voutn ")
        sources = f"voffset_review voutp seen_p {setting.offset_mv / 1000:.4f}"
        copy = setting.folder / "navmdac_stage_offset.spice"
    else:
        # Half the offset a side keeps the flash's input common mode where the stage puts it.
        text = text.replace(original, "xflash flash_p flash_n voutp voutn ")
        positive, negative = conversions.input_pwl(shift, setting.clock)
        sources = (f"vshift_p flash_p vinp pwl({conversions.pwl_text([(t, v - conversions.VCM) for t, v in positive])})\n"
                   f"vshift_n flash_n vinn pwl({conversions.pwl_text([(t, v - conversions.VCM) for t, v in negative])})")
        copy = setting.folder / "navmdac_stage_swing.spice"
    copy.write_text(text.replace(".ends navmdac_stage", f"{sources}\n.ends navmdac_stage"))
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
    stages = [("xstage", "voutp", "voutn", levels.cmref, levels.middle)]
    lines = [f".include {levels.nodeset}"] if levels.nodeset else []
    if levels.next_cmref is not None:
        stages.append(("xnext", "next_outp", "next_outn", levels.next_cmref, levels.next_middle))
    for stage, positive, negative, cmref, middle in stages:
        lines.append(f".ic v({stage}.xcore.cmc)={cmref:.5f} v({stage}.xcore.refreshcp)={cmref:.5f} "
                     f"v({stage}.xcore.refreshcn)={cmref:.5f}\n"
                     f"+ v({stage}.xcore.refreshop)={middle:.5f} v({stage}.xcore.refreshon)={middle:.5f} "
                     f"v({positive})={middle:.5f} v({negative})={middle:.5f}")
    return "\n".join(lines)


def trim_buffers(code, supply="shared", prefix=""):
    """Kit buffers that hold the trim bits at the code."""
    return "\n".join(f"x{prefix}trim{bit} {supply if code >> bit & 1 else '0'} 0 0 {supply} {supply} {prefix}trim{bit} "
                     "sky130_fd_sc_hd__buf_2" for bit in range(4))


def next_stage_text(setting):
    """The load on the outputs: a second navmdac_stage for the calibration bench, or the bench's network."""
    if not setting.next_stage:
        return """vnext_cm next_cm 0 {(vrefp + vrefn) / 2}
xnext voutp voutn next_cm sample sample_b top top_b shared 0 navmdac_next_stage"""

    # Its references have sources of their own, so that the power row counts our stage's current only.
    # Its phases are ours swapped, from the same pins.
    return f"""vnext_refp_source next_refp_source 0 {{vrefp}}
rnext_refp next_refp_source next_refp 20
vnext_refn_source next_refn_source 0 {{vrefn}}
rnext_refn next_refn_source next_refn 20
{trim_buffers(NEXT_TRIM, prefix='next_')}
xnext voutp voutn next_outp next_outn next_refp next_refn p2 p2e p1 p1e 0 0 0 next_trim3 next_trim2 next_trim1
+ next_trim0 next_cmp_cal next_d2 next_d1 next_d0 shared 0 navmdac_stage
cnext_outp next_outp 0 1p
cnext_outn next_outn 0 1p
cnext_d2 next_d2 0 5f
cnext_d1 next_d1 0 5f
cnext_d0 next_d0 0 5f
cnext_cmp_cal next_cmp_cal 0 3f"""


def common(setting, temp, levels=None, shift=None):
    clock = setting.clock
    return f"""{header_at(setting.header, temp)}
.include {setting.netlist}
.include {stage_file(setting, shift)}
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
{next_stage_text(setting)}
cd2 d2 0 5f
cd1 d1 0 5f
cd0 d0 0 5f

{cmfb_start(levels)}
"""


def fixed(setting, temp, inputs, code, name, levels=None, ending=None, shift=None):
    """Deck of a run at a fixed trim code with calibration off."""
    clock = setting.clock
    positive, negative = conversions.input_pwl(inputs, clock)
    return f"""* navmdac stage: conversions at code {code}, {temp} C
{common(setting, temp, levels, shift)}
vsource_p source_p 0 pwl({conversions.pwl_text(positive)})
vsource_n source_n 0 pwl({conversions.pwl_text(negative)})
{trim_buffers(code)}
xcal 0 0 0 shared shared cal sky130_fd_sc_hd__buf_2
xcal_test 0 0 0 shared shared cal_test sky130_fd_sc_hd__buf_2
vreset rst_n 0 0
rdone done 0 1meg
rflag flag 0 1meg
{ending or control(clock.stop(len(inputs)), name)}"""


def control(stop, name, saved=SAVED, step=MAX_STEP):
    return f""".option method={METHOD} reltol={RELTOL} klu
.tran 0.1n {stop:.4e} 0 {step:.1e}
.control
set num_threads=1
save {saved}
run
write {name}.raw {saved}
.endc
.end
"""


# Node voltages of the levels' operating point that a run at the same code and temperature takes as .nodeset:
# the stages' own nets. KLU cannot take a nodeset on a net that only a source drives (rst_n in a fixed-code
# deck). From them the operating point of a conversion run with the second stage took 15 Newton iterations
# and 9 s, against about 1,170 and 70 s of gmin stepping, with the same residues to 0.06 uV over four
# cycles (design notes, CI time).
NODESET = re.compile(r"^\.ic[ \t]+(v\((?:(?:xstage|xnext)\.[^)\s]+|voutp|voutn|next_outp|next_outn)\)[ \t]*=[ \t]*\S+)[ \t]*$",
                     re.I | re.M)


def levels_at(setting, temp, code, name):
    """Levels at the code, from an operating point with calibration off, and its node voltages as a nodeset for
    the runs that follow. The search decks can't take them themselves: the co-simulated logic runs once a
    process, and an op would use it up."""
    pairs = [("cmfb_level", "v(xstage.xcore.cmref)"), ("middle_level", "v(xstage.t8)")]
    if setting.next_stage:
        pairs += [("next_cmfb_level", "v(xnext.xcore.cmref)"), ("next_middle_level", "v(xnext.t8)")]
    names = [one for one, _ in pairs]
    lets = "\n".join(f"let {one} = {source}" for one, source in pairs)
    ending = f""".option klu
.control
set num_threads=1
op
wrnodev {name}.nodes
{lets}
print {' '.join(names)}
.endc
.end
"""
    found = printed(setting.folder, name, fixed(setting, temp, [0.0], code, name, ending=ending), names, setting.next_stage)
    return Levels(*(found[one][-1] for one in names), nodeset=nodeset_from(setting.folder / f"{name}.nodes"))


def nodeset_from(nodes):
    """The stages' nets of a wrnodev file as .nodeset lines, in a file beside it. A missing or short file fails."""
    try:
        text = nodes.read_text()
    except OSError as error:
        raise BenchError(f"the operating point's node voltages were not written: {error}") from None
    lines = [f".nodeset {match[1]}" for match in NODESET.finditer(text)]
    if not any(".xcore.cmref)" in line for line in lines):
        raise BenchError(f"{nodes} holds no node voltages of the stage's core")
    path = nodes.with_suffix(".nodeset")
    path.write_text("\n".join(lines) + "\n")
    return path


@contextlib.contextmanager
def slot(heavy):
    """Hold one of the machine's HEAVY_SLOTS for a heavy run; a light run goes at once."""
    if not heavy:
        yield
        return
    folder = ROOT / "build/slots"
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(HEAVY_SLOTS):
            handle = open(folder / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield
            finally:
                handle.close()
            return
        time.sleep(2)


def printed(folder, name, deck, names, heavy=False):
    """Run a deck whose figures are printed, keeping its log, and return the named vectors.
    A failed run or a missing name raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    with slot(heavy):
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERROR.search(done.stdout):
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    try:
        found = measure.read_printed(done.stdout)
        return {one: found[one] for one in names}
    except (measure.MeasureError, KeyError) as error:
        raise BenchError(f"{name}: nothing was printed as {error}; see {name}.log") from None


def simulate(folder, name, deck, heavy=False):
    """Run ngspice on the deck in the folder and return its raw file. Any failure raises BenchError."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with slot(heavy), open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {found[0] if found else 'see the log'}; see {log}")
    try:
        return measure.read_raw(folder / f"{name}.raw")
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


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


def convert(setting, code, levels, points, name):
    """A fixed-code run at the corner's temperature: (conversions, power in mW, length of the power window)."""
    clock = setting.clock
    inputs, measured = conversions.schedule(points, lead=LEAD_CYCLES)
    raw = simulate(setting.folder, name, fixed(setting, setting.temp, inputs, code, name, levels), setting.next_stage)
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
