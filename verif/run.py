#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl/inucap_logic.sv"
MODEL = ROOT / "model/inucap_model.sv"


def read_count(log, name):
    found = re.findall(rf"(?m)^{name} = (\d+)$", log)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} lines '{name} = N' instead of one")
    if re.search(r"(?mi)^(error|fatal|internal error)\b", log):
        raise ValueError("the log reports an error")
    return int(found[0])


def simulate(name, sources, folder):
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        log.write_text(compiled.stdout + compiled.stderr)
        raise RuntimeError(f"iverilog failed on the {name} bench, see {log}")
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=900)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"vvp exited {done.returncode} on the {name} bench, see {log}")
    return log.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/verif"))
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    try:
        log = simulate("reset", [LOGIC, ROOT / "verif/inucap_logic_reset_tb.sv"], folder)
        print(f"reset_unknowns = {read_count(log, 'reset_unknowns')}")
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"Error: reset test: {error}", file=sys.stderr)
        status = 1

    try:
        if not MODEL.is_file():
            raise RuntimeError(f"no real-number model at {MODEL}")
        log = simulate("model", [LOGIC, MODEL, ROOT / "verif/inucap_logic_bench.sv"], folder)
        print(f"failures = {read_count(log, 'failures')}")
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"Error: model bench: {error}", file=sys.stderr)
        status = 1

    return status


if __name__ == "__main__":
    sys.exit(main())
