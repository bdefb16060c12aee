import pytest

from jambit.benches import bench, disturb, hold, read, write
from jambit.benches.bench import BenchError


def test_budget_sums_each_run_and_fails_on_a_missing_or_garbled_line(tmp_path, capsys):
    for name, seconds in (("tt_a", "8.5"), ("ss_b", "12.0"), ("ff_c", "7.5")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"margin_mv = 120\ncpu_s = {seconds}\n")
    assert bench.budget(tmp_path) == (3, 28.0, 7.5, 12.0)
    assert disturb.main(["--budget", str(tmp_path)]) == 0
    assert "3 runs, 28 s of CPU, 7.5 to 12.0 s each" in capsys.readouterr().out
    assert hold.main(["--budget", str(tmp_path)]) == 0
    (tmp_path / "ff_c" / "command.log").write_text("margin_mv = 0\n")
    with pytest.raises(BenchError, match="0 cpu_s lines"):
        bench.budget(tmp_path)
    (tmp_path / "ff_c" / "command.log").write_text("cpu_s = 3\ncpu_s = 4\n")
    with pytest.raises(BenchError, match="2 cpu_s lines"):
        bench.budget(tmp_path)
    (tmp_path / "ff_c" / "command.log").write_text("cpu_s = fast\n")
    with pytest.raises(BenchError, match="garbled"):
        bench.budget(tmp_path)
    assert disturb.main(["--budget", str(tmp_path / "none")]) == 1


def test_trim_sources_spell_the_code_and_refuse_one_out_of_range():
    lines = bench.trim_sources(9, 1.8)
    assert lines == ["vtrim0 TRIM0 0 1.8", "vtrim1 TRIM1 0 0", "vtrim2 TRIM2 0 0",
                     "vtrim3 TRIM3 0 1.8"]
    with pytest.raises(BenchError):
        bench.trim_sources(16, 1.8)
    with pytest.raises(BenchError):
        bench.trim_sources(-1, 1.8)


def test_slice_instance_names_each_row_and_refuses_a_short_list():
    line = bench.slice_instance()
    assert line.startswith("xdut BL WL0 WL1 ") and line.endswith(" PRE TRIM0 TRIM1 TRIM2 TRIM3 EN "
                                                                 "VPC VDD VSS sram5t_slice")
    with pytest.raises(BenchError, match="15 word lines"):
        bench.slice_instance([f"WL{row}" for row in range(15)])


def test_a_run_reads_the_seed_of_a_sample_only(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.62"), ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_SEED", "")):
        monkeypatch.setenv(name, str(value))
    run = bench.run_from_environment()
    assert (run.corner, run.vdd, run.temp, run.seed) == ("tt", 1.62, -40.0, None)
    monkeypatch.setenv("SIGNOFF_SEED", "12")
    assert bench.run_from_environment().seed == 12
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(BenchError, match="garbled"):
        bench.run_from_environment()


@pytest.mark.parametrize("module", [disturb, hold, write, read],
                         ids=["disturb", "hold", "write", "read"])
@pytest.mark.parametrize("name, value, says", [
    ("SIGNOFF_HEADER", "", "SIGNOFF_HEADER is not set"),
    ("SIGNOFF_CORNER", "", "SIGNOFF_CORNER is not set"),
    ("SIGNOFF_NETLIST", "/nowhere/sram5t_slice.spice", "/nowhere/sram5t_slice.spice is missing"),
    ("SIGNOFF_VDD", "low", "garbled supply or temperature"),
    ("SIGNOFF_SEED", "seven", "garbled SIGNOFF_SEED"),
])
def test_every_bench_refuses_a_run_it_cannot_use(signoff_environment, capsys, module, name,
                                                 value, says):
    signoff_environment.setenv(name, value)
    assert module.main([]) == 1
    captured = capsys.readouterr()
    assert says in captured.err
    assert captured.out == ""
