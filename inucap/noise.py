"""In-band noise of inucap, estimated from .noise in each chopper phase.

ngspice has no periodic noise analysis, so the chopped stage is taken in its two static phases.
Sources between the two choppers (the CCCA cell) are folded from the bands around the odd
harmonics of the chopping frequency, every other source is taken in the audio band, and the
result is referred to the DAC input through the capacitor ratio C_FB / C_DAC.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CHOP_HZ = 49.92e6 / 130
AUDIO_HZ = (20.0, 20e3)
HARMONICS = range(1, 32, 2)
FEEDBACK_TO_DAC = 128 / 255
BOLTZMANN = 1.380649e-23
HOLD_HENRY = 1e9

HV_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
CHOPPED_PREFIX = "xcore.xccca."


class NoiseError(RuntimeError):
    pass


@dataclass
class Device:
    path: str
    model: str
    drain: str
    source: str

    @property
    def spice_name(self):
        return f"m.{self.path}.m{self.model}"


def read_subcircuits(*paths):
    """Subcircuit name -> (ports, [instance lines as word lists]), from SPICE files."""
    found = {}
    for path in paths:
        text = Path(path).read_text()
        text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
        text = re.sub(r"\n\*?\+", " ", text)
        inside = None
        for line in text.split("\n"):
            line = line.split(" $ ")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            head = words[0].lower()
            if "=" in line:
                words = words[:next(index for index, word in enumerate(words) if "=" in word)]
            if head == ".subckt":
                inside = words[1].lower()
                found[inside] = ([word.lower() for word in words[2:]], [])
            elif head == ".ends":
                inside = None
            elif inside and head.startswith("x"):
                found[inside][1].append([word.lower() for word in words])
    return found


def hv_devices(subcircuits, top, instance, connections):
    """Every 5 V MOSFET below one instance, with its drain and source as flat node names."""
    if top not in subcircuits:
        raise NoiseError(f"no subcircuit {top} in the netlists")
    ports, lines = subcircuits[top]
    if len(ports) != len(connections):
        raise NoiseError(f"{instance} connects {len(connections)} nodes to {top}, which has {len(ports)} ports")
    names = dict(zip(ports, connections))

    def flat(node):
        return "0" if node in ("0", "gnd") else names.get(node, f"{instance}.{node}")

    devices = []
    for words in lines:
        name, nodes, model = words[0], words[1:-1], words[-1]
        if model in HV_MODELS:
            devices.append(Device(f"{instance}.{name}", model, flat(nodes[0]), flat(nodes[2])))
        elif model in subcircuits:
            devices += hv_devices(subcircuits, model, f"{instance}.{name}", [flat(node) for node in nodes])
    return devices


CORE_NODES = ("avdd 0 vref pvdd ib_ccca ib_int outp outn vint_p vint_n cmp_out "
              "dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0 dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0 "
              "chop och_a och_b sum_reset va_reset cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk").split()


def bench_circuit(phase):
    """The testbench around inucap_core for one static chopper phase, speaker near 3.3 V."""
    chop = phase
    dac_p = 0x80 if chop == 0 else 0x7F
    lines = [
        "vavdd avdd_src 0 {vdd}", "ravdd avdd_src avdd 0.5",
        "vvref vref_src 0 {vref}", "rvref vref_src vref 0.5",
        "vpvdd pvdd_src 0 {pvdd}", "rpvdd pvdd_src pvdd 1",
        "iccca avdd ib_ccca 10u", "rccca avdd ib_ccca 10meg",
        "iint avdd ib_int 10u", "rint avdd ib_int 10meg",
        "vhigh high 0 {vdd}",
    ]
    static = {f"dac_p{bit}": dac_p >> bit & 1 for bit in range(8)}
    static |= {f"dac_n{bit}": 1 - (dac_p >> bit & 1) for bit in range(8)}
    static |= {"chop": chop, "och_a": 1 - chop, "och_b": chop, "sum_reset": 0, "va_reset": 0, "cal_en": 0,
               "ramp_en": 0, "int_reset": 0, "int_preset": 0, "bank3": 0, "bank2": 1, "bank1": 1, "bank0": 0, "cmp_clk": 0}
    for node, level in static.items():
        lines.append(f"r{node} {'high' if level else '0'} {node} 100")
    # the speaker reaches the summing nodes through C_FB alone, so it can't hold the integrator at DC;
    # a 1 GH coil across each integrating capacitor does, in the place of the class-D loop: with the
    # integrator's 30 to 40 pF it rings near 0.9 Hz and moves the response at 20 Hz by 0.2 % or less
    lines += [
        "vin vin 0 dc 0 ac 1",
        "boutp outp_src 0 v = 3.3 + 0.5 * v(vin)",
        "boutn outn_src 0 v = 3.3 - 0.5 * v(vin)",
        "rspkp outp_src outp 1", "rspkn outn_src outn 1",
        "xcore " + " ".join(CORE_NODES) + " inucap_core",
        f"lholdp vint_p xcore.xint.vg_p {HOLD_HENRY:g}", f"lholdn vint_n xcore.xint.vg_n {HOLD_HENRY:g}",
        "cvintp vint_p 0 1p", "cvintn vint_n 0 1p", "ccmp cmp_out 0 5f",
        # the amplifier also rests with V_A and the summing nodes near 0 V, so the operating point is steered off it
        "rsump xcore.sum_p xcore.vcm 1g", "rsumn xcore.sum_n xcore.vcm 1g",
    ]
    return "\n".join(lines)


def injectors(devices, conductances):
    """4kT gds between drain and source of each device, from a resistor whose current is copied across it."""
    lines = []
    for index, device in enumerate(devices):
        gds = conductances[device.spice_name]
        if not gds > 0:
            raise NoiseError(f"{device.path} has gds = {gds}")
        lines += [f"vinj{index} inj{index} 0 0", f"rinj{index} inj{index} 0 {1 / gds:.6g}",
                  f"finj{index} {device.drain} {device.source} vinj{index} 1"]
    return "\n".join(lines)


def read_values(text):
    values = {}
    for line in text.split("\n"):
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                raise NoiseError(f"unreadable value in line {line!r}") from None
    return values


def device_totals(values, prefix="inoise_total"):
    """Per-device integrated noise power, without the per-mechanism parts ngspice lists beside it."""
    names = {name[len(prefix) + 1:]: value for name, value in values.items() if name.startswith(prefix) and len(name) > len(prefix)}
    totals = {}
    for name, value in names.items():
        if any(name[:index] in names for index, char in enumerate(name) if char in "._" and index > 0):
            continue
        totals[name] = value
    return totals


def harmonic_bands(text, harmonics):
    """Input-referred power of every device in the band around each harmonic, from a wrdata table of noise1.

    Each band is 2 x 20 kHz wide and narrow against its centre, so the density at the centre stands for it.
    """
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != len(harmonics) + 1:
        raise NoiseError(f"{len(rows) - 1} rows of harmonic noise read, {len(harmonics)} expected")
    names = rows[0]
    try:
        table = [[float(field) for field in row] for row in rows[1:]]
    except ValueError:
        raise NoiseError("unreadable value in the harmonic noise table") from None
    if any(len(row) != len(names) for row in table):
        raise NoiseError("a row of the harmonic noise table has the wrong width")
    for wanted in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if wanted not in names:
            raise NoiseError(f"no {wanted} in the harmonic noise table")
    width = 2 * AUDIO_HZ[1]
    bands = []
    for row, centre in zip(table, harmonics):
        values = dict(zip(names, row))
        if abs(values["frequency"] / centre - 1) > 1e-6:
            raise NoiseError(f"harmonic noise at {values['frequency']:g} Hz where {centre:g} Hz was expected")
        if not values["onoise_spectrum"] > 0:
            raise NoiseError(f"no output noise at {centre:g} Hz")
        to_input = values["inoise_spectrum"] / values["onoise_spectrum"]
        powers = {name: value * to_input * width for name, value in values.items()
                  if name.startswith("onoise") and name != "onoise_spectrum"}
        bands.append(device_totals(powers, "onoise"))
    return bands


def band_weights():
    """(low, high, weight) of every band: the audio band, and each odd harmonic band with (2 / n pi)^2."""
    half = AUDIO_HZ[1]
    return [(n * CHOP_HZ - half, n * CHOP_HZ + half, (2 / (n * math.pi)) ** 2) for n in HARMONICS]


def tail_weight():
    """What the harmonics above the last band would add to a white source."""
    return 0.5 - sum(weight for _, _, weight in band_weights())


def combine(audio, bands, chopped):
    """Noise power of every device in one phase, referred to the speaker input.

    audio: totals of the audio band; bands: totals of each harmonic band, in the order of band_weights();
    chopped: a predicate on the device name.
    """
    weights = band_weights()
    if len(bands) != len(weights):
        raise NoiseError(f"{len(bands)} harmonic bands read, {len(weights)} expected")
    powers = {}
    for name in set(audio) | set().union(*bands):
        if chopped(name):
            folded = sum(weight * band.get(name, 0.0) for (_, _, weight), band in zip(weights, bands))
            powers[name] = folded + tail_weight() * bands[-1].get(name, 0.0)
        else:
            powers[name] = audio.get(name, 0.0)
    return powers


def node_voltages(raw):
    """Node name -> volts, from an ASCII raw file of one operating point."""
    if "\nValues:" not in raw or "\nVariables:" not in raw:
        raise NoiseError("the operating point's raw file has no variables or values")
    head, values = raw.split("\nValues:", 1)
    names = [line.split()[1] for line in head.split("\nVariables:", 1)[1].strip().split("\n")]
    numbers = values.split()[1:]
    if len(numbers) != len(names):
        raise NoiseError(f"the operating point's raw file lists {len(names)} variables and {len(numbers)} values")
    found = {}
    for name, number in zip(names, numbers):
        if name.startswith("v(") and name.endswith(")"):
            found[name[2:-1]] = float(number)
    if not found:
        raise NoiseError("the operating point's raw file has no node voltage")
    return found


def deck(phase, header, netlists, body, control):
    includes = "\n".join(f'.include "{path}"' for path in netlists)
    return f"* noise, chopper phase {phase}\n{header}\n{includes}\n{body}\n.control\n{control}\n.endc\n.end\n"


def run(deck_text, path):
    path.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=path.parent)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small", log):
        raise NoiseError(f"ngspice failed on {path.name}; see {path.with_suffix('.log')}")
    return log


OP_NODES = ("vint_p", "vint_n", "xcore.vcm", "xcore.va_p", "xcore.va_n")


def check_operating_point(values, phase):
    """The static phase must rest where the class-D loop holds the stage, or its gains mean nothing."""
    try:
        vint_p, vint_n, vcm, va_p, va_n = (values[f"v({node})"] for node in OP_NODES)
    except KeyError as missing:
        raise NoiseError(f"chopper phase {phase}: the operating point has no {missing}") from None
    if max(abs(vint_p - vcm), abs(vint_n - vcm)) > 0.1:
        raise NoiseError(f"chopper phase {phase}: the integrator rests at {vint_p:.3f} V and {vint_n:.3f} V, "
                         f"more than 0.1 V from the {vcm:.3f} V tap")
    if abs(va_p - va_n) > 0.05:
        raise NoiseError(f"chopper phase {phase}: V_A rests at {1e3 * (va_p - va_n):.1f} mV, beyond 50 mV")


def phase_noise(phase, folder, header, netlists, hv):
    body = bench_circuit(phase)

    prints = "\n".join(f"print @{device.spice_name}[gds]" for device in hv)
    prints += "".join(f"\nprint v({node})" for node in OP_NODES)
    log = run(deck(phase, header, netlists, body, f"op\n{prints}\nset filetype=ascii\nwrite op{phase}.raw"),
              folder / f"op{phase}.sp")
    values = read_values(log)
    check_operating_point(values, phase)
    nodesets = node_voltages((folder / f"op{phase}.raw").read_text())
    conductances = {name[1:].split("[")[0]: value for name, value in values.items() if name.startswith("@")}
    missing = [device.path for device in hv if device.spice_name not in conductances]
    if missing:
        raise NoiseError(f"no gds for {', '.join(missing[:5])}")

    harmonics = [n * CHOP_HZ for n in HARMONICS]
    # where Newton's method alone fails, .noise falls back on a transient operating point of its own,
    # which at ss_cold has left the integrator unbiased; the checked point steers it, and is checked again
    control = [
        "op",
        *(f"print v({node})" for node in OP_NODES),
        "set sqrnoise",
        f"noise v(vint_p, vint_n) vin dec 20 {AUDIO_HZ[0]:g} {AUDIO_HZ[1]:g} 1",
        "setplot noise2",
        f"print all > audio{phase}.txt",
        "setplot noise1",
        "set wr_vecnames",
        "set wr_singlescale",
        f"wrdata density{phase}.txt all",
        f"noise v(vint_p, vint_n) vin lin {len(harmonics)} {harmonics[0]:.6g} {harmonics[-1]:.6g} 1",
        "setplot noise3",
        f"wrdata harmonics{phase}.txt all",
    ]
    steered = body + "\n" + injectors(hv, conductances) + "\n" + "\n".join(
        f".nodeset v({node})={volts:.9g}" for node, volts in nodesets.items())
    log = run(deck(phase, header, netlists, steered, "\n".join(control)), folder / f"noise{phase}.sp")
    check_operating_point(read_values(log), phase)

    for name in (f"audio{phase}.txt", f"harmonics{phase}.txt"):
        if not (folder / name).exists():
            raise NoiseError(f"{name} was not written")
    totals = [device_totals(read_values((folder / f"audio{phase}.txt").read_text()))]
    if not totals[0]:
        raise NoiseError("the audio band lists no device")
    totals += harmonic_bands((folder / f"harmonics{phase}.txt").read_text(), harmonics)

    # the kit's noise of a fully-on 5 V device is negative (nfet) or 16 % short (pfet), so 4kT gds stands in
    dropped = {device.spice_name for device in hv}
    injected = {f"rinj{index}": f"{device.spice_name}.4kt_gds" for index, device in enumerate(hv)}
    totals = [{injected.get(name, name): value for name, value in band.items() if name not in dropped} for band in totals]
    return combine(totals[0], totals[1:], lambda name: CHOPPED_PREFIX in name), conductances


def owner(name):
    """The instance a noise entry belongs to: a cell of inucap_core, or the testbench."""
    match = re.search(r"xcore\.(x[^.]+)", name)
    return match[1] if match else "testbench"


def estimate(folder, header, netlists):
    subcircuits = read_subcircuits(*netlists)
    devices = hv_devices(subcircuits, "inucap_core", "xcore", list(CORE_NODES))
    phases = [phase_noise(phase, folder, header, netlists, devices)[0] for phase in (0, 1)]
    names = sorted(set(phases[0]) | set(phases[1]))
    average = {name: (phases[0].get(name, 0.0) + phases[1].get(name, 0.0)) / 2 for name in names}
    negative = {name: power for name, power in average.items() if power < 0}
    ip = {name: power for name, power in average.items() if owner(name) != "testbench"}
    total = sum(ip.values()) * FEEDBACK_TO_DAC ** 2
    return total, average, negative


def report(total, average, negative, out=sys.stdout):
    print("noise contributions at the DAC input, uVrms (estimate from .noise in each chopper phase)", file=out)
    for name, power in sorted(average.items(), key=lambda item: -abs(item[1])):
        value = math.copysign(math.sqrt(abs(power)) * FEEDBACK_TO_DAC * 1e6, power)
        print(f"  {owner(name):10s} {name:70s} {value:10.4f}", file=out)
    groups = {}
    for name, power in average.items():
        groups[owner(name)] = groups.get(owner(name), 0.0) + power
    for group, power in sorted(groups.items()):
        if power:
            print(f"  sum of {group}: {math.copysign(math.sqrt(abs(power)), power) * FEEDBACK_TO_DAC * 1e6:.4f} uVrms", file=out)
    if negative:
        print(f"Error: negative noise power from {', '.join(sorted(negative)[:5])}", file=out)
    print("note: the testbench's own resistors are listed but left out of the figure, which is an estimate", file=out)
    print(f"inband_uvrms = {math.sqrt(max(total, 0.0)) * 1e6:.6g}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--root", default=os.getcwd())
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlists = [os.environ["SIGNOFF_NETLIST"], str(Path(args.root) / "spice" / "inucap_core.spice")]
    except KeyError as missing:
        print(f"Error: {missing} is not set; this runs under signoff's command bench", file=sys.stderr)
        return 2
    try:
        total, average, negative = estimate(folder, header, netlists)
    except NoiseError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    report(total, average, negative)
    return 1 if negative else 0


if __name__ == "__main__":
    sys.exit(main())
