import os
import textwrap
from pathlib import Path

import pytest

from inucap import noise

KIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"


def kit_header():
    return f".lib {KIT} tt\n.temp 27\n"


def switch_and_capacitor(tmp_path, model, gate, inject):
    """Integrated output noise of one switch into 1 pF, in V^2, at the level the noise bench holds it."""
    devices = [noise.Device("xs.xm1", f"sky130_fd_pr__{model}", "out", "in")]
    body = textwrap.dedent(f"""\
        .subckt sw a b g bulk
        xm1 b g a bulk sky130_fd_pr__{model} w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
        .ends
        vin in 0 dc {0.9 if model.startswith('nfet') else 3.3} ac 1
        vg g 0 {gate}
        vb bulk 0 {0 if model.startswith('nfet') else 3.6}
        xs in out g bulk sw
        c1 out 0 1p
        """)
    op = noise.run(noise.deck(0, kit_header(), [], body, f"op\nprint @{devices[0].spice_name}[gds]"), tmp_path / "op.sp")
    conductances = {name[1:].split("[")[0]: value for name, value in noise.read_values(op).items() if name.startswith("@")}
    extra = noise.injectors(devices, conductances) if inject else ""
    control = "set sqrnoise\nnoise v(out) vin dec 20 1 1e12 1\nsetplot noise2\nprint all > totals.txt"
    noise.run(noise.deck(0, kit_header(), [], body + extra, control), tmp_path / "noise.sp")
    totals = noise.device_totals(noise.read_values((tmp_path / "totals.txt").read_text()), "onoise_total")
    if inject:
        totals.pop(devices[0].spice_name)
    return sum(totals.values())


def kt_over_c(celsius=27.0, capacitance=1e-12):
    return noise.BOLTZMANN * (celsius + 273.15) / capacitance


def test_injected_switch_noise_gives_kt_over_c(tmp_path):
    total = switch_and_capacitor(tmp_path, "nfet_g5v0d10v5", 3.6, inject=True)
    assert total == pytest.approx(kt_over_c(), rel=0.1)


def test_injected_pmos_switch_gives_kt_over_c(tmp_path):
    total = switch_and_capacitor(tmp_path, "pfet_g5v0d10v5", 0.0, inject=True)
    assert total == pytest.approx(kt_over_c(), rel=0.1)


@pytest.mark.xfail(reason="the kit's fully-on pfet_g5v0d10v5 gives 16 % less than kT/C at tt, so the noise bench injects 4kT gds for it too")
def test_pmos_switch_model_noise_gives_kt_over_c(tmp_path):
    total = switch_and_capacitor(tmp_path, "pfet_g5v0d10v5", 0.0, inject=False)
    assert total == pytest.approx(kt_over_c(), rel=0.1)


def test_device_totals_drop_the_mechanisms():
    values = noise.read_values(textwrap.dedent("""\
        inoise_total = 3.0
        inoise_total.m.xa.msky130_fd_pr__nfet_01v8 = 2.0
        inoise_total.m.xa.msky130_fd_pr__nfet_01v8.id = 1.5
        inoise_total.m.xa.msky130_fd_pr__nfet_01v8.1overf = 0.5
        inoise_total_r1 = 1.0
        inoise_total_r1_thermal = 1.0
        """))
    assert noise.device_totals(values) == {"m.xa.msky130_fd_pr__nfet_01v8": 2.0, "r1": 1.0}


def test_garbled_value_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_values("inoise_total_r1 = 1.0e-3x\n")


def test_chopped_weights_fold_white_noise_to_its_own_density():
    band = 2 * noise.AUDIO_HZ[1]
    bands = [{"a": band}] * len(noise.band_weights())
    powers = noise.combine({"a": 0.0}, bands, lambda name: True)
    assert powers["a"] == pytest.approx(noise.AUDIO_HZ[1], rel=1e-9)


def test_unchopped_source_takes_the_audio_band_only():
    bands = [{"a": 5.0}] * len(noise.band_weights())
    powers = noise.combine({"a": 1.0}, bands, lambda name: False)
    assert powers["a"] == 1.0


def test_band_count_mismatch_fails():
    with pytest.raises(noise.NoiseError):
        noise.combine({"a": 1.0}, [{"a": 1.0}], lambda name: True)


