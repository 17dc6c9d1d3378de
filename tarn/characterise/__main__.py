# ==============================================================================
# tarn/characterise/__main__.py : characterise the library at its corners
# ==============================================================================

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tarn.cells import MODULES
from tarn.characterise import budget, constraints, kit, liberty, limits, logic, netlist, static, tables

GENERATOR = "tarn/characterise (python -m tarn.characterise)"


class Plan:
    """The ngspice work of one cell at one corner, and its results."""

    def __init__(self, name, corner, conventions, extracted, lef, work):
        self.name, self.corner, self.conventions = name, corner, conventions
        self.module = MODULES[name]
        self.folder = Path(work) / corner.name / name
        self.jobs = []
        self.data = {"name": name, "logic": None, "area": liberty.area(Path(lef) / f"{name}.lef")}
        self.netlist = Path(extracted) / f"{name}.spice"
        if not self.module.PINS:
            self.data["attributes"] = {"dont_touch": "true", "dont_use": "true",
                                       **getattr(self.module, "ATTRIBUTES", {})}
            self.logic = None
            return
        self.logic = logic.cell(self.module)
        self.ports = netlist.ports(self.netlist, name, self.logic.inputs + self.logic.outputs)
        self.data.update(logic=self.logic, functions=dict(self.module.FUNCTION))

    def tasks(self):
        if self.logic is None:
            return []
        found = [(f"{self.name}/{arc.name}", self.arc, arc) for arc in logic.arcs(self.logic)]
        found.append((f"{self.name}/leakage", self.leakage, None))
        found.append((f"{self.name}/capacitance", self.capacitance, None))
        if self.logic.latch:
            found.append((f"{self.name}/constraints", self.constraints, None))
        return found

    def arc(self, arc):
        return "arcs", tables.characterise(self.logic, self.ports, arc, self.corner, self.conventions,
                                           self.netlist, self.folder, self.jobs)

    def leakage(self, _):
        return "leakage", static.leakage(self.logic, self.ports, self.corner, self.netlist,
                                         self.folder, self.jobs)

    def capacitance(self, _):
        return "capacitance", static.capacitance(self.logic, self.ports, self.corner, self.conventions,
                                                 self.netlist, self.folder, self.jobs)

    def constraints(self, _):
        return "constraints", constraints.characterise(self.logic, self.ports, self.corner, self.conventions,
                                                       self.netlist, self.folder / "constraints", self.jobs)

    def finish(self):
        if self.logic is None:
            return
        arcs = self.data.get("arcs", [])
        maximum = self.conventions.number("default_max_transition")
        self.data["max_capacitance"] = {}
        for pin in self.logic.outputs:
            transitions = [found.tables[key] for found in arcs if found.arc.pin == pin
                           for key in ("rise_transition", "fall_transition")]
            self.data["max_capacitance"][pin] = limits.max_capacitance(
                transitions, self.conventions.slews, self.conventions.loads, maximum)

    @property
    def core_seconds(self):
        return sum(job.core_seconds for job in self.jobs)


def run(plans, workers):
    """Runs every task on a pool; the first failure stops the run."""
    work = [(plan, label, function, argument) for plan in plans for label, function, argument in plan.tasks()]
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(plan, label, pool.submit(function, argument)) for plan, label, function, argument in work]
        for plan, label, future in futures:
            try:
                key, value = future.result()
            except Exception as error:
                failures.append(f"{plan.corner.name} {label}: {error}")
                continue
            if key == "arcs":
                plan.data.setdefault("arcs", []).append(value)
            else:
                plan.data[key] = value
    return failures


def cores():
    """Cores this process may run on, which os.cpu_count() overstates under an affinity mask."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the cells into Liberty files.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="corner names (default: every corner)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=cores())
    args = parser.parse_args(argv)

    started = time.time()
    try:
        corners = [kit.corner(name) for name in args.corner] if args.corner else kit.corners()
        unknown = [name for name in args.cells if name not in MODULES]
        if unknown:
            raise kit.KitError(f"no cell named {', '.join(unknown)}")
        plans = []
        for corner in corners:
            conventions = kit.conventions(corner)
            plans += [Plan(name, corner, conventions, args.extracted, args.lef, args.work) for name in args.cells]
    except (kit.KitError, netlist.NetlistError, liberty.LibertyError, logic.LogicError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    failures = run(plans, max(1, args.jobs))
    if not failures:
        try:
            for plan in plans:
                plan.finish()
            for corner in corners:
                cells = [plan.data for plan in plans if plan.corner is corner]
                conventions = next(plan.conventions for plan in plans if plan.corner is corner)
                path = Path(args.out) / f"{corner.library}.lib"
                liberty.write(path, corner, conventions, cells, GENERATOR)
                print(f"characterise: wrote {path}")
        except (liberty.LibertyError, limits.LimitError, KeyError) as error:
            failures.append(f"liberty: {error}")
    for failure in failures:
        print(f"characterise: FAILED {failure}", file=sys.stderr)

    # Core-seconds
    print(f"{'cell':<14} {'corner':<6} {'processes':>9} {'core-seconds':>12}")
    for plan in plans:
        print(f"{plan.name:<14} {plan.corner.name:<6} {len(plan.jobs):>9} {plan.core_seconds:>12.1f}")
    total = sum(plan.core_seconds for plan in plans)
    print(f"{'total':<14} {'':<6} {sum(len(plan.jobs) for plan in plans):>9} {total:>12.1f}")
    if not failures:
        budget.write(Path(args.out) / "core_seconds.csv", plans)
    print(f"characterise: {time.time() - started:.0f} s on {args.jobs} workers")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
