import pytest

from tools import logic_bench


@pytest.mark.parametrize("view", ["rtl", "gate"])
def test_cal_logic_bench(view, tmp_path):
    passes, fails, unknown = logic_bench.run(view, tmp_path)
    misses = logic_bench.listed_misses()
    assert unknown == 0
    assert [name for name in fails if name not in misses] == []
    assert len(passes) >= 40


def test_bench_output_without_tally_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("PASS search_0\nunknown_outputs 0\n")


def test_bench_output_without_reset_count_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("PASS search_0\n1 passed, 0 failed\n")


def test_bench_tally_must_match_lines():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("PASS search_0\nunknown_outputs 0\n2 passed, 0 failed\n")
