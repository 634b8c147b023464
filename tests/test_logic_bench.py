import pytest

from logic import BenchError, figure, simulate

BENCH_OUTPUT = """logic_bench: trim ring 6, V1 - V2 -1.1873 mV, code 14, expected 14
logic_bench: fail at 1520.0 ns: FREQ_BIT 1 with COUNT1 120 and COUNT2 120
failures = 3
unknown_outputs = 0
"""


def test_reads_each_figure_by_its_own_name():
    assert figure(BENCH_OUTPUT, "failures") == 3
    assert figure(BENCH_OUTPUT, "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "logic_bench: judged 73 frequency bits\n",
    "logic_bench: failures = 0\n",                  # not a line of its own
    "failures = 0\nfailures = 0\n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = \n",
])
def test_a_missing_doubled_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        figure(text, "failures")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_a_bench_that_runs_gives_its_output(tmp_path):
    bench = write(tmp_path, "good.sv", 'module good; initial begin $display("failures = 2"); $finish; end endmodule\n')
    assert figure(simulate(tmp_path, "good", bench, [], sources=[]), "failures") == 2


def test_a_bench_that_does_not_compile_fails(tmp_path):
    bench = write(tmp_path, "broken.sv", "module broken; initial begin undeclared = 1; end endmodule\n")
    with pytest.raises(BenchError, match="compile"):
        simulate(tmp_path, "broken", bench, [], sources=[])


def test_a_bench_that_stops_with_fatal_fails(tmp_path):
    bench = write(tmp_path, "stopped.sv",
                  'module stopped; initial begin $display("failures = 0"); $fatal(1, "no file"); end endmodule\n')
    with pytest.raises(BenchError, match="run"):
        simulate(tmp_path, "stopped", bench, [], sources=[])


def test_a_simulator_error_line_fails(tmp_path):
    bench = write(tmp_path, "faulty.sv",
                  'module faulty; initial begin $display("VVP error: size mismatch"); $display("failures = 0"); end endmodule\n')
    with pytest.raises(BenchError, match="simulator error"):
        simulate(tmp_path, "faulty", bench, [], sources=[])
