import importlib.util
from pathlib import Path

import numpy as np
import pytest

from navmdac import calibration, conversions, decks, measure, stage

ROOT = Path(__file__).resolve().parent.parent
CLOCK = conversions.Clock(100e-9)


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# short stage bench

def test_short_stage_bench_fits_ten_cycles():
    inputs, measured = conversions.STAGE_SHORT.schedule()
    assert len(inputs) <= 10 and len(measured) == len(conversions.SHORT_POINTS)
    assert inputs[:2] == [0.0, 0.0]
    for cycle in measured:
        assert inputs[cycle - 1] * inputs[cycle] <= 0 and abs(inputs[cycle - 1]) == conversions.FULL_SCALE


def test_short_points_reach_both_extreme_codes():
    codes = np.clip(np.floor(np.array(conversions.SHORT_POINTS) / 0.2 + 4), 0, 7).astype(int)
    assert set(codes) >= {0, 7}


def test_stage_input_files_are_current(tmp_path):
    for bench in (conversions.STAGE_SHORT,):
        written = tmp_path / f"{bench.name}_input.inc"
        conversions.write_stage_input(written, bench)
        assert written.read_text() == (ROOT / "bench" / f"{bench.name}_input.inc").read_text()


# swing bench

def test_swing_residues_alternate_at_both_ends():
    inputs, shifts, measured, codes = conversions.swing_schedule(lead=1)
    assert inputs[0] == 0.0 and shifts[0] == 0.0 and len(measured) == len(codes) == 14
    residues = []
    for cycle, code in zip(measured, codes):
        seen = inputs[cycle] + shifts[cycle]
        step = 0.1 * conversions.LADDER_SHARE
        assert int(np.floor(seen / step / 2 + 4)) == code and abs(seen - (2 * code - 7) * step) < 0.061
        residues.append(4 * (inputs[cycle] - (2 * code - 7) * step))
    assert np.allclose(np.abs(residues), 0.76)
    previous = [4 * (inputs[cycle - 1] - (2 * np.clip(np.floor((inputs[cycle - 1] + shifts[cycle - 1]) / step / 2 + 4), 0, 7) - 7) * step)
                for cycle in measured]
    assert all(now * before < 0 for now, before in zip(residues, previous))
    assert sorted(code for code, residue in zip(codes, residues) if residue > 0) == list(range(7))
    assert sorted(code for code, residue in zip(codes, residues) if residue < 0) == list(range(1, 8))
    assert max(abs(value) for value in inputs) < conversions.FULL_SCALE


def test_swing_shift_moves_the_flash_input_only(tmp_path):
    swing = decks.Setting(tmp_path, "", Path("none"), 27.0, 1.8, CLOCK)
    text = decks.stage_file(swing, [0.0, 0.15, -0.15]).read_text()
    assert "xflash flash_p flash_n voutp voutn " in text and "xcore vinp vinn " in text
    source = next(line for line in text.splitlines() if line.startswith("vshift_p flash_p vinp pwl("))
    values = [float(value) for value in source[source.index("(") + 1:-1].split()[1::2]]
    assert values[0] == 0.0 and values[-1] == pytest.approx(-0.075) and max(values) == pytest.approx(0.075)


@pytest.mark.parametrize("residue, code", [(0.76, 0), (-0.76, 1), (0.36, 0), (0.76, 2)])
def test_swing_conversion_off_plan_fails(residue, code):
    planned = conversions.Conversion(2, 0.0, 0, 1.3, 0.5, 0.75)
    other = conversions.Conversion(3, 0.0, code, 1.3, 0.5, residue)
    if residue == 0.76 and code == 0:
        stage.reached([planned, other], [0, 0])
        with pytest.raises(decks.BenchError):
            stage.reached([planned], [0, 0])
    else:
        with pytest.raises(decks.BenchError):
            stage.reached([planned, other], [0, 0])


# search

def setting(tmp_path):
    return decks.Setting(tmp_path, "", Path("none"), 27.0, 1.8, CLOCK)


def test_calibration_load_is_a_second_stage(tmp_path):
    network = decks.common(setting(tmp_path), 27.0)
    assert "navmdac_next_stage" in network and "xnext voutp voutn next_cm" in network

    loaded = decks.Setting(tmp_path, "", Path("none"), 27.0, 1.8, CLOCK, next_stage=True)
    text = decks.common(loaded, 27.0)
    assert "navmdac_next_stage" not in text
    # our outputs on its inputs, its p1 on our p2, its own reference sources and a grounded cal
    assert "xnext voutp voutn next_outp next_outn next_refp next_refn p2 p2e p1 p1e 0 0 0 " in text
    assert "vnext_refp_source next_refp_source 0 {vrefp}" in text and "rnext_refp next_refp_source next_refp 20" in text
    code = sum(1 << bit for bit in range(4) if f"xnext_trim{bit} shared " in text)
    assert code == decks.NEXT_TRIM


