# ==============================================================================
# bench_netlist.py    run environment and netlist of the command benches
# ==============================================================================

import os
import re

LEAF_CELLS = ("gm_composite", "cmfb_detector", "cmfb_servo", "bias", "code_driver", "test_mux", "test_buffer")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class BenchError(Exception):
    pass


def environment():
    """Run folder, corner header and cell netlist that signoff gives the bench."""
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return tuple(os.environ[name] for name in ENVIRONMENT)


def strip_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().lower().startswith(".include"))


def check_netlist(path, cells=LEAF_CELLS):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read the netlist ({error})") from None
    missing = [cell for cell in cells if not re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE)]
    if missing:
        raise BenchError(f"netlist lacks {', '.join(missing)}")
