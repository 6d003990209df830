import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, sources):
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def failures(log):
    found = re.findall(r"(?m)^failures = (\d+)$", log)
    assert len(found) == 1, f"the bench printed no single failure count:\n{log[-2000:]}"
    return int(found[0])


def test_logic_bench_passes(tmp_path):
    log = run_bench(tmp_path, [ROOT / "rtl/inucap_logic.sv", ROOT / "tests/logic/inucap_logic_tb.sv"])
    assert failures(log) == 0, log[-2000:]


def test_logic_bench_catches_an_early_integrator_reset(tmp_path):
    source = (ROOT / "rtl/inucap_logic.sv").read_text()
    early = source.replace("if (count == 7'(DECIDE + 1) && decide_frame) int_reset <= 1'b1;", "if (count == 7'(DECIDE - 1) && decide_frame) int_reset <= 1'b1;")
    assert early != source
    copy = tmp_path / "inucap_logic.sv"
    copy.write_text(early)
    assert failures(run_bench(tmp_path, [copy, ROOT / "tests/logic/inucap_logic_tb.sv"])) > 0


def test_logic_bench_catches_a_dropped_last_decision(tmp_path):
    source = (ROOT / "rtl/inucap_logic.sv").read_text()
    dropped = source.replace("result <= cmp_out ? result | trial : result;", "result <= cmp_out && trial != 4'd1 ? result | trial : result;")
    assert dropped != source
    copy = tmp_path / "inucap_logic.sv"
    copy.write_text(dropped)
    assert failures(run_bench(tmp_path, [copy, ROOT / "tests/logic/inucap_logic_tb.sv"])) > 0


def test_logic_bench_catches_a_decision_before_vint_settles(tmp_path):
    source = (ROOT / "rtl/inucap_logic.sv").read_text()
    hasty = source.replace("localparam int DECIDE = 5;", "localparam int DECIDE = 0;")
    assert hasty != source
    copy = tmp_path / "inucap_logic.sv"
    copy.write_text(hasty)
    assert failures(run_bench(tmp_path, [copy, ROOT / "tests/logic/inucap_logic_tb.sv"])) > 0