def search_raw(done_at, code=5, flag=0, stop=None):
    """A search run: done rises at done_at (or never), trim holds code from the start."""
    stop = stop or (calibration.RESET_CYCLES + calibration.SEARCH_CYCLES + 1) * CLOCK.period
    time = np.arange(0.0, stop, 0.5e-9)
    done = np.where(time >= done_at, 1.8, 0.0) if done_at is not None else np.zeros_like(time)
    columns = [time, done, np.full_like(time, 1.8 * flag)]
    columns += [np.full_like(time, 1.8 * (code >> bit & 1)) for bit in (3, 2, 1, 0)]
    return measure.Raw("search", ["time", "v(done)", "v(flag)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"],
                       np.array(columns).T)


def test_search_cycles_and_code(tmp_path):
    release = (calibration.RESET_CYCLES - 0.5) * CLOCK.period
    done_at = 5 * CLOCK.period + 0.2e-9
    found = calibration.read_search(search_raw(done_at, code=2, stop=done_at + CLOCK.period), setting(tmp_path))
    assert found.cycles == np.ceil((done_at - release) / CLOCK.period - 0.5) == 4
    assert (found.code, found.flag) == (2, 0)


def test_search_without_done_fails_the_bench(tmp_path, monkeypatch):
    found = calibration.read_search(search_raw(None), setting(tmp_path))
    assert np.isnan(found.cycles)
    monkeypatch.setattr(calibration, "levels_at", lambda *arguments: (0.7, 0.9))
    monkeypatch.setattr(calibration, "simulate", lambda folder, name, deck, heavy: search_raw(None))
    monkeypatch.setattr(calibration, "searched", lambda *arguments, **keywords: "")
    with pytest.raises(calibration.BenchError, match="done did not rise"):
        calibration.search(setting(tmp_path), 27.0, "search")


def test_search_with_late_done_fails_the_bench(tmp_path, monkeypatch):
    late = (calibration.RESET_CYCLES + calibration.SEARCH_CYCLES + 0.5) * CLOCK.period
    monkeypatch.setattr(calibration, "levels_at", lambda *arguments: (0.7, 0.9))
    monkeypatch.setattr(calibration, "simulate", lambda folder, name, deck, heavy: search_raw(late))
    monkeypatch.setattr(calibration, "searched", lambda *arguments, **keywords: "")
    with pytest.raises(calibration.BenchError):
        calibration.search(setting(tmp_path), 27.0, "search")


def test_garbled_search_run_fails(tmp_path):
    raw = measure.Raw("search", ["time", "v(flag)"], np.zeros((10, 2)))
    with pytest.raises(measure.MeasureError):
        calibration.read_search(raw, setting(tmp_path))


def test_search_deck_stops_a_cycle_after_done(tmp_path):
    deck = calibration.search_control(4.2e-6, "search", setting(tmp_path))
    assert "stop when v(done) > 0.9000" in deck and "resume" in deck
    assert "let finish = last + 1.0000e-07" in deck


# fixed-code runs

class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


@pytest.mark.parametrize("order", [0, 1])
def test_power_is_averaged_over_every_window(order):
    runs = [Done((["a"], 1.0, 1e-6)), Done((["b", "c"], 4.0, 3e-6))]
    if order:
        runs.reverse()
    results, power = decks.gather(runs)
    assert power == pytest.approx((1.0 * 1 + 4.0 * 3) / 4)
    assert sorted(results) == ["a", "b", "c"]


def test_common_mode_loop_starts_settled():
    text = decks.cmfb_start(decks.Levels(0.69864, 0.9))
    assert "v(xstage.xcore.cmc)=0.69864" in text and "v(xstage.xcore.refreshcn)=0.69864" in text
    assert "v(xstage.xcore.refreshop)=0.90000" in text and "v(voutn)=0.90000" in text
    assert "xnext" not in text
    assert decks.cmfb_start(None) == ""

    # a second stage as the load starts settled at its own levels
    text = decks.cmfb_start(decks.Levels(0.69864, 0.9, 0.70012, 0.89)).splitlines()
    assert text[0].startswith(".ic v(xstage.xcore.cmc)=0.69864") and "v(voutp)=0.90000" in text[1]
    assert text[2].startswith(".ic v(xnext.xcore.cmc)=0.70012") and "v(next_outn)=0.89000" in text[3]


# crossings table

def test_crossing_table_is_read(tmp_path):
    crossings = load(ROOT / "crossings" / "crossings.py")
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
                    "| phase_margin | at least 55 | 78.4 | deg | tt | 78.4 | 86 | met on the schematic |\n")
    assert crossings.read_table(path) == {"phase_margin": ("at least 55", "78.4", "deg", "tt", "met on the schematic")}
    assert crossings.read_table(tmp_path / "absent.md") == {}
    path.write_text("| Row | Limit |\n|---|---|\n| phase_margin | 55 |\n")
    with pytest.raises(SystemExit):
        crossings.read_table(path)


def test_mismatch_figures_take_the_last_value(tmp_path):
    mismatch = load(ROOT / "crossings" / "mismatch.py")
    log = tmp_path / "run.log"
    log.write_text("cycles = 3\ncode = 2\nnoise line\ncode = 1\n")
    assert mismatch.figures_of(log) == {"cycles": "3", "code": "1"}
    assert mismatch.figures_of(tmp_path / "absent.log") == {}


