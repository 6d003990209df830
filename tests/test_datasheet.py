
import numpy as np
import pytest

from inucap import datasheet, noise

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_table_places_each_figure_under_its_corner(tmp_path):
    rows = [{"name": "gain", "figure": "gain.chopped_db", "min": 17.73, "max": 18.13, "unit": "dB", "about": "chopped gain"},
            {"name": "offset", "figure": "offset.residual_uv", "min": -100.0, "max": 100.0, "unit": "uV",
             "samples": 3, "statistic": "3sigma", "about": "offset: after chopping"}]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", [
        "gain,ss_cold,17.5,dB,extracted",
        "gain,tt,17.9,dB,extracted",
        'offset,"tt, 3sigma of 30 samples",58.4,uV,extracted',
        'offset,"tt, 3sigma of 30 samples",-49.8,uV,extracted']))
    table = datasheet.results_table(CORNERS, rows, values).splitlines()
    assert table[2] == "| gain: chopped gain | 17.73 to 18.13 dB | 17.9 |  |  | 17.5 | extracted |"
    # signoff gives the bounds of the statistic, not the samples
    assert "| offset: offset | +-100 uV | -49.8 to 58.4 (3 sigma of 30 seeds) |" in table[3]


def test_a_statistic_without_its_two_bounds_fails(tmp_path):
    rows = [{"name": "offset", "figure": "offset.residual_uv", "samples": 30, "statistic": "3sigma", "about": "offset"}]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ['offset,"tt, 3sigma of 30 samples",58.4,uV,x']))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(CORNERS, rows, values)


def test_table_marks_a_row_without_figures(tmp_path):
    rows = [{"name": "model_snr", "figure": "model.snr_db", "min": 100.0, "unit": "dB", "about": "snr"}]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ["gain,tt,17.9,dB,extracted"]))
    assert "| model_snr: snr | at least 100 dB | not measured |" in datasheet.results_table(CORNERS, rows, values)


def test_a_place_that_is_no_corner_fails(tmp_path):
    rows = [{"name": "gain", "figure": "gain.chopped_db", "about": "gain"}]
    values = datasheet.read_values(write_values(tmp_path / "values.csv", ["gain,tt_hot,17.9,dB,extracted"]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.results_table(CORNERS, rows, values)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write_values(tmp_path / "values.csv", ["gain,tt,seventeen,dB,extracted"]))
    (tmp_path / "other.csv").write_text("row,value\ngain,17.9\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "other.csv")


def test_table_is_replaced_between_its_markers(tmp_path):
    document = tmp_path / "README.md"
    document.write_text(f"head\n{datasheet.TABLE_START}\nold\n{datasheet.TABLE_END}\ntail\n")
    datasheet.replace_table(document, "| new |", "run of abc")
    text = document.read_text()
    assert "old" not in text and "| new |" in text and "run of abc" in text
    assert text.startswith("head\n") and text.endswith("tail\n")
    document.write_text("no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_table(document, "| new |", "")


def harmonics_text(chopped_density):
    """Harmonic table with one chopped device of flat output density and an input gain of 1/4 in power."""
    lines = ["frequency inoise_spectrum onoise_spectrum onoise_m.xcore.xccca.m1"]
    for n in noise.HARMONICS:
        lines.append(f"{n * noise.CHOP_HZ:.9e} {chopped_density / 4:.6e} {chopped_density:.6e} {chopped_density:.6e}")
    return "\n".join(lines)


def test_density_adds_the_folded_chopped_part_and_leaves_out_the_testbench():
    frequency = np.array([100.0, 1000.0])
    audio = {"frequency": frequency,
             "inoise_spectrum": np.array([1e-16, 1e-16]),
             "onoise_spectrum": np.array([4e-16, 4e-16]),
             "onoise_m.xcore.xint.m1": np.array([2e-16, 1e-16]),
             "onoise_rsump": np.array([1e-12, 1e-12])}
    _, density = datasheet.ip_density(audio, harmonics_text(8e-16))
    # white chopped source: weights of the odd harmonics and the tail add up to 1/2, and two sidebands
    # of 20 kHz land in the 20 kHz audio band
    folded = 8e-16 / 4 * 0.5 * 2
    assert density == pytest.approx([2e-16 / 4 + folded, 1e-16 / 4 + folded], rel=1e-3)


def test_density_without_its_spectra_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ip_density({"frequency": np.array([1.0])}, harmonics_text(1e-16))


def test_contributions_are_read_largest_first():
    log = ("noise contributions at the DAC input, uVrms\n"
           "  xccca      m.xcore.xccca.xm1p.msky130_fd_pr__nfet_01v8                            0.5000\n"
           "  testbench  rsump                                                                   11.0000\n"
           "  xint       r.xcore.xint.xrinp.rbody                                                -0.7000\n"
           "inband_uvrms = 2.6\n")
    found = datasheet.noise_contributions(log)
    assert [value for _, _, value in found] == [11.0, -0.7, 0.5]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.noise_contributions("inband_uvrms = 2.6\n")


def test_limit_text():
    assert datasheet.limit_text({"min": -6.0, "max": 6.0, "unit": "%"}) == "+-6 %"
    assert datasheet.limit_text({"max": 4.0, "unit": "uVrms"}) == "at most 4 uVrms"
    assert datasheet.limit_text({"min": 55.0, "unit": "deg"}) == "at least 55 deg"
    assert datasheet.limit_text({}) == "none"
