#!/usr/bin/env python3
"""sar_ctrl through the stock OpenROAD flow, then the sign-off figures of the routed logic."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_figures  # noqa: E402
from flow_figures import FigureMissing  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LIB = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {  # name: Liberty of the platform
    "slow": LIB / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_LIB = LIB / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_CDL = PDK / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
KIT_VERILOG = PDK / "libs.ref" / "sg13g2_stdcell" / "verilog"
DRC = PDK / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
LVS = PDK / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
TOP = "sar_ctrl"


class StepFailed(Exception):
    pass


def stock_flow(work, *targets):
    """The stock flow's make command on this design, with everything it writes under work."""
    return ["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"FLOW_HOME={FLOW_HOME}", *targets]


def run(step, command, log, cwd, env=None):
    """Run one tool with its output in log; a non-zero exit stops the bench."""
    print(f"flow: {step}", file=sys.stderr, flush=True)
    with open(log, "w") as out:
        done = subprocess.run([str(part) for part in command], cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                              env=dict(os.environ, **(env or {})))
    if done.returncode != 0:
        raise StepFailed(f"{step} stopped with exit code {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def functional_cells(out):
    """The kit's cell models without their timing blocks, which Icarus can't read, with 50 ps on
    each state element so that the zero-delay clock tree does not race the data."""
    text = (KIT_VERILOG / "sg13g2_stdcell.v").read_text()
    primitives = re.findall(r"(?m)^primitive\s+(\w+)", (KIT_VERILOG / "sg13g2_udp.v").read_text())
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"(?m)^\s*wire\s+delayed_\w+(\s*,\s*delayed_\w+)*\s*;\s*$", "", text)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    # celldefine modules are left out of Icarus's VCD, and the activity is wanted at their pins
    text = re.sub(r"(?m)^`(end)?celldefine\s*$", "", text)
    text, count = re.subn(rf"(?m)^(\s*(?:{'|'.join(primitives)}))\s*\(", r"\1 #0.05 (", text)
    if count == 0 or "specify" in text or "delayed_" in text:
        raise StepFailed("the kit's Verilog models did not convert")
    out.write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow"))
    out = Path(parser.parse_args().out).resolve()
    orfs = out / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)  # the stock Makefile does not rebuild on a changed config
    orfs.mkdir(parents=True)
    results = orfs / "results" / "ihp-sg13g2" / TOP / "base"
    logs = orfs / "logs" / "ihp-sg13g2" / TOP / "base"
    sdc = FLOW / "constraint.sdc"

    # THE STOCK FLOW, run from its work folder, which holds everything it writes
    run("OpenROAD-flow-scripts, synthesis to the final GDS", stock_flow(orfs), out / "orfs.log", cwd=orfs)
    odb, spef, gds, netlist = (results / name for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"))
    for path in (odb, spef, gds, netlist):
        if not path.is_file():
            raise StepFailed(f"the flow wrote no {path.name}")
    design = {"HW_ODB": str(odb), "HW_SPEF": str(spef), "HURRYWAKE_SDC": str(sdc)}

    # SIGN-OFF TIMING, one corner loaded at a time
    timing = {}
    for corner, lib in CORNERS.items():
        timing[corner] = run(f"timing at the {corner} corner", ["openroad", "-exit", "-no_init", FLOW / "timing.tcl"],
                             out / f"timing_{corner}.rpt", cwd=out,
                             env=design | {"HW_LIB": str(lib), "HW_CORNER": corner})

    # ACTIVITY: the routed netlist converting continuously in Icarus
    sim = out / "power_sim"
    sim.mkdir(exist_ok=True)
    functional_cells(sim / "cells.v")
    run("gate-level run for the activity",
        ["iverilog", "-g2012", "-o", sim / "power_tb.vvp", FLOW / "power_tb.sv", netlist, sim / "cells.v",
         KIT_VERILOG / "sg13g2_udp.v"], sim / "iverilog.log", cwd=sim)
    sim_log = run("gate-level run for the activity", ["vvp", "-n", sim / "power_tb.vvp"], sim / "vvp.log", cwd=sim)
    if not re.search(r"(?m)^wrong_codes = 0$", sim_log):
        raise StepFailed(f"the gate-level run did not convert every code right; see {sim / 'vvp.log'}")
    power = run("power at the typical corner", ["openroad", "-exit", "-no_init", FLOW / "power.tcl"],
                out / "power.rpt", cwd=out,
                env=design | {"HW_LIB": str(POWER_LIB), "HW_VCD": str(sim / "power.vcd")})

    # LVS: the final GDS against the final netlist as CDL with the kit's cells
    lvs = out / "lvs"
    lvs.mkdir(exist_ok=True)
    run("CDL of the final netlist", ["openroad", "-exit", "-no_init", FLOW / "cdl.tcl"], lvs / "cdl.log", cwd=lvs,
        env={"HW_ODB": str(odb), "HW_KIT_CDL": str(KIT_CDL), "HW_CDL": str(lvs / f"{TOP}.cdl")})
    (lvs / f"{TOP}_with_cells.cdl").write_text(KIT_CDL.read_text() + "\n" + (lvs / f"{TOP}.cdl").read_text())
    # deep keeps the cells as subcircuits; flat merges their pin labels into the top cell's nets,
    # and the deck's strict port check then finds the top cell's ports misnamed
    subprocess.run(["python3", LVS, f"--layout={gds}", f"--netlist={lvs / f'{TOP}_with_cells.cdl'}",
                    f"--topcell={TOP}", "--run_mode=deep", f"--run_dir={lvs / 'run'}"],
                   stdout=open(lvs / "run_lvs.log", "w"), stderr=subprocess.STDOUT, cwd=lvs)
    lvsdb = lvs / "run" / f"{gds.stem}.lvsdb"
    lvs_log = lvs / "run" / f"{gds.stem}.log"

    # DRC: the kit's deck, main and extra rules, one thread; density is a rule of the whole chip
    drc = out / "drc"
    print("flow: the kit's DRC", file=sys.stderr, flush=True)
    subprocess.run(["python3", DRC, f"--path={gds}", f"--topcell={TOP}", "--mp=1", "--density_thr=1",
                    "--no_density", f"--run_dir={drc}"],
                   stdout=open(out / "run_drc.log", "w"), stderr=subprocess.STDOUT, cwd=out)
    lyrdb = drc / f"{gds.stem}_{TOP}_full.lyrdb"

    def text(path):
        if not path.is_file():
            raise FigureMissing(f"no {path}")
        return path.read_text(errors="replace")

    unannotated = flow_figures.unannotated_pins(power)
    if unannotated:
        raise FigureMissing(f"{unannotated} pins have no activity from the VCD; see {out / 'power.rpt'}")
    figures = {
        "worst_slack_ns": flow_figures.worst_slack(timing),
        "route_violations": flow_figures.route_violations(text(logs / "5_2_route.log")),
        "drc_violations": flow_figures.drc_markers(text(lyrdb)),
        "lvs_errors": flow_figures.lvs_errors(text(lvsdb), text(lvs_log)),
        "power_uw": flow_figures.total_power_uw(power),
        "input_antenna_cells": flow_figures.input_antenna_cells(text(netlist)),
    }
    print(f"flow: slack over the {' and '.join(CORNERS)} corners with a 5% derate; "
          f"power at the typical corner ({POWER_LIB.stem}), 16 MHz, converting at 1 MS/s")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StepFailed, FigureMissing) as problem:
        print(f"flow: {problem}", file=sys.stderr)
        sys.exit(1)
