#!/usr/bin/env python3
"""Row half-select read SNM on the boosted array supply, one mismatch sample a run."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from agola import codes, ngspice, snm  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 0.2
COLUMNS = 16
IDLE_CELLS = 240

# Boost sequence (ns): BST_EN leads WL by 1 ns and falls 1 ns after it.
BST_RISE = 1.0
WL_RISE = 2.0
WL_FALL = 12.0
BST_FALL = 13.0
STOP = 16.0

# The 240 idle cells are one cell of kit devices with m = 240, which the kit's mismatch
# model treats as one large device. Against 240 separate cells at tt it gives the same
# VDDA capacitance and leakage (300.8 fF and 1.465 nA both) and the same boosted level
# (893.6 mV at code 3) in about a twentieth of the CPU time.
IDLE = [
    ("MPD1", "IQ", "IQB", "0", "0", "sg13_lv_nmos", 0.30, 0.051, 0.051, 0.64, 0.64),
    ("MPD2", "IQB", "IQ", "0", "0", "sg13_lv_nmos", 0.30, 0.051, 0.051, 0.64, 0.64),
    ("MPG1", "VDDP", "0", "IQ", "0", "sg13_lv_nmos", 0.15, 0.0255, 0.0255, 0.49, 0.49),
    ("MPG2", "VDDP", "0", "IQB", "0", "sg13_lv_nmos", 0.15, 0.0255, 0.0255, 0.49, 0.49),
    ("MPU1", "IQ", "IQB", "VDDA", "VDDA", "sg13_lv_pmos", 0.15, 0.0255, 0.036, 0.49, 0.78),
    ("MPU2", "IQB", "IQ", "VDDA", "VDDA", "sg13_lv_pmos", 0.15, 0.0255, 0.036, 0.49, 0.78),
]


def boost_deck(env, code):
    vdd = env["vdd"]
    lines = [
        f"* array boost, code {code}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {STDCELLS}",
        "Vdd VDD 0 {vdd}",
        "Vddp VDDP 0 {vdd}",
        "Vhold HOLD 0 0",
    ]
    waves = {
        "BST_EN": (f"0 0 {BST_RISE}n 0 {BST_RISE + EDGE:g}n {{vdd}} {BST_FALL}n {{vdd}} {BST_FALL + EDGE:g}n 0",
                   "sg13g2_buf_4"),
        "WL": (f"0 0 {WL_RISE}n 0 {WL_RISE + EDGE:g}n {{vdd}} {WL_FALL}n {{vdd}} {WL_FALL + EDGE:g}n 0",
               "sg13g2_buf_2"),
        "C0": (f"0 {{vdd*{code & 1}}}", "sg13g2_buf_1"),
        "C1": (f"0 {{vdd*{code >> 1}}}", "sg13g2_buf_1"),
    }
    for name, (wave, cell) in waves.items():
        lines.append(f"V{name} {name}_src 0 pwl({wave})")
        lines.append(f"Xdrv_{name} {name} {name}_src VDDP 0 {cell}")
    lines += [
        "Xboost BST_EN C0 C1 HOLD VDDA VDD VDDP 0 boost",
        "Xwire_vdda VDDA 0 cparasitic c=40f",
        "Xwire_wl WL 0 cparasitic c=8f",
    ]

    # selected row: bitlines held at VDD as in the static curve
    states = ["v(vdda)={vdd}", "v(iq)={vdd} v(iqb)=0"]
    for column in range(COLUMNS):
        lines.append(f"Xrow{column} VDDP VDDP WL VDDA 0 bitcell")
        high = column % 2
        states.append(f"v(xrow{column}.q)={'{vdd}' if high else 0} v(xrow{column}.qb)={0 if high else '{vdd}'}")
    for name, d, g, s, b, model, w, area_s, area_d, perim_s, perim_d in IDLE:
        lines.append(f"Xidle_{name} {d} {g} {s} {b} {model} w={w}u l=0.13u ng=1 m={IDLE_CELLS} "
                     f"as={area_s}p ad={area_d}p ps={perim_s}u pd={perim_d}u")
    lines += [
        ".ic " + " ".join(states),
        f".tran 50p {STOP}n",
        ".save v(vdda) v(wl) v(bst_en)",
        ".control",
        "run",
        f"meas tran wl_high when v(wl)={0.9 * vdd:g} rise=1",
        f"meas tran wl_low when v(wl)={0.9 * vdd:g} fall=1",
        "meas tran vdda_low min v(vdda) from=wl_high to=wl_low",
        f"meas tran bst_low when v(bst_en)={0.5 * vdd:g} fall=1",
        f"meas tran release_low min v(vdda) from=bst_low to={STOP}n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def main():
    try:
        env = ngspice.environment()
        code = codes.emulate(env["dir"]).bst
        log = ngspice.run(boost_deck(env, code), env["dir"], "boost")
        found = ngspice.measures(log, ["vdda_low", "release_low"])
        vdda = found["vdda_low"]
        cell = snm.cell_butterfly(env, "rsnm", wl=env["vdd"], bl=env["vdd"], blb=env["vdd"], vdda=vdda)
    except (codes.CodesError, ngspice.SimulationError, snm.CurveError) as failure:
        print(f"rsnm: {failure}", file=sys.stderr)
        return 1
    print(f"bst_code = {code}")
    print(f"vdda_mv = {1e3 * vdda:.1f}")
    print(f"undershoot_mv = {1e3 * (env['vdd'] - found['release_low']):.1f}")
    print(f"snm_mv = {cell.snm_mv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
