import pytest

from navmdac import datasheet

MAXIMUM = datasheet.Row("residue_error", "calibration", "", "mV", 6.4, True, False, "navmdac")
MINIMUM = datasheet.Row("psrr", "psrr", "", "dB", 40.0, False, False, "navmdac")
EXTRACTED = {"navmdac": {"navmdac_core": "extraction", "navmdac_bias": "extraction, parallel units merged"}}


def test_worst_at_takes_the_corner_and_its_samples_only():
    values = {("residue_error", "tt"): 0.8, ("residue_error", "slow_cold"): 9.0, ("other", "tt"): 50.0}
    assert datasheet.worst_at(values, MAXIMUM, "tt") == 0.8
    assert datasheet.worst_at(values, MAXIMUM, "fast_hot") is None


@pytest.mark.parametrize("order", [(1.2, 0.7), (0.7, 1.2)])
def test_worst_of_a_maximum_row_is_the_largest(order):
    values = {("residue_error", f"tt sample {index}"): value for index, value in enumerate(order, 1)}
    assert datasheet.worst_at(values, MAXIMUM, "tt") == 1.2


@pytest.mark.parametrize("order", [(48.4, 44.5), (44.5, 48.4)])
def test_worst_of_a_minimum_row_is_the_smallest(order):
    values = {("psrr", f"slow_cold sample {index}"): value for index, value in enumerate(order, 1)}
    assert datasheet.worst_at(values, MINIMUM, "slow_cold") == 44.5


def test_margin_sign_follows_the_limit():
    assert datasheet.margin(MAXIMUM, 0.4) == pytest.approx(6.0)
    assert datasheet.margin(MINIMUM, 44.5) == pytest.approx(4.5)
    assert datasheet.margin(MAXIMUM, 7.4) == pytest.approx(-1.0)


def test_conversion_table_reads_the_first_table():
    text = """conversions at the corner with its own code 1
cycle  vin_mV  code  ideal_mV  residue_mV  error_mV
    2  -790.0     0    -414.9      -414.1      0.83
    4  -610.0     0     305.1       304.3     -0.71
conversions at the far end
cycle  vin_mV  code  ideal_mV  residue_mV  error_mV
    2  -790.0     0    -414.9      -414.2      9.99
"""
    table = datasheet.conversion_table(text)
    assert table.tolist() == [[-790.0, 0.83], [-610.0, -0.71]]


def test_conversion_table_missing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.conversion_table("residue_error_mv = 0.88\n")


def test_read_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfunction,tt,n/a,mV,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_read_values_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


def test_results_table_fails_on_a_row_without_values():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table([MAXIMUM], {("function", "tt"): 0.6}, EXTRACTED)


def test_readme_table_names_the_run_and_each_corner():
    values = {("residue_error", "tt"): 0.88, ("residue_error", "slow_cold sample 2"): 1.21}
    lines = datasheet.readme_table([MAXIMUM], values, EXTRACTED, "the CI run of today")
    assert "the CI run of today" in lines[0] and lines[-1] == datasheet.README_END
    assert "| residue_error | ≤ 6.4 mV | 0.88 | 1.21 | n/a | extracted, logic co-simulated |" in lines


