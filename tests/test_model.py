import numpy as np
import pytest

from navmdac import conversions, measure, model

CLOCK = conversions.Clock(100e-9)


def shaped(time, start, height, tau, slew):
    """The model's own step: slew at first, then one time constant."""
    elapsed = np.clip(time - start, 0.0, None)
    magnitude = abs(height)
    if magnitude <= slew * tau:
        value = magnitude * (1 - np.exp(-elapsed / tau))
    else:
        slewing = (magnitude - slew * tau) / slew
        value = np.where(elapsed < slewing, slew * elapsed,
                         magnitude - slew * tau * np.exp(-(elapsed - slewing) / tau))
    return np.sign(height) * value


def block_raw(gain=3.99, offset=0.4e-3, tau=4e-9, slew=0.1e9, delay=1.5e-9, cubic=0.0):
    """A raw file of the core run's schedule from a stage with the given behaviour."""
    dac = (2 * model.DAC_CODE - 7) * 0.8 / 8
    inputs = [dac + residue / 4 for residue in model.BLOCK_RESIDUES]
    time = np.arange(0, CLOCK.stop(len(inputs)), 0.1e-9)
    vin = np.zeros_like(time)
    residue = np.zeros_like(time)
    for cycle, value in enumerate(inputs):
        base = cycle * CLOCK.period
        vin[time >= base + 0.5e-9] = value
        amplify = (time >= base + CLOCK.p2_rise) & (time < base + CLOCK.p2_fall)
        edge = base + CLOCK.p2_rise + model.EDGE
        target = gain * (value - dac) + cubic * (value - dac) ** 3 + offset
        residue[amplify] = shaped(time[amplify], edge + delay, target, tau, slew)
    columns = [time, 0.9 + vin / 2, 0.9 - vin / 2, 0.9 + residue / 2, 0.9 - residue / 2,
               np.full_like(time, 0.9 + dac / 2), np.full_like(time, 0.9 - dac / 2)]
    names = ["time", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(dach)", "v(dacl)"]
    return measure.Raw("synthetic", names, np.column_stack(columns))


# step shape

@pytest.mark.parametrize("height", [0.8, -0.8])
def test_step_shape_of_exponential_step(height):
    time = np.arange(0, 50e-9, 0.1e-9)
    residue = shaped(time, 2e-9, height, 3e-9, 10e9)
    step = model.step_shape(time, residue, 0.0, 48e-9)
    assert step.final == pytest.approx(height, abs=1e-5)
    assert step.tau == pytest.approx(3e-9, rel=0.01)
    # an exponential step's steepest slope past its first quarter
    assert step.slew == pytest.approx(0.75 * abs(height) / 3e-9, rel=0.03)
    assert step.crossing == pytest.approx(2e-9 + 3e-9 * np.log(4), abs=0.05e-9)


def test_step_shape_of_slewing_step():
    time = np.arange(0, 50e-9, 0.1e-9)
    residue = shaped(time, 1e-9, 0.8, 2e-9, 0.1e9)
    step = model.step_shape(time, residue, 0.0, 48e-9)
    assert step.tau == pytest.approx(2e-9, rel=0.01)
    assert step.slew == pytest.approx(0.1e9, rel=0.01)
    assert step.crossing == pytest.approx(1e-9 + model.model_crossing(0.8, 2.0, 0.1) * 1e-9, abs=0.05e-9)


def test_step_shape_ignores_the_switches_kick():
    time = np.arange(0, 50e-9, 0.1e-9)
    residue = shaped(time, 1.5e-9, 0.8, 2e-9, 0.1e9)
    residue[(time > 0.2e-9) & (time < 1.2e-9)] = -0.35
    step = model.step_shape(time, residue, 0.0, 48e-9)
    assert step.slew == pytest.approx(0.1e9, rel=0.01)
    assert step.crossing == pytest.approx(1.5e-9 + model.model_crossing(0.8, 2.0, 0.1) * 1e-9, abs=0.05e-9)


def test_step_shape_refuses_a_flat_residue():
    time = np.arange(0, 50e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        model.step_shape(time, np.zeros_like(time), 0.0, 48e-9)


def test_step_shape_refuses_a_window_outside_the_run():
    time = np.arange(0, 50e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        model.step_shape(time, shaped(time, 1e-9, 0.8, 2e-9, 1e9), 0.0, 80e-9)


def test_model_crossing_matches_the_model_equations():
    time = np.arange(0, 60, 0.001)
    for height, tau, slew in ((0.8, 3.0, 0.1), (0.8, 3.0, 1.0), (-0.36, 5.0, 0.05)):
        values = np.abs(shaped(time, 0.0, height, tau, slew))
        expected = time[np.nonzero(values >= 0.75 * abs(height))[0][0]]
        assert model.model_crossing(height, tau, slew) == pytest.approx(expected, abs=0.002)


# fits

def test_gain_and_offset_fit():
    difference = np.array([-0.09, 0.09, -0.2, 0.2])
    gain, offset = model.fit_gain_offset(difference, 3.991 * difference - 0.7e-3)
    assert gain == pytest.approx(3.991, abs=1e-9)
    assert offset == pytest.approx(-0.7e-3, abs=1e-9)


def test_gain_fit_needs_two_points():
    with pytest.raises(measure.MeasureError):
        model.fit_gain_offset([0.09], [0.36])
    with pytest.raises(measure.MeasureError):
        model.fit_gain_offset([0.09, 0.09], [0.36, 0.36])


def test_power_fit():
    currents = np.array([model.relative_current(code) for code in model.BLOCK_CODES])
    top, power = model.fit_power(currents, 3.5 * currents ** -0.6)
    assert top == pytest.approx(3.5, rel=1e-9)
    assert power == pytest.approx(-0.6, abs=1e-9)


def test_power_fit_refuses_a_negative_value():
    with pytest.raises(measure.MeasureError):
        model.fit_power([0.3, 1.0], [2.0, -1.0])


def test_gain_law_fit_and_its_fallback():
    currents = np.array([model.relative_current(code) for code in model.BLOCK_CODES])
    top, power = model.fit_gain_law(currents, 4 - 0.008 * currents ** -0.5)
    assert top == pytest.approx(3.992, abs=1e-9)
    assert power == pytest.approx(0.5, abs=1e-9)
    assert model.fit_gain_law(currents, [3.99, 4.01, 4.0, 3.99]) == (pytest.approx(3.9975), 0.0)


def test_core_run_reading():
    block = model.read_block(block_raw(), CLOCK, 5)
    assert block.gain == pytest.approx(3.99, abs=1e-4)
    assert block.offset == pytest.approx(0.4e-3, abs=20e-6)
    assert block.tau == pytest.approx(4e-9, rel=0.02)
    assert block.slew == pytest.approx(0.1e9, rel=0.02)
    assert block.height == pytest.approx(0.7984, abs=1e-4)


def test_core_run_gain_spans_the_whole_swing():
    # A gain that falls toward the ends of the swing is fitted over every point, out to -0.76 V.
    differences = np.array([model.BLOCK_RESIDUES[cycle] / 4 for cycle in model.POINT_CYCLES])
    assert min(differences) < -0.18 and max(differences) > 0.18
    expected, _ = np.polyfit(differences, 3.99 * differences - 0.5 * differences ** 3, 1)
    block = model.read_block(block_raw(cubic=-0.5), CLOCK, 5)
    assert block.gain == pytest.approx(expected, abs=1e-4)
    assert block.gain < 3.99 - 0.5 * 0.09 ** 2 - 5e-4


def test_parameters_from_core_runs_of_a_known_stage():
    blocks = []
    for code in model.BLOCK_CODES:
        current = model.relative_current(code)
        raw = block_raw(gain=4 - 0.008 * current ** -0.5, tau=2.5e-9 * current ** -0.7, slew=0.2e9 * current, delay=1.5e-9)
        blocks.append(model.read_block(raw, CLOCK, code))
    parameters = model.fit_parameters(blocks)
    assert parameters["GAIN_TOP"] == pytest.approx(3.992, abs=1e-4)
    assert parameters["GAIN_POWER"] == pytest.approx(0.5, abs=0.05)
    assert parameters["TAU_TOP"] == pytest.approx(2.5, rel=0.03)
    assert parameters["TAU_POWER"] == pytest.approx(0.7, abs=0.05)
    assert parameters["SLEW_TOP"] == pytest.approx(0.2, rel=0.03)
    assert parameters["SLEW_POWER"] == pytest.approx(1.0, abs=0.05)
    assert parameters["START"] == pytest.approx(1.5, abs=0.1)
    assert parameters["OFFSET"] == pytest.approx(0.4e-3, abs=20e-6)


def test_core_run_without_its_outputs_fails():
    raw = block_raw()
    raw.names[raw.names.index("v(voutp)")] = "v(other)"
    with pytest.raises(measure.MeasureError):
        model.read_block(raw, CLOCK, 5)


# testbench output

def test_model_output_reading():
    text = "residue 2 0.360125000\ncode 2 5\nresidue 4 -0.359000000\ncode 4 6\nresidue 3 0.1\n"
    assert model.read_model_output(text, [2, 4]) == {2: (0.360125, 5), 4: (-0.359, 6)}


@pytest.mark.parametrize("text", [
    "residue 2 0.36\ncode 2 5\n",
    "residue 2 0.36\ncode 2 5\nresidue 4 nan\ncode 4 6\n",
    "residue 2 0.36\ncode 2 5\nresidue 4 0.1x\ncode 4 6\n",
    "ERROR input line 3 is garbled\nresidue 2 0.36\ncode 2 5\nresidue 4 0.1\ncode 4 6\n",
    "",
])
def test_model_output_missing_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        model.read_model_output(text, [2, 4])


def test_search_output_reading():
    text = "release 150.1500\ncode 2 6\ndone 400.1500\nkept 1 0\n"
    kept = model.read_search_output(text, 100.0)
    assert (kept.code, kept.flag, kept.cycles) == (1, 0, 3)


def test_search_that_never_ends_fails():
    with pytest.raises(measure.MeasureError, match="never"):
        model.read_search_output("release 150.1500\ndone never, trim 15 flag 0\n", 100.0)


def test_search_output_without_the_kept_code_fails():
    with pytest.raises(measure.MeasureError):
        model.read_search_output("release 150.1500\ndone 400.1500\n", 100.0)


def test_offset_between_core_runs():
    blocks = [model.Block(code, 3.99, 0.0, 3e-9, 0.1e9, 7e-9, 0.8, settled_offset=offset)
              for code, offset in ((0, 0.4e-3), (7, -0.3e-3), (15, 0.1e-3))]
    assert model.offset_at(blocks, 7) == pytest.approx(-0.3e-3)
    assert model.offset_at(blocks, 1) == pytest.approx(0.3e-3)


# gain at a trim code

def test_model_gain_follows_the_law():
    parameters = {"GAIN_TOP": 3.99, "GAIN_POWER": 0.5}
    assert model.model_gain(parameters, 15) == pytest.approx(3.99, abs=1e-12)
    # code 0 carries a third of the current, so the deficit grows by the square root of 3
    assert model.model_gain(parameters, 0) == pytest.approx(4 - 0.01 * np.sqrt(3), abs=1e-9)
    assert model.model_gain({"GAIN_TOP": 3.99, "GAIN_POWER": -0.5}, 0) == pytest.approx(4 - 0.01 / np.sqrt(3), abs=1e-9)


def test_model_gain_of_a_broken_law_fails():
    with pytest.raises(measure.MeasureError):
        model.model_gain({"GAIN_TOP": 3.99, "GAIN_POWER": float("nan")}, 0)
    with pytest.raises(KeyError):
        model.model_gain({"GAIN_TOP": 3.99}, 0)
