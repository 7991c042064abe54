import pytest

from muntin import logicbench

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="calibration_tt" classname="pll_ctrl_cases" time="1.5"/>
    <testcase name="no_band_fits" classname="pll_ctrl_cases" time="0.4">
      <failure message="band 3"/>
    </testcase>
    <testcase name="cycle_slip" classname="pll_ctrl_cases" time="2.4"/>
  </testsuite>
</testsuites>
"""


def test_cases_with_their_outcome():
    cases = logicbench.case_results(RESULTS)
    assert cases == {"calibration_tt": True, "no_band_fits": False, "cycle_slip": True}


def test_an_error_counts_as_a_failure():
    text = RESULTS.replace('<failure message="band 3"/>', '<error message="crash"/>')
    assert logicbench.case_results(text)["no_band_fits"] is False


@pytest.mark.parametrize("text", [
    "",
    "<testsuites><testsuite></testsuite></testsuites>",
    RESULTS[:120],
    RESULTS.replace('time="2.4"/>', 'time="2.4"><skipped/></testcase>'),
])
def test_empty_garbled_or_skipped_results_fail(text):
    with pytest.raises(logicbench.ResultError):
        logicbench.case_results(text)


def test_declared_cases():
    source = "import cocotb\n\n@cocotb.test()\nasync def first(dut):\n    pass\n\n\nasync def helper(bench):\n" \
             "    pass\n\n@cocotb.test()\nasync def second(dut):\n    pass\n"
    assert logicbench.declared_cases(source) == ["first", "second"]


def test_figure_takes_the_last_printed_value():
    log = "reset_checks = 3020\nunknown_outputs = 0\nunknown_outputs = 3\n"
    assert logicbench.figure(log, "unknown_outputs") == 3
    assert logicbench.figure(log, "reset_checks") == 3020


def test_missing_figure_fails():
    with pytest.raises(logicbench.ResultError):
        logicbench.figure("unknown_outputs = x\n", "unknown_outputs")