def test_readme_block_is_replaced_once(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# navmdac\n\n{datasheet.README_START} from an old run -->\nold\n{datasheet.README_END}\n\n## Use\n")
    datasheet.write_readme(path, [f"{datasheet.README_START} from a new run -->", "new", datasheet.README_END])
    assert path.read_text() == f"# navmdac\n\n{datasheet.README_START} from a new run -->\nnew\n{datasheet.README_END}\n\n## Use\n"
    path.write_text("# navmdac\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.write_readme(path, ["x"])


def test_readme_table_marks_a_miss():
    values = {("residue_error", "tt"): 7.2, ("residue_error", "slow_cold"): 1.0}
    lines = datasheet.readme_table([MAXIMUM], values, EXTRACTED, "a run")
    assert "| residue_error | ≤ 6.4 mV | 7.2 (missed) | 1 | n/a |" in lines[-2]


def write_calibration(folder, name, code, flag=0):
    run = folder / "calibration" / name
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"cycles = {2 * code + 3}\nflag = {flag}\ncode = {code}\ncross_cycles = 5\n"
                                     f"cross_flag = 0\ncross_code = 2\nbias_ua = 25.2\n")


def test_calibration_table_lists_corners_then_their_samples_in_order(tmp_path):
    for corner, code in zip(datasheet.CORNERS, (2, 9, 1)):
        write_calibration(tmp_path, corner, code)
    for sample, code in ((10, 12), (2, 7)):
        write_calibration(tmp_path, f"slow_cold_sample_{sample}", code, flag=int(sample == 10))
    lines = datasheet.calibration_table(tmp_path)
    names = [line.split("- ", 1)[1] for line in lines if line.startswith("   * - ")]
    assert names[1:] == ["tt", "slow_cold", "fast_hot", "slow_cold sample 2", "slow_cold sample 10"]
    last = lines[-7:]
    assert last[0] == "   * - slow_cold sample 10" and last[1] == "     - 12" and last[4] == "     - 1"


def test_calibration_table_needs_the_flags(tmp_path):
    for corner in datasheet.CORNERS:
        write_calibration(tmp_path, corner, 2)
    log = tmp_path / "calibration" / "tt" / "command.log"
    log.write_text(log.read_text().replace("cross_flag = 0\n", ""))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.calibration_table(tmp_path)


def test_calibration_table_says_where_a_sample_ran_no_far_end_search(tmp_path):
    for corner in datasheet.CORNERS:
        write_calibration(tmp_path, corner, 2)
    write_calibration(tmp_path, "slow_cold_sample_1", 11)
    log = tmp_path / "calibration" / "slow_cold_sample_1" / "command.log"
    log.write_text("cycles = 25\nflag = 0\ncode = 11\nbias_ua = 30.1\n")
    lines = datasheet.calibration_table(tmp_path)
    assert lines[-2:] == ["     - not run in CI", "     - not run in CI"]

    # a corner's far-end search is always run, and a sample's half-printed one is an error
    log.write_text("cycles = 25\nflag = 0\ncode = 11\nbias_ua = 30.1\ncross_code = 12\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.calibration_table(tmp_path)


def write_netlists(folder, heads):
    netlists = folder / "netlists"
    netlists.mkdir(parents=True)
    for name, head in heads.items():
        (netlists / name).write_text(f"{head}\n.subckt x a b\n.ends\n")


def test_simulated_blocks_reads_each_netlist_of_the_run(tmp_path):
    write_netlists(tmp_path, {"navmdac_core.spice": "* navmdac_core, extracted by Magic",
                              "navmdac_bias.spice": "* navmdac_bias, extracted by the project",
                              "navmdac_comp.schematic.spice": "* whatever the schematic starts with"})
    (tmp_path / "netlists" / "kit").mkdir()
    assert datasheet.simulated_blocks(tmp_path) == {"navmdac_core": "extraction",
                                                    "navmdac_bias": "extraction, parallel units merged",
                                                    "navmdac_comp": "schematic"}


@pytest.mark.parametrize("heads", [
    {},
    {"navmdac_core.spice": "* navmdac_core"},
    {"navmdac_core.spice": "* navmdac_ladder, extracted by Magic"},
    {"navmdac_core.spice": "* navmdac_core, extracted by Magic", "navmdac_core.schematic.spice": "*"},
])
def test_simulated_blocks_fails_where_it_cannot_tell(tmp_path, heads):
    write_netlists(tmp_path, heads)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.simulated_blocks(tmp_path)


def test_source_names_the_blocks_from_their_schematics():
    assert datasheet.source(MAXIMUM, EXTRACTED) == "extracted, logic co-simulated"
    mixed = {"navmdac": EXTRACTED["navmdac"] | {"navmdac_decode": "schematic", "navmdac_clkbuf": "schematic"}}
    assert datasheet.source(MAXIMUM, mixed) == "extracted except navmdac_clkbuf, navmdac_decode (schematic), logic co-simulated"
    assert "except navmdac_clkbuf, navmdac_decode" in datasheet.blocks_phrase(mixed["navmdac"])
