import struct

import numpy as np
import pytest

from navmdac import conversions, measure

VREFP, VREFN = 1.3, 0.5


def synthetic(gain=4.0, sign=1.0, offset=0.0):
    """Conversions of the calibration points by a stage with the given gain, sign and offset."""
    points = np.array(conversions.calibration_points())
    codes = np.clip(np.floor(points / 0.2 + 4), 0, 7).astype(int)
    vdac = (2 * codes - 7) * (VREFP - VREFN) / 8
    residue = sign * gain * (points - vdac) + offset
    count = len(points)
    return points, codes, np.full(count, VREFP), np.full(count, VREFN), residue


def worst_mv(*arrays):
    value, _ = measure.worst(list(measure.residue_errors(*arrays)))
    return abs(value) * 1e3


def test_right_gain_passes_and_offset_is_removed():
    assert worst_mv(*synthetic(offset=0.012)) < 1e-9


def test_gain_of_two_is_flagged():
    assert worst_mv(*synthetic(gain=2.0)) > 6.4 * 10


def test_swapped_sign_is_flagged():
    assert worst_mv(*synthetic(sign=-1.0)) > 6.4 * 10


def test_small_gain_error_is_seen():
    # 1 % gain error on +-0.36 V residues is 3.6 mV
    assert worst_mv(*synthetic(gain=4.04)) == pytest.approx(3.6, rel=0.01)


def test_calibration_points_reach_both_signs_of_every_code():
    points, codes, _, _, residue = synthetic()
    for code in range(8):
        chosen = residue[codes == code]
        assert chosen.min() == pytest.approx(-0.36) and chosen.max() == pytest.approx(0.36)


def test_dac_levels():
    assert measure.dac_level(7, VREFP, VREFN) == pytest.approx(0.7)
    assert measure.dac_level(0, VREFP, VREFN) == pytest.approx(-0.7)
    assert measure.dac_level(4, VREFP, VREFN) == pytest.approx(0.1)
    with pytest.raises(measure.MeasureError):
        measure.dac_level(8, VREFP, VREFN)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0], [1.0, 2.0, -3.0]])
def test_worst_pick_in_any_order(values):
    value, label = measure.worst(values, [f"at {value}" for value in values])
    assert value == -3.0 and label == "at -3.0"


@pytest.mark.parametrize("values", [[0.5, 4.0], [4.0, 0.5]])
def test_worst_pick_of_two(values):
    assert measure.worst(values)[0] == 4.0


def test_worst_pick_refuses_nothing_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


def test_residue_errors_refuse_mismatched_or_missing_input():
    points, codes, vrefp, vrefn, residue = synthetic()
    with pytest.raises(measure.MeasureError):
        measure.residue_errors(points, codes, vrefp, vrefn, residue[:-1])
    with pytest.raises(measure.MeasureError):
        measure.residue_errors([], [], [], [], [])
    residue[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.residue_errors(points, codes, vrefp, vrefn, residue)


def test_code_from_bits():
    assert measure.code_from_bits(1.8, 0.0, 1.7, threshold=0.9) == 5
    assert measure.code_from_bits(0.1, 0.0, 0.2, threshold=0.9) == 0


def write_raw(path, names, rows, binary=True, cut=0):
    head = [f"Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
        blob = ("\n".join(head) + "\nBinary:\n").encode() + body
    else:
        lines = []
        for index, row in enumerate(rows):
            lines.append(f"{index}\t{row[0]:.9e}")
            lines += [f"\t{value:.9e}" for value in row[1:]]
        blob = ("\n".join(head) + "\nValues:\n" + "\n".join(lines) + "\n").encode()
    path.write_bytes(blob[:len(blob) - cut] if cut else blob)


ROWS = [(time * 1e-9, 0.9 + 0.01 * time, 0.5) for time in range(11)]


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], ROWS, binary)
    raw = measure.read_raw(path)
    assert raw.names == ["time", "v(a)", "v(b)"]
    assert measure.sample(raw, "v(a)", 5.5e-9)[0] == pytest.approx(0.955)
    with pytest.raises(measure.MeasureError):
        raw["v(missing)"]
    with pytest.raises(measure.MeasureError):
        measure.sample(raw, "v(a)", 20e-9)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_fails(tmp_path, binary):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], ROWS, binary, cut=20)
    with pytest.raises(measure.MeasureError, match="truncated"):
        measure.read_raw(path)


def test_missing_and_garbled_raw_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\n\x00\x01\x02")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_printed_figures():
    found = measure.read_printed("noise\nflag = 0\ncycles = 3.400000e+01\ncycles = 33\n")
    assert found == {"flag": [0.0], "cycles": [34.0, 33.0]}
    with pytest.raises(measure.MeasureError):
        measure.read_printed("tau = failed\n")
    with pytest.raises(measure.MeasureError):
        measure.read_printed("nothing here\n")


def test_stage_schedule_steps_from_the_other_end():
    inputs, measured = conversions.schedule(conversions.stage_points())
    assert len(measured) == 22
    for cycle in measured:
        assert inputs[cycle - 1] * inputs[cycle] <= 0 and abs(inputs[cycle - 1]) == conversions.FULL_SCALE


def one_conversion(tmp_path, held):
    """A 10 MS/s conversion of +0.7 V: code 7 in p2, then either held or gone to 0 when p2 falls."""
    clock = conversions.Clock(100e-9)
    names = ["time", "v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(d2)", "v(d1)", "v(d0)", "v(vrefp)", "v(vrefn)", "v(vdd)"]
    rows = []
    for step in range(221):
        time = step * 0.5e-9
        bit = 1.8 if held or time < clock.p2_fall else 0.0
        rows.append((time, 1.25, 0.55, 0.9, 0.9, bit, bit, bit, VREFP, VREFN, 1.8))
    path = tmp_path / "conversion.raw"
    write_raw(path, names, rows)
    return conversions.read_conversions(measure.read_raw(path), [0], clock)[0]


def test_code_is_read_after_the_next_p1_rise(tmp_path):
    assert one_conversion(tmp_path, held=True).code == 7
    assert one_conversion(tmp_path, held=False).code == 0
    assert one_conversion(tmp_path, held=True).residue == pytest.approx(0.0)
