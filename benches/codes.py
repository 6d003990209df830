"""Code sequences of the whole and tone testbenches, and the parameters their decks read.

Entry i of a code table is the code of frame i after reset, because the logic loads each code at the
start of the frame that follows its arrival. Entry 0 stands during reset only.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from inucap import dsm

SEED = 1

# whole: mid-scale through calibration, two open-loop frames for the time constant, then a step between
# two steady codes, small enough that the CCCA stays linear while the loop follows it. Steady codes
# carry no quantization noise, whose mean over a few frames would otherwise blur the step.
WHOLE_FRAMES = 68
WHOLE_TAU_CODES = {12: 135, 13: 120}
WHOLE_LOW_FROM, WHOLE_LOW_CODE = 16, 124
WHOLE_STEP_FROM, WHOLE_HIGH_CODE = 40, 131

# tone: -1 dBFS, two periods in 77 frames, running from reset on
TONE_LEVEL_DBFS = -1.0
TONE_RECORD_FRAMES = 77
TONE_PERIODS = 2
TONE_FRAMES = 112


def whole_codes():
    codes = dsm.modulate(np.zeros(WHOLE_FRAMES), SEED)
    for index, code in WHOLE_TAU_CODES.items():
        codes[index] = code
    codes[WHOLE_LOW_FROM:WHOLE_STEP_FROM] = WHOLE_LOW_CODE
    codes[WHOLE_STEP_FROM:] = WHOLE_HIGH_CODE
    return codes, {"whole_code_step": WHOLE_HIGH_CODE - WHOLE_LOW_CODE}


def tone_codes():
    frequency = TONE_PERIODS * dsm.SAMPLE_RATE / TONE_RECORD_FRAMES
    amplitude = 10 ** (TONE_LEVEL_DBFS / 20)
    signal = amplitude * np.sin(2 * math.pi * frequency * np.arange(TONE_FRAMES) / dsm.SAMPLE_RATE)
    codes = dsm.modulate(signal, SEED)
    return codes, {"tone_hz": frequency, "tone_amplitude": amplitude, "tone_record_frames": TONE_RECORD_FRAMES}


def write(name, codes, parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    # the codes as SystemVerilog, compiled into the logic's d_cosim image, so that no file path has to
    # pass through ngspice, which lower-cases the arguments of a .model line
    table = [f"// codes of the {name} testbench, written by benches/codes.py"]
    table += [f"codes[{index}] = 8'h{int(code):02x};" for index, code in enumerate(codes)]
    (folder / f"{name}.svh").write_text("\n".join(table) + "\n")
    lines = [f"* parameters of the {name} testbench, written by benches/codes.py"]
    lines += [f".param {key} = {value:.12g}" for key, value in parameters.items()]
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the code tables of the whole and tone testbenches")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    for name, make in (("whole", whole_codes), ("tone", tone_codes)):
        codes, parameters = make()
        write(name, codes, parameters, args.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
