"""Place and route of a block through OpenROAD-flow-scripts"""

import os
import re
import resource
import shutil
import subprocess
import time
from pathlib import Path

from sprig import KIT, ROOT, read_json
from sprig.block import rtl

FINALS = ("gds", "odb", "def", "v", "spef", "sdc")
CORNERS = {"typ": "typ_1p20V_25C", "slow": "slow_1p08V_125C"}


class BlockError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (Path(home) / "Makefile").is_file():
        raise BlockError(f"{home}: OpenROAD-flow-scripts not found (set FLOW_HOME)")
    return Path(home)


def platform_libs(corner):
    return flow_home() / "platforms" / KIT / "lib" / f"sg13g2_stdcell_{CORNERS[corner]}.lib"


def sprig_libs(build, corner):
    return build / "lib" / f"sprig_{CORNERS[corner]}.lib"


def core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, log, environment):
    print(f"[block] {' '.join(map(str, command))}", flush=True)
    with open(log, "w") as handle:
        finished = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if finished.returncode:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-15:])
        raise BlockError(f"{command[0]} stopped with exit code {finished.returncode}; end of {log}:\n{tail}")


def build_block(name, build=Path("build"), cores=2):
    """RTL, ORFS from synthesis to the merged GDS, and the block's summary and timing reports"""
    build = Path(build).resolve()
    folder = build / "block" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    config = ROOT / "flow" / name / "config.mk"
    if not config.is_file():
        raise BlockError(f"{config}: no flow configuration for {name}")
    started, cpu = time.monotonic(), core_seconds()

    # write the RTL
    adder = rtl.central(name)
    source = build / "rtl" / f"{name}.v"
    source.parent.mkdir(parents=True, exist_ok=True)
    source.write_text(rtl.verilog(adder, f"sprig block {name}"))
    print(f"[block] wrote {source}", flush=True)

    # prove that it adds
    rtl.prove(adder, [platform_libs("typ"), sprig_libs(build, "typ")], folder / "prove")
    print(f"[block] {name}: the core is proved to equal {{CO, S}} = A + B + CI", flush=True)

    # run the flow
    environment = dict(os.environ, SPRIG_BUILD=str(build), TMPDIR="/tmp")
    home = flow_home()
    work = folder / "orfs"
    run(["make", "-f", home / "Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
         f"FLOW_HOME={home}"], folder / "flow.log", environment)
    results = work / "results" / KIT / name / "base"
    for suffix in FINALS:
        shutil.copyfile(results / f"6_final.{suffix}", folder / f"{name}.{suffix}")

    # summarise and time it
    environment.update(SPRIG_BLOCK=name, SPRIG_BLOCK_DIR=str(folder))
    for corner in CORNERS:
        environment[f"{corner.upper()}_LIBS"] = f"{platform_libs(corner)} {sprig_libs(build, corner)}"
    run(["openroad", "-exit", "-no_init", ROOT / "flow" / "report.tcl"], folder / "report.log", environment)

    summary = read_summary(folder / "summary.json")
    check(adder, summary, work / "logs" / KIT / name / "base", folder)
    wall, core = time.monotonic() - started, (core_seconds() - cpu) / 60
    print(f"[block] {name}: {summary['instances']} instances, core {summary['core_um'][0]:g} by "
          f"{summary['core_um'][1]:g} um, setup slack {summary['slack_ns']['typ']['setup']:g} ns at typ and "
          f"{summary['slack_ns']['slow']['setup']:g} ns at slow", flush=True)
    print(f"[block] {name}: {wall:.0f} s wall, {core:.2f} core-minutes", flush=True)
    return summary


def read_summary(path):
    summary = read_json(path, BlockError, "no block summary; the report step did not run")
    for key in ("instances", "core_um", "masters", "open_supplies", "slack_ns"):
        if key not in summary:
            raise BlockError(f"{path}: summary has no {key}")
    return summary


def check(adder, summary, logs, folder):
    """Fail unless the routed block holds the RTL's cells, its supplies and the sprig timing"""
    problems = []
    problems += count_problems(rtl.counts(adder), summary["masters"])
    if summary["open_supplies"]:
        problems.append(f"supply pins without a net: {', '.join(summary['open_supplies'][:8])}")
    problems += liberty_problems(logs)
    problems += path_problems(folder)
    if problems:
        raise BlockError("; ".join(problems))


def count_problems(wanted, found):
    """sprig cells must match the RTL exactly; kit cells may only be joined by the flow's own"""
    problems = []
    for cell, count in sorted(wanted.items()):
        have = found.get(cell, 0)
        if cell.startswith("sp_") and have != count:
            problems.append(f"{cell}: {have} in the final database against {count} in the RTL")
        elif have < count:
            problems.append(f"{cell}: {have} in the final database, fewer than the RTL's {count}")
    return problems


def liberty_problems(logs):
    """The flow must have read the sprig Liberty at both corners"""
    problems = []
    for corner, library in CORNERS.items():
        pattern = re.compile(rf"read_liberty -corner {corner} \S*/sprig_{library}\.lib")
        logged = sorted(Path(logs).glob("*.log"))
        if not logged:
            return [f"{logs}: no flow logs"]
        if not any(pattern.search(path.read_text(errors="replace")) for path in logged):
            problems.append(f"the flow logs never read sprig_{library}.lib at corner {corner}")
    return problems


def path_problems(folder):
    """OpenSTA must time a path through an sp_dca_1 carry at both corners"""
    problems = []
    for corner in CORNERS:
        report = Path(folder) / f"sta_{corner}_dca.rpt"
        if not report.is_file():
            problems.append(f"{report}: missing")
            continue
        text = report.read_text()
        if "(sp_dca_1)" not in text or "data arrival time" not in text:
            problems.append(f"{report}: no timed path through sp_dca_1")
    return problems
