import numpy as np
import pytest

from navmdac import ladder, noise

CORE = """.subckt navmdac_core topp topn bottomp bottomn vss
xc1 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
xc2 topp bottomp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=3
xc3 topn bottomn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4
xcf topp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends navmdac_core
"""


def write_results(folder, code, onoise, poly=1e-5, good=1):
    (folder / f"noise_code{code}.txt").write_text(
        f"op_good = {good}\nonoise_total = {onoise}\nv(mim_area) = 2e-15\nv(mim_growth) = 0\n"
        f"onoise_total_r.xcore.xr1.rbody = {poly}\n")


def test_input_caps_are_the_units_between_each_top_and_bottom_plate(tmp_path):
    (tmp_path / "cells.spice").write_text(CORE)
    units = noise.input_units(tmp_path / "cells.spice")
    assert units == {"p": [(10.0, 10.0, 1.0), (10.0, 10.0, 3.0)], "n": [(10.0, 10.0, 4.0)]}
    assert noise.capacitance(units["p"], 2e-15, 0.0) == pytest.approx(0.8e-12)
    assert noise.capacitance(units["p"], 2e-15, 1e-6) == pytest.approx(4 * 2e-15 * 121)


@pytest.mark.parametrize("order", [(4e-4, 8e-4), (8e-4, 4e-4)])
def test_noise_takes_the_worst_code_and_adds_sampling(tmp_path, monkeypatch, capsys, order):
    (tmp_path / "cells.spice").write_text(CORE)
    for code, onoise in zip(noise.CODES, order):
        write_results(tmp_path, code, onoise)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise.post(tmp_path)
    sampling = 2 * noise.BOLTZMANN * 300.15 / 0.8e-12
    expected = ((8e-4 / 4) ** 2 + sampling) ** 0.5 * 1e6
    assert capsys.readouterr().out.splitlines()[-1] == f"input_uv = {expected:.2f}"


@pytest.mark.parametrize("case", ["missing", "bad_op", "silent_poly"])
def test_noise_fails_without_a_result(tmp_path, monkeypatch, case):
    (tmp_path / "cells.spice").write_text(CORE)
    write_results(tmp_path, noise.CODES[0], 4e-4, good=0 if case == "bad_op" else 1,
                  poly=0.0 if case == "silent_poly" else 1e-5)
    if case != "missing":
        write_results(tmp_path, noise.CODES[1], 4e-4)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(SystemExit):
        noise.post(tmp_path)


def test_ladder_error_follows_the_dac_level_times_four():
    ideal = 0.5 + 0.8 * np.array(ladder.TAPS) / 16
    taps = np.tile(ideal, (2, 1))
    taps[1, 4] += 1e-3
    worst = ladder.errors_mv(taps, 1.3, 0.5)
    assert worst[0] == pytest.approx(0.0, abs=1e-9)
    # tap 9 alone moves codes 4 and 3 by +-4 mV, less the mean of zero
    assert worst[1] == pytest.approx(4.0)
