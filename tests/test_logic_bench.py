"""Logic bench tests"""

import pytest

from halver import logic_bench
from halver.logic_bench import BenchError


def test_failures_on_the_last_line():
    assert logic_bench.failures_of("ratio_select testbench\nFAIL 10 ns: x\n3 failures\n", "tb") == 3
    assert logic_bench.failures_of("0 failures\n\n", "tb") == 0


def test_count_not_last_fails():
    with pytest.raises(BenchError, match="not 'N failures'"):
        logic_bench.failures_of("0 failures\nFAIL 10 ns: late\n", "tb")


def test_empty_output_fails():
    with pytest.raises(BenchError, match="printed nothing"):
        logic_bench.failures_of("\n\n", "tb")


def test_garbled_count_fails():
    with pytest.raises(BenchError):
        logic_bench.failures_of("x failures\n", "tb")
    with pytest.raises(BenchError):
        logic_bench.failures_of("-1 failures\n", "tb")


def test_failed_tool_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with 1"):
        logic_bench.run(["false"], tmp_path / "false.log", "false")
    with pytest.raises(BenchError, match="could not start"):
        logic_bench.run([str(tmp_path / "none")], tmp_path / "none.log", "none")
