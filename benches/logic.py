#!/usr/bin/env python3
"""Reset test of the logic in Icarus: outputs still unknown after reset."""

import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["rtl/comiro_pkg.sv", "rtl/tdc_decode.sv", "rtl/comiro_ctrl.sv", "rtl/comiro_cosim.sv"]
BENCH = "tests/rtl/tb_reset.sv"


class LogicError(RuntimeError):
    pass


def unknown_outputs(logic_sources):
    """Output bits of the co-simulation top that were unknown at any check after reset."""
    with tempfile.TemporaryDirectory() as work:
        binary = Path(work) / "tb_reset.vvp"
        sources = [str(ROOT / path) for path in list(logic_sources) + [BENCH]]
        build = subprocess.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", str(binary)] + sources,
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise LogicError("Icarus could not build the reset test:\n" + build.stdout + build.stderr)
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise LogicError("the reset test printed no count:\n" + run.stdout + run.stderr)
    return int(found[0])


def main():
    try:
        count = unknown_outputs(LOGIC)
    except LogicError as error:
        print(error, file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
