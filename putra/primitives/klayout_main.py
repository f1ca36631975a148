"""KLayout entry point for primitive drawing jobs."""

import json
import sys
import traceback

import pya

try:
    sys.path.insert(0, root)  # noqa: F821, set by klayout -rd
    with open(job) as handle:  # noqa: F821, set by klayout -rd
        spec = json.load(handle)
    from putra.primitives import drawing
    drawing.run(spec)
except Exception:
    traceback.print_exc()
    sys.stdout.flush()
    pya.Application.instance().exit(1)