def test_hv_devices_follow_the_hierarchy(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(textwrap.dedent("""\
        .subckt leaf a b g
        XM1 a g b 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=4 ad='int((nf+1)/2) * W/nf * 0.29'
        XM2 a g b 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1
        .ends
        .subckt top p q
        x1 p inner q leaf
        x2 inner q p leaf
        .ends
        """))
    found = noise.hv_devices(noise.read_subcircuits(netlist), "top", "xcore", ["n1", "n2"])
    assert [(device.path, device.drain, device.source) for device in found] == [
        ("xcore.x1.xm1", "n1", "xcore.inner"), ("xcore.x2.xm1", "xcore.inner", "n2")]


def test_port_count_mismatch_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt top p q\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.hv_devices(noise.read_subcircuits(netlist), "top", "xcore", ["n1"])


def harmonic_table(rows, names=("frequency", "frequency", "inoise_spectrum", "onoise.m.xa.msky130_fd_pr__nfet_01v8",
                                "onoise.m.xa.msky130_fd_pr__nfet_01v8.id", "onoise_r1", "onoise_spectrum")):
    return "\n".join([" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]) + "\n"


def test_harmonic_bands_refer_each_device_to_the_input():
    harmonics = [384e3, 1152e3]
    # output density 4 at the first harmonic with a gain of 2 (input 1), 9 at the second with a gain of 3
    text = harmonic_table([[384e3, 384e3, 1.0, 3.0, 3.0, 1.0, 4.0], [1152e3, 1152e3, 1.0, 6.0, 6.0, 3.0, 9.0]])
    bands = noise.harmonic_bands(text, harmonics)
    width = 2 * noise.AUDIO_HZ[1]
    assert bands[0] == pytest.approx({"m.xa.msky130_fd_pr__nfet_01v8": 0.75 * width, "r1": 0.25 * width})
    assert bands[1] == pytest.approx({"m.xa.msky130_fd_pr__nfet_01v8": 6 / 9 * width, "r1": 3 / 9 * width})


def test_harmonic_bands_at_the_wrong_frequency_fail():
    text = harmonic_table([[400e3, 400e3, 1.0, 3.0, 3.0, 1.0, 4.0]])
    with pytest.raises(noise.NoiseError):
        noise.harmonic_bands(text, [384e3])


def test_harmonic_bands_with_a_garbled_value_fail():
    text = harmonic_table([[384e3, 384e3, 1.0, 3.0, 3.0, 1.0, 4.0]]).replace("3.000000e+00", "3.0e+0x", 1)
    with pytest.raises(noise.NoiseError):
        noise.harmonic_bands(text, [384e3])


def test_harmonic_bands_with_a_missing_row_fail():
    text = harmonic_table([[384e3, 384e3, 1.0, 3.0, 3.0, 1.0, 4.0]])
    with pytest.raises(noise.NoiseError):
        noise.harmonic_bands(text, [384e3, 1152e3])


RAW = textwrap.dedent("""\
    Title: * t
    Plotname: Operating Point
    Flags: real
    No. Variables: 3
    No. Points: 1
    Variables:
    \t0\tv(in)\tvoltage
    \t1\ti(v1)\tcurrent
    \t2\tv(x1.m)\tvoltage
    Values:
     0\t1.000000000000000e+00
    \t-5.000000000000000e-04
    \t5.000000000000000e-01
    """)


def test_node_voltages_read_nodes_and_leave_currents():
    assert noise.node_voltages(RAW) == {"in": 1.0, "x1.m": 0.5}


def test_node_voltages_with_a_value_missing_fail():
    with pytest.raises(noise.NoiseError, match="3 variables and 2 values"):
        noise.node_voltages(RAW.rsplit("\n", 2)[0] + "\n")


def test_operating_point_off_the_tap_fails():
    values = {"v(vint_p)": 0.70, "v(vint_n)": 0.90, "v(xcore.vcm)": 0.855, "v(xcore.va_p)": 0.86, "v(xcore.va_n)": 0.86}
    with pytest.raises(noise.NoiseError, match="integrator rests"):
        noise.check_operating_point(values, 0)
