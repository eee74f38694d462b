import pytest

from navmdac import logic

SUMMARY = """first pass at code 7: trim 8, flag 0, done after 17 cycles, 0 failures
FAIL first pass at code 15 at 3501.0 ns: kept trim 0, expected 15
failures = 3
/work/tb/navmdac_logic_tb.sv:242: $finish called at 7400000 (1ps)
"""


def test_summary_is_read():
    assert logic.parse_summary(SUMMARY, "failures") == 3
    assert logic.parse_summary("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "first pass at code 7: trim 8, flag 0, done after 17 cycles, 0 failures\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 3x\n",
    "failures: 0\n",
    "failures = 0\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_garbled_or_missing_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_summary(text, "failures")


def test_bench_needs_its_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stopped:
        logic.bench()
    assert stopped.value.code != 0


# the runner on small testbenches of its own

@pytest.mark.parametrize("body, why", [
    ("initial begin $display(\"failures = 0\"); $finish; end", None),
    ("initial begin $display(\"failures = 0\") $finish; end", "exited"),
    ("initial $display(\"failures = 0\");", "without"),
    ("initial begin $display(\"done\"); $finish; end", "expected one line"),
    ("always #1 ; initial #5 $display(\"failures = 0\");", "ran past"),
])
def test_runner_fails_on_a_broken_run(tmp_path, monkeypatch, body, why):
    monkeypatch.setattr(logic, "TIMEOUT_S", 2)
    source = tmp_path / "small_tb.sv"
    source.write_text(f"module small_tb; {body} endmodule\n")
    if why is None:
        assert logic.run_testbench(tmp_path, "small_tb", [source], "failures") == (0, [])
    else:
        with pytest.raises(logic.BenchError, match=why):
            logic.run_testbench(tmp_path, "small_tb", [source], "failures")
