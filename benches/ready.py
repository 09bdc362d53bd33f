#!/usr/bin/env python3
"""Reset to ready: monitor rings on transistors, start-up RTL in Icarus through d_cosim."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agola import codes  # noqa: E402
from agola.codes import CodesError  # noqa: E402

RTL = ROOT / "rtl" / "agola_startup.sv"

CLOCK_NS = 62.5
CLOCK_DELAY_NS = 10.0
RESET_ASSERT_NS = 5.0
RELEASE_NS = 200.0
EDGE_NS = 0.1
STOP_NS = RELEASE_NS + (codes.READY_CYCLES + 3) * CLOCK_NS


def fail(message):
    print(f"ready: {message}", file=sys.stderr)
    sys.exit(1)


def deck(header, netlist, stdcells, image, vdd):
    half = CLOCK_NS / 2 - EDGE_NS
    lines = [
        "AGOLA reset to ready: monitor rings and start-up logic",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcells}",
        "",
        f"Vdd vddp 0 {vdd}",
        "",
        "* clock and reset through kit buffers",
        f"Vclk clk_in 0 pulse(0 {vdd} {CLOCK_DELAY_NS}n {EDGE_NS}n {EDGE_NS}n {half}n {CLOCK_NS}n)",
        f"Vrst rst_in 0 pwl(0 {vdd} {RESET_ASSERT_NS}n {vdd} {RESET_ASSERT_NS + EDGE_NS}n 0"
        f" {RELEASE_NS}n 0 {RELEASE_NS + EDGE_NS}n {vdd})",
        "Xbclk clk clk_in vddp 0 sg13g2_buf_1",
        "Xbrst rst_n rst_in vddp 0 sg13g2_buf_1",
        "",
        "* start-up logic",
        f".model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise={EDGE_NS}n t_fall={EDGE_NS}n)",
        f".model startup d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"]",
        "Ain [clk rst_n ro_n ro_p] [clk_d rst_n_d ro_n_d ro_p_d] to_logic",
        "Alogic [clk_d rst_n_d ro_n_d ro_p_d] [ro_en_d nbl1_d nbl0_d bst1_d bst0_d ready_d] startup",
        "Aout [ro_en_d nbl1_d nbl0_d bst1_d bst0_d ready_d] [ro_en_l nbl1_l nbl0_l bst1_l bst0_l ready_l] from_logic",
        "",
        "* logic outputs through kit buffers, as the synthesised cells drive them",
        "Xbro ro_en ro_en_l vddp 0 sg13g2_buf_1",
        "Xbn1 nbl1 nbl1_l vddp 0 sg13g2_buf_1",
        "Xbn0 nbl0 nbl0_l vddp 0 sg13g2_buf_1",
        "Xbb1 bst1 bst1_l vddp 0 sg13g2_buf_1",
        "Xbb0 bst0 bst0_l vddp 0 sg13g2_buf_1",
        "Xbrd ready ready_l vddp 0 sg13g2_buf_1",
        "",
        "* monitor, its outputs loaded by the counter clock buffers and wires",
        "Xmon ro_en ro_n ro_p vddp 0 monitor",
        "Xcn ro_nb ro_n vddp 0 sg13g2_inv_1",
        "Xcp ro_pb ro_p vddp 0 sg13g2_inv_1",
        f"Xwn ro_n 0 cparasitic c={codes.WIRE_LOAD}",
        f"Xwp ro_p 0 cparasitic c={codes.WIRE_LOAD}",
        "",
        "* XSPICE drops trtol to 1 once A devices are present, which doubles the run time.",
        "* We keep the analog default, which the code emulation also runs with.",
        ".option xtrtol=7",
        ".save v(rst_n) v(ready) v(nbl1) v(nbl0) v(bst1) v(bst0)",
        f".tran 0.1n {STOP_NS}n",
        f".meas tran t_ready trig v(rst_n) val={vdd / 2} rise=1 targ v(ready) val={vdd / 2} rise=1",
    ]
    for bit in ("nbl1", "nbl0", "bst1", "bst0"):
        lines.append(f".meas tran v_{bit} find v({bit}) at={STOP_NS - 1}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        fail("SIGNOFF_DIR is not a folder")
    try:
        expected = codes.emulate(folder)
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    except (CodesError, KeyError, ValueError) as err:
        fail(f"code emulation: {err}")
    print(f"ready: emulated counts {expected.count_n}/{expected.count_p}, codes nbl {expected.nbl} bst {expected.bst}")

    image = folder / "agola_startup.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), f'-DAGOLA_CODE_TABLE="{codes.TABLE}"', str(RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        (folder / "iverilog.log").write_text(build.stdout + build.stderr)
        fail(f"iverilog exit {build.returncode}, see {folder / 'iverilog.log'}")

    path = folder / "ready.sp"
    path.write_text(deck(header, netlist, stdcells, image.name, vdd))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "ready.log").write_text(log)
    if run.returncode != 0 or re.search(r"readmem", log, re.I):
        fail(f"ngspice exit {run.returncode}, see {folder / 'ready.log'}")
    names = ["t_ready"] + [f"v_{bit}" for bit in ("nbl1", "nbl0", "bst1", "bst0")]
    try:
        values = codes.parse_measures(log, names)
    except CodesError as err:
        fail(f"{err}, see {folder / 'ready.log'}")

    level = {bit: values[f"v_{bit}"] > vdd / 2 for bit in ("nbl1", "nbl0", "bst1", "bst0")}
    for bit in level:
        if 0.1 * vdd < values[f"v_{bit}"] < 0.9 * vdd:
            fail(f"{bit} sits at {values[f'v_{bit}']:.3f} V")
    nbl = 2 * level["nbl1"] + level["nbl0"]
    bst = 2 * level["bst1"] + level["bst0"]
    print(f"ready: logic codes nbl {nbl} bst {bst}")
    if (nbl, bst) != (expected.nbl, expected.bst):
        print(f"ready: code mismatch, logic {nbl}/{bst} against emulation {expected.nbl}/{expected.bst}")
        sys.exit(1)
    t_ready_us = values["t_ready"] * 1e6
    print(f"t_ready_us = {t_ready_us:.4f}")


if __name__ == "__main__":
    main()
