import re
import shutil
import subprocess
import textwrap
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "array.sp"
UNIT = 54e-15
PORTS = ("sum_p sum_n va_p va_n outp outn dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 "
         "dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 chop avdd vref pvdd avss")


def stand_in(extra_p, extra_n, cross_p=0.0, units_p=32, wiring=0.5e-15):
    """Ideal array: every unit carries the same wiring, and bit 7 sees vref or avss through 10 Ohm."""
    unit = UNIT + wiring
    return textwrap.dedent(f"""\
        .subckt cdac_array {PORTS}
        cfp sum_p va_n {units_p * unit + extra_p}
        cfn sum_n va_p {32 * unit + extra_n}
        cxp sum_p va_p {cross_p + 1e-18}
        cb7p sum_p bp7_p {128 * unit}
        cb7n sum_n bp7_n {128 * unit}
        bp7h vref bp7_p i = (v(vref) - v(bp7_p)) * v(dac_p7) / 18
        bp7l bp7_p avss i = v(bp7_p) * (1.8 - v(dac_p7)) / 18
        bn7h vref bp7_n i = (v(vref) - v(bp7_n)) * v(dac_n7) / 18
        bn7l bp7_n avss i = v(bp7_n) * (1.8 - v(dac_n7)) / 18
        .ends
        """)


def run(tmp_path, array):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    body = BENCH.read_text().split("\n", 1)[1]
    deck = tmp_path / "array.sp"
    deck.write_text("* array bench on a stand-in\n.param vdd = 1.8 vref = 1.8 pvdd = 3.6\n" + array + body)
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = [float(value) for value in re.findall(r"^cf_extra_ff\s*=\s*(\S+)", result.stdout, re.M)]
    return result, figures


def test_known_extra_on_each_side(tmp_path):
    _, figures = run(tmp_path, stand_in(3e-15, -6e-15, cross_p=1e-15))
    assert figures == pytest.approx([2.0, -6.0], abs=0.05)


def test_sides_in_the_other_order(tmp_path):
    _, figures = run(tmp_path, stand_in(-6e-15, 2e-15))
    assert figures == pytest.approx([-6.0, 2.0], abs=0.05)


def test_unit_left_off_the_feedback(tmp_path):
    _, figures = run(tmp_path, stand_in(0.0, 0.0, units_p=31))
    assert figures == pytest.approx([-(UNIT + 0.5e-15) * 1e15, 0.0], abs=0.05)


def test_missing_array_prints_nothing(tmp_path):
    result, figures = run(tmp_path, "")
    assert figures == []
    assert "cdac_array" in result.stdout + result.stderr
