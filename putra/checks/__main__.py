"""Checks on generated GDS."""

import argparse
import importlib
import importlib.util
import sys
from pathlib import Path

from putra.checks import Result, run
from putra.checks.layout import CheckError
from putra.checks.routes import has_routes, mirror_routes
from putra.checks.straps import mirror_straps, strapped, subcircuit
from putra.checks.rules import cell_name, count
from putra.primitives.gallery import gallery
from putra.route.gallery import GALLERY as ROUTED

GDS = Path(__file__).resolve().parents[2] / "build" / "gds"
KIT_RULES = "putra.checks.kit_rules"


def kit_rules(module=KIT_RULES):
    """The module's KIT_RULES, or None while the module or its KIT_RULES is missing; a broken module raises."""
    if importlib.util.find_spec(module) is None:
        return None
    rules = getattr(importlib.import_module(module), "KIT_RULES", None)
    if rules is None:
        return None
    if not isinstance(rules, tuple) or not all(callable(rule) for rule in rules):
        raise TypeError(f"KIT_RULES must be a tuple of functions, not {rules!r}")
    return rules


def apply(rule, path):
    """One kit rule on one file; an error inside the rule fails it."""
    name = getattr(rule, "check", rule.__name__)
    try:
        result = rule(path)
    except Exception as error:
        return Result(name, cell_name(path), False, f"{type(error).__name__} in the kit rule: {error}")
    if not isinstance(result, Result):
        return Result(name, cell_name(path), False, f"the kit rule returned {result!r}, not a Result")
    return result


def routed(path):
    """A cell must pass the mirror-route check when it is a routed gallery cell or holds routes."""
    if path.stem in ROUTED:
        return True
    try:
        return has_routes(path)
    except CheckError:
        return False


def project_cells(folder=GDS):
    """The GDS of every cell the project builds, and the other files in the folder, which are not judged."""
    names = sorted(gallery()) + sorted(ROUTED) + ["fc_ota"]
    paths = [folder / f"{name}.gds" for name in names]
    others = sorted(path.name for path in folder.glob("*.gds") if path not in paths)
    return paths, others


def main(argv=None, module=KIT_RULES, folder=GDS):
    parser = argparse.ArgumentParser(prog="python3 -m putra.checks",
                                     description="Run the centroid, dummies, ring, mirror-route and mirror-strap checks and the kit rules on GDS files.")
    parser.add_argument("gds", nargs="*", help=f"GDS files (default: the gallery cells, the routed cells and fc_ota in {GDS})")
    arguments = parser.parse_args(argv)
    paths = [Path(path) for path in arguments.gds]
    named = bool(paths)
    if not paths:
        paths, others = project_cells(folder)
        if others:
            print(f"note: {count(len(others), 'other file')} in {folder} not judged, since the project builds no "
                  f"such cell: {', '.join(others)}", flush=True)

    # Load the kit rules
    failed = total = 0
    try:
        rules = kit_rules(module)
    except Exception as error:
        print(f"FAIL kit_rules: cannot load {module}: {type(error).__name__}: {error}", flush=True)
        failed = total = 1
        rules = ()
    if rules is None:
        print(f"note: {module} is missing or defines no KIT_RULES, so no kit rules ran", flush=True)
        rules = ()

    # Check each file in turn
    for path in paths:
        results = run(path) + [apply(rule, path) for rule in rules]
        if routed(path):
            results.append(mirror_routes(path))
        # A project cell must have its subcircuit, which names the generators; a file named alone need not
        cells = strapped(path)
        if cells or (cells is None and not named):
            results.append(mirror_straps(path))
        elif cells is None:
            print(f"note: no subcircuit {subcircuit(path)}, so the mirror-strap check did not run on {path.name}",
                  flush=True)
        for result in results:
            print(result, flush=True)
            failed += not result.passed
        total += len(results)
    print(f"{failed} of {total} checks failed on {len(paths)} files", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