# review runs

def test_hold_review_ramps_the_supply_without_a_settled_start(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "logic_text", lambda folder: "")
    review = decks.Setting(tmp_path, "", Path("none"), 27.0, 1.8, CLOCK, hold_us=5.0)
    inputs = [0.0] * (calibration.reset_cycles(review) + calibration.SEARCH_CYCLES)
    deck = calibration.searched(review, 27.0, inputs, "search", None, early=False)
    assert "vsupply supply 0 pwl(0 0 1u {vdd})" in deck
    assert ".ic " not in deck and "stop when" not in deck


def test_offset_review_moves_the_flash_input(tmp_path):
    review = decks.Setting(tmp_path, "", Path("none"), 27.0, 1.8, CLOCK, offset_mv=60.0)
    text = decks.stage_file(review).read_text()
    assert "voffset_review voutp seen_p 0.0600" in text and "xflash vinp vinn seen_p voutn " in text


def test_heavy_runs_wait_for_a_free_slot(monkeypatch, tmp_path):
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    monkeypatch.setattr(decks, "HEAVY_SLOTS", 1)
    monkeypatch.setattr(decks.time, "sleep", lambda seconds: (_ for _ in ()).throw(TimeoutError))
    with decks.slot(True):
        with decks.slot(False):
            pass
        with pytest.raises(TimeoutError):
            with decks.slot(True):
                pass
    with decks.slot(True):
        pass


def test_levels_nodeset_keeps_the_stages_nets(tmp_path):
    nodes = tmp_path / "code4_levels.nodes"
    nodes.write_text("* Intermediate Transient Solution\n.ic v(supply) = 1.71\n.ic v(rst_n) = 0\n"
                     ".ic v(voutp) = 0.0388\n.ic v(xstage.xcore.cmref) = 0.64\n.ic v(xnext.t8) = 0.9\n"
                     ".ic v(xtrim0.a_27_47) = 1.7\n.ic v(next_outn) = 0.04\n")
    path = decks.nodeset_from(nodes)
    assert path.read_text().splitlines() == [".nodeset v(voutp) = 0.0388", ".nodeset v(xstage.xcore.cmref) = 0.64",
                                             ".nodeset v(xnext.t8) = 0.9", ".nodeset v(next_outn) = 0.04"]
    assert decks.cmfb_start(decks.Levels(0.64, 0.9, nodeset=path)).splitlines()[0] == f".include {path}"


@pytest.mark.parametrize("text", [None, "* Intermediate Transient Solution\n.ic v(supply) = 1.71\n"])
def test_levels_without_the_cores_voltages_fail(tmp_path, text):
    nodes = tmp_path / "code4_levels.nodes"
    if text is not None:
        nodes.write_text(text)
    with pytest.raises(decks.BenchError):
        decks.nodeset_from(nodes)


def test_mismatch_samples_are_told_by_the_header():
    assert decks.mismatched("* slow_cold sample 2\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not decks.mismatched("* slow_cold\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")


@pytest.mark.parametrize("temp, sample, searched, converted", [
    (-40.0, False, {-40.0, 85.0}, {(8, -40.0), (12, -40.0), (8, 85.0), (12, 85.0)}),
    (-40.0, True, {-40.0}, {(8, -40.0), (8, 85.0)}),
    (27.0, False, {27.0, -40.0}, {(8, 27.0), (12, 27.0)}),
])
def test_calibration_runs_by_corner_and_sample(tmp_path, monkeypatch, capsys, temp, sample, searched, converted):
    header = f".param MC_MM_SWITCH={int(sample)}\n"
    case = decks.Setting(tmp_path, header, Path("none"), temp, 1.71, CLOCK, next_stage=True)
    searches, runs = set(), set()

    def search(here, at, name):
        searches.add(at)
        return calibration.Search(20, 0, 8 if at == temp else 12)

    def convert(here, code, levels, points, name):
        runs.add((code, here.temp))
        return [("a", 0.0)], 1.0, 1.0

    monkeypatch.delenv("CALIBRATION_CROSS_MISMATCH", raising=False)
    monkeypatch.delenv("CALIBRATION_FAR_COLD", raising=False)
    monkeypatch.setattr(calibration, "search", search)
    monkeypatch.setattr(calibration, "convert", convert)
    monkeypatch.setattr(calibration, "levels_at", lambda *arguments: None)
    monkeypatch.setattr(calibration, "bias_current_ua", lambda *arguments: 10.0)
    monkeypatch.setattr(calibration, "judged", lambda title, results: 1.0)
    calibration.run(case)
    printed = capsys.readouterr().out
    assert searches == searched and runs == converted
    assert ("cross_flag" in printed) == (not sample)
    assert ("residue_error_far_mv" in printed) == (temp == -40.0)

    # make cross-mismatch runs the far end's search over mismatch too
    monkeypatch.setenv("CALIBRATION_CROSS_MISMATCH", "1")
    searches.clear()
    runs.clear()
    calibration.run(case)
    assert searches == {temp, calibration.far_end(temp)}
