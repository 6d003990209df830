import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


verif = load("verif/run.py", "verif_run")
flow = load("flow/run.py", "flow_run")


# logic bench runner

def test_count_is_read():
    log = "FAIL at 10.0 ns, case 3: bank 4 at R x C 1.000, expected 5\nfailures = 12\nbench.sv:238: $finish called\n"
    assert verif.read_count(log, "failures") == 12


def test_count_of_zero_is_read():
    assert verif.read_count("checks = 4960\nreset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("log", [
    "",
    "failures = \n",
    "failures = twelve\n",
    "failures = -3\n",
    "failures = 1\nfailures = 0\n",
    "reset_unknowns = 0\n",
    "failures = 0 of 12\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(ValueError):
        verif.read_count(log, "failures")


def test_error_in_the_log_fails():
    with pytest.raises(ValueError):
        verif.read_count("error: 6 comparator decisions instead of 8\nreset_unknowns = 0\n", "reset_unknowns")


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(verif, "MODEL", tmp_path / "nowhere.sv")
    assert verif.main() != 0
    printed = capsys.readouterr()
    assert "failures =" not in printed.out
    assert "model bench" in printed.err


def test_reset_test_counts_an_unreset_register(tmp_path, monkeypatch, capsys):
    source = (ROOT / "rtl/inucap_logic.sv").read_text()
    assert "chop  <= 1'b0;\n" in source
    logic = tmp_path / "inucap_logic.sv"
    logic.write_text(source.replace("chop  <= 1'b0;\n", "", 1))
    log = verif.simulate("reset", [logic, ROOT / "verif/inucap_logic_reset_tb.sv"], tmp_path)
    assert verif.read_count(log, "reset_unknowns") >= 1


# flow reports

def write_reports(folder, slow_setup, fast_setup, slow_hold, fast_hold, routing=0, drc="0"):
    report = folder / "report.log"
    report.write_text(f"setup_slack_ns slow {slow_setup}\nhold_slack_ns slow {slow_hold}\n"
                      f"setup_slack_ns fast {fast_setup}\nhold_slack_ns fast {fast_hold}\n"
                      "cells 250\narea_um2 3061.4\n")
    metrics = folder / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": routing}))
    count = folder / "drc.rpt"
    count.write_text(drc)
    return report, metrics, count


@pytest.mark.parametrize("slow, fast", [(4.25, 12.5), (12.5, 4.25)])
def test_worst_setup_and_hold_in_both_orders(tmp_path, slow, fast):
    figures = flow.read_figures(*write_reports(tmp_path, slow, fast, fast / 50, slow / 50))
    assert figures["setup_slack_ns"] == 4.25
    assert figures["hold_slack_ns"] == 4.25 / 50


def test_negative_slack_is_kept(tmp_path):
    figures = flow.read_figures(*write_reports(tmp_path, -0.30, 2.0, 0.1, -0.02))
    assert figures["setup_slack_ns"] == -0.30
    assert figures["hold_slack_ns"] == -0.02


def test_unconstrained_port_fails(tmp_path):
    report, metrics, count = write_reports(tmp_path, 1, 1, 1, 1)
    report.write_text("Warning: There is 1 input port missing set_input_delay.\n" + report.read_text())
    with pytest.raises(ValueError):
        flow.read_figures(report, metrics, count)


def test_untimed_design_fails(tmp_path):
    with pytest.raises(ValueError):
        flow.read_figures(*write_reports(tmp_path, "1e+30", "1e+30", 0.1, 0.1))


def test_violations_add_routing_and_drc(tmp_path):
    figures = flow.read_figures(*write_reports(tmp_path, 1, 1, 1, 1, routing=3, drc="5\n"))
    assert figures["violations"] == 8


def test_missing_corner_fails(tmp_path):
    report, metrics, count = write_reports(tmp_path, 1, 1, 1, 1)
    report.write_text(report.read_text().replace("setup_slack_ns fast 1\n", ""))
    with pytest.raises(ValueError):
        flow.read_figures(report, metrics, count)


@pytest.mark.parametrize("text", ["", "none\n", "3 4\n", "-1\n"])
def test_garbled_drc_count_fails(tmp_path, text):
    report, metrics, count = write_reports(tmp_path, 1, 1, 1, 1, drc=text)
    with pytest.raises(ValueError):
        flow.read_figures(report, metrics, count)


def test_route_metrics_without_count_fail(tmp_path):
    report, metrics, count = write_reports(tmp_path, 1, 1, 1, 1)
    metrics.write_text("{}")
    with pytest.raises(ValueError):
        flow.read_figures(report, metrics, count)


def test_missing_report_fails(tmp_path):
    report, metrics, count = write_reports(tmp_path, 1, 1, 1, 1)
    report.unlink()
    with pytest.raises(OSError):
        flow.read_figures(report, metrics, count)
