"""Every planted fault's run finished, so that a listed miss rests on measured figures.

signoff prints a fault whose run timed out or crashed as open when a pending row covers it, the same as
a fault that ran to the end and was not caught. The pending list keeps a listed miss only with the
figures of a finished run, so this step fails on any fault that did not finish, pending or not.
"""

import argparse
import json
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = Path("signoff/nbl_slice.toml")
REPORT = Path("build/signoff/nbl_slice/report.json")


class RunError(ValueError):
    """A report or configuration that can't be read as signoff writes it."""


@dataclass(frozen=True)
class Fault:
    name: str
    status: str
    text: str
    unfinished: tuple = ()

    @property
    def finished(self):
        return self.status in ("pass", "fail") and not self.unfinished

    def line(self):
        if self.finished:
            caught = "caught" if self.status == "pass" else "not caught"
            return f"finished {self.name}: {caught}"
        reasons = [self.text] if self.status not in ("pass", "fail") else []
        reasons += [f"{name} of its run: {text}" for name, text in self.unfinished]
        return f"unfinished {self.name}: {'; '.join(reasons)}"


def planted(config):
    """The names of the configuration's faults that are planted outside a release, with whether each
    reruns a check of signoff (and so leaves a run report of its own)."""
    path = Path(config)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        entries = tomllib.loads(path.read_text()).get("fault", [])
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    if not entries:
        raise RunError(f"{path} lists no [[fault]]")
    found = {}
    for entry in entries:
        if entry.get("release"):
            continue
        name = entry.get("name") or Path(entry.get("patch", "")).stem
        if not name:
            raise RunError(f"{path}: a [[fault]] has neither name nor patch")
        found[name] = "fails" in entry
    return found


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing; signoff run writes it")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RunError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise RunError(f"{path} has no checks")
    return report


def items(report, check, path):
    section = report["checks"].get(check)
    if not isinstance(section, dict) or not isinstance(section.get("items"), list):
        raise RunError(f"{path} has no {check} check with items")
    for item in section["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
            raise RunError(f"{path}: an item of {check} has no name or status: {item!r}")
    return section["items"]


def inner_errors(folder, name):
    """The items of a fault's own run that broke off, by name and text."""
    path = Path(folder) / "faults" / name / "run" / "report.json"
    report = load(path)
    found = []
    for check in report["checks"]:
        found += [(item["name"], item.get("text", "")) for item in items(report, check, path)
                  if item["status"] == "error"]
    return tuple(found)


def judge(report_path=REPORT, config=CONFIG):
    """Each planted fault with how its run ended."""
    report = load(report_path)
    listed = {item["name"]: item for item in items(report, "faults", report_path)}
    faults = []
    for name, reruns in planted(config).items():
        item = listed.get(name)
        if item is None:
            faults.append(Fault(name, "absent", "the report holds no item of this fault"))
            continue
        unfinished = ()
        if reruns and item["status"] != "error":
            unfinished = inner_errors(Path(report_path).parent, name)
        faults.append(Fault(name, item["status"], item.get("text", ""), unfinished))
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nemprim.checks.fault_runs")
    parser.add_argument("report", nargs="?", default=str(REPORT))
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)
    try:
        faults = judge(args.report, args.config)
    except RunError as error:
        print(f"fault runs: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(fault.line())
    unfinished = [fault.name for fault in faults if not fault.finished]
    print(f"{len(faults)} fault runs, {len(unfinished)} unfinished" + (f": {', '.join(unfinished)}" if unfinished else ""))
    return 1 if unfinished else 0


if __name__ == "__main__":
    sys.exit(main())
